package require Tcl 8.6
package require lpf::spice
package require lpf::measure
package provide lpf::bench 1.0

namespace eval ::lpf::bench {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable f0ByRange {100k 100e3 400k 400e3}
    variable vc1Low 0.9
    variable vc1High 1.7
    variable vc1Start {1.2 1.3}
    variable resolution 0.5e-3
    variable steps 12
    variable resetRelease 0.2e-6
    variable clockPeriod 50e-9
    variable clockEdges 8
    variable edge 2e-9
}

proc ::lpf::bench::f0 {range} {
    variable f0ByRange
    if {![dict exists $f0ByRange $range]} {
        error "unknown range '$range': use 100k or 400k"
    }
    return [dict get $f0ByRange $range]
}

# The RANGE pin level for a range, on the I/O supply
proc ::lpf::bench::rangeLevel {range} {
    f0 $range
    return [expr {$range eq "400k" ? "{vddio}" : "0"}]
}

# RST_N released at RELEASE, then CLK at 20 MHz for eight edges and stopped
# low, so that lpf_ctrl latches the range (SEL moves on the sixth edge) and
# stays quiet for the rest of the run. READY drives one kit inverter. The
# operating point sees RST_N low, which resets every flop.
proc ::lpf::bench::control {release} {
    variable clockPeriod
    variable clockEdges
    variable edge
    set first [expr {$release + $clockPeriod}]
    set high [expr {$clockPeriod / 2.0 - $edge}]
    return [list \
        "vrst rst_source 0 pwl(0 0 $release 0 [expr {$release + $edge}] {vddio})" \
        "rrst rst_source rst_n 1k" \
        "vclk clk_source 0 pulse(0 {vddio} $first $edge $edge $high $clockPeriod $clockEdges)" \
        "rclk clk_source clk 100" \
        "xready ready 0 0 vddio vddio ready_load sky130_fd_sc_hd__inv_1"]
}

# The time of the last CLK edge after a release at RELEASE
proc ::lpf::bench::latched {release} {
    variable clockPeriod
    variable clockEdges
    return [expr {$release + $clockEdges * $clockPeriod}]
}

# Sources, loads and source impedances around the filter. TOP is lpf (with
# lpf_ctrl) or lpf_core (with kit inverters on SEL_LO and SEL_HI). The two
# input sources are whole element lines that drive inp_source and inn_source.
# NODESETS 0 leaves the operating point to Newton alone. RELEASE is the time
# at which RST_N rises (lpf only). CELL, if given, is instanced in place of
# TOP (a bench's copy of it with the same pins).
proc ::lpf::bench::fixture {top range vc1 sourceP sourceN {nodesets 1} {release {}} {cell {}}} {
    if {$release eq ""} {
        variable resetRelease
        set release $resetRelease
    }
    if {$cell eq ""} {
        set cell $top
    }
    variable root
    set lines [list \
        ".include \"$root/spice/$top.spice\"" \
        "vdd vdd 0 {vdd}" \
        "vddio vddio 0 {vddio}" \
        "vcm vcm_source 0 0.45" \
        "rcm vcm_source vcm 500" \
        "vvc1 vc1_source 0 dc $vc1" \
        "rvc1 vc1_source vc1 10k" \
        "ibias vdd ibias 10u" \
        "ribias vdd ibias 10meg" \
        $sourceP \
        $sourceN \
        "rinp inp_source inp 200" \
        "rinn inn_source inn 200" \
        "vrange range_source 0 dc [rangeLevel $range]" \
        "rrange range_source range 1k" \
        "xloadp outp 0 sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47" \
        "xloadn outn 0 sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47"]

    switch -- $top {
        lpf {
            lappend lines {*}[control $release] \
                "xdut inp inn outp outn vcm vc1 ibias range clk rst_n ready vdd vddio 0 $cell"
            set core xdut.xcore
        }
        lpf_core {
            lappend lines \
                "xsello range 0 0 vddio vddio sel_lo sky130_fd_sc_hd__inv_1" \
                "xselbar range 0 0 vddio vddio range_n sky130_fd_sc_hd__inv_1" \
                "xselhi range_n 0 0 vddio vddio sel_hi sky130_fd_sc_hd__inv_1" \
                "xdut inp inn outp outn vcm vc1 ibias sel_lo sel_hi vdd vddio 0 $cell"
            set core xdut
        }
        default {
            error "unknown top '$top': use lpf or lpf_core"
        }
    }

    # Integrator 1 is lossless, so the DC loop runs through both OTAs, and
    # Newton from zero needs gmin stepping (about 300 iterations) at every
    # operating point and DC sweep point. Starting the loop's nodes at VCM
    # cuts that to about 25.
    if {$nodesets} {
        set values {}
        foreach node {s1a s1b o1a o1b s2a s2b} {
            lappend values "v($core.$node)=0.45"
        }
        lappend lines ".nodeset [join $values] v(outp)=0.45 v(outn)=0.45"
    }
    return [join $lines \n]
}

