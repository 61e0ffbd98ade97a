package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root layout lump.tcl]

proc deck {args} {
    return [join [list ".subckt cell A B VSS" {*}$args ".ends cell"] \n]
}

# CAPACITORS TO GROUND

test lump-1 {a node's capacitors to ground add up, whichever side names ground} -body {
    lump [deck "C1 A VSS 1e-15" "C2 VSS A 3e-15" "X1 A B VSS res"] VSS 1e-15
} -result ".subckt cell A B VSS\nX1 A B VSS res\nClump1 A VSS 4e-15\n.ends cell"

# COUPLING CAPACITORS

test lump-2 {a small coupling capacitor goes to ground at both ends} -body {
    lump [deck "C1 A B 0.5e-15"] VSS 1e-15
} -result ".subckt cell A B VSS\nClump1 A VSS 5e-16\nClump2 B VSS 5e-16\n.ends cell"

test lump-3 {a coupling capacitor at the threshold stays} -body {
    lump [deck "C1 A B 1e-15"] VSS 1e-15
} -result ".subckt cell A B VSS\nC1 A B 1e-15\n.ends cell"

test lump-4 {a small coupling capacitor adds to the ground capacitor of each end} -body {
    lump [deck "C1 A VSS 2e-15" "C2 A B 0.25e-15" "C3 B VSS 1e-15"] VSS 1e-15
} -result ".subckt cell A B VSS\nClump1 A VSS 2.25e-15\nClump2 B VSS 1.25e-15\n.ends cell"

# BAD INPUT

test lump-5 {a capacitor line without a value fails} -body {
    lump [deck "C1 A B"] VSS 1e-15
} -returnCodes error -match glob -result {capacitor line not understood*}

test lump-6 {a garbled value fails} -body {
    lump [deck "C1 A B 1f5"] VSS 1e-15
} -returnCodes error -match glob -result {capacitor line not understood*}

test lump-7 {capacitors outside a subcircuit fail} -body {
    lump "C1 A VSS 1e-15" VSS 1e-15
} -returnCodes error -match glob -result {capacitors outside a subcircuit}

cleanupTests
