package require tcltest 2.5
namespace import ::tcltest::*

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib tcl]
package require lpf::measure 1.0
namespace import ::lpf::measure::*

# HELPERS

# "ok" when every value of ACTUAL is within TOLERANCE of EXPECTED, else what differs.
proc near {actual expected tolerance} {
    if {[llength $actual] != [llength $expected]} {
        return "got {$actual}, expected {$expected}"
    }
    foreach a $actual e $expected {
        if {![string is double -strict $a] || $a != $a || abs($a - $e) > $tolerance} {
            return "got {$actual}, expected {$expected} +/- $tolerance"
        }
    }
    return ok
}

proc relative {actual expected fraction} {
    return [near $actual $expected [expr {abs($expected) * $fraction}]]
}

# Time points from START to STOP with each inner point moved by up to JITTER of a step.
proc jittered {start stop count jitter seed} {
    expr {srand($seed)}
    set step [expr {($stop - $start) / ($count - 1.0)}]
    set times [list $start]
    for {set i 1} {$i < $count - 1} {incr i} {
        lappend times [expr {$start + $step * ($i + $jitter * (2.0 * rand() - 1.0))}]
    }
    lappend times $stop
    return $times
}

proc logGrid {start stop perDecade} {
    set count [expr {int(round(log10($stop / $start) * $perDecade))}]
    set freqs {}
    for {set i 0} {$i <= $count} {incr i} {
        lappend freqs [expr {$start * 10.0 ** (double($i) / $perDecade)}]
    }
    return $freqs
}

# Sum of cosines, each TERM {order amplitude phase_deg} of F.
proc waveform {times f terms {offset 0.0}} {
    set pi [expr {acos(-1.0)}]
    set values {}
    foreach time $times {
        set value $offset
        foreach term $terms {
            lassign $term order amplitude phase
            set value [expr {$value + $amplitude * cos(2.0 * $pi * $order * $f * $time + $phase * $pi / 180.0)}]
        }
        lappend values $value
    }
    return $values
}

# Loop gain A0 / product of (1 + j f / pole), as {re im} lists.
proc loopGain {freqs gain poles} {
    set re {}
    set im {}
    foreach f $freqs {
        set real $gain
        set imaginary 0.0
        foreach pole $poles {
            set d [expr {1.0 + ($f / $pole) ** 2}]
            set x [expr {($real + $imaginary * $f / $pole) / $d}]
            set imaginary [expr {($imaginary - $real * $f / $pole) / $d}]
            set real $x
        }
        lappend re $real
        lappend im $imaginary
    }
    return [list $re $im]
}

# Loop gain from magnitude and phase in degrees.
proc polarGain {magnitudes phases} {
    set re {}
    set im {}
    foreach m $magnitudes p $phases {
        set angle [expr {$p * acos(-1.0) / 180.0}]
        lappend re [expr {$m * cos($angle)}]
        lappend im [expr {$m * sin($angle)}]
    }
    return [list $re $im]
}

proc transfer {xs script} {
    set ys {}
    foreach x $xs {
        lappend ys [apply [list x $script] $x]
    }
    return $ys
}

proc sweep {start stop step} {
    set count [expr {int(round(($stop - $start) / $step))}]
    set xs {}
    for {set i 0} {$i <= $count} {incr i} {
        lappend xs [expr {$start + $i * $step}]
    }
    return $xs
}

# POLYFIT

test polyfit-1.1 {cubic recovered exactly} -body {
    set xs [sweep -0.2 0.2 0.01]
    set ys [transfer $xs {expr {0.3 - 2.0 * $x + 5.0 * $x ** 2 - 7.0 * $x ** 3}}]
    near [polyfit $xs $ys {0 1 2 3}] {0.3 -2.0 5.0 -7.0} 1e-9
} -result ok

test polyfit-1.2 {odd fit ignores even terms on a symmetric sweep} -body {
    set xs [sweep -1.0 1.0 0.05]
    set ys [transfer $xs {expr {0.5 + 3.0 * $x + 2.0 * $x ** 2 - 0.25 * $x ** 3}}]
    near [polyfit $xs $ys {1 3}] {3.0 -0.25} 1e-9
} -result ok

test polyfit-1.3 {coefficients follow the order of powers} -body {
    near [polyfit {1 2 3 4} {5 7 9 11} {1 0}] {2.0 3.0} 1e-12
} -result ok

