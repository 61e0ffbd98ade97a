set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib tcl]
package require lpf::spice
package require lpf::measure
source [file join $root lib tcl composite.tcl]

set dir $::env(SIGNOFF_DIR)
set corner $::env(SIGNOFF_CORNER)
set design $::lpf::composite::design
set vcLow 0.8
set vcHigh 1.7
set vcStep 0.025
set swing 0.4
set designSwing [dict get $design designSwing]

# DECK
# Both units run from 0.45 V +- v/2 to a 0.45 V node with the body at 0, as M1
# and M2 do in the composite. The gate sweep starts below 0.9 V so that VC2 is
# covered at ff_hot. The replica stack is fed by an ideal current here because
# this bench lists no cells.
proc fetLine {name drain gate source w l} {
    format {%s %s %s %s 0 sky130_fd_pr__nfet_01v8_lvt w=%g l=%g nf=1 ad=%g as=%g pd=%g ps=%g nrd=%g nrs=%g sa=0 sb=0 sd=0} \
        $name $drain $gate $source $w $l [expr {$w * 0.29}] [expr {$w * 0.29}] \
        [expr {2 * ($w + 0.29)}] [expr {2 * ($w + 0.29)}] [expr {0.29 / $w}] [expr {0.29 / $w}]
}
set fetW [dict get $design fetW]
set fetL [dict get $design fetL]
set sweep [file join $dir pair.txt]
set deck "* unit nfet_01v8_lvt pair, res_high_po unit and replica, $corner\n[::lpf::spice::header]"
append deck [fetLine xplus plus gate mid $fetW $fetL] \n
append deck [fetLine xminus minus gate mid $fetW $fetL] \n
append deck [fetLine xreplica vc2 vc2 replica_source $fetW $fetL] \n
append deck [string map [list @RW@ [dict get $design resW] @RL@ [dict get $design resL] \
                             @REPW@ [dict get $design replicaResW] @REPL@ [dict get $design replicaResL] \
                             @IREP@ [dict get $design replicaCurrent] @SWING@ $swing @LOW@ $vcLow \
                             @HIGH@ $vcHigh @VCSTEP@ $vcStep @SWEEP@ $sweep] {
vmid mid 0 0.45
eplus drive_plus mid control 0 0.5
eminus drive_minus mid control 0 -0.5
vsense_plus drive_plus plus 0
vsense_minus drive_minus minus 0
vcontrol control 0 0
vgate gate 0 1.0

* UNIT RESISTOR
xunit res_a res_b 0 sky130_fd_pr__res_high_po w=@RW@ l=@RL@
vres_a res_a 0 0.46
vres_b res_b 0 0.44

* REPLICA
ireplica 0 vc2 @IREP@
xreplica_res replica_source mid 0 sky130_fd_pr__res_high_po w=@REPW@ l=@REPL@

* MIM REFERENCE
xcref cref 0 sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
vcref cref 0 dc 0 ac 1

.control
set num_threads=1
op
let unit_r = 0.02 / (-i(vres_a))
let replica_v = v(vc2)
echo "unit_r = $&unit_r"
echo "vc2 = $&replica_v"
ac lin 1 1e3 1e3
let cref = imag(-i(vcref)) / (2 * pi * 1e3)
echo "cref = $&cref"
dc vcontrol -@SWING@ @SWING@ 0.01 vgate @LOW@ @HIGH@ @VCSTEP@
let ids = i(vsense_plus) - i(vsense_minus)
wrdata @SWEEP@ v(gate) ids
.endc
.end
}]
set log [::lpf::spice::run $dir fit_pair $deck]
set values [::lpf::spice::values $log]
foreach name {unit_r vc2 cref} {
    if {![dict exists $values $name]} {
        error "fit_pair printed no $name"
    }
}
set unitR [dict get $values unit_r]
set vc2 [dict get $values vc2]
set target [expr {[dict get $design target] * [dict get $design referenceCap] / [dict get $values cref]}]

# FIT PER VC
# The printed table fits the whole +-0.4 V sweep. The design uses the fit over
# the swing that the pair sees in the composite at 0.8 Vpp (about +-0.13 V),
# because the wide fit is dominated by orders the composite never reaches.
set points {}
foreach row [::lpf::spice::table $sweep] {
    lassign $row v gate - ids
    dict lappend points [format %.4f $gate] [list $v $ids]
}
set table {}
set designTable {}
foreach vc [lsort -real [dict keys $points]] {
    set wide {{} {}}
    set narrow {{} {}}
    foreach point [dict get $points $vc] {
        lassign $point v ids
        lset wide 0 end+1 $v
        lset wide 1 end+1 $ids
        if {abs($v) <= $designSwing + 1e-9} {
            lset narrow 0 end+1 $v
            lset narrow 1 end+1 $ids
        }
    }
    set fit [::lpf::composite::pair {*}$wide]
    lappend table [list $vc [dict get $fit c1] [dict get $fit c3]]
    set fit [::lpf::composite::pair {*}$narrow]
    lappend designTable [list $vc [dict get $fit c1] [dict get $fit c3]]
}
set expected [expr {int(round(($vcHigh - $vcLow) / $vcStep)) + 1}]
if {[llength $table] != $expected} {
    error "pair sweep gave [llength $table] gate steps, $expected expected"
}

# C1 AND C3 AGAINST VC
foreach row $table {
    lassign $row vc c1 c3
    set millivolts [expr {int(round($vc * 1000))}]
    if {$millivolts % 50 == 0} {
        ::lpf::spice::figure c1_${millivolts}mv_us [expr {$c1 * 1e6}]
        ::lpf::spice::figure c3_${millivolts}mv_ua_v3 [expr {$c3 * 1e6}]
    }
}
foreach {name rows} [list c3_zero_vc_v $table c3_zero_design_vc_v $designTable] {
    set zero [::lpf::composite::signChange $rows]
    if {$zero eq ""} {
        puts "note: $name: c3 keeps one sign from $vcLow V to $vcHigh V"
    } else {
        ::lpf::spice::figure $name $zero
    }
}

# CHOSEN DESIGN AT THIS CORNER
set r1 [expr {[dict get $design r1Units] * $unitR}]
set r2 [expr {[dict get $design r2Units] * $unitR}]
set n1 [dict get $design n1]
set n2 [dict get $design n2]
set vc1 [::lpf::composite::tune $designTable $target $n1 $n2 $r1 $r2 $vc2]
set at1 [::lpf::composite::at $designTable $vc1]
set at2 [::lpf::composite::at $designTable $vc2]
set delta [::lpf::composite::delta $n1 $n2 $r1 $r2 [dict get $at1 c1] [dict get $at1 c3] [dict get $at2 c1] [dict get $at2 c3]]
set response [::lpf::composite::response $n1 $n2 $r1 $r2 [dict get $at1 c1] [dict get $at1 c3] \
                  [dict get $at2 c1] [dict get $at2 c3] [dict get $design amplitude]]
::lpf::spice::figure unit_r_kohm [expr {$unitR / 1e3}]
::lpf::spice::figure vc2_v $vc2
::lpf::spice::figure target_kohm [expr {$target / 1e3}]
::lpf::spice::figure vc1_tuned_v $vc1
::lpf::spice::figure delta_linear [dict get $delta linear]
::lpf::spice::figure delta_cubic [dict get $delta cubic]
::lpf::spice::figure hd3_fit_db [::lpf::measure::db [dict get $response hd3]]
