package require Tcl 8.6
package require lpf::spice
package require lpf::measure
package provide lpf::bench 1.0

namespace eval ::lpf::bench {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable corner {100k 100e3 400k 400e3}
    variable vc1Low 0.9
    variable vc1High 1.7
    variable steps 14
}

proc ::lpf::bench::f0 {range} {
    variable corner
    if {![dict exists $corner $range]} {
        error "unknown range '$range': use 100k or 400k"
    }
    return [dict get $corner $range]
}

# The RANGE pin level for a range, on the I/O supply
proc ::lpf::bench::rangeLevel {range} {
    f0 $range
    return [expr {$range eq "400k" ? "{vddio}" : "0"}]
}

# Sources, loads and source impedances around the filter. TOP is lpf (with its
# decode) or lpf_core (with kit inverters on SEL_LO and SEL_HI). The two input
# sources are whole element lines that drive inp_source and inn_source.
proc ::lpf::bench::fixture {top range vc1 sourceP sourceN} {
    variable root
    set lines [list \
        ".include \"$root/spice/lpf.spice\"" \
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
            lappend lines "xdut inp inn outp outn vcm vc1 ibias range vdd vddio 0 lpf"
        }
        lpf_core {
            lappend lines \
                "xsello range 0 0 vddio vddio sel_lo sky130_fd_sc_hd__inv_1" \
                "xselbar range 0 0 vddio vddio range_n sky130_fd_sc_hd__inv_1" \
                "xselhi range_n 0 0 vddio vddio sel_hi sky130_fd_sc_hd__inv_1" \
                "xdut inp inn outp outn vcm vc1 ibias sel_lo sel_hi vdd vddio 0 lpf_core"
        }
        default {
            error "unknown top '$top': use lpf or lpf_core"
        }
    }
    return [join $lines \n]
}

# VC1 SEARCH
# Bisection on the gain at f0 against the gain at f0/100, in one ngspice
# session. The -3 dB frequency rises with VC1, so a gain below -3 dB at f0
# moves the lower bound up. The final sweep is measured by lpf::measure.
proc ::lpf::bench::tune {dir range} {
    variable vc1Low
    variable vc1High
    variable steps
    set f0 [f0 $range]
    set name tune_$range
    set sweep [file join $dir $name.txt]
    set deck "* VC1 search, $range range\n[::lpf::spice::header]"
    append deck [fixture lpf_core $range $vc1Low "vinp inp_source 0 dc 0.45 ac 0.5" "vinn inn_source 0 dc 0.45 ac -0.5"] \n
    set map [list @LOW@ $vc1Low @HIGH@ $vc1High @STEPS@ $steps @F0@ $f0 @START@ [expr {$f0 / 100.0}] \
                 @STOP@ [expr {$f0 * 10.0}] @SWEEP@ $sweep]
    append deck [string map $map {
.control
set num_threads=1
let low = @LOW@
let high = @HIGH@
repeat @STEPS@
  let middle = (low + high) / 2
  alter vvc1 dc = $&middle
  ac lin 3 @START@ @F0@
  let gain = mag(v(outp) - v(outn))
  if gain[2] < gain[0] * 0.70794578
    let low = middle
  else
    let high = middle
  end
  destroy
end
let middle = (low + high) / 2
alter vvc1 dc = $&middle
ac dec 200 @START@ @STOP@
let gain = db(mag(v(outp) - v(outn)))
wrdata @SWEEP@ gain
echo "vc1_tuned = $&middle"
.endc
.end
}]
    set log [::lpf::spice::run $dir $name $deck]
    set values [::lpf::spice::values $log]
    if {![dict exists $values vc1_tuned]} {
        error "$name printed no tuned VC1"
    }
    set freqs {}
    set gains {}
    foreach row [::lpf::spice::table $sweep] {
        lappend freqs [lindex $row 0]
        lappend gains [lindex $row 1]
    }
    set f3 [::lpf::measure::f3db $freqs $gains]
    return [dict create vc1 [dict get $values vc1_tuned] f3db $f3 \
                error_pct [expr {abs($f3 - $f0) / $f0 * 100.0}]]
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
