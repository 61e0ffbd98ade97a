package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib tcl]
package require lpf::logic
set cases [file join $root tests cases]

proc caseText {name} {
    set in [open [file join $::cases $name]]
    set text [read $in]
    close $in
    return $text
}

set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] lpf-logic-test-[pid]]
file mkdir $scratch

# Compiles the reset test around CONTROL and returns its parsed result.
proc resetRun {control} {
    set vvp [file join $::scratch reset.vvp]
    ::lpf::logic::run [file join $::scratch build.log] \
        iverilog -g2012 -o $vvp [file join $::root tb lpf_ctrl_reset_tb.sv] $control
    ::lpf::logic::resetResult [::lpf::logic::run [file join $::scratch reset.log] vvp -n $vvp]
}

# BENCH LOG

test bench-1 {a clean run gives its checks and no failures} -body {
    ::lpf::logic::benchResult [caseText logic_pass.txt]
} -result {clock_ns 50.0 checks 48114 failures 0}

test bench-2 {FAIL lines agree with the count} -body {
    dict get [::lpf::logic::benchResult [caseText logic_two_failures.txt]] failures
} -result 2

test bench-3 {a count that disagrees with the FAIL lines fails} -body {
    ::lpf::logic::benchResult [caseText logic_miscounted.txt]
} -returnCodes error -match glob -result {*counts 2 failures but 1 FAIL lines*}

test bench-4 {a run with no result line fails} -body {
    ::lpf::logic::benchResult [caseText logic_no_result.txt]
} -returnCodes error -match glob -result {*no result line*}

test bench-5 {a cut result line fails} -body {
    ::lpf::logic::benchResult [caseText logic_garbled.txt]
} -returnCodes error -match glob -result {*unexpected line*failu'}

test bench-6 {a run in which no check ran fails} -body {
    ::lpf::logic::benchResult [caseText logic_no_checks.txt]
} -returnCodes error -match glob -result {*no check ran*}

test bench-7 {two result lines fail} -body {
    ::lpf::logic::benchResult [caseText logic_two_results.txt]
} -returnCodes error -match glob -result {*2 result lines*}

test bench-8 {a simulator message fails} -body {
    ::lpf::logic::benchResult [caseText logic_stray_line.txt]
} -returnCodes error -match glob -result {*unexpected line 'ERROR:*}

test bench-9 {an empty log fails} -body {
    ::lpf::logic::benchResult ""
} -returnCodes error -match glob -result {*no result line*}

# RESET LOG

test reset-1 {the unknown count is read} -body {
    ::lpf::logic::resetResult [caseText reset_unknowns.txt]
} -result {clocks 3000 unknowns 12}

test reset-2 {a cut line fails} -body {
    ::lpf::logic::resetResult [caseText reset_garbled.txt]
} -returnCodes error -match glob -result {*unexpected line*}

test reset-3 {no sampled clock fails} -body {
    ::lpf::logic::resetResult [caseText reset_no_clocks.txt]
} -returnCodes error -match glob -result {*no clock was sampled*}

test reset-4 {an empty log fails} -body {
    ::lpf::logic::resetResult ""
} -returnCodes error -match glob -result {*0 result lines*}

# RESET TEST ITSELF

# READY is X in both instances at all 3000 clocks and SEL_HI floats in the
# one with RANGE at 1, so 2 x 3000 + 3000 unknowns.
test resettest-1 {X and Z are counted at every clock in both instances} -body {
    resetRun [file join $cases lpf_ctrl_unknown.sv]
} -result {clocks 3000 unknowns 9000}

test resettest-2 {lpf_ctrl has no unknown output after reset} -body {
    resetRun [file join $root rtl lpf_ctrl.sv]
} -result {clocks 3000 unknowns 0}

test run-1 {a failed compile fails} -body {
    ::lpf::logic::run [file join $scratch missing.log] \
        iverilog -g2012 -o [file join $scratch missing.vvp] [file join $cases none.sv]
} -returnCodes error -match glob -result {iverilog failed*}

file delete -force $scratch
cleanupTests
