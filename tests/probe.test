package require tcltest 2.5
namespace import ::tcltest::*

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib tcl]
package require lpf::probe 1.0
namespace import ::lpf::probe::*

set cases [file join [file dirname [file normalize [info script]]] cases]
set in [open [file join $cases probe_cells.spice]]
set cells [read $in]
close $in

proc body {text} {
    return [lrange [split $text \n] 1 end-1]
}

# Gate, as the third word of the line that starts with NAME
proc gateOf {text name} {
    foreach line [split $text \n] {
        if {[string equal -nocase [lindex $line 0] $name]} {
            return [lindex $line 2]
        }
    }
    return "no $name"
}

# GATE BREAK

test gate_break-1.1 {both load gates move, with the Tian sources after them} -body {
    set copy [gate_break $cells amp amp_loops cm1 2]
    list [lindex [split $copy \n] 0] [gateOf $copy XML1] [gateOf $copy XML2] \
        [lrange [split $copy \n] end-2 end]
} -result {{.subckt amp_loops INP INN OUT VDD VSS} cm1_loop cm1_loop {{vloop_cm1 cm1 cm1_loop dc 0 ac 0} {iloop_cm1 0 cm1_loop dc 0 ac 0} {.ends amp_loops}}}

test gate_break-1.2 {drains, passives and other gates stay} -body {
    set copy [gate_break $cells amp amp_loops cm1 2]
    set kept {}
    foreach line [body $copy] {
        if {[lindex $line 0] ni {XML1 XML2 vloop_cm1 iloop_cm1}} {
            lappend kept $line
        }
    }
    set original {}
    foreach line [body [::lpf::probe::Definition amp {} [lindex [subckt $cells amp] 1]]] {
        if {[lindex $line 0] ni {XML1 XML2}} {
            lappend original $line
        }
    }
    expr {$kept eq $original}
} -result 1

test gate_break-1.3 {parameters after the gate stay whole, continuation included} -body {
    set copy [gate_break $cells amp amp_loops cm1 2]
    foreach line [split $copy \n] {
        if {[lindex $line 0] eq "XML1"} {
            return $line
        }
    }
} -result {XML1 x1 cm1_loop VSS VSS sky130_fd_pr__nfet_01v8_lvt l=6 w=36 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd=1 ps=1}

test gate_break-1.4 {an M device and a port as the net} -body {
    set copy [gate_break $cells buffer buffer_loops OUT 1]
    list [gateOf $copy M3] [lindex [gateOf $copy M3] 0] [lindex [split $copy \n] 1] \
        [lindex [split $copy \n] end-2]
} -result {out_loop out_loop {M3 OUT out_loop tail VSS nmodel w=10u l=1u} {vloop_out out out_loop dc 0 ac 0}}

test gate_break-2.1 {a gate count other than expected fails, either way} -body {
    list [catch {gate_break $cells amp amp_loops cm1 3} one] $one \
        [catch {gate_break $cells amp amp_loops cm1 1} two] $two
} -result {1 {amp has 2 MOS gates on cm1, 3 expected} 1 {amp has 2 MOS gates on cm1, 1 expected}}

test gate_break-2.2 {a net that is not there fails} -body {
    gate_break $cells amp amp_loops cm2 2
} -returnCodes error -result {amp has no net cm2}

test gate_break-2.3 {a cell that is not there fails} -body {
    gate_break $cells lpf_ota1 lpf_ota1_loops cm1 2
} -returnCodes error -result {no subcircuit lpf_ota1 in the netlist}

test gate_break-2.4 {the copy needs a name of its own} -body {
    gate_break $cells amp AMP cm1 2
} -returnCodes error -match glob -result {*name of its own}

test gate_break-2.5 {a net that already has the break's name fails} -body {
    gate_break "$cells\n.subckt twice A\nM1 A cm1 cm1_loop A nmodel\nM2 A cm1 A A nmodel\n.ends" twice t cm1 2
} -returnCodes error -result {twice already has a net cm1_loop}

test gate_break-2.6 {garbled netlists and arguments fail} -body {
    set codes {}
    foreach arguments [list \
        [list "$cells\n.subckt amp A\nM1 A A A A n\n.ends" amp c cm1 2] \
        [list ".subckt amp A B\nM1 A cm1 B B n\n" amp c cm1 1] \
        [list ".subckt amp A\n.subckt inner B\n.ends\n.ends" amp c cm1 1] \
        [list ".subckt amp A\n.ends" amp c A 1] \
        [list "+ M1 A cm1 B B n" amp c cm1 1] \
        [list $cells amp c cm1 0] \
        [list $cells amp c cm1 two] \
        [list $cells amp c {cm1 x} 2]] {
        lappend codes [catch {gate_break {*}$arguments}]
    }
    set codes
} -result {1 1 1 1 1 1 1 1}

# SUBSTITUTE

test substitute-1.1 {mapped instances take the new cells, the rest stay} -body {
    substitute $cells top top_loops {amp amp_loops BUFFER buffer_loops}
} -result ".subckt top_loops A B C VDD VSS\nxamp A B mid VDD VSS amp_loops\nxbuf mid C VSS buffer_loops\nxload C VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 mf=1 m=1\n.ends top_loops"

test substitute-1.2 {one cell of two} -body {
    lindex [split [substitute $cells top top_loops {buffer buffer_loops}] \n] 1
} -result {xamp A B mid VDD VSS amp}

test substitute-2.1 {a mapped cell that is never instanced fails} -body {
    substitute $cells top top_loops {amp amp_loops lpf_vc2 lpf_vc2_loops}
} -returnCodes error -result {top has no instance of lpf_vc2}

test substitute-2.2 {an empty or odd map fails, and so does the same name} -body {
    list [catch {substitute $cells top t {}}] [catch {substitute $cells top t {amp}}] \
        [catch {substitute $cells top TOP {amp a}}]
} -result {1 1 1}

cleanupTests
