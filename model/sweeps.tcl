set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib tcl]
package require lpf::bench
package require lpf::model

if {$argc != 1} {
    error "usage: tclsh model/sweeps.tcl CORNER"
}
set corner [lindex $argv 0]
set out [file join $root build sweeps $corner]
set pointsPerPeriod 100
set vc1Sweep {0.9 1.0 1.1 1.2 1.3 1.4 1.5 1.6 1.7}
set amplitudeSweep {0.1 0.2 0.4 0.6 0.8 1.0}
set checkAmplitude 0.8

proc readFile {path} {
    set in [open $path]
    set text [read $in]
    close $in
    return $text
}

# Figures that one bench printed at this corner
proc bench {name} {
    global root out corner
    set folder [file join $out $name]
    if {[catch {exec signoff sim [file join $root signoff lpf.toml] $name --corner $corner -j1 \
                    --out $folder >& [file join $out $name.log]} message]} {
        error "signoff sim $name at $corner failed: $message (see [file join $out $name.log])"
    }
    set run [file join $folder spec $name $corner]
    return [list $run [::lpf::spice::values [readFile [file join $run command.log]]]]
}

proc need {values names where} {
    foreach name $names {
        if {![dict exists $values $name]} {
            error "$where printed no $name"
        }
    }
}

# THD and HD3 of the model's output at FREQUENCY, over one whole period
# after the poles have settled (four periods of the lowest f0 that VC1 = 0.9 V
# gives, about a third of the nominal, since R1 bounds R_eff)
proc distortion {binary range vc1 vpp} {
    global out corner
    set f0 [::lpf::bench::f0 $range]
    set frequency [expr {$f0 / 10.0}]
    set name [format "thd_%s_%.3f_%.2f" $range $vc1 $vpp]
    lassign [::lpf::model::simulate $binary [file join $out runs] $name [dict create frequency $frequency \
                 amplitude [expr {$vpp / 2.0}] vc1 $vc1 range $range settle [expr {12.0 / $f0}] \
                 length [expr {1.0 / $frequency}]]] record
    set time {}
    set output {}
    foreach row [::lpf::spice::table $record] {
        lappend time [lindex $row 0]
        lappend output [lindex $row 2]
    }
    set harmonics [::lpf::measure::harmonics $time $output $frequency 3]
    return [list [::lpf::measure::thd_db $time $output $frequency 7] \
                [::lpf::measure::db [expr {[lindex $harmonics 2] / [lindex $harmonics 0]}]]]
}

proc table {path title columns rows} {
    set channel [open $path w]
    puts $channel "# $title"
    puts $channel "# [join $columns]"
    foreach row $rows {
        puts $channel [join [lmap value $row {format %.6g $value}]]
    }
    close $channel
}

# BLOCK RUNS AND TRANSISTOR CHECK
# The thd bench runs the transistors at the tuned VC1 and 0.8 Vpp, a point
# that both curves of a range hold, so it checks every curve.
file mkdir [file join $out runs]
lassign [bench model] modelRun modelValues
lassign [bench thd] - thdValues
need $modelValues {vc1_100k_v vc1_400k_v} "model at $corner"
need $thdValues {thd_100k_db thd_400k_db} "thd at $corner"
file copy -force [file join $modelRun lpf_model_params.svh] [file join $out runs lpf_model_params.svh]

# MODEL SWEEPS
set checks {}
foreach range {100k 400k} {
    set f0 [::lpf::bench::f0 $range]
    set tuned [dict get $modelValues vc1_${range}_v]
    set binary [::lpf::model::build [file join $out runs] model_$range [expr {1.0 / ($pointsPerPeriod * $f0)}]]
    set title "model at $corner, $range range, tone [expr {$f0 / 1e3 / 10.0}] kHz"

    set rows {}
    foreach vc1 [lsort -real -unique [list {*}$vc1Sweep $tuned]] {
        lappend rows [list $vc1 {*}[distortion $binary $range $vc1 $checkAmplitude]]
    }
    table [file join $out thd_vc1_$range.txt] "$title, $checkAmplitude Vpp differential" \
        {vc1_v thd_db hd3_db} $rows

    set rows {}
    foreach vpp $amplitudeSweep {
        lappend rows [list $vpp {*}[distortion $binary $range $tuned $vpp]]
    }
    table [file join $out thd_amplitude_$range.txt] "$title, VC1 = $tuned V (tuned)" \
        {amplitude_vpp thd_db hd3_db} $rows

    set model [lindex [distortion $binary $range $tuned $checkAmplitude] 0]
    set transistors [dict get $thdValues thd_${range}_db]
    lappend checks [list $range $tuned $model $transistors [expr {$model - $transistors}]]
}
table [file join $out check.txt] "model against the thd bench at $corner, tuned VC1, $checkAmplitude Vpp" \
    {range_khz vc1_v model_thd_db transistors_thd_db difference_db} \
    [lmap check $checks {lreplace $check 0 0 [string trimright [lindex $check 0] k]}]
foreach check $checks {
    lassign $check range vc1 model transistors difference
    puts [format "%s %s range, VC1 = %.4f V: model %.2f dB, transistors %.2f dB, model minus transistors %.2f dB" \
              $corner $range $vc1 $model $transistors $difference]
}