test polyfit-1.4 {least squares line through three points} -body {
    near [polyfit {0 1 2} {0 1 0} {0 1}] {0.3333333333333333 0.0} 1e-12
} -result ok

test polyfit-1.5 {large x offsets keep their precision} -body {
    set xs [sweep 1e5 1.001e5 10.0]
    set ys [transfer $xs {expr {1e-3 * $x + 4.0}}]
    near [polyfit $xs $ys {0 1}] {4.0 1e-3} 1e-6
} -result ok

test polyfit-2.1 {fewer points than coefficients} -body {
    polyfit {1 2} {1 2} {0 1 2}
} -returnCodes error -match glob -result {*2 points for 3 coefficients*}

test polyfit-2.2 {singular when every x is the same} -body {
    polyfit {1 1 1} {1 2 3} {0 1}
} -returnCodes error -match glob -result {*singular*}

test polyfit-2.3 {repeated power is singular} -body {
    polyfit {1 2 3} {1 2 3} {1 1}
} -returnCodes error -match glob -result {*repeat*}

test polyfit-2.4 {empty x} -body {
    polyfit {} {} {0 1}
} -returnCodes error -match glob -result {*empty*}

test polyfit-2.5 {unequal lengths} -body {
    polyfit {1 2 3} {1 2} {0}
} -returnCodes error -match glob -result {*unequal length*}

test polyfit-2.6 {word in y} -body {
    polyfit {1 2 3} {1 abc 3} {0 1}
} -returnCodes error -match glob -result {*not a number: 'abc'*}

test polyfit-2.7 {NaN in x} -body {
    polyfit {1 NaN 3} {1 2 3} {0 1}
} -returnCodes error -match glob -result {*NaN*}

test polyfit-2.8 {empty powers} -body {
    polyfit {1 2 3} {1 2 3} {}
} -returnCodes error -match glob -result {*powers is empty*}

test polyfit-2.9 {negative power} -body {
    polyfit {1 2 3} {1 2 3} {0 -1}
} -returnCodes error -match glob -result {*power must be an integer*}

# HD2_DBC

test hd2_dbc-1.1 {quadratic curve gives k A / 2} -body {
    set xs [sweep -0.2 0.2 0.005]
    set ys [transfer $xs {expr {2.0 * ($x + 0.1 * $x ** 2)}}]
    near [hd2_dbc $xs $ys 0.2] -40.0 1e-6
} -result ok

test hd2_dbc-1.2 {cubic term compresses the fundamental} -body {
    set xs [sweep -0.2 0.2 0.005]
    set ys [transfer $xs {expr {$x + 0.05 * $x ** 2 - 0.5 * $x ** 3}}]
    near [hd2_dbc $xs $ys 0.2] [expr {20.0 * log10(0.001 / 0.197)}] 1e-6
} -result ok

test hd2_dbc-1.3 {only points within the amplitude are fitted} -body {
    set xs [sweep -0.4 0.4 0.005]
    set ys [transfer $xs {
        set y [expr {2.0 * ($x + 0.1 * $x ** 2)}]
        if {abs($x) > 0.2} {
            set y [expr {$y + 10.0 * (abs($x) - 0.2) ** 2}]
        }
        return $y
    }]
    near [hd2_dbc $xs $ys 0.2] -40.0 1e-6
} -result ok

test hd2_dbc-1.4 {falling curve gives the same magnitude} -body {
    set xs [sweep 0.2 -0.2 -0.005]
    set ys [transfer $xs {expr {-2.0 * ($x - 0.1 * $x ** 2)}}]
    near [hd2_dbc $xs $ys 0.2] -40.0 1e-6
} -result ok

test hd2_dbc-2.1 {sweep short of the negative peak} -body {
    set xs [sweep -0.1 0.3 0.01]
    hd2_dbc $xs [transfer $xs {expr {$x + 0.1 * $x ** 2}}] 0.2
} -returnCodes error -match glob -result {*does not span*}

test hd2_dbc-2.2 {sweep short of the positive peak} -body {
    set xs [sweep -0.3 0.1 0.01]
    hd2_dbc $xs [transfer $xs {expr {$x + 0.1 * $x ** 2}}] 0.2
} -returnCodes error -match glob -result {*does not span*}

