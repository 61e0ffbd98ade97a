lappend auto_path [file join [file dirname [file normalize [info script]]] .. lib tcl]
package require lpf::bench
package require lpf::probe

set dir $::env(SIGNOFF_DIR)
set root $::lpf::bench::root
set netlist [::lpf::spice::slurp $::env(SIGNOFF_NETLIST)]
set spice [::lpf::spice::slurp [file join $root spice lpf_core.spice]]

# PROBED COPIES
# Each OTA's output CM loop is broken at the CMFB pair's input gate, which is
# the only gate on the sense node vcs, in a copy of the leaf. Its DM loop is
# broken between the OTA's outputs and the feedback network, in a copy of
# each integrator that instances the probed OTA.
set integrators {}
foreach stage {1 2} {
    append integrators [string map [list @N@ $stage] {
.subckt lpf_int@N@_stab SA SB OA OB VCM IB VDD VSS
xota SB SA ta tb VCM IB VDD VSS lpf_ota@N@_stab
vpa ta OA dc 0 ac 0
vpb tb OB dc 0 ac 0
ipa 0 OA dc 0 ac 0
ipb 0 OB dc 0 ac 0
xnet SA SB OA OB VSS lpf_int@N@_net
.ends lpf_int@N@_stab
}]
}
set copies [list \
    [::lpf::probe::gate_break $netlist lpf_ota1 lpf_ota1_stab vcs 1] \
    [::lpf::probe::gate_break $netlist lpf_ota2 lpf_ota2_stab vcs 1] \
    $integrators \
    [::lpf::probe::substitute $spice lpf_core lpf_core_stab \
         {lpf_int1 lpf_int1_stab lpf_int2 lpf_int2_stab}]]

set ranges {100k 400k}
set levels {0.9 1.3 1.7}
set dmSweep "ac dec 50 1meg 1g"
set cmSweep "ac dec 50 10 1g"
set maxStep 30

# OPERATING POINT START
# Every AC run solves the operating point again. From these levels Newton
# converges in about 20 iterations at every corner, against about 400 in gmin
# stepping. The CMFB outputs (pcm) matter most.
set nodesets {}
foreach stage {1 2} {
    set ota xdut.xint$stage.xota
    foreach {node level} {x1 0.53 x2 0.53 cm1 0.53 vcs 0.45 n3 0.5 pcm 0.3} {
        lappend nodesets "v($ota.$node)=$level"
    }
}

# DECK
set deck "* DM and output CM loops of both OTAs inside lpf_core by Tian's method\n"
append deck [::lpf::spice::header] [join $copies \n] \n
append deck [::lpf::bench::fixture lpf_core 100k [lindex $levels 0] \
                 "vinp inp_source 0 dc 0.45 ac 0" "vinn inn_source 0 dc 0.45 ac 0" 1 {} lpf_core_stab] \n
