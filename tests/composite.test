package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib tcl]
source [file join $root lib tcl composite.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# Odd polynomial sampled over +-0.4 V
proc sample {c1 c3} {
    set vs {}
    set is {}
    for {set k -40} {$k <= 40} {incr k} {
        set v [expr {$k * 0.01}]
        lappend vs $v
        lappend is [expr {$c1 * $v + $c3 * $v ** 3}]
    }
    return [list $vs $is]
}

# UNIT PAIR FIT

test pair-1 {c1 and c3 of a known cubic} -body {
    set fit [::lpf::composite::pair {*}[sample 2e-6 5e-6]]
    list [near [dict get $fit c1] 2e-6 1e-9] [near [dict get $fit c3] 5e-6 1e-9]
} -result {1 1}

test pair-2 {a negative cubic keeps its sign} -body {
    set fit [::lpf::composite::pair {*}[sample 3e-6 -0.7e-6]]
    list [near [dict get $fit c1] 3e-6 1e-9] [near [dict get $fit c3] -0.7e-6 1e-9]
} -result {1 1}

test pair-3 {a garbled current fails} -body {
    lassign [sample 2e-6 5e-6] vs is
    lset is 3 abc
    ::lpf::composite::pair $vs $is
} -returnCodes error -match glob -result {*not a number*}

test pair-4 {no samples fail} -body {
    ::lpf::composite::pair {} {}
} -returnCodes error -match glob -result {*empty*}

# SIGN CHANGE AND INTERPOLATION

set table {{1.1 3e-6 2e-6} {1.2 4e-6 1e-6} {1.3 5e-6 -3e-6} {1.4 6e-6 -4e-6}}

test sign-1 {c3 crosses zero a quarter of the way from 1.2 V to 1.3 V} -body {
    near [::lpf::composite::signChange $table] 1.225 1e-12
} -result 1

test sign-2 {one sign throughout gives no crossing} -body {
    ::lpf::composite::signChange {{1.0 1e-6 2e-6} {1.1 2e-6 1e-6}}
} -result {}

test sign-3 {a row that is not vc c1 c3 fails} -body {
    ::lpf::composite::signChange {{1.0 1e-6 2e-6} {1.1 2e-6}}
} -returnCodes error -match glob -result {*is not {vc c1 c3}*}

test sign-4 {falling vc fails} -body {
    ::lpf::composite::signChange {{1.1 1e-6 2e-6} {1.0 2e-6 1e-6}}
} -returnCodes error -match glob -result {*must rise*}

test at-1 {linear between rows} -body {
    set point [::lpf::composite::at $table 1.25]
    list [near [dict get $point c1] 4.5e-6 1e-12] [near [dict get $point c3] -1e-6 1e-12]
} -result {1 1}

test at-2 {no extrapolation below the table} -body {
    ::lpf::composite::at $table 1.0
} -returnCodes error -match glob -result {*outside the fitted range*}

# EQUATION (8)

test delta-1 {both sides of equation (8)} -body {
    set delta [::lpf::composite::delta 4 4 500e3 100e3 2e-6 4e-6 0.5e-6 2e-6]
    list [near [dict get $delta linear] 1.2 1e-12] [near [dict get $delta cubic] 0.5 1e-12]
} -result {1 1}

test delta-2 {unit counts enter as n2 over n1} -body {
    dict get [::lpf::composite::delta 2 6 500e3 100e3 2e-6 4e-6 0.5e-6 2e-6] cubic
} -result 1.5

test delta-3 {c3 of opposite signs has no positive delta} -body {
    ::lpf::composite::delta 4 4 500e3 100e3 2e-6 -4e-6 0.5e-6 2e-6
} -returnCodes error -match glob -result {*opposite signs*}

test check-1 {M1 above its c3 sign change fails the check} -body {
    ::lpf::composite::check -0.3e-6 4e-6
} -returnCodes error -match glob -result {*opposite signs*}

test check-2 {same signs give the cubic ratio} -body {
    ::lpf::composite::check 4e-6 2e-6
} -result 0.5

test check-3 {a zero cubic term fails} -body {
    ::lpf::composite::check 0 2e-6
} -returnCodes error -match glob -result {*zero cubic term*}

test delta-4 {zero transistor units fail} -body {
    ::lpf::composite::delta 0 4 500e3 100e3 2e-6 4e-6 0.5e-6 2e-6
} -returnCodes error -match glob -result {n1 must be*}

test delta-5 {a negative resistor fails} -body {
    ::lpf::composite::delta 4 4 500e3 -100e3 2e-6 4e-6 0.5e-6 2e-6
} -returnCodes error -match glob -result {R2 must be positive*}

test delta-6 {missing arguments fail} -body {
    ::lpf::composite::delta 4 4 500e3 100e3
} -returnCodes error -match glob -result {wrong # args*}

test reff-1 {equation (7)} -body {
    ::lpf::composite::reff 100e3 0.5
} -result 150000.0

test reff-2 {delta at or below -1 fails} -body {
    ::lpf::composite::reff 100e3 -1
} -returnCodes error -match glob -result {*no positive resistance*}

# SOLVER

test solve-1 {R1 and R2 from counts and coefficients} -body {
    set solution [::lpf::composite::solve 225e3 4 4 1.91e-6 4.53e-6 0.111e-6 4.24e-6]
    list [near [dict get $solution r2] 116220.07 1e-6] [near [dict get $solution r1] 493281.5 1e-6] \
        [near [dict get $solution delta] [expr {4.24 / 4.53}] 1e-12]
} -result {1 1 1}

test solve-2 {the solution meets equation (8) and the target} -body {
    set solution [::lpf::composite::solve 225e3 3 5 1.5e-6 5e-6 0.2e-6 3e-6]
    set delta [::lpf::composite::delta 3 5 [dict get $solution r1] [dict get $solution r2] 1.5e-6 5e-6 0.2e-6 3e-6]
    list [near [dict get $delta linear] [dict get $delta cubic] 1e-9] \
        [near [::lpf::composite::reff [dict get $solution r2] [dict get $delta linear]] 225e3 1e-9]
} -result {1 1}

test solve-3 {too much M1 for the linear ratio fails} -body {
    ::lpf::composite::solve 225e3 40 4 1.91e-6 4.53e-6 0.111e-6 4.24e-6
} -returnCodes error -match glob -result {*R1 would be negative*}

test solve-4 {opposite signs fail in the solver too} -body {
    ::lpf::composite::solve 225e3 4 4 1.91e-6 -4.53e-6 0.111e-6 4.24e-6
} -returnCodes error -match glob -result {*opposite signs*}

test response-1 {no cubic term where equation (8) holds} -body {
    set solution [::lpf::composite::solve 225e3 4 4 1.91e-6 4.53e-6 0.111e-6 4.24e-6]
    set response [::lpf::composite::response 4 4 [dict get $solution r1] [dict get $solution r2] \
                      1.91e-6 4.53e-6 0.111e-6 4.24e-6]
    list [near [dict get $response reff] 225e3 1e-9] [expr {abs([dict get $response g3]) < 1e-18}]
} -result {1 1}

test response-2 {too much M2 turns the cubic term negative, too little positive} -body {
    set solution [::lpf::composite::solve 225e3 4 4 1.91e-6 4.53e-6 0.111e-6 4.24e-6]
    set r1 [dict get $solution r1]
    set r2 [dict get $solution r2]
    list [expr {[dict get [::lpf::composite::response 4 4 $r1 $r2 1.91e-6 4.53e-6 0.111e-6 8.48e-6] g3] < 0}] \
        [expr {[dict get [::lpf::composite::response 4 4 $r1 $r2 1.91e-6 4.53e-6 0.111e-6 2.12e-6] g3] > 0}]
} -result {1 1}

test response-3 {HD3 of a single branch at 0.4 V peak} -body {
    # With R1 and R2 only (c1 = c3 = 0 in M2, n2 irrelevant) the transfer is
    # linear, so put the whole cubic in M1 and compare with c3 A^2 / (4 c1).
    set response [::lpf::composite::response 1 1 1e12 1e-3 1e-6 1e-7 0 1e-30 0.4]
    near [dict get $response hd3] [expr {1e-7 * 0.16 / (4 * 1e-6)}] 1e-3
} -result 1

# VC1 SEARCH

set ramp {}
foreach vc {0.9 1.0 1.1 1.2 1.3 1.4 1.5 1.6 1.7} {
    lappend ramp [list $vc [expr {20e-6 * ($vc - 0.8)}] 1e-6]
}

test tune-1 {VC1 for a known R_eff on a linear c1 ramp} -body {
    # B = 1/100k + 2 uS = 12 uS, R_eff = 210k needs A = 12 uS / 1.1 and c1 = A - 1/R1
    set vc1 [::lpf::composite::tune $ramp 210e3 1 1 1e9 100e3 0.9]
    set expected [expr {0.8 + (12e-6 / 1.1 - 1e-9) / 20e-6}]
    near $vc1 $expected 1e-6
} -result 1

test tune-2 {a target out of reach fails} -body {
    ::lpf::composite::tune $ramp 1e9 1 1 1e9 100e3 0.9
} -returnCodes error -match glob -result {*out of reach*}

test tune-3 {VC2 outside the fit fails} -body {
    ::lpf::composite::tune $ramp 210e3 1 1 1e9 100e3 0.5
} -returnCodes error -match glob -result {*outside the fitted range*}

# DESIGN AGAINST THE SCHEMATIC

# Unit counts of one instance array in a schematic, by name
proc units {path name} {
    set in [open $path]
    set text [read $in]
    close $in
    if {![regexp "name=${name}\\\[(\\d+):(\\d+)\\\]" $text - high low]} {
        error "$name is not an instance array in $path"
    }
    return [expr {$high - $low + 1}]
}

test schematic-1 {lpf_rmos holds the unit counts of the design, k = 1/4 in the 400 kHz network} -body {
    set design $::lpf::composite::design
    set path [file join $root cells lpf_rmos.sch]
    set counts {}
    foreach half {P N} {
        lappend counts \
            [expr {[units $path R1${half}_LO] == [dict get $design r1Units]}] \
            [expr {[units $path R2${half}_LO] == [dict get $design r2Units]}] \
            [expr {[units $path M1${half}_LO] == [dict get $design n1]}] \
            [expr {[units $path M2${half}_LO] == [dict get $design n2]}] \
            [expr {[units $path SS${half}_LO] == [dict get $design switchUnits]}] \
            [expr {[units $path SC${half}_LO] == [dict get $design switchUnits]}] \
            [expr {[units $path R1${half}_HI] * 4 == [dict get $design r1Units]}] \
            [expr {[units $path R2${half}_HI] * 4 == [dict get $design r2Units]}] \
            [expr {[units $path M1${half}_HI] == 4 * [dict get $design n1]}] \
            [expr {[units $path M2${half}_HI] == 4 * [dict get $design n2]}] \
            [expr {[units $path SS${half}_HI] == 4 * [dict get $design switchUnits]}] \
            [expr {[units $path SC${half}_HI] == 4 * [dict get $design switchUnits]}]
    }
    lsort -unique $counts
} -result 1

test schematic-2 {a missing array is reported} -body {
    units [file join $root cells lpf_rmos.sch] R9P_LO
} -returnCodes error -match glob -result {*is not an instance array*}

cleanupTests
