lappend auto_path [file join [file dirname [file normalize [info script]]] .. lib tcl]
package require lpf::bench

# The filter's tuned VC1 against the DC balance of one lpf_rmos, the master of
# an on-chip loop, whose reference is an SC resistor 1 / (f_REF C_S). f_REF
# drops out, because C_S is sized for it.
set dir $::env(SIGNOFF_DIR)
set step 0.03
set slopeStep 2e-3
set resolution 0.05e-3

# C_S is cap_mim_m3_1 like C (5 pF a side in 49.85 um squares) and is sized so
# that 1 / (f_REF C_S) is the ideal R_eff = 1 / (2 pi f0 sqrt(2) C) at every
# corner, so the reference resistance is taken from the unit read at this
# corner.

# FILTER
# The tuned VC1, then the -3 dB frequency a step either side of it for the
# local slope, all in the search's ngspice session.
set filter {}
foreach range {100k 400k} {
    set f0 [::lpf::bench::f0 $range]
    set sweeps {}
    set after {}
    foreach side {low high} sign {-1 1} {
        set sweep [file join $dir gap_${range}_$side.txt]
        lappend sweeps $sweep
        append after [string map [list @SIGN@ $sign @STEP@ $slopeStep @SWEEP@ $sweep \
                                      @START@ [expr {$f0 / 100.0}] @STOP@ [expr {$f0 * 2.0}]] {
let moved = vb + (@SIGN@) * @STEP@
alter vvc1 dc = $&moved
ac dec 50 @START@ @STOP@
let gain = db(mag(v(outp) - v(outn)))
wrdata @SWEEP@ gain
destroy
}]
    }
    set tuned [::lpf::bench::tune $dir $range -name gap_$range -title "Tuned VC1 for the gap, $range range" -after $after]
    lassign [lmap sweep $sweeps {::lpf::bench::sweep_f3db $sweep}] f3Low f3High
    set slope [expr {($f3High - $f3Low) / (2.0 * $slopeStep * 1e3) / [dict get $tuned f3db] * 100.0}]
    if {$slope <= 0} {
        error "the -3 dB frequency of the $range range does not rise with VC1 (slope $slope %/mV)"
    }
    dict set filter $range [dict create vc1 [dict get $tuned vc1] slope $slope]
    ::lpf::spice::figure vc1_filter_${range}_v [dict get $tuned vc1]
    ::lpf::spice::figure f3db_err_${range}_pct [dict get $tuned error_pct]
    ::lpf::spice::figure slope_${range}_pct_per_mv $slope
}

# MASTER
# One lpf_rmos with VC2 from lpf_bias and lpf_vc2, its drive side stepped by
# STEP a half about VCM and its summing side held at VCM, as the loop's
# amplifier would hold it. The capacitor unit is read first, then a secant
# search on ln(R_eff / R_ref) finds the VC1 of the master's DC balance in
# each network, starting from the filter's tuned VC1 of that range.
set searches {}
foreach range {100k 400k} level {0 1} {
    set start [dict get $filter $range vc1]
    lappend searches [string map [list @LEVEL@ $level @F0@ [::lpf::bench::f0 $range] \
                                      @FIRST@ $start @SECOND@ [expr {$start + 0.01}] @RANGE@ $range \
                                      @RESOLUTION@ $resolution] {
let target = 1 / (2 * pi * @F0@ * sqrt(2) * unit_farad)
echo "reference_@RANGE@_ohm = $&target"
if @LEVEL@ = 1
  alter vsello dc = 0
  alter vselhi dc = $&vio
end
let va = @FIRST@
let vb = @SECOND@
alter vvc1 dc = $&va
op
let ga = ln((v(dp) - v(dn)) / (i(vsensep) - i(vsensen)) / target)
destroy
alter vvc1 dc = $&vb
op
let gb = ln((v(dp) - v(dn)) / (i(vsensep) - i(vsensen)) / target)
destroy
let count = 0
let moved = 1
while count < 12
  if abs(moved) < @RESOLUTION@
    break
  end
  if gb = ga
    break
  end
  let vn = vb - gb * (vb - va) / (gb - ga)
  let moved = vn - vb
  let va = vb
  let ga = gb
  let vb = vn
  alter vvc1 dc = $&vb
  op
  let gb = ln((v(dp) - v(dn)) / (i(vsensep) - i(vsensen)) / target)
  destroy
  let count = count + 1
end
echo "master_moved_@RANGE@ = $&moved"
echo "vc1_master_@RANGE@ = $&vb"}]
}

