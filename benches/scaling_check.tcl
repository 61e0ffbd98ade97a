lappend auto_path [file join [file dirname [file normalize [info script]]] .. lib tcl]
package require lpf::spice

# Runs benches/scaling.sp on the extracted lpf_rmos at the three locked corners
# with plain ngspice. signoff refuses that deck because it never uses {vdd}
# (lpf_rmos has no core supply and the locked row gives no reason), so this
# check stands in for the scaling row until it can run there.
set root [file normalize [file join [file dirname [info script]] ..]]
set limit 2.0
set models [file join $::env(PDK_ROOT) sky130A libs.tech combined]
set dir [file join $root build scaling]
file mkdir $dir

# CORNERS
# name, process, temperature, VDDIO, resistors, capacitors
set corners {
    tt      tt 27 1.8  nom  nom
    ss_cold ss 0  1.62 high high
    ff_hot  ff 70 1.98 low  low
}
set rescap {nom typical high high low low}

exec signoff extract signoff/lpf_rmos.toml lpf_rmos >@ stdout 2>@ stderr
set netlist [file join $root build extracted lpf_rmos.spice]
if {![file readable $netlist]} {
    error "signoff extract wrote no $netlist"
}

set in [open [file join $root benches scaling.sp]]
set body [split [read $in] \n]
close $in

set failed 0
foreach {name process temp vddio res cap} $corners {
    set deck [list [lindex $body 0]]
    foreach part {models_global models_fet models_bjt models_diodes models_resistors models_capacitors} {
        if {$part eq "models_global"} {
            lappend deck ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"
            lappend deck ".include $models/continuous/parameters_fet_$process.spice"
            lappend deck ".include $models/continuous/parameters_res_$res.spice"
            lappend deck ".include $models/continuous/parameters_cap_$cap.spice"
        }
        lappend deck ".include $models/continuous/$part.spice"
    }
    set file [format "res_%s__cap_%s.spice" [dict get $rescap $res] [dict get $rescap $cap]]
    lappend deck ".include $models/corners/$process.spice" \
        ".include $models/corners/$process/specialized_cells.spice" \
        ".include $models/rescap/$file" \
        ".temp $temp" ".param vddio=$vddio" ".include $netlist"
    lappend deck {*}[lrange $body 1 end]

    set log [::lpf::spice::run $dir scaling_$name [join $deck \n]]
    set values [::lpf::spice::values $log]
    if {![dict exists $values scale_err_pct]} {
        error "scaling at $name printed no scale_err_pct"
    }
    set error [dict get $values scale_err_pct]
    set verdict [expr {$error <= $limit ? "met" : "missed"}]
    puts [format "scaling %s, extracted: scale_err_pct = %.4g %% (at most %g), %s" $name $error $limit $verdict]
    if {$error > $limit} {
        set failed 1
    }
}
exit $failed
