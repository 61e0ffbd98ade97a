set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib tcl]
package require lpf::bench
package require lpf::model
source [file join $root lib tcl composite.tcl]

set dir $::env(SIGNOFF_DIR)
set corner $::env(SIGNOFF_CORNER)
set vcLow 0.8
set vcHigh 1.7
set vcStep 0.025
set span [dict get $::lpf::composite::design designSwing]
set pointsPerPeriod 100
set amplitude 10e-3
set resolution 1e-3

proc readFile {path} {
    set in [open $path]
    set text [read $in]
    close $in
    return $text
}

proc deviceLine {name nodes parameters} {
    set words [list $name {*}$nodes [dict get $parameters model]]
    dict for {key value} [dict remove $parameters model] {
        lappend words $key=$value
    }
    return [join $words]
}

# CELLS AS SIMULATED
# Unit counts and geometry come from the netlist that this run simulates,
# and the integrating capacitors from the integrators' own SPICE.
set networks [::lpf::model::networks [readFile $::env(SIGNOFF_NETLIST)]]
set integrators [::lpf::model::integrators [readFile [file join $root spice lpf_integrator.spice]]]
set fet [dict get $networks fet]
set res [dict get $networks res]

# UNITS
# The unit pair runs from 0.45 V +- v/2 to a 0.45 V node with its body at 0,
# as M1 and M2 do in the composite. The pair's difference current gives c1
# and c3, and the plus unit alone its even term c2.
set sweep [file join $dir pair.txt]
set deck "* Model parameters: unit pair, res_high_po unit, MIM units and lead resistors, $corner\n"
append deck [::lpf::spice::header]
append deck "\n* UNIT PAIR\n"
append deck [deviceLine xplus {plus gate mid 0} $fet] \n
append deck [deviceLine xminus {minus gate mid 0} $fet] \n
append deck {vmid mid 0 0.45
eplus drive_plus mid control 0 0.5
eminus drive_minus mid control 0 -0.5
vsense_plus drive_plus plus 0
vsense_minus drive_minus minus 0
vcontrol control 0 0
vgate gate 0 1.0
}
append deck "\n* UNIT RESISTOR AND LEAD RESISTORS\n"
foreach {name parameters} [list unit $res \
                              lead1 [dict create model [dict get $integrators int1 leadModel] \
                                         w [dict get $integrators int1 leadW] l [dict get $integrators int1 leadL]] \
                              lead2 [dict create model [dict get $integrators int2 leadModel] \
                                         w [dict get $integrators int2 leadW] l [dict get $integrators int2 leadL]]] {
    append deck [deviceLine x$name [list ${name}_a ${name}_b 0] $parameters] \n
    append deck "v${name}_a ${name}_a 0 0.46\nv${name}_b ${name}_b 0 0.44\n"
}
append deck "\n* MIM UNITS\n"
foreach integrator {int1 int2} {
    set unit [dict create model [dict get $integrators $integrator model] \
                  w [dict get $integrators $integrator w] l [dict get $integrators $integrator l]]
    append deck [deviceLine xcap_$integrator [list cap_$integrator 0] $unit] \n
    append deck "vcap_$integrator cap_$integrator 0 dc 0 ac 1\n"
}
append deck [string map [list @SWEEP@ $sweep @SPAN@ $span @LOW@ $vcLow @HIGH@ $vcHigh @STEP@ $vcStep] {
.control
set num_threads=1
op
let unit_r = 0.02 / (-i(vunit_a))
let lead1_r = 0.02 / (-i(vlead1_a))
let lead2_r = 0.02 / (-i(vlead2_a))
print unit_r lead1_r lead2_r
ac lin 1 1e3 1e3
let cap_int1 = imag(-i(vcap_int1)) / (2 * pi * 1e3)
let cap_int2 = imag(-i(vcap_int2)) / (2 * pi * 1e3)
print cap_int1 cap_int2
destroy
dc vcontrol -@SPAN@ @SPAN@ 0.005 vgate @LOW@ @HIGH@ @STEP@
let ids = i(vsense_plus) - i(vsense_minus)
let unit = i(vsense_plus)
wrdata @SWEEP@ v(gate) ids unit
.endc
.end
}]
set blocks [::lpf::spice::values [::lpf::spice::run $dir model_units $deck]]

