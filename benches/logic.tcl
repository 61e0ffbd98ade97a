lappend auto_path [file join [file dirname [file normalize [info script]]] .. lib tcl]
package require lpf::logic

set root [file normalize [file join [file dirname [info script]] ..]]
if {![info exists ::env(SIGNOFF_DIR)]} {
    error "SIGNOFF_DIR is not set: run this bench through signoff"
}
set dir $::env(SIGNOFF_DIR)
set rtl [file join $root rtl lpf_ctrl.sv]
set model [file join $root model lpf_model.sv]

# CLK period in ns and model time step in s for each run. The model costs
# about a millisecond of CPU time per step, so the step is as coarse as each
# run allows: 50 ns keeps the 400 kHz range's frequency warping near 0.1 %,
# and at 1 MHz, where every wait is 20 times longer, 250 ns (about 3 %) is
# ample for the settling checks.
set runs {50 50e-9 1000 250e-9}

# BUILD
foreach {period step} $runs {
    ::lpf::logic::run [file join $dir logic_${period}ns_build.log] \
        iverilog -g2012 -P lpf_ctrl_tb.MODEL_STEP=$step -o [file join $dir logic_${period}ns.vvp] \
        [file join $root tb lpf_ctrl_tb.sv] $rtl $model
}
::lpf::logic::run [file join $dir reset_build.log] \
    iverilog -g2012 -o [file join $dir reset.vvp] \
    [file join $root tb lpf_ctrl_reset_tb.sv] $rtl

# SELF-CHECKING BENCH AT 20 MHZ AND 1 MHZ
set failures 0
foreach {period step} $runs {
    set log [file join $dir logic_${period}ns.log]
    set text [::lpf::logic::run $log vvp -n [file join $dir logic_${period}ns.vvp] +clock_ns=$period]
    set result [::lpf::logic::benchResult $text]
    if {[dict get $result clock_ns] != $period} {
        error "logic bench ran with a $period ns clock but reports [dict get $result clock_ns] ns (see $log)"
    }
    puts "CLK period $period ns, model step $step s: [dict get $result checks] checks, [dict get $result failures] failed (see $log)"
    foreach line [lrange [regexp -all -inline -line {^FAIL .*$} $text] 0 19] {
        puts "  $line"
    }
    incr failures [dict get $result failures]
}

# RESET TEST
set log [file join $dir reset.log]
set reset [::lpf::logic::resetResult [::lpf::logic::run $log vvp -n [file join $dir reset.vvp]]]
puts "reset test: [dict get $reset clocks] clocks sampled (see $log)"

puts "failures = $failures"
puts "reset_unknowns = [dict get $reset unknowns]"