# VC1 SEARCH
# Secant steps on the gain at f0 against the gain at f0/100, in dB and offset
# by 3 dB, from two fixed starting values, and Illinois steps once two values
# bracket the root. The gain flattens at high VC1, where plain secant steps
# crawl. The search stops once a step is below the resolution, or after the
# step count, and the final sweep is measured by lpf::measure. A bench that goes on at the tuned VC1 passes its
# own sources (each with an AC part, or fed by an AC source), its extra
# element lines and the control lines to run next, so that the search and its
# run share one ngspice session. Lines in -before go ahead of the filter's
# netlist, where a subcircuit of the same name takes the place of the
# product's (ngspice keeps the first definition).
proc ::lpf::bench::tune {dir range args} {
    variable vc1Low
    variable vc1High
    variable vc1Start
    variable resolution
    variable steps
    set options [dict merge [dict create \
        -top lpf_core -name tune_$range -title "VC1 search, $range range" \
        -sources {"vinp inp_source 0 dc 0.45 ac 0.5" "vinn inn_source 0 dc 0.45 ac -0.5"} \
        -before {} -extra {} -after {}] $args]
    foreach key [dict keys $options] {
        if {$key ni {-top -name -title -sources -before -extra -after}} {
            error "unknown option '$key' of tune"
        }
    }
    set f0 [f0 $range]
    set name [dict get $options -name]
    set sweep [file join $dir ${name}_sweep.txt]
    lassign [dict get $options -sources] sourceP sourceN
    set deck "* [dict get $options -title]\n[::lpf::spice::header]"
    if {[dict get $options -before] ne ""} {
        append deck [dict get $options -before] \n
    }
    append deck [fixture [dict get $options -top] $range [lindex $vc1Start 0] $sourceP $sourceN] \n
    append deck [dict get $options -extra] \n
    # gain at f0 over the gain at f0/100, offset by 3 dB, at the VC1 in VALUE
    set gain [string map [list @START@ [expr {$f0 / 100.0}] @F0@ $f0] {
alter vvc1 dc = $&@VALUE@
ac lin 3 @START@ @F0@
let gain = mag(v(outp) - v(outn))
let @TARGET@ = db(gain[2] / gain[0]) + 3
destroy}]
    set map [list @GAIN_A@ [string map {@VALUE@ va @TARGET@ ga} $gain] \
                 @GAIN_B@ [string map {@VALUE@ vb @TARGET@ gb} $gain] \
                 @GAIN_N@ [string map {@VALUE@ vn @TARGET@ gn} $gain] \
                 @LOW@ $vc1Low @HIGH@ $vc1High @FIRST@ [lindex $vc1Start 0] @SECOND@ [lindex $vc1Start 1] \
                 @RESOLUTION@ $resolution @STEPS@ $steps @F0@ $f0 @START@ [expr {$f0 / 100.0}] \
                 @STOP@ [expr {$f0 * 2.0}] @SWEEP@ $sweep @AFTER@ [dict get $options -after]]
    append deck [string map $map {
.control
set num_threads=1
* Every vector is made here first, because one made after an ac run goes
* with its plot at destroy.
let count = 0
let step = 1
let ga = 0
let gb = 0
let gn = 0
let vn = 0
let vl = 0
let gl = 0
let vh = 0
let gh = 0
let bracketed = 0
let kept = 0
let va = @FIRST@
let vb = @SECOND@
@GAIN_A@
@GAIN_B@
if ga * gb < 0
  let bracketed = 1
  let vl = va
  let gl = ga
  let vh = vb
  let gh = gb
end
while count < @STEPS@
  if abs(step) < @RESOLUTION@
    break
  end
  if bracketed
    let vn = (vl * gh - vh * gl) / (gh - gl)
  else
    if gb = ga
      break
    end
    let vn = vb - gb * (vb - va) / (gb - ga)
  end
  if vn < @LOW@
    let vn = @LOW@
  end
  if vn > @HIGH@
    let vn = @HIGH@
  end
  let step = vn - vb
@GAIN_N@
  let count = count + 1
  * Illinois step: an end kept twice has its gain halved, so both ends move
  if bracketed
    if gn * gl > 0
      let vl = vn
      let gl = gn
      if kept = 2
        let gh = gh / 2
      end
      let kept = 2
    else
      let vh = vn
      let gh = gn
      if kept = 1
        let gl = gl / 2
      end
      let kept = 1
    end
  else
    if gn * gb < 0
      let bracketed = 1
      let vl = vb
      let gl = gb
      let vh = vn
      let gh = gn
    end
  end
  let va = vb
  let ga = gb
  let vb = vn
  let gb = gn
end
echo "search_steps = $&count"
alter vvc1 dc = $&vb
ac dec 50 @START@ @STOP@
let gain = db(mag(v(outp) - v(outn)))
wrdata @SWEEP@ gain
echo "vc1_tuned = $&vb"
destroy
@AFTER@
.endc
.end
}]
    set log [::lpf::spice::run $dir $name $deck]
    set values [::lpf::spice::values $log]
    if {![dict exists $values vc1_tuned]} {
        error "$name printed no tuned VC1"
    }
    set f3 [sweep_f3db $sweep]
    return [dict create vc1 [dict get $values vc1_tuned] f3db $f3 \
                error_pct [expr {abs($f3 - $f0) / $f0 * 100.0}]]
}

