package require Tcl 8.6
package require lpf::measure
package provide lpf::composite 1.0

# Sub-threshold R-MOSFET composite (Worapishet and Khumsat, "Analysis and
# Design of Sub-Threshold R-MOSFET Tunable Resistor", IEICE Transactions on
# Electronics, vol. E92-C, sections 2.2 and 2.3). Units are SI throughout.
namespace eval ::lpf::composite {
    namespace export pair signChange at check delta reff response solve tune search design

    # CHOSEN DESIGN
    # The 100 kHz network of cells/lpf_rmos.sch, per half. The 400 kHz network
    # has a quarter of the resistor units and four times the transistor and
    # switch units. Keep this in step with the schematic.
    variable design {
        r1Units 64
        r2Units 32
        n1 6
        n2 20
        switchUnits 2
        resW 1
        resL 10
        fetW 0.5
        fetL 5
        switchW 3
        switchL 0.5
        replicaCurrent 25e-9
        replicaResW 0.35
        replicaResL 50
        k 0.25
        target 225e3
        referenceCap 2.000e-12
        amplitude 0.4
        designSwing 0.15
    }
}

# INPUT CHECKS

proc ::lpf::composite::Number {where value} {
    if {![string is double -strict $value] || $value != $value} {
        error "$where is not a number: '$value'"
    }
    return [expr {double($value)}]
}

proc ::lpf::composite::Positive {where value} {
    set value [Number $where $value]
    if {$value <= 0.0} {
        error "$where must be positive, got $value"
    }
    return $value
}

proc ::lpf::composite::Count {where value} {
    if {![string is entier -strict $value] || $value < 1} {
        error "$where must be a whole count of at least 1, got '$value'"
    }
    return $value
}

# Rows {vc c1 c3} in rising vc, at least two
proc ::lpf::composite::Table {table} {
    if {[catch {llength $table} count] || $count < 2} {
        error "fit table needs at least two rows {vc c1 c3}"
    }
    set rows {}
    set last {}
    foreach row $table {
        if {[llength $row] != 3} {
            error "fit table row '$row' is not {vc c1 c3}"
        }
        lassign $row vc c1 c3
        set vc [Number "fit table vc" $vc]
        if {$last ne "" && $vc <= $last} {
            error "fit table vc must rise, $vc follows $last"
        }
        set last $vc
        lappend rows [list $vc [Number "fit table c1" $c1] [Number "fit table c3" $c3]]
    }
    return $rows
}

# UNIT PAIR FIT

# c1 and c3 of i = c1 v + c3 v^3, least squares over the swept pair
proc ::lpf::composite::pair {v i} {
    lassign [::lpf::measure::polyfit $v $i {1 3}] c1 c3
    return [dict create c1 $c1 c3 $c3]
}

# VC where c3 first turns from positive to negative, linear between rows.
# Returns an empty string when c3 keeps one sign over the table.
proc ::lpf::composite::signChange {table} {
    set rows [Table $table]
    for {set k 1} {$k < [llength $rows]} {incr k} {
        lassign [lindex $rows [expr {$k - 1}]] vcA - c3A
        lassign [lindex $rows $k] vcB - c3B
        if {$c3A > 0.0 && $c3B <= 0.0} {
            return [expr {$vcA + ($vcB - $vcA) * $c3A / ($c3A - $c3B)}]
        }
    }
    return ""
}

# c1 and c3 at VC, linear between rows, never extrapolated
proc ::lpf::composite::at {table vc} {
    set rows [Table $table]
    set vc [Number "vc" $vc]
    set first [lindex $rows 0 0]
    set last [lindex $rows end 0]
    if {$vc < $first - 1e-9 || $vc > $last + 1e-9} {
        error "vc $vc is outside the fitted range $first to $last"
    }
    for {set k 1} {$k < [llength $rows]} {incr k} {
        lassign [lindex $rows [expr {$k - 1}]] vcA c1A c3A
        lassign [lindex $rows $k] vcB c1B c3B
        if {$vc <= $vcB + 1e-9} {
            set share [expr {min(1.0, max(0.0, ($vc - $vcA) / ($vcB - $vcA)))}]
            return [dict create c1 [expr {$c1A + $share * ($c1B - $c1A)}] \
                        c3 [expr {$c3A + $share * ($c3B - $c3A)}]]
        }
    }
}

# EQUATION (8)

# M2 can only cancel M1's cubic term when both have the same sign. Opposite
# signs mean M1 sits above its c3 sign change and no positive delta exists.
proc ::lpf::composite::check {c3Vc1 c3Vc2} {
    set c3Vc1 [Number "c3(VC1)" $c3Vc1]
    set c3Vc2 [Number "c3(VC2)" $c3Vc2]
    if {$c3Vc1 == 0.0 || $c3Vc2 == 0.0} {
        error "c3(VC1) = $c3Vc1 and c3(VC2) = $c3Vc2: a zero cubic term gives no cancellation ratio"
    }
    if {($c3Vc1 > 0.0) != ($c3Vc2 > 0.0)} {
        error "c3(VC1) = $c3Vc1 and c3(VC2) = $c3Vc2 have opposite signs: no positive delta cancels them"
    }
    return [expr {$c3Vc2 / $c3Vc1}]
}

# Both sides of equation (8): the linear ratio and the cubic ratio
proc ::lpf::composite::delta {n1 n2 r1 r2 c1Vc1 c3Vc1 c1Vc2 c3Vc2} {
    set n1 [Count n1 $n1]
    set n2 [Count n2 $n2]
    set r1 [Positive R1 $r1]
    set r2 [Positive R2 $r2]
    set c1Vc1 [Number "c1(VC1)" $c1Vc1]
    set c1Vc2 [Number "c1(VC2)" $c1Vc2]
    set ratio [check $c3Vc1 $c3Vc2]
    set linear [expr {(1.0 / $r2 + $n2 * $c1Vc2) / (1.0 / $r1 + $n1 * $c1Vc1)}]
    return [dict create linear $linear cubic [expr {$n2 * $ratio / $n1}]]
}