append deck ".nodeset [join $nodesets]\n"
append deck ".control\nset num_threads=1\nset wr_singlescale\n"
foreach range $ranges {
    append deck "alter vrange dc = [expr {$range eq "400k" ? $::env(SIGNOFF_VDDIO) : 0}]\n"
    foreach level $levels {
        set tag ${range}_[expr {round($level * 1000)}]
        append deck "alter vvc1 dc = $level\n"

        # OUTPUT COMMON MODE AND GAIN UNDER LOAD
        # A slow differential input leaves every OTA in its own load, so output
        # over input at 1 Hz is its DC gain there.
        append deck [string map [list @OP@ [file join $dir op_$tag.txt] @GAIN@ [file join $dir gain_$tag.txt]] {
op
let cm1_mv = 1000 * ((v(xdut.o1a) + v(xdut.o1b)) / 2 - v(vcm))
let cm2_mv = 1000 * ((v(outp) + v(outn)) / 2 - v(vcm))
print cm1_mv cm2_mv > @OP@
destroy
alter vinp acmag = 0.5
alter vinn acmag = 0.5
alter vinn acphase = 180
ac lin 1 1 1
alter vinp acmag = 0
alter vinn acmag = 0
let a01_db = db((v(xdut.o1a) - v(xdut.o1b)) / (v(xdut.s1b) - v(xdut.s1a)))
let a02_db = db((v(outp) - v(outn)) / (v(xdut.s2b) - v(xdut.s2a)))
print a01_db a02_db > @GAIN@
destroy
}]

        foreach stage {1 2} {
            set outputs [expr {$stage == 1 ? {xdut.o1a xdut.o1b} : {outp outn}}]

            # DM LOOP
            # The series sources leave the network on the OTA's outputs, so
            # output over input pins is its open-loop gain under load. At 1 MHz,
            # the sweep's first point, that gain falls at 20 dB a decade, so its
            # magnitude in MHz is the GBW. Its unity crossing is not used,
            # because the feedforward through the Miller capacitor flattens the
            # gain near unity.
            append deck [string map [list @INT@ xdut.xint$stage @S@ xdut.s$stage \
                @OA@ [lindex $outputs 0] @OB@ [lindex $outputs 1] @AC@ $dmSweep \
                @GBW@ [file join $dir gbw${stage}_$tag.txt]] {
alter v.@INT@.vpa acmag = 0.5
alter v.@INT@.vpb acmag = 0.5
alter v.@INT@.vpb acphase = 180
@AC@
alter v.@INT@.vpa acmag = 0
alter v.@INT@.vpb acmag = 0
let va = v(@INT@.ta) - v(@INT@.tb)
let tv = -va / (v(@OA@) - v(@OB@))
let aol = va / (v(@S@b) - v(@S@a))
let gbw_mhz = mag(aol[0])
print gbw_mhz > @GBW@
set vplot = $curplot
alter i.@INT@.ipa acmag = 0.5
alter i.@INT@.ipb acmag = 0.5
alter i.@INT@.ipb acphase = 180
@AC@
alter i.@INT@.ipa acmag = 0
alter i.@INT@.ipb acmag = 0
let ia = i(v.@INT@.vpa) - i(v.@INT@.vpb)
let ti = -ia / (ia + 1)
}][::lpf::bench::ratios [file join $dir dm${stage}_$tag.txt]]

            # OUTPUT CM LOOP
            append deck [::lpf::bench::injection xdut.xint$stage.xota vcs $cmSweep \
                             [file join $dir cm${stage}_$tag.txt]]
        }
    }
}
append deck ".endc\n.end\n"
::lpf::spice::run $dir stab $deck

# MARGINS
# Every value is printed under its figure's name, so each row holds each
# range, VC1 and OTA.
proc printed {path name} {
    set values [::lpf::spice::values [::lpf::spice::slurp $path]]
    if {![dict exists $values $name]} {
        error "[file tail $path] holds no $name"
    }
    return [dict get $values $name]
}

foreach range $ranges {
    foreach level $levels {
        set tag ${range}_[expr {round($level * 1000)}]
        set op [file join $dir op_$tag.txt]
        set gain [file join $dir gain_$tag.txt]
        foreach name {cm1_mv cm2_mv} {
            ::lpf::spice::figure $name [printed $op $name]
        }
        foreach name {a01_db a02_db} {
            ::lpf::spice::figure $name [printed $gain $name]
        }
        foreach stage {1 2} {
            set gbw [printed [file join $dir gbw${stage}_$tag.txt] gbw_mhz]

            lassign [::lpf::bench::loop_gain [file join $dir dm${stage}_$tag.txt]] freqs re im
            lassign [::lpf::measure::loop_margin $freqs $re $im $maxStep] dmMargin dmCrossing

            # With its gate held, the output CM has a slow pole in the right
            # half-plane, so T starts near -180 degrees and loop_dc_db would
            # refuse it. Its magnitude at the first frequency is printed.
            lassign [::lpf::bench::loop_gain [file join $dir cm${stage}_$tag.txt]] freqs re im
            set cmDc [::lpf::measure::db [expr {hypot([lindex $re 0], [lindex $im 0])}]]
            lassign [::lpf::measure::loop_margin $freqs $re $im $maxStep] cmMargin cmCrossing
            lassign [::lpf::measure::vector_margin $freqs $re $im] distance nearest

            puts [format "OTA%d, %s range, VC1 %.1f V: DM %.1f degrees at %.4g MHz, GBW %.1f MHz; output CM %.1f dB at %g Hz, %.1f degrees at %.4g MHz, nearest to -1 by %.3f at %.4g MHz" \
                      $stage $range $level $dmMargin [expr {$dmCrossing / 1e6}] $gbw \
                      $cmDc [lindex $freqs 0] $cmMargin [expr {$cmCrossing / 1e6}] \
                      $distance [expr {$nearest / 1e6}]]
            ::lpf::spice::figure pm_dm_deg $dmMargin
            ::lpf::spice::figure loop${stage}_mhz [expr {$dmCrossing / 1e6}]
            ::lpf::spice::figure gbw${stage}_mhz $gbw
            ::lpf::spice::figure pm_cm_deg $cmMargin
            ::lpf::spice::figure cmloop${stage}_mhz [expr {$cmCrossing / 1e6}]
            ::lpf::spice::figure tcm${stage}_db $cmDc
        }
    }
}