set deck "* Master lpf_rmos at its DC balance\n[::lpf::spice::header]"
append deck [string map [list @STEP@ $step @SEARCHES@ [join $searches \n]] {
vdd vdd 0 {vdd}
vddio vddio 0 {vddio}
vcm vcm_source 0 0.45
rcm vcm_source vcm 500
ibias vdd ibias 10u
ribias vdd ibias 10meg
vvc1 vc1_source 0 dc 1.1
rvc1 vc1_source vc1 10k
vsello sello_source 0 {vddio}
vselhi selhi_source 0 0
rsello sello_source sel_lo 1k
rselhi selhi_source sel_hi 1k

* BIAS AND REPLICA
* Copies of the OTAs' MB diodes, so IB1 and IB2 sit where they do in the core.
xbias ibias ib1 ib2 irep vdd 0 lpf_bias
xvc2 irep vc2 vcm vddio 0 lpf_vc2
xib1 ib1 ib1 vdd vdd sky130_fd_pr__pfet_01v8_lvt l=1 w=32 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 nrd=0.00906 nrs=0.00906 sa=0 sb=0 sd=0
xib2 ib2 ib2 vdd vdd sky130_fd_pr__pfet_01v8_lvt l=1 w=20 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0

* MASTER
vdrivep dp 0 {0.45 + @STEP@}
vdriven dn 0 {0.45 - @STEP@}
xmaster dp dn sp sn vcm vc1 vc2 sel_lo sel_hi 0 lpf_rmos
vsensep sp vcm 0
vsensen sn vcm 0

* CAPACITOR UNIT
xunit unit 0 sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
vunit unit 0 dc 0 ac 1

.control
set num_threads=1
* Every vector is made before the first analysis, because one made after it
* goes with its plot at destroy.
let vio = @vsello[dc]
let unit_farad = 0
let target = 0
let va = 0
let vb = 0
let vn = 0
let ga = 0
let gb = 0
let moved = 0
let count = 0
ac lin 1 1e3 1e3
let unit_farad = imag(-i(vunit)) / (2 * pi * 1e3)
echo "unit_farad = $&unit_farad"
destroy
@SEARCHES@
.endc
.end
}]
set log [::lpf::spice::run $dir gap_master $deck]
set values [::lpf::spice::values $log]

# GAP
# A positive gap leaves a loop that balances the master below the filter's
# tuned VC1, so its -3 dB frequency would come out low by gap times slope.
foreach range {100k 400k} {
    foreach name [list vc1_master_$range master_moved_$range reference_${range}_ohm] {
        if {![dict exists $values $name]} {
            error "the master search printed no $name"
        }
    }
    if {abs([dict get $values master_moved_$range]) >= $resolution} {
        error "the master search of the $range network stopped [dict get $values master_moved_$range] V short of its resolution"
    }
    ::lpf::spice::figure vc1_master_${range}_v [dict get $values vc1_master_$range]
    ::lpf::spice::figure reference_${range}_kohm [expr {[dict get $values reference_${range}_ohm] / 1e3}]
}
foreach {range network} {100k 100k 400k 400k 400k 100k} {
    set gap [expr {([dict get $filter $range vc1] - [dict get $values vc1_master_$network]) * 1e3}]
    set suffix [expr {$range eq $network ? $range : "${range}_on_$network"}]
    ::lpf::spice::figure gap_${suffix}_mv $gap
    ::lpf::spice::figure gap_${suffix}_pct [expr {$gap * [dict get $filter $range slope]}]
}