# REPLICA BIAS
# VC2 from IBIAS through lpf_bias and lpf_vc2, with the four composites'
# gates on it as in lpf_core. A deck of its own, because every point of the
# pair sweep would solve it again.
set deck "* Model parameters: VC2 from lpf_bias and lpf_vc2, $corner\n[::lpf::spice::header]"
append deck {
vdd vdd 0 {vdd}
vddio vddio 0 {vddio}
vcm vcm_source 0 0.45
rcm vcm_source vcm 500
ibias vdd ibias 10u
ribias vdd ibias 10meg
xbias ibias ib1 ib2 irep vdd 0 lpf_bias
xvc2 irep vc2 vcm vddio 0 lpf_vc2
* Copies of the OTAs' MB diodes, so IB1 and IB2 sit where they do in the core.
xib1 ib1 ib1 vdd vdd sky130_fd_pr__pfet_01v8_lvt l=1 w=32 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 nrd=0.00906 nrs=0.00906 sa=0 sb=0 sd=0
xib2 ib2 ib2 vdd vdd sky130_fd_pr__pfet_01v8_lvt l=1 w=20 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0
xload1 vcm vcm vcm vcm vcm vcm vc2 vddio 0 0 lpf_rmos
xload2 vcm vcm vcm vcm vcm vcm vc2 vddio 0 0 lpf_rmos
xload3 vcm vcm vcm vcm vcm vcm vc2 0 vddio 0 lpf_rmos
xload4 vcm vcm vcm vcm vcm vcm vc2 0 vddio 0 lpf_rmos

.control
set num_threads=1
op
let vc2_op = v(vc2)
print vc2_op
.endc
.end
}
set blocks [dict merge $blocks [::lpf::spice::values [::lpf::spice::run $dir model_vc2 $deck]]]
foreach name {unit_r lead1_r lead2_r vc2_op cap_int1 cap_int2} {
    if {![dict exists $blocks $name]} {
        error "the unit and replica decks printed no $name"
    }
}
set rows {}
foreach row [::lpf::spice::table $sweep] {
    if {[llength $row] != 6} {
        error "$sweep: row '$row' is not {v gate v ids v unit}"
    }
    lassign $row v gate - ids - unit
    lappend rows [list $gate $v $ids $unit]
}
set table [::lpf::model::fitTable $rows $span]
set expected [expr {int(round(($vcHigh - $vcLow) / $vcStep)) + 1}]
if {[llength $table] != $expected} {
    error "pair sweep gave [llength $table] gate steps, $expected expected"
}
if {[dict get $blocks cap_int1] != [dict get $blocks cap_int2]} {
    error "the integrators' MIM units differ ([dict get $blocks cap_int1] and [dict get $blocks cap_int2] F), and the model has one C_UNIT"
}

# TRANSISTORS
# The VC1 search, then each OTA's gain in the same session at the tuned VC1.
# The probed integrators sense the current into each OTA's inputs and break
# each loop between the OTA and its network, as the stability testbench does.
set probes {}
foreach index {1 2} {
    append probes [string map [list @N@ $index] {
.subckt lpf_int@N@ SA SB OA OB VCM IB VDD VSS
vina SA ina 0
vinb SB inb 0
xota inb ina ta tb VCM IB VDD VSS lpf_ota@N@
vpa ta OA dc 0 ac 0
vpb tb OB dc 0 ac 0
xnet SA SB OA OB VSS lpf_int@N@_net
.ends lpf_int@N@
}]
}

