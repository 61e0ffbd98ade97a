package require Tcl 8.6
package provide lpf::measure 1.0

namespace eval ::lpf::measure {
    namespace export polyfit hd2_dbc tone harmonics thd_db f3db loop_margin vector_margin gbw tian loop_dc_db settle_time overshoot_pct worst db
}

# INPUT CHECKS

# Returns VALUES as doubles, or fails naming WHERE and the bad element.
proc ::lpf::measure::Numbers {where values {minimum 1}} {
    if {[catch {llength $values} count]} {
        error "$where is not a list: $count"
    }
    if {$count == 0} {
        error "$where is empty"
    }
    if {$count < $minimum} {
        error "$where has $count values, at least $minimum are needed"
    }
    set result {}
    set index 0
    foreach value $values {
        lappend result [Number "$where element $index" $value]
        incr index
    }
    return $result
}

proc ::lpf::measure::Number {where value} {
    if {![string is double -strict $value]} {
        error "$where is not a number: '$value'"
    }
    if {$value != $value} {
        error "$where is NaN"
    }
    set value [expr {double($value)}]
    if {abs($value) > 1.7976931348623157e308} {
        error "$where is infinite"
    }
    return $value
}

proc ::lpf::measure::Count {where value minimum} {
    if {![string is entier -strict $value] || $value < $minimum} {
        error "$where must be an integer of at least $minimum, got '$value'"
    }
    return [expr {int($value)}]
}

proc ::lpf::measure::SameLength {where args} {
    set lengths {}
    foreach list $args {
        lappend lengths [llength $list]
    }
    if {[llength [lsort -unique $lengths]] > 1} {
        error "$where: lists of unequal length ([join $lengths {, }])"
    }
}

proc ::lpf::measure::Increasing {where values {strict 1}} {
    set previous [lindex $values 0]
    set index 0
    foreach value [lrange $values 1 end] {
        incr index
        if {$value < $previous || ($strict && $value == $previous)} {
            set kind [expr {$strict ? "increasing" : "non-decreasing"}]
            error "$where is not $kind at element $index ($previous then $value)"
        }
        set previous $value
    }
}

# POLYNOMIAL FIT

# Least squares by modified Gram-Schmidt on the Vandermonde columns, with x
# scaled to [-1, 1] first. Normal equations lose too many digits on fine sweeps.
proc ::lpf::measure::polyfit {x y powers} {
    set x [Numbers "polyfit x" $x]
    set y [Numbers "polyfit y" $y]
    SameLength "polyfit x and y" $x $y
    if {![llength $powers]} {
        error "polyfit powers is empty"
    }
    set orders {}
    foreach power $powers {
        lappend orders [Count "polyfit power" $power 0]
    }
    if {[llength [lsort -unique -integer $orders]] != [llength $orders]} {
        error "polyfit powers repeat: $powers"
    }
    set points [llength $x]
    set terms [llength $orders]
    if {$points < $terms} {
        error "polyfit has $points points for $terms coefficients"
    }

    # Scaled columns
    set scale 0.0
    foreach value $x {
        set scale [expr {max($scale, abs($value))}]
    }
    if {$scale == 0.0} {
        set scale 1.0
    }
    set columns {}
    foreach order $orders {
        set column {}
        foreach value $x {
            lappend column [expr {($value / $scale) ** $order}]
        }
        lappend columns $column
    }

    # Orthogonalization
    set basis {}
    set triangle {}
    set targets {}
    set residual $y
    for {set k 0} {$k < $terms} {incr k} {
        set vector [lindex $columns $k]
        set size [Norm $vector]
        set row [lrepeat $terms 0.0]
        for {set j 0} {$j < $k} {incr j} {
            set unit [lindex $basis $j]
            set projection [Dot $unit $vector]
            lset row $j $projection
            set vector [Axpy [expr {-$projection}] $unit $vector]
        }
        set length [Norm $vector]
        if {$size == 0.0 || $length <= 1e-10 * $size} {
            error "polyfit is singular: x^[lindex $orders $k] is not independent of the other powers over these points"
        }
        lset row $k $length
        set unit {}
        foreach value $vector {
            lappend unit [expr {$value / $length}]
        }
        lappend basis $unit
        lappend triangle $row
        set projection [Dot $unit $residual]
        lappend targets $projection
        set residual [Axpy [expr {-$projection}] $unit $residual]
    }

    # Back substitution
    set scaled [lrepeat $terms 0.0]
    for {set k [expr {$terms - 1}]} {$k >= 0} {incr k -1} {
        set sum [lindex $targets $k]
        for {set j [expr {$k + 1}]} {$j < $terms} {incr j} {
            set sum [expr {$sum - [lindex $triangle $j $k] * [lindex $scaled $j]}]
        }
        lset scaled $k [expr {$sum / [lindex $triangle $k $k]}]
    }
    set coefficients {}
    foreach value $scaled order $orders {
        lappend coefficients [expr {$value / $scale ** $order}]
    }
    return $coefficients
}