test hd2_dbc-2.3 {zero amplitude} -body {
    hd2_dbc {-1 0 1 2} {-1 0 1 2} 0
} -returnCodes error -match glob -result {*amplitude must be positive*}

test hd2_dbc-2.4 {garbled inputs} -body {
    set messages {}
    foreach arguments {
        {{} {} 0.2}
        {{-0.2 0 0.2} {1 2} 0.2}
        {{-0.2 0 0.2 0.1} {1 abc 2 3} 0.2}
        {{-0.2 0 0.2 0.1} {1 2 3 4} NaN}
        {{-0.2 NaN 0.2 0.1} {1 2 3 4} 0.2}
    } {
        lappend messages [catch {hd2_dbc {*}$arguments}]
    }
    set messages
} -result {1 1 1 1 1}

# TONE AND HARMONICS

test tone-1.1 {amplitude and cosine phase on a jittered grid} -body {
    set f 1e5
    set times [jittered 0.0 [expr {5.0 / $f}] 5001 0.4 11]
    near [tone $times [waveform $times $f {{1 0.5 30.0}}] $f] {0.5 30.0} 1e-3
} -result ok

test tone-1.2 {a sine has phase -90} -body {
    set f 1e3
    set times [jittered 0.0 [expr {3.0 / $f}] 3001 0.4 12]
    near [tone $times [waveform $times $f {{1 1.0 -90.0}}] $f] {1.0 -90.0} 1e-3
} -result ok

test tone-1.3 {window of whole periods is taken from the end} -body {
    set f 1e4
    set times [jittered 0.0 [expr {3.5 / $f}] 3501 0.3 13]
    set values {}
    foreach time $times value [waveform $times $f {{1 0.2 45.0}}] {
        lappend values [expr {$time < 0.4 / $f ? 5.0 : $value}]
    }
    near [tone $times $values $f] {0.2 45.0} 1e-3
} -result ok

test tone-1.4 {other tones on whole periods do not leak} -body {
    set f 1e5
    set times [jittered 0.0 [expr {10.0 / $f}] 20001 0.4 14]
    set values [waveform $times [expr {$f / 10.0}] {{1 1.0 0.0} {10 0.3 -60.0} {40 0.1 20.0}}]
    list [near [tone $times $values [expr {$f / 10.0}]] {1.0 0.0} 2e-3] \
        [near [tone $times $values $f] {0.3 -60.0} 2e-3] \
        [near [tone $times $values [expr {4.0 * $f}] 32] {0.1 20.0} 0.05]
} -result {ok ok ok}

test tone-2.1 {record shorter than one period} -body {
    tone {0 1e-6 2e-6} {0 1 0} 1e5
} -returnCodes error -match glob -result {*shorter than one period*}

test tone-2.2 {time running backwards} -body {
    tone {0 2e-5 1e-5 3e-5} {0 1 0 1} 1e5
} -returnCodes error -match glob -result {*not non-decreasing*}

test tone-2.3 {garbled inputs} -body {
    set codes {}
    foreach arguments {
        {{} {} 1e3}
        {{0 1 2} {0 1} 1}
        {{0 1 2} {0 abc 1} 1}
        {{0 1 NaN} {0 1 0} 1}
        {{0 1 2} {0 1 0} NaN}
        {{0 1 2} {0 1 0} 0}
        {{0 1 2} {0 1 0} 1 2}
    } {
        lappend codes [catch {tone {*}$arguments}]
    }
    set codes
} -result {1 1 1 1 1 1 1}

test harmonics-1.1 {three harmonics over an offset} -body {
    set f 2e4
    set times [jittered 0.0 [expr {4.0 / $f}] 4001 0.4 21]
    set values [waveform $times $f {{1 1.0 0.0} {2 0.1 90.0} {3 0.02 45.0}} 0.3]
    near [harmonics $times $values $f 4] {1.0 0.1 0.02 0.0} 1e-4
} -result ok

test harmonics-2.1 {zero count} -body {
    harmonics {0 1 2} {0 1 0} 1 0
} -returnCodes error -match glob -result {*count must be an integer*}

# THD_DB

test thd_db-1.1 {1 V and 10 mV at 2 f0 give -40 dB} -body {
    set f 1e5
    set times [jittered 0.0 [expr {5.0 / $f}] 5001 0.4 31]
    near [thd_db $times [waveform $times $f {{1 1.0 0.0} {2 0.01 30.0}}] $f] -40.0 0.1
} -result ok