# Output over input of each OTA under load, as in the stability testbench:
# at 1 Hz with the filter driven, so that every OTA is in its own load (A0),
# and at 1 MHz on its 20 dB a decade slope with the loop broken at its output
# (GBW). The current into its inputs at f0 gives its input capacitance.
set loaded {
ac lin 1 1 1
let a0_ota1 = mag((v(xdut.xint1.ta) - v(xdut.xint1.tb)) / (v(xdut.s1b) - v(xdut.s1a)))
let a0_ota2 = mag((v(xdut.xint2.ta) - v(xdut.xint2.tb)) / (v(xdut.s2b) - v(xdut.s2a)))
print a0_ota1 a0_ota2
destroy
ac lin 1 @F0@ @F0@
let cin_ota1 = imag((i(v.xdut.xint1.vina) - i(v.xdut.xint1.vinb)) / (v(xdut.s1a) - v(xdut.s1b))) / (2 * pi * @F0@)
let cin_ota2 = imag((i(v.xdut.xint2.vina) - i(v.xdut.xint2.vinb)) / (v(xdut.s2a) - v(xdut.s2b))) / (2 * pi * @F0@)
print cin_ota1 cin_ota2
destroy
alter vinp acmag = 0
alter vinn acmag = 0
foreach ota 1 2
  alter v.xdut.xint{$ota}.vpa acmag = 0.5
  alter v.xdut.xint{$ota}.vpb acmag = 0.5
  alter v.xdut.xint{$ota}.vpb acphase = 180
  ac lin 1 1e6 1e6
  let aol = (v(xdut.xint{$ota}.ta) - v(xdut.xint{$ota}.tb)) / (v(xdut.s{$ota}b) - v(xdut.s{$ota}a))
  let gbw_ota{$ota} = mag(aol) * 1e6
  print gbw_ota{$ota}
  destroy
  alter v.xdut.xint{$ota}.vpa acmag = 0
  alter v.xdut.xint{$ota}.vpb acmag = 0
end
}

set transistors {}
foreach range {100k 400k} {
    set name model_$range
    set tuned [::lpf::bench::tune $dir $range -name $name -title "Model parameters, $range range" \
                   -before $probes -after [string map [list @F0@ [::lpf::bench::f0 $range]] $loaded]]
    set values [::lpf::spice::values [readFile [file join $dir $name.log]]]
    foreach key {a0_ota1 gbw_ota1 cin_ota1 a0_ota2 gbw_ota2 cin_ota2} {
        if {![dict exists $values $key]} {
            error "$name printed no $key"
        }
        if {[dict get $values $key] <= 0.0} {
            error "$name printed $key = [dict get $values $key]"
        }
        dict set tuned $key [dict get $values $key]
    }
    dict set transistors $range $tuned
}

# MIDDLE NODES
# One lpf_rmos between drive nodes and summing nodes held at VCM, at each
# range's tuned VC1. The phase of its transadmittance at f0 gives the
# capacitance that the model's middle node needs for the same lag, against
# the middle node's conductance from the ratio of drive to middle node.
set deck "* Model parameters: lpf_rmos at f0, $corner\n[::lpf::spice::header]"
append deck [string map [list @VC2@ [dict get $blocks vc2_op]] {
vdp dp 0 dc 0.45 ac 0.5
vdn dn 0 dc 0.45 ac 0.5 180
vsp sp vcm 0
vsn sn vcm 0
vcm vcm 0 0.45
vvc1 vc1 0 1.2
vvc2 vc2 0 @VC2@
vsel_lo sel_lo 0 {vddio}
vsel_hi sel_hi 0 0
xdut dp dn sp sn vcm vc1 vc2 sel_lo sel_hi 0 lpf_rmos

.control
set num_threads=1
let vio = @vsel_lo[dc]
}]
foreach {range select} {100k vsel_lo 400k vsel_hi} {
    set counts [dict get $networks $range]
    append deck [string map [list @RANGE@ $range @SELECT@ $select @F0@ [::lpf::bench::f0 $range] \
                                 @VC1@ [dict get $transistors $range vc1] \
                                 @P@ [dict get $counts middleP] @N@ [dict get $counts middleN] \
                                 @R2@ [expr {[dict get $counts r2Units] * [dict get $blocks unit_r]}]] {
alter vvc1 dc = @VC1@
alter vsel_lo dc = 0
alter vsel_hi dc = 0
alter @SELECT@ dc = $&vio
ac lin 1 @F0@ @F0@
let y = (i(vsp) - i(vsn)) / (v(dp) - v(dn))
let g = ((v(dp) - v(dn)) / (v(xdut.@P@) - v(xdut.@N@)) - 1) / @R2@
let phase_@RANGE@ = cph(y)
let g_mid_@RANGE@ = real(g)
let c_mid_@RANGE@ = -tan(cph(y)) * real(g) / (2 * pi * @F0@)
let reff_@RANGE@ = 1 / mag(y)
print phase_@RANGE@ g_mid_@RANGE@ c_mid_@RANGE@ reff_@RANGE@
destroy
}]
}
append deck ".endc\n.end\n"
set middleValues [::lpf::spice::values [::lpf::spice::run $dir model_composite $deck]]
foreach range {100k 400k} {
    foreach key {phase g_mid c_mid reff} {
        if {![dict exists $middleValues ${key}_$range]} {
            error "model_composite printed no ${key}_$range"
        }
    }
    if {[dict get $middleValues c_mid_$range] < 0.0} {
        error "lpf_rmos leads at f0 in the $range range, so no middle-node capacitance matches it"
    }
}

