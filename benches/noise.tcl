lappend auto_path [file join [file dirname [file normalize [info script]]] .. lib tcl]
package require lpf::bench

# Output noise of lpf_core at the tuned VC1, an estimate in two parts. ngspice's
# .noise gives the OTAs and every MOS channel. The kit's res_high_po is silent
# there (isnoisy=0), so each composite is added by hand at its Nyquist noise
# seen from its summing node, 4kT r / R_T, with R_T and r = R_T / R_S taken
# from an AC run of one lpf_rmos. That count holds the composites' channels as
# well, which .noise has already counted, so the estimate is high by at most
# their share.
set dir $::env(SIGNOFF_DIR)
set temp $::env(SIGNOFF_TEMP)
set boltzmann 1.380649e-23
set fullScale [expr {0.8 / (2.0 * sqrt(2.0))}]
set pointsPerDecade 20
set fLow 100.0

foreach range {100k 400k} {
    set f0 [::lpf::bench::f0 $range]
    set fHigh [expr {10.0 * $f0}]
    set spectrum [file join $dir noise_$range.txt]

    # .noise needs the default sparse solver, so the run sets no KLU option.
    set after [string map [list @LOW@ $fLow @HIGH@ $fHigh @PPD@ $pointsPerDecade @SPECTRUM@ $spectrum] {
op
echo "vc2_node = $&v(xdut.vc2)"
noise v(outp,outn) vinp dec @PPD@ @LOW@ @HIGH@
setplot noise1
wrdata @SPECTRUM@ onoise_spectrum inoise_spectrum
}]
    set tuned [::lpf::bench::tune $dir $range -name noise_$range -title "Output noise, $range range" -after $after]
    set vc1 [dict get $tuned vc1]
    set log [file join $dir noise_$range.log]
    set values [::lpf::spice::values [read [set in [open $log]]][close $in]]
    if {![dict exists $values vc2_node]} {
        error "noise_$range printed no VC2"
    }
    set vc2 [dict get $values vc2_node]

    # ONE COMPOSITE
    # P half only: R_T from the drive to the held summing node, R_S seen from that node
    set selLo [expr {$range eq "100k" ? "{vddio}" : 0}]
    set selHi [expr {$range eq "100k" ? 0 : "{vddio}"}]
    set deck "* One composite at the tuned VC1, $range range\n[::lpf::spice::header]"
    append deck [string map [list @VC1@ $vc1 @VC2@ $vc2 @LO@ $selLo @HI@ $selHi @F@ [expr {$f0 / 10.0}]] {
vddio vddio 0 {vddio}
vcm vcm 0 0.45
vvc1 vc1 0 @VC1@
vvc2 vc2 0 @VC2@
vsello sel_lo 0 @LO@
vselhi sel_hi 0 @HI@
vdp dp 0 dc 0.45 ac 1
vdn dn 0 dc 0.45
vsp sp 0 dc 0.45
vsn sn 0 dc 0.45
xr dp dn sp sn vcm vc1 vc2 sel_lo sel_hi 0 lpf_rmos
.control
set num_threads=1
ac lin 1 @F@ @F@
let transfer = 1 / mag(i(vsp))
echo "r_transfer = $&transfer"
alter vdp ac = 0
alter vsp ac = 1
ac lin 1 @F@ @F@
let source = 1 / mag(i(vsp))
echo "r_source = $&source"
.endc
.end
}]
    set values [::lpf::spice::values [::lpf::spice::run $dir rmos_$range $deck]]
    foreach name {r_transfer r_source} {
        if {![dict exists $values $name]} {
            error "rmos_$range printed no $name"
        }
    }
    set rTransfer [dict get $values r_transfer]
    set ratio [expr {double($rTransfer) / [dict get $values r_source]}]

    # INTEGRATION
    # A current at integrator 1's summing node reaches the output as R_T H, and
    # one at integrator 2's as R_T (s R_T C1) H, with |s R_T C1| = sqrt 2 f / f0.
    # Two composites meet at each node, on each side.
    set kT [expr {$boltzmann * ($temp + 273.15)}]
    set nyquist [expr {4.0 * $kT * $ratio / $rTransfer}]
    set mos 0.0
    set composites 0.0
    set last {}
    foreach row [::lpf::spice::table $spectrum] {
        lassign $row f onoise - inoise
        set gain [expr {$onoise / $inoise}]
        set psd [expr {4.0 * $nyquist * pow($rTransfer * $gain, 2) * (1.0 + 2.0 * pow($f / $f0, 2))}]
        if {[llength $last]} {
            lassign $last fPrev onoisePrev psdPrev
            set mos [expr {$mos + 0.5 * ($onoise * $onoise + $onoisePrev * $onoisePrev) * ($f - $fPrev)}]
            set composites [expr {$composites + 0.5 * ($psd + $psdPrev) * ($f - $fPrev)}]
        }
        set last [list $f $onoise $psd]
    }
    set total [expr {sqrt($mos + $composites)}]
    ::lpf::spice::figure vc1_${range}_v $vc1
    ::lpf::spice::figure r_transfer_${range}_kohm [expr {$rTransfer / 1e3}]
    ::lpf::spice::figure r_ratio_${range} $ratio
    ::lpf::spice::figure noise_mos_${range}_uv [expr {sqrt($mos) * 1e6}]
    ::lpf::spice::figure noise_composites_${range}_uv [expr {sqrt($composites) * 1e6}]
    ::lpf::spice::figure noise_total_${range}_uv [expr {$total * 1e6}]
    ::lpf::spice::figure snr_${range}_db [expr {20.0 * log10($fullScale / $total)}]
}