test thd_db-1.2 {count limits the harmonics summed} -body {
    set f 1e5
    set times [jittered 0.0 [expr {5.0 / $f}] 5001 0.4 32]
    set values [waveform $times $f {{1 1.0 0.0} {2 0.01 0.0} {3 0.01 0.0}}]
    list [near [thd_db $times $values $f 2] -40.0 0.1] \
        [near [thd_db $times $values $f] [expr {-40.0 + 10.0 * log10(2.0)}] 0.1]
} -result {ok ok}

test thd_db-2.1 {one harmonic is no distortion figure} -body {
    thd_db {0 1 2} {0 1 0} 1 1
} -returnCodes error -match glob -result {*count must be an integer of at least 2*}

test thd_db-2.2 {no signal} -body {
    thd_db {0 1 2 3} {0 0 0 0} 1
} -returnCodes error -match glob -result {*no fundamental*}

# F3DB

test f3db-1.1 {second-order Butterworth on a log grid} -body {
    set f0 1e5
    set freqs [logGrid 1e3 1e7 20]
    set gains {}
    foreach f $freqs {
        lappend gains [expr {6.0 - 10.0 * log10(1.0 + ($f / $f0) ** 4)}]
    }
    relative [f3db $freqs $gains] $f0 0.005
} -result ok

test f3db-1.2 {first fall is taken, not a later one} -body {
    relative [f3db {1e3 1e4 1e5 1e6} {0.0 -6.0 0.0 -6.0}] [expr {10.0 ** 3.5}] 1e-12
} -result ok

test f3db-1.3 {interpolation is linear in log f} -body {
    relative [f3db {1e3 1e5} {0.0 -6.0}] 1e4 1e-12
} -result ok

test f3db-2.1 {gain never falls} -body {
    f3db {1 10 100} {0 -1 -2.9}
} -returnCodes error -match glob -result {*never falls 3 dB*}

test f3db-2.2 {frequencies not increasing} -body {
    f3db {1 100 10} {0 -1 -6}
} -returnCodes error -match glob -result {*not increasing*}

test f3db-2.3 {garbled inputs} -body {
    set codes {}
    foreach arguments {
        {{} {}}
        {{1} {0}}
        {{1 10 100} {0 -6}}
        {{1 10 100} {0 abc -6}}
        {{1 10 100} {0 NaN -6}}
        {{0 10 100} {0 -1 -6}}
    } {
        lappend codes [catch {f3db {*}$arguments}]
    }
    set codes
} -result {1 1 1 1 1 1}

# LOOP_MARGIN AND GBW

test loop_margin-1.1 {two-pole loop against the analytic margin} -body {
    lassign {1000.0 1e3 1e6} gain p1 p2
    set a [expr {1.0 / ($p1 * $p2) ** 2}]
    set b [expr {1.0 / $p1 ** 2 + 1.0 / $p2 ** 2}]
    set c [expr {1.0 - $gain ** 2}]
    set ugf [expr {sqrt((-$b + sqrt($b ** 2 - 4.0 * $a * $c)) / (2.0 * $a))}]
    set margin [expr {180.0 - (atan($ugf / $p1) + atan($ugf / $p2)) * 180.0 / acos(-1.0)}]
    set freqs [logGrid 10.0 1e9 50]
    lassign [loopGain $freqs $gain [list $p1 $p2]] re im
    lassign [loop_margin $freqs $re $im] pm f
    list [near $pm $margin 0.1] [relative $f $ugf 0.002]
} -result {ok ok}

test loop_margin-1.2 {phase unwrapped past -180 gives a negative margin} -body {
    set freqs [logGrid 10.0 1e7 50]
    lassign [loopGain $freqs 100.0 {1e3 1e3 1e3}] re im
    set x [expr {sqrt(100.0 ** (2.0 / 3.0) - 1.0)}]
    set margin [expr {180.0 - 3.0 * atan($x) * 180.0 / acos(-1.0)}]
    lassign [loop_margin $freqs $re $im] pm f
    list [near $pm $margin 0.2] [relative $f [expr {1e3 * $x}] 0.002]
} -result {ok ok}