# MODEL PARAMETERS
set parameters [dict create UNIT_RES [dict get $blocks unit_r]]
foreach {range suffix} {100k LO 400k HI} {
    set counts [dict get $networks $range]
    dict set parameters R2_UNITS_$suffix [dict get $counts r2Units]
    dict set parameters R1_UNITS_$suffix [dict get $counts r1Units]
    dict set parameters N1_$suffix [dict get $counts n1]
    dict set parameters N2_$suffix [dict get $counts n2]
}
dict set parameters C_MID_LO [dict get $middleValues c_mid_100k]
dict set parameters C_MID_HI [dict get $middleValues c_mid_400k]
dict set parameters FIT_TABLE $table
dict set parameters FIT_SPAN $span
dict set parameters VC2 [dict get $blocks vc2_op]
dict set parameters C_UNIT [dict get $blocks cap_int1]
dict set parameters C1_UNITS [dict get $integrators int1 units]
dict set parameters C2_UNITS [dict get $integrators int2 units]
dict set parameters R_LEAD1 [dict get $blocks lead1_r]
dict set parameters R_LEAD2 [dict get $blocks lead2_r]
foreach {range suffix} {100k LO 400k HI} {
    foreach ota {1 2} {
        dict set parameters A0_OTA${ota}_$suffix [dict get $transistors $range a0_ota$ota]
        dict set parameters GBW_OTA${ota}_$suffix [dict get $transistors $range gbw_ota$ota]
        dict set parameters CIN_OTA${ota}_$suffix [dict get $transistors $range cin_ota$ota]
    }
}
set out [open [file join $dir lpf_model_params.svh] w]
puts -nonewline $out [::lpf::model::include $parameters]
close $out

# MODEL BY STEPPED SINE
# At 10 mV of differential drive the gain at f0 lies within 2e-5 of that at
# 2 mV (tt, 400 kHz range). The model starts from its dead start and settles
# to 1e-5 of the drive within four periods of f0. Each gain is read over two
# whole periods.
proc modelGain {binary range vc1 f0 frequency} {
    global dir amplitude
    set settle [expr {4.0 / $f0}]
    set length [expr {$frequency > 0 ? 2.0 / $frequency : 1.0 / $f0}]
    set name [format "model_%s_%.0f" $range $frequency]
    lassign [::lpf::model::simulate $binary $dir $name [dict create frequency $frequency \
                 amplitude $amplitude vc1 $vc1 range $range settle $settle length $length]] record
    return [::lpf::model::gain $record $frequency]
}

