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

# PARALLEL DEVICES

test merge-1 {parallel devices of one size become one with m and mult, and mean geometry} -body {
    merge [deck "X1 A B VSS VSS nfet w=0.5 l=5 ad=0.1 as=0.3" "X2 A B VSS VSS nfet w=0.5 l=5 ad=0.3 as=0.1" "X3 A B VSS VSS nfet w=0.5 l=5 ad=0.2 as=0.2"]
} -result ".subckt cell A B VSS\nX1 A B VSS VSS nfet w=0.5 l=5 ad=0.2 as=0.2 mult=3 m=3\n.ends cell"

test merge-2 {devices of another size, model or node order stay apart} -body {
    merge [deck "X1 A B VSS VSS nfet w=0.5 l=5" "X2 A B VSS VSS nfet w=1 l=5" "X3 A B VSS VSS pfet w=0.5 l=5" "X4 B A VSS VSS nfet w=0.5 l=5" "X5 A B VSS VSS nfet w=0.5 l=5"]
} -result ".subckt cell A B VSS\nX1 A B VSS VSS nfet w=0.5 l=5 mult=2 m=2\nX2 A B VSS VSS nfet w=1 l=5\nX3 A B VSS VSS pfet w=0.5 l=5\nX4 B A VSS VSS nfet w=0.5 l=5\n.ends cell"

test merge-3 {a dummy with every node on one net goes, a device with two nets stays} -body {
    merge [deck "X1 VSS VSS VSS VSS nfet w=0.5 l=5" "X2 VSS VSS VSS res w=1 l=10" "X3 A VSS VSS VSS nfet w=0.5 l=5"]
} -result ".subckt cell A B VSS\nX3 A VSS VSS VSS nfet w=0.5 l=5\n.ends cell"

test merge-4 {capacitors and comments pass through} -body {
    merge [deck "* note" "C1 A VSS 1e-15"]
} -result ".subckt cell A B VSS\n* note\nC1 A VSS 1e-15\n.ends cell"

test merge-5 {a device already multiplied fails} -body {
    merge [deck "X1 A B VSS VSS nfet w=0.5 l=5 m=2"]
} -returnCodes error -match glob -result {device already multiplied*}

test merge-6 {a parameter before the model fails} -body {
    merge [deck "X1 A B w=0.5 VSS nfet"]
} -returnCodes error -match glob -result {device line not understood*}

test merge-7 {geometry on one member only fails} -body {
    merge [deck "X1 A B VSS VSS nfet w=0.5 l=5 ad=0.1" "X2 A B VSS VSS nfet w=0.5 l=5"]
} -returnCodes error -match glob -result {device line not understood*}

test merge-8 {devices outside a subcircuit fail} -body {
    merge "X1 A B VSS VSS nfet w=0.5 l=5"
} -returnCodes error -match glob -result {devices outside a subcircuit}

cleanupTests
