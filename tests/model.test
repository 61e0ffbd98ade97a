package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib tcl]
package require lpf::model
set cases [file join $root tests cases]

# HELPERS

proc readCase {name} {
    set in [open [file join $::cases $name]]
    set text [read $in]
    close $in
    return $text
}

# "ok" when every value of ACTUAL is within FRACTION of EXPECTED, else what differs.
proc relative {actual expected fraction} {
    if {[llength $actual] != [llength $expected]} {
        return "got {$actual}, expected {$expected}"
    }
    foreach a $actual e $expected {
        if {![string is double -strict $a] || abs($a - $e) > abs($e) * $fraction} {
            return "got {$actual}, expected {$expected} within $fraction"
        }
    }
    return ok
}

# Second-order low-pass gain at F for corner F0 and quality Q
proc lowPass {f0 q f} {
    set x [expr {$f / $f0}]
    return [expr {1.0 / sqrt((1.0 - $x * $x) ** 2 + ($x / $q) ** 2)}]
}

# Where that gain is 3.00 dB down, from (1 - y)^2 + y / Q^2 = 10^0.3 with y = (f / f0)^2
proc corner {f0 q} {
    set b [expr {2.0 - 1.0 / ($q * $q)}]
    set y [expr {($b + sqrt($b * $b + 4.0 * (10.0 ** 0.3 - 1.0))) / 2.0}]
    return [expr {$f0 * sqrt($y)}]
}

# Record {t vin vout} of a tone at F, the output GAIN times the input and
# PHASE degrees later, over PERIODS whole periods at POINTS a period
proc writeRecord {path f gain phase periods points} {
    set out [open $path w]
    set pi [expr {acos(-1.0)}]
    set count [expr {$periods * $points}]
    for {set k 0} {$k <= $count} {incr k} {
        set t [expr {$k / ($f * $points)}]
        set angle [expr {2.0 * $pi * $f * $t}]
        puts $out [format "%.12e %.12e %.12e" $t [expr {0.01 * sin($angle)}] \
                       [expr {0.01 * $gain * sin($angle + $phase * $pi / 180.0) + 0.003}]]
    }
    close $out
}

# NETWORK TRACE

test networks-1 {unit counts of both networks from the pins} -body {
    set result [::lpf::model::networks [readCase model_rmos.spice]]
    list [dict get $result 100k] [dict get $result 400k]
} -result {{r2Units 3 r1Units 5 n1 2 n2 3 middleP mp_lo middleN mn_lo} {r2Units 1 r1Units 2 n1 4 n2 6 middleP mp_hi middleN mn_hi}}

test networks-2 {unit geometry without the multipliers} -body {
    set result [::lpf::model::networks [readCase model_rmos.spice]]
    list [dict get $result fet] [dict get $result res]
} -result {{ad 0.145 pd 1.58 as 0.145 ps 1.58 w 0.5 l 5 model sky130_fd_pr__nfet_01v8_lvt} {w 1 l 10 model sky130_fd_pr__res_high_po}}

test networks-3 {halves of unequal M2 fail} -body {
    ::lpf::model::networks [string map {"w=0.5 l=5 mult=3 m=3" "w=0.5 l=5 mult=4 m=4"} [readCase model_rmos.spice]]
} -returnCodes error -match glob -result {*halves of the 100k network differ*}

test networks-4 {a missing 400 kHz network fails} -body {
    set text [readCase model_rmos.spice]
    set start [string first "* 400 kHz network, P half" $text]
    set end [string first ".ends lpf_rmos" $text]
    ::lpf::model::networks [string replace $text $start [expr {$end - 1}]]
} -returnCodes error -match glob -result {no 400k network found}

test networks-5 {a broken R1 string fails} -body {
    ::lpf::model::networks [string map {"XR1P2 r1p2 r1p3" "XR1P2 r1p2 r1p9"} [readCase model_rmos.spice]]
} -returnCodes error -match glob -result {*breaks at net*}