# Equation (7)
proc ::lpf::composite::reff {r2 delta} {
    set r2 [Positive R2 $r2]
    set delta [Number delta $delta]
    if {$delta <= -1.0} {
        error "delta $delta gives no positive resistance"
    }
    return [expr {(1.0 + $delta) * $r2}]
}

# Differential transfer of the T network to third order, i = g1 vin + g3 vin^3,
# for any VC1 (not only where equation (8) holds). g3 vanishes exactly where
# n1 c3(VC1) / (1/R1 + n1 c1(VC1)) = n2 c3(VC2) / (1/R2 + n2 c1(VC2)).
# hd3 is the third harmonic over the fundamental at peak AMPLITUDE.
proc ::lpf::composite::response {n1 n2 r1 r2 c1Vc1 c3Vc1 c1Vc2 c3Vc2 {amplitude 0.4}} {
    set n1 [Count n1 $n1]
    set n2 [Count n2 $n2]
    set r1 [Positive R1 $r1]
    set r2 [Positive R2 $r2]
    foreach name {c1Vc1 c3Vc1 c1Vc2 c3Vc2} label {c1(VC1) c3(VC1) c1(VC2) c3(VC2)} {
        set $name [Number $label [set $name]]
    }
    set amplitude [Number amplitude $amplitude]
    set a1 [expr {1.0 / $r1 + $n1 * $c1Vc1}]
    set a3 [expr {$n1 * $c3Vc1}]
    set b1 [expr {1.0 / $r2 + $n2 * $c1Vc2}]
    set b3 [expr {$n2 * $c3Vc2}]
    if {$a1 <= 0.0 || $b1 <= 0.0} {
        error "branch conductances $a1 and $b1 must be positive"
    }
    set g1 [expr {$a1 / ($r2 * ($a1 + $b1))}]
    set g3 [expr {($a3 * $b1 - $a1 * $b3) / ($r2 ** 3 * ($a1 + $b1) ** 4)}]
    set hd3 [expr {abs($g3) * $amplitude ** 2 / (4.0 * $g1)}]
    return [dict create g1 $g1 g3 $g3 reff [expr {1.0 / $g1}] hd3 $hd3 delta [expr {$b1 / $a1}]]
}

# SOLVER

# R1 and R2 that meet equation (8) at VC1 and VC2 with R_eff = TARGET, for
# given unit counts. Fails when R1 would have to be negative, which happens
# when n1 c1(VC1) alone already passes the linear ratio.
proc ::lpf::composite::solve {target n1 n2 c1Vc1 c3Vc1 c1Vc2 c3Vc2} {
    set target [Positive "target R_eff" $target]
    set n1 [Count n1 $n1]
    set n2 [Count n2 $n2]
    set c1Vc1 [Number "c1(VC1)" $c1Vc1]
    set c1Vc2 [Number "c1(VC2)" $c1Vc2]
    set delta [expr {$n2 * [check $c3Vc1 $c3Vc2] / $n1}]
    set r2 [expr {$target / (1.0 + $delta)}]
    set g1 [expr {(1.0 / $r2 + $n2 * $c1Vc2) / $delta - $n1 * $c1Vc1}]
    if {$g1 <= 0.0} {
        error "n1 = $n1, n2 = $n2: M1 alone exceeds the linear ratio, so R1 would be negative"
    }
    return [dict create r1 [expr {1.0 / $g1}] r2 $r2 delta $delta]
}

# Small-signal R_eff of the T network from the linear terms alone
proc ::lpf::composite::Resistance {n1 n2 r1 r2 c1Vc1 c1Vc2} {
    set a1 [expr {1.0 / $r1 + $n1 * $c1Vc1}]
    set b1 [expr {1.0 / $r2 + $n2 * $c1Vc2}]
    if {$a1 <= 0.0 || $b1 <= 0.0} {
        error "branch conductances $a1 and $b1 must be positive"
    }
    return [expr {$r2 * (1.0 + $b1 / $a1)}]
}

# VC1 that gives R_eff = TARGET, by bisection over the fitted range.
# R_eff falls as VC1 rises. Fails when the target is out of reach.
proc ::lpf::composite::tune {table target n1 n2 r1 r2 vc2 {steps 40}} {
    set rows [Table $table]
    set target [Positive "target R_eff" $target]
    set n1 [Count n1 $n1]
    set n2 [Count n2 $n2]
    set r1 [Positive R1 $r1]
    set r2 [Positive R2 $r2]
    set c1Vc2 [dict get [at $rows $vc2] c1]
    set low [lindex $rows 0 0]
    set high [lindex $rows end 0]
    set highest [Resistance $n1 $n2 $r1 $r2 [dict get [at $rows $low] c1] $c1Vc2]
    set lowest [Resistance $n1 $n2 $r1 $r2 [dict get [at $rows $high] c1] $c1Vc2]
    if {$target > $highest || $target < $lowest} {
        error [format "R_eff %.4g is out of reach: VC1 from %g to %g gives %.4g to %.4g" \
                   $target $low $high $highest $lowest]
    }
    for {set step 0} {$step < $steps} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        set value [Resistance $n1 $n2 $r1 $r2 [dict get [at $rows $middle] c1] $c1Vc2]
        if {$value > $target} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {($low + $high) / 2.0}]
}