test loop_margin-1.3 {worst of three crossings, lowest one worst} -body {
    lassign [polarGain {10 0.1 10 0.1} {0 -140 -60 -40}] re im
    near [loop_margin {1e3 1e4 1e5 1e6} $re $im] [list 80.0 [expr {10.0 ** 4.5}]] 1e-6
} -result ok

test loop_margin-1.4 {worst of three crossings, highest one worst} -body {
    lassign [polarGain {10 0.1 10 0.1} {0 -60 -160 -100}] re im
    near [loop_margin {1e3 1e4 1e5 1e6} $re $im] [list 50.0 [expr {10.0 ** 5.5}]] 1e-6
} -result ok

test loop_margin-1.5 {worst of two crossings in either order} -body {
    lassign [polarGain {10 0.1 10} {-100 -120 -170}] re im
    set falling [loop_margin {1e3 1e4 1e5} $re $im]
    lassign [polarGain {10 0.1 10} {-170 -120 -100}] re im
    set rising [loop_margin {1e3 1e4 1e5} $re $im]
    list [near $falling [list 35.0 [expr {10.0 ** 4.5}]] 1e-6] \
        [near $rising [list 35.0 [expr {10.0 ** 3.5}]] 1e-6]
} -result {ok ok}

test loop_margin-2.1 {|T| stays above one} -body {
    lassign [polarGain {100 50 2} {0 -45 -90}] re im
    loop_margin {1 10 100} $re $im
} -returnCodes error -match glob -result {*never crosses 1*}

test loop_margin-2.2 {|T| stays below one} -body {
    lassign [polarGain {0.9 0.5 0.2} {0 -45 -90}] re im
    loop_margin {1 10 100} $re $im
} -returnCodes error -match glob -result {*never crosses 1*}

test loop_margin-2.3 {garbled inputs} -body {
    set codes {}
    foreach arguments {
        {{} {} {}}
        {{1 10} {10 0.1} {0}}
        {{1 10} {10 abc} {0 0}}
        {{1 10} {10 0.1} {0 NaN}}
        {{10 1} {10 0.1} {0 0}}
    } {
        lappend codes [catch {loop_margin {*}$arguments}]
    }
    set codes
} -result {1 1 1 1 1}

test loop_margin-1.6 {a crossing a turn away from the lowest frequency is read within one turn} -body {
    lassign [polarGain {100 10 2 0.5} {0 120 210 260}] re im
    lassign [loop_margin {1e3 1e4 1e5 1e6} $re $im] pm f
    list [near $pm 55.0 1e-9] [relative $f [expr {10.0 ** 5.5}] 1e-9]
} -result {ok ok}

test loop_margin-1.7 {a margin just past 180 reads as the same loop a turn down} -body {
    lassign [polarGain {10 0.1} {0 10}] re im
    near [lindex [loop_margin {1e3 1e4} $re $im] 0] -175.0 1e-9
} -result ok