test networks-6 {a resistor with two nodes fails} -body {
    ::lpf::model::networks [string map {"XR2P1 r2p1 r2p2 VSS" "XR2P1 r2p1 r2p2"} [readCase model_rmos.spice]]
} -returnCodes error -match glob -result {resistor XR2P1 has 2 nodes*}

test networks-7 {a netlist without lpf_rmos fails} -body {
    ::lpf::model::networks ".subckt nokit_cell A B\nXR0 A B 0 sky130_fd_pr__res_high_po w=1 l=10\n.ends\n"
} -returnCodes error -result {no subcircuit lpf_rmos in the netlist}

test networks-8 {M1 units of another size fail} -body {
    ::lpf::model::networks [string map {"XM1N1 mn_lo VC1 xn_lo VSS sky130_fd_pr__nfet_01v8_lvt ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=5"
        "XM1N1 mn_lo VC1 xn_lo VSS sky130_fd_pr__nfet_01v8_lvt ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=4"} [readCase model_rmos.spice]]
} -returnCodes error -match glob -result {the fet units differ in geometry*}

# INTEGRATORS

test integrators-1 {MIM units a side and lead resistors of both integrators} -body {
    ::lpf::model::integrators [readCase model_integrator.spice]
} -result {int1 {units 3 model sky130_fd_pr__cap_mim_m3_1 w 20 l 20 leadModel sky130_fd_pr__res_high_po leadW 1.41 leadL 2} int2 {units 1 model sky130_fd_pr__cap_mim_m3_1 w 20 l 20 leadModel sky130_fd_pr__res_high_po leadW 1 leadL 3}}

test integrators-2 {MIM units of unequal size fail} -body {
    ::lpf::model::integrators [string map {"xcb2 lb SB sky130_fd_pr__cap_mim_m3_1 w=20 l=20" "xcb2 lb SB sky130_fd_pr__cap_mim_m3_1 w=20 l=25"} [readCase model_integrator.spice]]
} -returnCodes error -match glob -result {*MIM units of unequal size*}

test integrators-3 {sides with unequal unit counts fail} -body {
    ::lpf::model::integrators [string map {"xcb2 lb SB" "xcb2 lb VSS"} [readCase model_integrator.spice]]
} -returnCodes error -match glob -result {*the sides differ*}

test integrators-4 {a missing lead resistor fails} -body {
    ::lpf::model::integrators [string map {"xrla OA la VSS sky130_fd_pr__res_high_po w=1 l=3" ""} [readCase model_integrator.spice]]
} -returnCodes error -match glob -result {lpf_int2_net: 0 lead resistors on OA*}

test integrators-5 {the product's integrators hold 2 and 1 units of 5 pF MIM} -body {
    set result [::lpf::model::integrators [readCase ../../spice/lpf_integrator.spice]]
    list [dict get $result int1 units] [dict get $result int2 units]
} -result {2 1}

# UNIT PAIR FIT

test fitTable-1 {exact pair and unit at two gate voltages, in rising VC, wide points left out} -body {
    set rows {}
    foreach {vc c1 c3 c2} {1.1 4e-6 -1e-6 -2e-5 1.0 2e-6 5e-6 3e-6} {
        for {set k -20} {$k <= 20} {incr k} {
            set v [expr {$k * 0.01}]
            set pair [expr {$c1 * $v + $c3 * $v ** 3}]
            set unit [expr {$pair / 2.0 + $c2 * ($v / 2.0) ** 2 + 1e-10}]
            if {abs($v) > 0.15} {
                set pair [expr {$pair + 1e-3}]
                set unit [expr {$unit - 1e-3}]
            }
            lappend rows [list $vc $v $pair $unit]
        }
    }
    set table [::lpf::model::fitTable $rows 0.15]
    list [lmap row $table {lindex $row 0}] \
        [relative [concat {*}[lmap row $table {lrange $row 1 3}]] {2e-6 5e-6 3e-6 4e-6 -1e-6 -2e-5} 1e-8]
} -result {{1.0000 1.1000} ok}

test fitTable-2 {a garbled sweep row fails} -body {
    ::lpf::model::fitTable {{1.0 0.01 2e-8 1e-8} {1.0 0.02 x 2e-8}} 0.15
} -returnCodes error -match glob -result {*not a number*}