set errors {}
foreach range {100k 400k} {
    set f0 [::lpf::bench::f0 $range]
    set vc1 [dict get $transistors $range vc1]
    set measured [dict get $transistors $range f3db]
    set step [expr {1.0 / ($pointsPerPeriod * $f0)}]
    set binary [::lpf::model::build $dir model_$range $step]
    set reference [modelGain $binary $range $vc1 $f0 0]

    # The trapezoidal rule gives the model's response at f the value that
    # the equations have at tan(pi f step) / (pi step), 0.03 % above f.
    lassign [::lpf::model::f3db [list modelGain $binary $range $vc1 $f0] $reference \
                 [expr {$measured / 1.05}] [expr {$measured * 1.05}] $resolution] sampled runs
    set f3db [::lpf::model::unwarp $sampled $step]
    lassign [::lpf::model::simulate $binary $dir model_${range}_coefficients [dict create frequency 0 \
                 amplitude $amplitude vc1 $vc1 range $range settle 0 length 0]] - coefficients
    set error [expr {abs($f3db - $measured) / $measured * 100.0}]
    lappend errors $error

    ::lpf::spice::figure vc1_${range}_v $vc1
    ::lpf::spice::figure f3db_transistors_${range}_khz [expr {$measured / 1e3}]
    ::lpf::spice::figure f3db_model_${range}_khz [expr {$f3db / 1e3}]
    ::lpf::spice::figure err_${range}_pct $error
    ::lpf::spice::figure gain_model_${range}_db [::lpf::measure::db $reference]
    ::lpf::spice::figure model_runs_${range} $runs
    ::lpf::spice::figure c1_vc1_${range}_us [expr {[dict get $coefficients c1_vc1] * 1e6}]
    ::lpf::spice::figure c3_vc1_${range}_ua_v3 [expr {[dict get $coefficients c3_vc1] * 1e6}]
    ::lpf::spice::figure c2_vc1_${range}_ua_v2 [expr {[dict get $coefficients c2_vc1] * 1e6}]
    foreach key {r2Units r1Units n1 n2} name {r2_units r1_units n1_units n2_units} {
        ::lpf::spice::figure ${name}_$range [dict get $networks $range $key]
    }
    ::lpf::spice::figure c_mid_${range}_ff [expr {[dict get $middleValues c_mid_$range] * 1e15}]
    ::lpf::spice::figure reff_transistors_${range}_kohm [expr {[dict get $middleValues reff_$range] / 1e3}]
    foreach ota {1 2} {
        ::lpf::spice::figure a0_ota${ota}_${range}_db [::lpf::measure::db [dict get $transistors $range a0_ota$ota]]
        ::lpf::spice::figure gbw_ota${ota}_${range}_mhz [expr {[dict get $transistors $range gbw_ota$ota] / 1e6}]
        ::lpf::spice::figure cin_ota${ota}_${range}_pf [expr {[dict get $transistors $range cin_ota$ota] * 1e12}]
    }
}

# FIGURES
::lpf::spice::figure c1_vc2_us [expr {[dict get $coefficients c1_vc2] * 1e6}]
::lpf::spice::figure c3_vc2_ua_v3 [expr {[dict get $coefficients c3_vc2] * 1e6}]
::lpf::spice::figure c2_vc2_ua_v2 [expr {[dict get $coefficients c2_vc2] * 1e6}]
::lpf::spice::figure vc2_v [dict get $blocks vc2_op]
::lpf::spice::figure fit_span_v $span
::lpf::spice::figure unit_r_kohm [expr {[dict get $blocks unit_r] / 1e3}]
::lpf::spice::figure c_unit_pf [expr {[dict get $blocks cap_int1] * 1e12}]
::lpf::spice::figure c1_pf [expr {[dict get $integrators int1 units] * [dict get $blocks cap_int1] * 1e12}]
::lpf::spice::figure c2_pf [expr {[dict get $integrators int2 units] * [dict get $blocks cap_int2] * 1e12}]
::lpf::spice::figure r_lead1_ohm [dict get $blocks lead1_r]
::lpf::spice::figure r_lead2_ohm [dict get $blocks lead2_r]
::lpf::spice::figure f3db_err_pct [::lpf::measure::worst max $errors]