test loop_margin-2.4 {a crossing with too coarse a phase step can't be read} -body {
    set freqs [logGrid 10.0 1e7 50]
    lassign [loopGain $freqs 100.0 {1e3 1e3 1e3}] re im
    list [catch {loop_margin $freqs $re $im 30} message] [string match {*can't be read*} $message] \
        [catch {loop_margin {1e3 1e4 1e5 1e6} {*}[polarGain {100 10 2 0.5} {0 120 210 260}] 30} message] \
        [string match {*50.0 degrees across*} $message] [catch {loop_margin {1 10} {10 0.1} {0 0} 0}]
} -result {0 0 1 1 1}

# TIAN'S METHOD

# Tv and Ti of a loop T broken between a return side of impedance ZR and a
# forward side of impedance ZF, with A = ZR / ZF.
proc injections {re im aRe aIm} {
    set tv {{} {}}
    set ti {{} {}}
    set size [expr {$aRe ** 2 + $aIm ** 2}]
    set bRe [expr {$aRe / $size}]
    set bIm [expr {-$aIm / $size}]
    foreach x $re y $im {
        # Tv = T (1 + A) + A, Ti = T (1 + 1 / A) + 1 / A
        lset tv 0 end+1 [expr {$x * (1.0 + $aRe) - $y * $aIm + $aRe}]
        lset tv 1 end+1 [expr {$x * $aIm + $y * (1.0 + $aRe) + $aIm}]
        lset ti 0 end+1 [expr {$x * (1.0 + $bRe) - $y * $bIm + $bRe}]
        lset ti 1 end+1 [expr {$x * $bIm + $y * (1.0 + $bRe) + $bIm}]
    }
    return [list {*}$tv {*}$ti]
}

test tian-1.1 {the loop gain comes back from both injections at any impedance ratio} -body {
    set freqs [logGrid 10.0 1e8 10]
    lassign [loopGain $freqs 200.0 {1e4 3e6}] re im
    set results {}
    foreach {aRe aIm} {0.3 0 20.0 -5.0 1e-4 0} {
        lassign [tian {*}[injections $re $im $aRe $aIm]] backRe backIm
        set worst 0.0
        foreach x $re y $im p $backRe q $backIm {
            set worst [expr {max($worst, hypot($p - $x, $q - $y) / hypot($x, $y))}]
        }
        lappend results [expr {$worst < 1e-9}]
    }
    set results
} -result {1 1 1}

test tian-1.2 {voltage injection alone reads high with a low forward impedance} -body {
    lassign [injections {100.0} {0.0} 1.0 0.0] tvRe tvIm tiRe tiIm
    list $tvRe [near [lindex [tian $tvRe $tvIm $tiRe $tiIm] 0] 100.0 1e-9]
} -result {201.0 ok}

test tian-1.3 {the injections may come in either order} -body {
    lassign [injections {50.0 -3.0} {-20.0 1.0} 4.0 1.0] tvRe tvIm tiRe tiIm
    expr {[tian $tvRe $tvIm $tiRe $tiIm] eq [tian $tiRe $tiIm $tvRe $tvIm]}
} -result 1

test tian-2.1 {garbled inputs} -body {
    set codes {}
    foreach arguments {
        {{} {} {} {}}
        {{1 2} {0 0} {1} {0}}
        {{1} {abc} {1} {0}}
        {{1} {0} {NaN} {0}}
        {{-1} {0} {-1} {0}}
    } {
        lappend codes [catch {tian {*}$arguments}]
    }
    set codes
} -result {1 1 1 1 1}

test loop_dc_db-1.1 {gain at the first frequency} -body {
    near [loop_dc_db {100.0 1.0} {-5.0 -50.0}] [expr {20.0 * log10(hypot(100.0, 5.0))}] 1e-9
} -result ok

test loop_dc_db-2.1 {positive feedback at the first frequency fails} -body {
    loop_dc_db {-100.0 1.0} {5.0 -50.0}
} -returnCodes error -match glob -result {*no negative feedback*}

test loop_dc_db-2.2 {garbled inputs} -body {
    list [catch {loop_dc_db {} {}}] [catch {loop_dc_db {1 2} {0}}] [catch {loop_dc_db {abc} {0}}]
} -result {1 1 1}

# VECTOR MARGIN

test vector_margin-1.1 {closest approach to -1, in either order} -body {
    lassign [polarGain {10 1.5 0.5 0.1} {0 -150 -170 -90}] re im
    set forward [vector_margin {1e3 1e4 1e5 1e6} $re $im]
    lassign [polarGain {10 0.5 1.5 0.1} {0 -170 -150 -90}] re im
    set swapped [vector_margin {1e3 1e4 1e5 1e6} $re $im]
    set expected [expr {hypot(1.0 + 0.5 * cos(-170.0 * acos(-1.0) / 180.0), 0.5 * sin(-170.0 * acos(-1.0) / 180.0))}]
    list [near $forward [list $expected 1e5] 1e-9] [near $swapped [list $expected 1e4] 1e-9]
} -result {ok ok}

test vector_margin-1.2 {a single pole never comes closer than 1} -body {
    set freqs [logGrid 1.0 1e8 20]
    lassign [loopGain $freqs 1e3 {10.0}] re im
    near [lindex [vector_margin $freqs $re $im] 0] 1.0 1e-3
} -result ok

test vector_margin-2.1 {garbled inputs} -body {
    list [catch {vector_margin {} {} {}}] [catch {vector_margin {1 10} {1} {0 0}}] \
        [catch {vector_margin {10 1} {1 1} {0 0}}] [catch {vector_margin {1 10} {1 NaN} {0 0}}]
} -result {1 1 1 1}

test gbw-1.1 {single pole gives A0 times the pole} -body {
    set freqs [logGrid 1.0 1e8 50]
    lassign [loopGain $freqs 1e4 {100.0}] re im
    relative [gbw $freqs $re $im] [expr {100.0 * sqrt(1e8 - 1.0)}] 0.001
} -result ok

test gbw-1.2 {first of several crossings} -body {
    lassign [polarGain {10 0.1 10 0.1} {0 -60 -160 -100}] re im
    relative [gbw {1e3 1e4 1e5 1e6} $re $im] [expr {10.0 ** 3.5}] 1e-9
} -result ok

test gbw-2.1 {no crossing} -body {
    gbw {1 10} {0.5 0.2} {0 0}
} -returnCodes error -match glob -result {*never crosses 1*}

test gbw-2.2 {garbled inputs} -body {
    list [catch {gbw {} {} {}}] [catch {gbw {1 10} {2 0.5} {0}}] \
        [catch {gbw {1 10} {2 abc} {0 0}}] [catch {gbw {1 10} {2 NaN} {0 0}}]
} -result {1 1 1 1}

# SETTLE_TIME

proc exponential {times start level tau {final 1.0}} {
    set values {}
    foreach time $times {
        if {$time < $start} {
            lappend values $level
        } else {
            lappend values [expr {$final + ($level - $final) * exp(-($time - $start) / $tau)}]
        }
    }
    return $values
}

test settle_time-1.1 {rising exponential settles at tau ln(1/tolerance)} -body {
    set times [jittered 0.0 10e-6 10001 0.4 41]
    relative [settle_time $times [exponential $times 0.0 0.0 1e-6] 1.0 0.01] \
        [expr {1e-6 * log(100.0)}] 0.001
} -result ok

test settle_time-1.2 {falling exponential settles at the same time} -body {
    set times [jittered 0.0 10e-6 10001 0.4 42]
    relative [settle_time $times [exponential $times 0.0 2.0 1e-6] 1.0 0.01] \
        [expr {1e-6 * log(100.0)}] 0.001
} -result ok

test settle_time-1.3 {time counts from the start given} -body {
    set times [jittered 0.0 10e-6 10001 0.4 43]
    set values [exponential $times 2e-6 0.0 1e-6]
    list [relative [settle_time $times $values 1.0 0.01 2e-6] [expr {1e-6 * log(100.0)}] 0.001] \
        [relative [settle_time $times $values 1.0 0.01] [expr {2e-6 + 1e-6 * log(100.0)}] 0.001]
} -result {ok ok}

test settle_time-1.4 {last exit counts, not the first entry} -body {
    near [settle_time {0 1 2 3 4 5} {0 1.5 0.5 1.05 1.0 1.0} 1.0 0.1] [expr {2.0 + 0.4 / 0.55}] 1e-12
} -result ok

test settle_time-1.5 {zero when inside from the start} -body {
    settle_time {0 1 2 3} {1.01 0.99 1.0 1.0} 1.0 0.05
} -result 0.0

test settle_time-1.6 {zero when inside from a later start} -body {
    settle_time {0 1 2 3} {0.0 1.01 1.0 1.0} 1.0 0.05 1.5
} -result 0.0

test settle_time-2.1 {never settled} -body {
    settle_time {0 1 2 3} {0 0.5 0.9 0.95} 1.0 0.01
} -returnCodes error -match glob -result {*never settled*}

test settle_time-2.2 {start before the record} -body {
    settle_time {0 1 2 3} {0 1 1 1} 1.0 0.01 -1
} -returnCodes error -match glob -result {*outside the record*}

test settle_time-2.3 {start after the record} -body {
    settle_time {0 1 2 3} {0 1 1 1} 1.0 0.01 4
} -returnCodes error -match glob -result {*outside the record*}

test settle_time-2.4 {garbled inputs} -body {
    set codes {}
    foreach arguments {
        {{} {} 1.0 0.01}
        {{0 1 2} {0 1} 1.0 0.01}
        {{0 1 2} {0 abc 1} 1.0 0.01}
        {{0 1 2} {0 NaN 1} 1.0 0.01}
        {{0 1 2} {0 1 1} NaN 0.01}
        {{0 1 2} {0 1 1} 1.0 0}
        {{0 1 2} {0 1 1} 1.0 0.01 abc}
    } {
        lappend codes [catch {settle_time {*}$arguments}]
    }
    set codes
} -result {1 1 1 1 1 1 1}

# OVERSHOOT

# Step of a second-order system with damping ZETA at 1 rad/s from INITIAL to FINAL at START
proc secondOrder {times start initial final zeta} {
    set wd [expr {sqrt(1.0 - $zeta ** 2)}]
    set values {}
    foreach time $times {
        if {$time < $start} {
            lappend values $initial
            continue
        }
        set t [expr {$time - $start}]
        set shape [expr {1.0 - exp(-$zeta * $t) * (cos($wd * $t) + $zeta / $wd * sin($wd * $t))}]
        lappend values [expr {$initial + ($final - $initial) * $shape}]
    }
    return $values
}

test overshoot_pct-1.1 {second-order step, rising and falling} -body {
    set times [jittered 0.0 40.0 8001 0.4 51]
    set expected [expr {100.0 * exp(-acos(-1.0) * 0.5 / sqrt(0.75))}]
    list [relative [overshoot_pct $times [secondOrder $times 2.0 0.45 0.47 0.5] 0.45 0.47] $expected 0.002] \
        [relative [overshoot_pct $times [secondOrder $times 2.0 0.47 0.45 0.5] 0.47 0.45] $expected 0.002]
} -result {ok ok}

test overshoot_pct-1.2 {a move that never passes its final value} -body {
    set times [jittered 0.0 10e-6 1001 0.4 52]
    overshoot_pct $times [exponential $times 1e-6 0.0 1e-6] 0.0 1.0
} -result 0.0

test overshoot_pct-1.3 {a small final move against its own size} -body {
    near [overshoot_pct {0 1 2 3} {1.0 1.003 1.0015 1.001} 1.0 1.001] 200.0 1e-9
} -result ok

test overshoot_pct-1.4 {only from the time given} -body {
    near [list [overshoot_pct {0 1 2 3} {2.0 0.0 1.2 1.0} 0.0 1.0] \
              [overshoot_pct {0 1 2 3} {2.0 0.0 1.2 1.0} 0.0 1.0 1]] {100.0 20.0} 1e-9
} -result ok

test overshoot_pct-2.1 {no move to refer to} -body {
    overshoot_pct {0 1 2} {1 1 1} 1.0 1.0
} -returnCodes error -match glob -result {*no move*}

test overshoot_pct-2.2 {garbled inputs} -body {
    set codes {}
    foreach arguments {
        {{} {} 0 1}
        {{0 1 2} {0 1} 0 1}
        {{0 1 2} {0 abc 1} 0 1}
        {{0 1 2} {0 1 1} NaN 1}
        {{2 1 0} {0 1 1} 0 1}
        {{0 1 2} {0 1 1} 0 1 3}
    } {
        lappend codes [catch {overshoot_pct {*}$arguments}]
    }
    set codes
} -result {1 1 1 1 1 1}

# WORST AND DB

test worst-1.1 {largest and smallest in both orders} -body {
    list [worst max {3 -1 7 2}] [worst max {7 2 3 -1}] [worst min {3 -1 7 2}] [worst min {7 2 3 -1}]
} -result {7 7 -1 -1}

test worst-1.2 {negative values} -body {
    list [worst max {-5 -2.5}] [worst min {-2.5 -5}]
} -result {-2.5 -5}

test worst-2.1 {empty list} -body {
    worst max {}
} -returnCodes error -match glob -result {*empty*}

test worst-2.2 {word in the list} -body {
    worst min {1 abc 2}
} -returnCodes error -match glob -result {*not a number: 'abc'*}

test worst-2.3 {NaN in the list} -body {
    worst max {1 NaN 2}
} -returnCodes error -match glob -result {*NaN*}

test worst-2.4 {unknown operation} -body {
    worst mean {1 2}
} -returnCodes error -match glob -result {*must be max or min*}

test db-1.1 {ratios above and below one} -body {
    list [near [db 10] 20.0 1e-12] [near [db 0.5] -6.020599913279624 1e-12]
} -result {ok ok}

test db-2.1 {zero, negative and garbled ratios} -body {
    list [catch {db 0}] [catch {db -1}] [catch {db abc}] [catch {db NaN}] [catch {db {}}]
} -result {1 1 1 1 1}

cleanupTests