test fitTable-3 {no point within the span fails} -body {
    ::lpf::model::fitTable {{1.0 0.2 2e-8 1e-8} {1.0 0.3 3e-8 1.5e-8}} 0.15
} -returnCodes error -match glob -result {no sweep point lies within*}

test fitTable-4 {a row of three values fails} -body {
    ::lpf::model::fitTable {{1.0 0.01 2e-8}} 0.15
} -returnCodes error -match glob -result {*is not {vc v pair unit}}

# PARAMETER INCLUDE

test include-1 {numbers and a table as parameter overrides} -body {
    ::lpf::model::include {UNIT_RES 3627.9776 N1_LO 6 FIT_TABLE {{0.8 6.15e-09 3.18e-07} {0.825 1.29e-08 -5.81e-07}}}
} -result {    .UNIT_RES(3627.9776),
    .N1_LO(6),
    .FIT_TABLE("0.8 6.15e-09 3.18e-07, 0.825 1.29e-08 -5.81e-07"),
}

test include-2 {a lower-case name fails} -body {
    ::lpf::model::include {unit_res 3.6e3}
} -returnCodes error -match glob -result {*is not a parameter of lpf_model}

test include-3 {a word in a table fails} -body {
    ::lpf::model::include {FIT_TABLE {{0.8 6e-09 x}}}
} -returnCodes error -match glob -result {*not a number*}

test include-4 {no parameters fail} -body {
    ::lpf::model::include {}
} -returnCodes error -result {no model parameters}

# STEPPED-SINE GAIN

test gain-1 {tone ratio of a known record, with an output offset} -setup {
    set path [makeFile {} model_record.txt]
    writeRecord $path 100e3 0.7 -93 2 100
} -body {
    relative [::lpf::model::gain $path 100e3] 0.7 1e-4
} -cleanup {
    removeFile model_record.txt
} -result ok

test gain-2 {the gain does not depend on the phase} -setup {
    set path [makeFile {} model_record.txt]
    writeRecord $path 40e3 1.3 45 3 64
} -body {
    relative [::lpf::model::gain $path 40e3] 1.3 1e-4
} -cleanup {
    removeFile model_record.txt
} -result ok

test gain-3 {at frequency 0, the ratio of the last samples} -setup {
    set path [makeFile " 0.0 0.01 0.005\n 1.0e-06 0.01 0.0099\n" model_record.txt]
} -body {
    relative [::lpf::model::gain $path 0] 0.99 1e-12
} -cleanup {
    removeFile model_record.txt
} -result ok

test gain-4 {a garbled record fails} -body {
    ::lpf::model::gain [file join $cases model_record_garbled.txt] 1e5
} -returnCodes error -match glob -result {*not a number*}

test gain-5 {a missing record fails} -body {
    ::lpf::model::gain [file join $cases none.txt] 1e5
} -returnCodes error -match glob -result {*no such file*}

test gain-6 {a record of two columns fails} -body {
    ::lpf::model::gain [file join $cases window_garbled.txt] 0
} -returnCodes error -match glob -result {*not a number*}

test gain-7 {a record shorter than a period fails} -setup {
    set path [makeFile {} model_record.txt]
    writeRecord $path 1e3 1.0 0 1 8
} -body {
    ::lpf::model::gain $path 300
} -cleanup {
    removeFile model_record.txt
} -returnCodes error -match glob -result {*shorter than one period*}

# -3 DB SEARCH

test f3db-1 {Butterworth, 3.00 dB down at 0.99881 f0, within the resolution} -body {
    lassign [::lpf::model::f3db {lowPass 123e3 0.70710678} 1.0 110e3 130e3 1e-3] f runs
    list [relative $f [corner 123e3 0.70710678] 1e-3] [relative [corner 1.0 0.70710678] 0.99881 1e-5] [expr {$runs <= 8}]
} -result {ok ok 1}