# VECTOR HELPERS

proc ::lpf::measure::Dot {a b} {
    set sum 0.0
    foreach p $a q $b {
        set sum [expr {$sum + $p * $q}]
    }
    return $sum
}

proc ::lpf::measure::Norm {a} {
    return [expr {sqrt([Dot $a $a])}]
}

proc ::lpf::measure::Axpy {factor a b} {
    set result {}
    foreach p $a q $b {
        lappend result [expr {$q + $factor * $p}]
    }
    return $result
}

# DISTORTION OF A DC TRANSFER CURVE

proc ::lpf::measure::hd2_dbc {x y amplitude} {
    set x [Numbers "hd2_dbc x" $x]
    set y [Numbers "hd2_dbc y" $y]
    SameLength "hd2_dbc x and y" $x $y
    set amplitude [Number "hd2_dbc amplitude" $amplitude]
    if {$amplitude <= 0.0} {
        error "hd2_dbc amplitude must be positive, got $amplitude"
    }

    # Sweep points land a few ulps off the nominal ends, so the band is widened slightly.
    set edge [expr {$amplitude * (1.0 + 1e-6)}]
    set lowest [tcl::mathfunc::min {*}$x]
    set highest [tcl::mathfunc::max {*}$x]
    if {$lowest > -$amplitude * (1.0 - 1e-6) || $highest < $amplitude * (1.0 - 1e-6)} {
        error "hd2_dbc sweep from $lowest to $highest does not span +/-$amplitude"
    }
    set inside {}
    set values {}
    foreach p $x q $y {
        if {abs($p) <= $edge} {
            lappend inside $p
            lappend values $q
        }
    }

    lassign [polyfit $inside $values {0 1 2 3}] a0 a1 a2 a3
    set first [expr {abs($a1 * $amplitude + 0.75 * $a3 * $amplitude ** 3)}]
    set second [expr {abs($a2) * $amplitude ** 2 / 2.0}]
    if {$first == 0.0} {
        error "hd2_dbc: the fit has no fundamental at amplitude $amplitude"
    }
    if {$second == 0.0} {
        error "hd2_dbc: the fit has no second-order term"
    }
    return [db [expr {$second / $first}]]
}

# TONES IN A TRANSIENT