# The -3 dB frequency of a wrdata table of frequency and gain in dB
proc ::lpf::bench::sweep_f3db {path} {
    set freqs {}
    set gains {}
    foreach row [::lpf::spice::table $path] {
        lappend freqs [lindex $row 0]
        lappend gains [lindex $row 1]
    }
    return [::lpf::measure::f3db $freqs $gains]
}

# Columns of a wrdata table from the last sample at or before START, so that a
# window of whole periods stays whole. INDEXES picks the columns.
proc ::lpf::bench::columns {path start indexes} {
    set rows [::lpf::spice::table $path]
    set first 0
    for {set i 0} {$i < [llength $rows]} {incr i} {
        if {[lindex $rows $i 0] <= $start} {
            set first $i
        } else {
            break
        }
    }
    set columns {}
    foreach index $indexes {
        set values {}
        foreach row [lrange $rows $first end] {
            lappend values [lindex $row $index]
        }
        lappend columns $values
    }
    return $columns
}

# TIAN'S INJECTIONS
# Control lines that run the voltage and then the current injection at the
# break NET of instance PATH, as ::lpf::probe::gate_break makes it, with the
# analysis SWEEP, and write frequency, Tv and Ti (re and im of each) to FILE.
# The voltage source holds NET one volt above NET_loop, so the return side is
# v(NET_loop) + 1.
proc ::lpf::bench::injection {path net sweep file} {
    return [string map [list @V@ v.$path.vloop_$net @I@ i.$path.iloop_$net \
        @GATE@ v($path.${net}_loop) @AC@ $sweep] {
alter @V@ acmag = 1
@AC@
alter @V@ acmag = 0
let tv = -(@GATE@ + 1) / @GATE@
set vplot = $curplot
alter @I@ acmag = 1
@AC@
alter @I@ acmag = 0
let ti = -i(@V@) / (i(@V@) + 1)
}][ratios $file]
}

# Control lines that write Tv, kept in the plot named by $vplot, and Ti, in
# the current plot, to FILE, and drop both plots
proc ::lpf::bench::ratios {file} {
    return [string map [list @FILE@ $file] {let tvr = real({$vplot}.tv)
let tvi = imag({$vplot}.tv)
let tir = real(ti)
let tii = imag(ti)
wrdata @FILE@ tvr tvi tir tii
destroy
destroy $vplot
}]
}

# The loop gain in a file of frequency, Tv and Ti written by a pair of
# injections, as {freqs re im}
proc ::lpf::bench::loop_gain {path} {
    set freqs {}
    set columns {{} {} {} {}}
    foreach row [::lpf::spice::table $path] {
        if {[llength $row] != 5} {
            error "[file tail $path]: expected 5 columns, got '$row'"
        }
        lappend freqs [lindex $row 0]
        for {set k 0} {$k < 4} {incr k} {
            lset columns $k [list {*}[lindex $columns $k] [lindex $row [expr {$k + 1}]]]
        }
    }
    return [list $freqs {*}[::lpf::measure::tian {*}$columns]]
}