test f3db-2 {peaked response, Q = 1, corner 1.27 f0} -body {
    relative [lindex [::lpf::model::f3db {lowPass 100e3 1.0} 1.0 100e3 135e3 1e-3] 0] [corner 100e3 1.0] 1e-3
} -result ok

test f3db-3 {a gain of 2 at DC moves the level with the reference} -body {
    relative [lindex [::lpf::model::f3db {apply {f {expr {2.0 * [lowPass 50e3 0.70710678 $f]}}}} 2.0 40e3 60e3 1e-4] 0] \
        [corner 50e3 0.70710678] 1e-4
} -result ok

test f3db-4 {a corner below the bracket is found by widening it} -body {
    relative [lindex [::lpf::model::f3db {lowPass 80e3 0.70710678} 1.0 95e3 105e3 1e-3] 0] [corner 80e3 0.70710678] 1e-3
} -result ok

test f3db-5 {a corner above the bracket is found by widening it} -body {
    relative [lindex [::lpf::model::f3db {lowPass 130e3 0.70710678} 1.0 95e3 105e3 1e-3] 0] [corner 130e3 0.70710678] 1e-3
} -result ok

test f3db-6 {a gain that never falls 3 dB fails} -body {
    ::lpf::model::f3db {apply {f {expr {1.0}}}} 1.0 95e3 105e3 1e-3
} -returnCodes error -match glob -result {f3db: the gain is*not between them}

test f3db-7 {a failed gain run fails the search} -body {
    ::lpf::model::f3db {apply {f {error "model run failed"}}} 1.0 95e3 105e3 1e-3
} -returnCodes error -result {model run failed}

test f3db-8 {a gain that is no number fails} -body {
    ::lpf::model::f3db {apply {f {return nokit}}} 1.0 95e3 105e3 1e-3
} -returnCodes error -match glob -result {*not a number*}

test f3db-9 {a bracket in the wrong order fails} -body {
    ::lpf::model::f3db {lowPass 100e3 0.70710678} 1.0 105e3 95e3 1e-3
} -returnCodes error -match glob -result {f3db needs 0 < low < high*}

# FREQUENCY WARPING

test unwarp-1 {tan(pi f h) / (pi h) at 100 points a period} -body {
    set expected [expr {tan(acos(-1.0) * 0.01) / (acos(-1.0) * 1e-7)}]
    list [relative [::lpf::model::unwarp 1e5 1e-7] $expected 1e-12] [relative $expected 100032.9 1e-6]
} -result {ok ok}

test unwarp-2 {a frequency at the Nyquist limit fails} -body {
    ::lpf::model::unwarp 5e6 1e-7
} -returnCodes error -match glob -result {unwarp needs*}

# MODEL IN ICARUS

test model-1 {the model with its defaults holds a DC gain within 0.1 dB of unity} -setup {
    set dir [makeDirectory model_run]
    makeFile {} lpf_model_params.svh $dir
} -body {
    set binary [::lpf::model::build $dir model 1e-7]
    lassign [::lpf::model::simulate $binary $dir dc {frequency 0 amplitude 0.01 vc1 1.13 range 100k settle 5e-5 length 0}] record
    expr {abs(20.0 * log10([::lpf::model::gain $record 0])) < 0.1}
} -cleanup {
    removeDirectory model_run
} -result 1

test model-2 {a run without its range fails} -setup {
    set dir [makeDirectory model_run]
    makeFile {} lpf_model_params.svh $dir
} -body {
    set binary [::lpf::model::build $dir model 1e-7]
    ::lpf::model::simulate $binary $dir dc {frequency 0 amplitude 0.01 vc1 1.13 settle 5e-5 length 0}
} -cleanup {
    removeDirectory model_run
} -returnCodes error -match glob -result {*no +range*}

test model-3 {a parameter the model does not have fails the build} -setup {
    set dir [makeDirectory model_run]
    makeFile {    .NOKIT_GAIN(2),} lpf_model_params.svh $dir
} -body {
    ::lpf::model::build $dir model 1e-7
} -cleanup {
    removeDirectory model_run
} -returnCodes error -match glob -result {iverilog failed*}

cleanupTests