# Complex amplitudes {re im} of FREQUENCY times each of ORDERS, with the phase
# referred to t = 0 as A cos(2 pi f t + phase).
proc ::lpf::measure::Spectrum {where t v frequency orders points} {
    set t [Numbers "$where t" $t 2]
    set v [Numbers "$where v" $v 2]
    SameLength "$where t and v" $t $v
    Increasing "$where t" $t 0
    set frequency [Number "$where frequency" $frequency]
    if {$frequency <= 0.0} {
        error "$where frequency must be positive, got $frequency"
    }
    set points [Count "$where points per period" $points 4]

    # Window of whole periods
    set start [lindex $t 0]
    set end [lindex $t end]
    set periods [expr {int(floor(($end - $start) * $frequency + 1e-6))}]
    if {$periods < 1} {
        error "$where record of [expr {$end - $start}] s is shorter than one period of $frequency Hz"
    }
    set highest [tcl::mathfunc::max {*}$orders]
    set samples [expr {$periods * $points * $highest}]
    set step [expr {double($periods) / $frequency / $samples}]
    set first [expr {$end - $samples * $step}]

    # Linear resampling
    set uniform {}
    set index 0
    set last [expr {[llength $t] - 1}]
    for {set i 0} {$i < $samples} {incr i} {
        set time [expr {max($first + $i * $step, $start)}]
        while {$index < $last - 1 && [lindex $t [expr {$index + 1}]] <= $time} {
            incr index
        }
        set t0 [lindex $t $index]
        set t1 [lindex $t [expr {$index + 1}]]
        set v0 [lindex $v $index]
        set v1 [lindex $v [expr {$index + 1}]]
        if {$t1 > $t0} {
            lappend uniform [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
        } else {
            lappend uniform $v1
        }
    }

    # DFT at the harmonic bins
    set pi [expr {acos(-1.0)}]
    set result {}
    foreach order $orders {
        set omega [expr {2.0 * $pi * $order * $frequency}]
        set real 0.0
        set imaginary 0.0
        set i 0
        foreach value $uniform {
            set angle [expr {$omega * ($first + $i * $step)}]
            set real [expr {$real + $value * cos($angle)}]
            set imaginary [expr {$imaginary - $value * sin($angle)}]
            incr i
        }
        lappend result [list [expr {2.0 * $real / $samples}] [expr {2.0 * $imaginary / $samples}]]
    }
    return $result
}

proc ::lpf::measure::tone {t v f {points 64}} {
    lassign [lindex [Spectrum tone $t $v $f {1} $points] 0] real imaginary
    set phase [expr {atan2($imaginary, $real) * 180.0 / acos(-1.0)}]
    return [list [expr {hypot($real, $imaginary)}] $phase]
}

proc ::lpf::measure::harmonics {t v f0 count {points 64}} {
    set count [Count "harmonics count" $count 1]
    set orders {}
    for {set order 1} {$order <= $count} {incr order} {
        lappend orders $order
    }
    set amplitudes {}
    foreach bin [Spectrum harmonics $t $v $f0 $orders $points] {
        lassign $bin real imaginary
        lappend amplitudes [expr {hypot($real, $imaginary)}]
    }
    return $amplitudes
}

proc ::lpf::measure::thd_db {t v f0 {count 7}} {
    set count [Count "thd_db count" $count 2]
    set amplitudes [harmonics $t $v $f0 $count]
    set fundamental [lindex $amplitudes 0]
    if {$fundamental == 0.0} {
        error "thd_db: no fundamental at $f0 Hz"
    }
    set power 0.0
    foreach amplitude [lrange $amplitudes 1 end] {
        set power [expr {$power + $amplitude ** 2}]
    }
    if {$power == 0.0} {
        error "thd_db: harmonics 2 to $count are all zero"
    }
    return [db [expr {sqrt($power) / $fundamental}]]
}

# FREQUENCY RESPONSE

proc ::lpf::measure::f3db {freqs gains_db} {
    set freqs [Numbers "f3db freqs" $freqs 2]
    set gains [Numbers "f3db gains_db" $gains_db 2]
    SameLength "f3db freqs and gains_db" $freqs $gains
    Increasing "f3db freqs" $freqs
    if {[lindex $freqs 0] <= 0.0} {
        error "f3db freqs must be positive, got [lindex $freqs 0]"
    }

    set target [expr {[lindex $gains 0] - 3.0}]
    for {set k 1} {$k < [llength $freqs]} {incr k} {
        set gain [lindex $gains $k]
        if {$gain > $target} {
            continue
        }
        set previous [lindex $gains [expr {$k - 1}]]
        set low [expr {log([lindex $freqs [expr {$k - 1}]])}]
        set high [expr {log([lindex $freqs $k])}]
        set fraction [expr {($target - $previous) / ($gain - $previous)}]
        return [expr {exp($low + $fraction * ($high - $low))}]
    }
    error "f3db: gain never falls 3 dB below [lindex $gains 0] dB (lowest [tcl::mathfunc::min {*}$gains] dB)"
}

# Frequencies, phases in degrees unwrapped from the lowest frequency, and
# natural logarithms of |T|, of a loop gain given as re and im lists
proc ::lpf::measure::Polar {where freqs re im} {
    set freqs [Numbers "$where freqs" $freqs 2]
    set re [Numbers "$where re" $re 2]
    set im [Numbers "$where im" $im 2]
    SameLength "$where freqs, re and im" $freqs $re $im
    Increasing "$where freqs" $freqs
    if {[lindex $freqs 0] <= 0.0} {
        error "$where freqs must be positive, got [lindex $freqs 0]"
    }

    set degrees [expr {180.0 / acos(-1.0)}]
    set phases {}
    set levels {}
    set previous {}
    foreach real $re imaginary $im {
        set raw [expr {atan2($imaginary, $real) * $degrees}]
        if {$previous eq ""} {
            set phase $raw
        } else {
            set step [expr {$raw - $previous}]
            set step [expr {$step - 360.0 * round($step / 360.0)}]
            set phase [expr {[lindex $phases end] + $step}]
        }
        set previous $raw
        lappend phases $phase
        # A zero sample is clamped so that its logarithm stays finite.
        lappend levels [expr {log(max(hypot($real, $imaginary), 1e-300))}]
    }
    return [list $freqs $phases $levels]
}

# Unity crossings of |T| as a list of {frequency phase_deg step_deg}, the
# phase unwrapped from the lowest frequency, and the step being the phase's
# move between the samples on either side.
proc ::lpf::measure::Crossings {where freqs re im} {
    lassign [Polar $where $freqs $re $im] freqs phases levels
    set crossings {}
    for {set k 1} {$k < [llength $freqs]} {incr k} {
        set j [expr {$k - 1}]
        set before [lindex $levels $j]
        set after [lindex $levels $k]
        if {($before >= 0.0) == ($after >= 0.0)} {
            continue
        }
        set fraction [expr {$before / ($before - $after)}]
        set low [expr {log([lindex $freqs $j])}]
        set high [expr {log([lindex $freqs $k])}]
        set frequency [expr {exp($low + $fraction * ($high - $low))}]
        set phase [expr {[lindex $phases $j] + $fraction * ([lindex $phases $k] - [lindex $phases $j])}]
        lappend crossings [list $frequency $phase [expr {[lindex $phases $k] - [lindex $phases $j]}]]
    }
    if {![llength $crossings]} {
        set magnitudes {}
        foreach level $levels {
            lappend magnitudes [expr {exp($level)}]
        }
        error "$where: |T| never crosses 1 (from [tcl::mathfunc::min {*}$magnitudes] to [tcl::mathfunc::max {*}$magnitudes])"
    }
    return $crossings
}

# Worst of 180 + phase over every unity crossing, as {margin frequency}. Each
# margin is taken within one turn, in (-180, 180], because a loop whose
# return ratio has right-half-plane poles can reach its crossing whole turns
# away from its phase at the lowest frequency.
# MAXSTEP, if given, is the most that the phase may move between the two
# samples around a crossing, beyond which the margin can't be read.
proc ::lpf::measure::loop_margin {freqs re im {maxStep {}}} {
    if {$maxStep ne ""} {
        set maxStep [Number "loop_margin maxStep" $maxStep]
        if {$maxStep <= 0.0} {
            error "loop_margin maxStep must be positive, got $maxStep"
        }
    }
    set worst {}
    foreach crossing [Crossings loop_margin $freqs $re $im] {
        lassign $crossing frequency phase step
        if {$maxStep ne "" && abs($step) > $maxStep} {
            error "loop_margin: the phase moves [format %.1f $step] degrees across the crossing at [format %.4g $frequency] Hz, more than $maxStep, so the margin can't be read"
        }
        set margin [expr {180.0 + $phase}]
        set margin [expr {$margin - 360.0 * ceil(($margin - 180.0) / 360.0)}]
        if {$worst eq "" || $margin < [lindex $worst 0]} {
            set worst [list $margin $frequency]
        }
    }
    return $worst
}

# Smallest distance |1 + T| of the loop gain from -1, as {distance frequency}.
# It needs no phase, so it reads a return ratio with right-half-plane poles
# as well as any other.
proc ::lpf::measure::vector_margin {freqs re im} {
    set freqs [Numbers "vector_margin freqs" $freqs]
    set re [Numbers "vector_margin re" $re]
    set im [Numbers "vector_margin im" $im]
    SameLength "vector_margin freqs, re and im" $freqs $re $im
    Increasing "vector_margin freqs" $freqs
    set worst {}
    foreach f $freqs real $re imaginary $im {
        set distance [expr {hypot(1.0 + $real, $imaginary)}]
        if {$worst eq "" || $distance < [lindex $worst 0]} {
            set worst [list $distance $f]
        }
    }
    return $worst
}

proc ::lpf::measure::gbw {freqs re im} {
    return [lindex [Crossings gbw $freqs $re $im] 0 0]
}

# Loop gain from Tian's voltage and current injections at one break,
# T = (Tv Ti - 1) / (Tv + Ti + 2), as {re im} lists
proc ::lpf::measure::tian {tvRe tvIm tiRe tiIm} {
    set tvRe [Numbers "tian tv re" $tvRe]
    set tvIm [Numbers "tian tv im" $tvIm]
    set tiRe [Numbers "tian ti re" $tiRe]
    set tiIm [Numbers "tian ti im" $tiIm]
    SameLength "tian tv and ti" $tvRe $tvIm $tiRe $tiIm
    set re {}
    set im {}
    foreach a $tvRe b $tvIm c $tiRe d $tiIm {
        set upperRe [expr {$a * $c - $b * $d - 1.0}]
        set upperIm [expr {$a * $d + $b * $c}]
        set lowerRe [expr {$a + $c + 2.0}]
        set lowerIm [expr {$b + $d}]
        set size [expr {$lowerRe ** 2 + $lowerIm ** 2}]
        if {$size == 0.0} {
            error "tian: Tv + Ti + 2 is zero"
        }
        lappend re [expr {($upperRe * $lowerRe + $upperIm * $lowerIm) / $size}]
        lappend im [expr {($upperIm * $lowerRe - $upperRe * $lowerIm) / $size}]
    }
    return [list $re $im]
}

# |T| in dB at the first frequency. A loop whose phase there lies beyond
# 90 degrees is positive feedback, and its margin can't be read as 180 + phase.
proc ::lpf::measure::loop_dc_db {re im} {
    set re [Numbers "loop_dc_db re" $re]
    set im [Numbers "loop_dc_db im" $im]
    SameLength "loop_dc_db re and im" $re $im
    set real [lindex $re 0]
    set imaginary [lindex $im 0]
    if {$real <= 0.0} {
        set phase [expr {atan2($imaginary, $real) * 180.0 / acos(-1.0)}]
        error "loop_dc_db: the loop's phase at its first frequency is [format %.1f $phase] degrees, so it is no negative feedback"
    }
    return [db [expr {hypot($real, $imaginary)}]]
}

# TIME DOMAIN

proc ::lpf::measure::settle_time {t v final tolerance {from {}}} {
    set t [Numbers "settle_time t" $t 2]
    set v [Numbers "settle_time v" $v 2]
    SameLength "settle_time t and v" $t $v
    Increasing "settle_time t" $t 0
    set final [Number "settle_time final" $final]
    set tolerance [Number "settle_time tolerance" $tolerance]
    if {$tolerance <= 0.0} {
        error "settle_time tolerance must be positive, got $tolerance"
    }
    if {$from eq ""} {
        set from [lindex $t 0]
    }
    set from [Number "settle_time from" $from]
    if {$from < [lindex $t 0] || $from > [lindex $t end]} {
        error "settle_time from = $from lies outside the record ([lindex $t 0] to [lindex $t end])"
    }
    if {abs([lindex $v end] - $final) > $tolerance} {
        error "settle_time: never settled, the last sample [lindex $v end] is outside $final +/- $tolerance"
    }

    # Record from FROM on, with the value at FROM interpolated
    set k 0
    while {[lindex $t [expr {$k + 1}]] <= $from && $k < [llength $t] - 2} {
        incr k
    }
    set t0 [lindex $t $k]
    set t1 [lindex $t [expr {$k + 1}]]
    set v0 [lindex $v $k]
    set v1 [lindex $v [expr {$k + 1}]]
    set start [expr {$t1 > $t0 ? $v0 + ($v1 - $v0) * ($from - $t0) / ($t1 - $t0) : $v1}]
    set times [list $from]
    set values [list $start]
    foreach time $t value $v {
        if {$time > $from} {
            lappend times $time
            lappend values $value
        }
    }

    # Last exit from the band
    for {set k [expr {[llength $values] - 1}]} {$k >= 0} {incr k -1} {
        if {abs([lindex $values $k] - $final) > $tolerance} {
            break
        }
    }
    if {$k < 0} {
        return 0.0
    }
    set outside [lindex $values $k]
    set inside [lindex $values [expr {$k + 1}]]
    set edge [expr {$outside > $final ? $final + $tolerance : $final - $tolerance}]
    set before [lindex $times $k]
    set after [lindex $times [expr {$k + 1}]]
    set time [expr {$before + ($after - $before) * ($edge - $outside) / ($inside - $outside)}]
    return [expr {$time - $from}]
}

# Largest excursion of V beyond FINAL, away from INITIAL, in % of the move
# from INITIAL to FINAL, from the time FROM on. Zero when V never passes FINAL.
proc ::lpf::measure::overshoot_pct {t v initial final {from {}}} {
    set t [Numbers "overshoot_pct t" $t 2]
    set v [Numbers "overshoot_pct v" $v 2]
    SameLength "overshoot_pct t and v" $t $v
    Increasing "overshoot_pct t" $t 0
    set initial [Number "overshoot_pct initial" $initial]
    set final [Number "overshoot_pct final" $final]
    set move [expr {$final - $initial}]
    if {$move == 0.0} {
        error "overshoot_pct: initial and final are both $final, so there is no move to refer to"
    }
    if {$from eq ""} {
        set from [lindex $t 0]
    }
    set from [Number "overshoot_pct from" $from]
    if {$from < [lindex $t 0] || $from > [lindex $t end]} {
        error "overshoot_pct from = $from lies outside the record ([lindex $t 0] to [lindex $t end])"
    }
    set sign [expr {$move > 0.0 ? 1.0 : -1.0}]
    set peak 0.0
    foreach time $t value $v {
        if {$time >= $from} {
            set peak [expr {max($peak, ($value - $final) * $sign)}]
        }
    }
    return [expr {100.0 * $peak / abs($move)}]
}

# SUMMARIES

proc ::lpf::measure::worst {op values} {
    if {$op ni {max min}} {
        error "worst op must be max or min, got '$op'"
    }
    Numbers "worst values" $values
    return [tcl::mathfunc::$op {*}$values]
}

proc ::lpf::measure::db {ratio} {
    set ratio [Number "db ratio" $ratio]
    if {$ratio <= 0.0} {
        error "db ratio must be positive, got $ratio"
    }
    return [expr {20.0 * log10($ratio)}]
}
