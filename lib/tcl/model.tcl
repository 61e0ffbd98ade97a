package require Tcl 8.6
package require lpf::spice
package require lpf::measure
package provide lpf::model 1.0

namespace eval ::lpf::model {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable switchGate {SEL_LO 100k SEL_HI 400k}
}

# NETLIST READING

# Ports and element lines of one subcircuit, with continuation lines joined
# and comments dropped: {ports elements}. Each element is {name nodes model
# parameters}, where parameters is a dict of the name=value words (a quoted
# expression stays one word).
proc ::lpf::model::Subcircuit {text name} {
    set lines {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+" && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    set inside 0
    set ports {}
    set found 0
    set elements {}
    foreach line $lines {
        set words [regexp -all -inline {[^\s=]+='[^']*'|\S+} [regsub -all {\s*=\s*} $line =]]
        set keyword [string tolower [lindex $words 0]]
        if {$keyword eq ".subckt"} {
            set inside [string equal -nocase [lindex $words 1] $name]
            if {$inside} {
                if {$found} {
                    error "subcircuit $name is defined twice"
                }
                set found 1
                set ports [lrange $words 2 end]
            }
            continue
        }
        if {$keyword eq ".ends"} {
            set inside 0
            continue
        }
        if {!$inside || [string index $keyword 0] ne "x"} {
            continue
        }
        set nodes {}
        set parameters {}
        foreach word [lrange $words 1 end] {
            set mark [string first = $word]
            if {$mark > 0} {
                dict set parameters [string tolower [string range $word 0 $mark-1]] [string range $word $mark+1 end]
            } elseif {![dict size $parameters]} {
                lappend nodes $word
            } else {
                error "element [lindex $words 0] of $name: '$word' follows its parameters"
            }
        }
        if {[llength $nodes] < 2} {
            error "element [lindex $words 0] of $name has no nodes and model"
        }
        set model [lindex $nodes end]
        set nodes [lrange $nodes 0 end-1]
        lappend elements [list [lindex $words 0] $nodes $model $parameters]
    }
    if {!$found} {
        error "no subcircuit $name in the netlist"
    }
    return [list $ports $elements]
}

proc ::lpf::model::Multiplier {parameters} {
    set count 1
    foreach key {m mf} {
        if {[dict exists $parameters $key]} {
            set value [dict get $parameters $key]
            if {![string is entier -strict $value] || $value < 1} {
                error "multiplier $key=$value is not a whole count"
            }
            set count [expr {$count * $value}]
        }
    }
    return $count
}

# Unit counts and middle nodes of both networks of lpf_rmos, traced from its
# pins, with the unit geometry: {100k {r2Units r1Units n1 n2 middleP middleN}
# 400k {...} fet {model w l ...} res {model w l}}.
# Each half runs DRIVE -> R2 string -> middle node -> R1 string and M1 (gate
# VC1) -> switch -> SUM, and middle node -> switch -> M2 (gate VC2) -> VCM.
proc ::lpf::model::networks {text} {
    variable switchGate
    set resistors {}
    set fets {}
    lassign [Subcircuit $text lpf_rmos] pins elements
    foreach pin {DP DN SP SN VCM VC1 VC2 SEL_LO SEL_HI} {
        if {$pin ni $pins} {
            error "lpf_rmos has no pin $pin"
        }
    }
    foreach element $elements {
        lassign $element name nodes model parameters
        if {[string match *res_high_po* $model]} {
            if {[llength $nodes] != 3} {
                error "resistor $name has [llength $nodes] nodes, 3 expected"
            }
            lappend resistors [list $name [lrange $nodes 0 1] [Multiplier $parameters] [dict merge $parameters [list model $model]]]
        } elseif {[string match *nfet* $model]} {
            if {[llength $nodes] != 4} {
                error "transistor $name has [llength $nodes] nodes, 4 expected"
            }
            lappend fets [list $name $nodes [Multiplier $parameters] [dict merge $parameters [list model $model]]]
        }
    }

    # Resistor terminals on each net
    set touching {}
    foreach resistor $resistors {
        lassign $resistor name ends count
        if {$count != 1} {
            error "resistor $name has a multiplier of $count, a string of single units is expected"
        }
        foreach net $ends {
            dict lappend touching $net $name
        }
    }
    set fetNets {}
    foreach fet $fets {
        lassign [lindex $fet 1] drain gate source
        dict set fetNets $drain 1
        dict set fetNets $source 1
    }
    set byName {}
    foreach resistor $resistors {
        dict set byName [lindex $resistor 0] [lindex $resistor 1]
    }

    # A string runs from START through FIRST until it meets a transistor or a pin
    set walk {{start first} {
        upvar 1 byName byName touching touching fetNets fetNets pins pins
        set net $start
        set through $first
        set units 0
        set used {}
        while 1 {
            incr units
            lappend used $through
            lassign [dict get $byName $through] a b
            set net [expr {$a eq $net ? $b : $a}]
            if {[dict exists $fetNets $net] || $net in $pins} {
                return [list $net $units $used]
            }
            set next [lsearch -all -inline -not -exact [dict get $touching $net] $through]
            if {[llength $next] != 1} {
                error "resistor string from $start breaks at net $net ([llength $next] further resistors)"
            }
            set through [lindex $next 0]
            if {$through in $used} {
                error "resistor string from $start closes on itself"
            }
        }
    }}

    set result {}
    set middles {}
    set fetGeometry {}
    set resGeometry {}
    foreach {drive sum} {DP SP DN SN} {
        if {![dict exists $touching $drive]} {
            error "no resistor on pin $drive"
        }
        foreach first [dict get $touching $drive] {
            lassign [apply $walk $drive $first] middle r2Units used

            # M1 beside the R1 string, and the summing switch
            set n1 0
            set far {}
            foreach fet $fets {
                lassign $fet name nodes count parameters
                lassign $nodes drain gate source
                if {$gate eq "VC1" && $middle in [list $drain $source]} {
                    set other [expr {$drain eq $middle ? $source : $drain}]
                    if {$far ne "" && $other ne $far} {
                        error "M1 units from $middle end on both $far and $other"
                    }
                    set far $other
                    incr n1 $count
                    lappend fetGeometry [dict remove $parameters m mult mf]
                }
            }
            if {!$n1} {
                error "no M1 (gate VC1) on the middle node $middle of pin $drive"
            }
            set r1Units {}
            foreach next [dict get $touching $middle] {
                if {$next in $used} {
                    continue
                }
                lassign [apply $walk $middle $next] end units
                if {$end ne $far} {
                    error "R1 string from $middle ends on $end, M1 on $far"
                }
                set r1Units $units
            }
            if {$r1Units eq ""} {
                error "no R1 string beside M1 on $middle"
            }

            # Range switches and M2
            set network {}
            set branches {}
            set n2 0
            foreach fet $fets {
                lassign $fet name nodes count
                lassign $nodes drain gate source
                if {![dict exists $switchGate $gate]} {
                    continue
                }
                set pair [list $drain $source]
                if {$far in $pair && $sum in $pair} {
                    lappend network [dict get $switchGate $gate]
                }
                if {$middle in $pair} {
                    dict set branches [expr {$drain eq $middle ? $source : $drain}] 1
                }
            }
            foreach branch [dict keys $branches] {
                foreach m2 $fets {
                    lassign $m2 - m2Nodes m2Count m2Parameters
                    lassign $m2Nodes d g s
                    if {$g eq "VC2" && $branch in [list $d $s] && "VCM" in [list $d $s]} {
                        incr n2 $m2Count
                        lappend fetGeometry [dict remove $m2Parameters m mult mf]
                    }
                }
            }
            set network [lsort -unique $network]
            if {[llength $network] != 1} {
                error "the network from pin $drive through $middle has [llength $network] summing switches to $sum"
            }
            if {!$n2} {
                error "no M2 (gate VC2) behind a switch on the middle node $middle"
            }
            foreach resistor $resistors {
                if {[lindex $resistor 0] in $used} {
                    lappend resGeometry [dict filter [lindex $resistor 3] key w l model]
                }
            }
            set counts [dict create r2Units $r2Units r1Units $r1Units n1 $n1 n2 $n2]
            if {[dict exists $result $network] && [dict get $result $network] ne $counts} {
                error "the halves of the $network network differ: [dict get $result $network] and $counts"
            }
            dict set result $network $counts
            dict set middles $network [expr {$drive eq "DP" ? "middleP" : "middleN"}] $middle
        }
    }
    foreach network {100k 400k} {
        if {![dict exists $result $network]} {
            error "no $network network found"
        }
        dict set result $network [dict merge [dict get $result $network] [dict get $middles $network]]
    }

    # One unit geometry for every transistor and every resistor
    foreach {kind list} [list fet $fetGeometry res $resGeometry] {
        set shapes [lsort -unique $list]
        if {[llength $shapes] != 1} {
            error "the $kind units differ in geometry: [join $shapes {; }]"
        }
        dict set result $kind [lindex $shapes 0]
    }
    return $result
}

# Integrating capacitor units per side and the lead resistor of both
# integrators: {int1 {units model w l leadModel leadW leadL} int2 {...}}. Each side runs OA ->
# lead resistor -> capacitor node -> MIM units -> SA, and the same from OB to SB.
proc ::lpf::model::integrators {text} {
    set result {}
    foreach integrator {int1 int2} {
        set sides {}
        lassign [Subcircuit $text lpf_${integrator}_net] pins elements
        foreach pin {SA SB OA OB} {
            if {$pin ni $pins} {
                error "lpf_${integrator}_net has no pin $pin"
            }
        }
        foreach {output sum} {OA SA OB SB} {
            set leads {}
            foreach element $elements {
                lassign $element name nodes model parameters
                if {[string match *res_high_po* $model] && $output in [lrange $nodes 0 1]} {
                    lappend leads $element
                }
            }
            if {[llength $leads] != 1} {
                error "lpf_${integrator}_net: [llength $leads] lead resistors on $output, 1 expected"
            }
            lassign [lindex $leads 0] name nodes - parameters
            if {[Multiplier $parameters] != 1} {
                error "lpf_${integrator}_net: lead resistor $name has a multiplier"
            }
            set plate [expr {[lindex $nodes 0] eq $output ? [lindex $nodes 1] : [lindex $nodes 0]}]
            set units 0
            set shapes {}
            foreach element $elements {
                lassign $element name nodes model parameters
                if {[string match *cap_mim* $model]} {
                    set ends [lrange $nodes 0 1]
                    if {$sum in $ends && $plate in $ends} {
                        incr units [Multiplier $parameters]
                        lappend shapes [dict merge [dict filter $parameters key w l] [list model $model]]
                    }
                }
            }
            if {!$units} {
                error "lpf_${integrator}_net: no MIM unit between $plate and $sum"
            }
            set shapes [lsort -unique $shapes]
            if {[llength $shapes] != 1} {
                error "lpf_${integrator}_net: MIM units of unequal size ([join $shapes {; }])"
            }
            lassign [lindex $leads 0] - - leadModel leadParameters
            set shape [lindex $shapes 0]
            foreach key {w l} {
                if {![dict exists $shape $key] || ![dict exists $leadParameters $key]} {
                    error "lpf_${integrator}_net: a device on $sum has no $key"
                }
            }
            lappend sides [dict create units $units model [dict get $shape model] \
                               w [dict get $shape w] l [dict get $shape l] leadModel $leadModel \
                               leadW [dict get $leadParameters w] leadL [dict get $leadParameters l]]
        }
        if {[lindex $sides 0] ne [lindex $sides 1]} {
            error "lpf_${integrator}_net: the sides differ: [join $sides { and }]"
        }
        dict set result $integrator [lindex $sides 0]
    }
    return $result
}

# UNIT PAIR FIT

# c1 and c3 of the pair, i = c1 v + c3 v^3, and c2 of one unit, i = ... +
# c2 u^2 at u = v / 2 across it, at each gate voltage. ROWS are {vc v pair
# unit} from a sweep in which the pair runs at +-v/2 and the unit is its
# half at +v/2, fitted over |v| <= SPAN. Returns rows {vc c1 c3 c2} in
# rising vc.
proc ::lpf::model::fitTable {rows span} {
    set span [::lpf::measure::Number "fit span" $span]
    if {$span <= 0.0} {
        error "fit span must be positive, got $span"
    }
    set points {}
    foreach row $rows {
        if {[llength $row] != 4} {
            error "sweep row '$row' is not {vc v pair unit}"
        }
        lassign $row vc v pair unit
        foreach {label value} [list vc $vc v $v pair $pair unit $unit] {
            ::lpf::measure::Number "sweep $label" $value
        }
        if {abs($v) <= $span * (1.0 + 1e-9)} {
            dict lappend points [format %.4f $vc] $v $pair $unit
        }
    }
    if {![dict size $points]} {
        error "no sweep point lies within +-$span V"
    }
    set table {}
    foreach vc [lsort -real [dict keys $points]] {
        set voltages {}
        set halves {}
        set pairs {}
        set units {}
        foreach {v pair unit} [dict get $points $vc] {
            lappend voltages $v
            lappend halves [expr {$v / 2.0}]
            lappend pairs $pair
            lappend units $unit
        }
        lassign [::lpf::measure::polyfit $voltages $pairs {1 3}] c1 c3
        lassign [::lpf::measure::polyfit $halves $units {0 1 2 3}] - - c2
        lappend table [list $vc $c1 $c3 $c2]
    }
    return $table
}

# MODEL RUNS

# Parameter overrides for lpf_model, one '.NAME(value),' a line, to go ahead
# of the testbench's own. A value is a number, or a list of rows for a
# table, which goes in as a string.
proc ::lpf::model::include {parameters} {
    if {![dict size $parameters]} {
        error "no model parameters"
    }
    set lines {}
    dict for {name value} $parameters {
        if {![regexp {^[A-Z][A-Z0-9_]*$} $name]} {
            error "model parameter name '$name' is not a parameter of lpf_model"
        }
        if {[string is double -strict $value]} {
            if {$value != $value || abs($value) > 1e300} {
                error "model parameter $name is not finite: $value"
            }
            lappend lines [format "    .%s(%.10g)," $name $value]
            continue
        }
        set text {}
        foreach row $value {
            foreach number $row {
                ::lpf::measure::Number "model parameter $name" $number
            }
            lappend text [join [lmap number $row {format %.8g $number}]]
        }
        if {![llength $text]} {
            error "model parameter $name is empty"
        }
        lappend lines "    .${name}(\"[join $text {, }]\"),"
    }
    return "[join $lines \n]\n"
}

# Compiles the model and its testbench against DIR/lpf_model_params.svh.
proc ::lpf::model::build {dir name step} {
    variable root
    set step [::lpf::measure::Number "model step" $step]
    set binary [file join $dir $name.vvp]
    set log [file join $dir $name.compile.log]
    if {[catch {exec iverilog -g2012 -I $dir -P model_tb.STEP=$step -o $binary \
                    [file join $root model lpf_model.sv] [file join $root benches model_tb.sv] >& $log}]} {
        error "iverilog failed on the model (see $log)"
    }
    return $binary
}

# Runs a compiled testbench with its plusargs and returns the path of the
# record that it writes and the values that it prints, {record values}. Any
# error, fatal or warning line fails the run.
proc ::lpf::model::simulate {binary dir name settings} {
    set record [file join $dir $name.txt]
    set log [file join $dir $name.log]
    set arguments [list +record_file=$record]
    dict for {key value} $settings {
        lappend arguments +$key=$value
    }
    file delete $record
    set failed [catch {exec vvp -n $binary {*}$arguments >& $log} message]
    set in [open $log]
    set text [read $in]
    close $in
    if {[regexp -line -nocase {^.*(error|fatal|warning).*$} $text line]} {
        error "model run $name: [string trim $line] (see $log)"
    }
    if {$failed} {
        error "model run $name exited with an error: $message (see $log)"
    }
    if {![file exists $record]} {
        error "model run $name wrote no record (see $log)"
    }
    return [list $record [::lpf::spice::values $text]]
}

# Gain of a record {t vin vout} at FREQUENCY: the ratio of the two tones
# over the whole periods at its end, or at frequency 0 the ratio of the last
# samples.
proc ::lpf::model::gain {record frequency} {
    set frequency [::lpf::measure::Number "gain frequency" $frequency]
    if {$frequency < 0.0} {
        error "gain frequency must not be negative, got $frequency"
    }
    set rows [::lpf::spice::table $record]
    set time {}
    set input {}
    set output {}
    foreach row $rows {
        if {[llength $row] != 3} {
            error "$record: row '$row' is not {t vin vout}"
        }
        lassign $row t a b
        lappend time $t
        lappend input $a
        lappend output $b
    }
    if {$frequency == 0.0} {
        if {[lindex $input end] == 0.0} {
            error "$record: no input at the last sample"
        }
        return [expr {[lindex $output end] / [lindex $input end]}]
    }
    set drive [lindex [::lpf::measure::tone $time $input $frequency] 0]
    if {$drive == 0.0} {
        error "$record: no input tone at $frequency Hz"
    }
    return [expr {[lindex [::lpf::measure::tone $time $output $frequency] 0] / $drive}]
}

# STEPPED-SINE -3 DB SEARCH

# The frequency at which the continuous-time equations have the response
# that the trapezoidal rule at STEP gives at FREQUENCY.
proc ::lpf::model::unwarp {frequency step} {
    set frequency [::lpf::measure::Number "unwarp frequency" $frequency]
    set step [::lpf::measure::Number "unwarp step" $step]
    if {$step <= 0.0 || $frequency < 0.0 || $frequency * $step >= 0.5} {
        error "unwarp needs a positive step and 0 <= f < 1 / (2 step), got f = $frequency and step = $step"
    }
    set pi [expr {acos(-1.0)}]
    return [expr {tan($pi * $frequency * $step) / ($pi * $step)}]
}

# Frequency at which the gain falls 3 dB below REFERENCE. GAIN is a command
# prefix that takes a frequency and returns a gain (a ratio). The search
# starts from LOW and HIGH and widens them by a quarter at a time, up to a
# factor of 4, until they bracket -3 dB. It then takes false-position steps
# on the gain in dB against log f, with Illinois steps, until the bracket is
# narrower than RESOLUTION (a share of f). Returns {frequency runs}.
proc ::lpf::model::f3db {gain reference low high resolution {steps 24}} {
    set reference [::lpf::measure::Number "f3db reference" $reference]
    set low [::lpf::measure::Number "f3db low" $low]
    set high [::lpf::measure::Number "f3db high" $high]
    set resolution [::lpf::measure::Number "f3db resolution" $resolution]
    set steps [::lpf::measure::Count "f3db steps" $steps 3]
    if {$reference <= 0.0} {
        error "f3db reference gain must be positive, got $reference"
    }
    if {$low <= 0.0 || $high <= $low} {
        error "f3db needs 0 < low < high, got $low and $high"
    }
    if {$resolution <= 0.0} {
        error "f3db resolution must be positive, got $resolution"
    }
    set level {{gain reference frequency} {
        set value [::lpf::measure::Number "gain at $frequency Hz" [{*}$gain $frequency]]
        return [expr {[::lpf::measure::db [expr {$value / $reference}]] + 3.0}]
    }}

    # Bracket
    set lowest [expr {$low / 4.0}]
    set highest [expr {$high * 4.0}]
    set lowLevel [apply $level $gain $reference $low]
    set highLevel [apply $level $gain $reference $high]
    set count 2
    while {$lowLevel <= 0.0 || $highLevel >= 0.0} {
        if {$count >= $steps || $low < $lowest || $high > $highest} {
            error [format "f3db: the gain is %.4g dB at %.6g Hz and %.4g dB at %.6g Hz, so -3 dB is not between them" \
                       [expr {$lowLevel - 3.0}] $low [expr {$highLevel - 3.0}] $high]
        }
        if {$lowLevel <= 0.0} {
            set high $low
            set highLevel $lowLevel
            set low [expr {$low / 1.25}]
            set lowLevel [apply $level $gain $reference $low]
        } else {
            set low $high
            set lowLevel $highLevel
            set high [expr {$high * 1.25}]
            set highLevel [apply $level $gain $reference $high]
        }
        incr count
    }

    # False position
    set a [expr {log($low)}]
    set b [expr {log($high)}]
    set lowTrue $lowLevel
    set highTrue $highLevel
    set kept 0
    while {$b - $a > log(1.0 + $resolution)} {
        if {$count >= $steps} {
            error "f3db: no $resolution resolution after $steps gain runs ([expr {exp($a)}] to [expr {exp($b)}] Hz)"
        }
        set x [expr {($a * $highLevel - $b * $lowLevel) / ($highLevel - $lowLevel)}]

        # A step that lands on an end would not narrow the bracket
        set margin [expr {0.25 * log(1.0 + $resolution)}]
        set x [expr {min(max($x, $a + $margin), $b - $margin)}]
        set value [apply $level $gain $reference [expr {exp($x)}]]
        incr count
        if {$value > 0.0} {
            set a $x
            set lowLevel $value
            set lowTrue $value
            if {$kept == 2} {
                set highLevel [expr {$highLevel / 2.0}]
            }
            set kept 2
        } elseif {$value < 0.0} {
            set b $x
            set highLevel $value
            set highTrue $value
            if {$kept == 1} {
                set lowLevel [expr {$lowLevel / 2.0}]
            }
            set kept 1
        } else {
            return [list [expr {exp($x)}] $count]
        }
    }
    set x [expr {($a * $highTrue - $b * $lowTrue) / ($highTrue - $lowTrue)}]
    return [list [expr {exp($x)}] $count]
}
