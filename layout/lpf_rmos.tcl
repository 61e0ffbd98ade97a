set output build/layout
file mkdir $output
snap internal
load lpf_rmos -silent

# GEOMETRY HELPERS
# Magic's internal grid is 5 nm with the sky130A tech.
set grid 0.005
proc u {x} {
    expr {int(round($x / $::grid))}
}

proc rect {layer x1 y1 x2 y2} {
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    paint $layer
}

set wire 0.26         ;# stub and via width
set track_width 0.30
set track_pitch 0.60
set riser_pitch 0.60
set clearance 0.35     ;# device edge to its nearest track

proc via1 {x y} {
    set half [expr {$::wire / 2.0}]
    rect via1 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.26}} {
    set half [expr {$width / 2.0}]
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc hwire {layer y x1 x2 {width 0.30}} {
    set half [expr {$width / 2.0}]
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

# UNIT DEVICES
# Both units follow the kit generator's own geometry, turned so that the
# channel or the resistor body runs vertically and every terminal leaves
# through the top or the bottom of its row.

# res_high_po 1 x 10 um, heads of xpc; Magic reports l as the body plus 0.16 um.
proc draw_res {x y {dummy 0}} {
    foreach sign {1 -1} {
        set inner [expr {$y + $sign * 4.92}]
        set outer [expr {$y + $sign * 7.08}]
        rect xpolycontact [expr {$x - 0.5}] $inner [expr {$x + 0.5}] $outer
        rect viali [expr {$x - 0.42}] [expr {$y + $sign * 5.005}] [expr {$x + 0.42}] [expr {$y + $sign * 6.99}]
        rect metal1 [expr {$x - 0.45}] [expr {$y + $sign * 4.945}] [expr {$x + 0.45}] [expr {$y + $sign * 7.05}]
    }
    rect ppolyres [expr {$x - 0.5}] [expr {$y - 4.92}] [expr {$x + 0.5}] [expr {$y + 4.92}]
    if {$dummy} {
        rect metal1 [expr {$x - 0.45}] [expr {$y - 7.05}] [expr {$x + 0.45}] [expr {$y + 7.05}]
    }
}

# nfet_01v8_lvt, channel along y, gate contacted on the right
proc draw_fet {x y w l {dummy 0}} {
    set hw [expr {$w / 2.0}]
    set hl [expr {$l / 2.0}]
    rect ndiff [expr {$x - $hw}] [expr {$y - $hl - 0.29}] [expr {$x + $hw}] [expr {$y + $hl + 0.29}]
    rect poly [expr {$x - $hw - 0.13}] [expr {$y - $hl}] [expr {$x - $hw}] [expr {$y + $hl}]
    rect poly [expr {$x + $hw}] [expr {$y - $hl}] [expr {$x + $hw + 0.44}] [expr {$y + $hl}]
    rect nmoslvt [expr {$x - $hw}] [expr {$y - $hl}] [expr {$x + $hw}] [expr {$y + $hl}]

    # gate contact
    set gx1 [expr {$x + $hw + 0.19}]
    set gx2 [expr {$x + $hw + 0.36}]
    rect polycont $gx1 [expr {$y - $hl + 0.08}] $gx2 [expr {$y + $hl - 0.08}]
    rect locali $gx1 [expr {$y - $hl}] $gx2 [expr {$y + $hl}]
    rect viali $gx1 [expr {$y - $hl + 0.08}] $gx2 [expr {$y + $hl - 0.08}]
    rect metal1 [expr {$x + $hw + 0.16}] [expr {$y - $hl + 0.02}] [expr {$x + $hw + 0.42}] [expr {$y + $hl - 0.02}]

    # source and drain contacts
    foreach sign {1 -1} {
        set near [expr {$y + $sign * ($hl + 0.06)}]
        set far [expr {$y + $sign * ($hl + 0.23)}]
        rect ndiffc [expr {$x - $hw + 0.06}] $near [expr {$x + $hw - 0.06}] $far
        rect locali [expr {$x - $hw - 0.02}] $near [expr {$x + $hw + 0.02}] $far
        rect viali [expr {$x - $hw + 0.06}] $near [expr {$x + $hw - 0.06}] $far
        rect metal1 [expr {$x - $hw}] [expr {$y + $sign * ($hl + 0.03)}] [expr {$x + $hw}] [expr {$y + $sign * ($hl + 0.26)}]
    }

    # A dummy has drain, gate and source in one piece of metal1.
    if {$dummy} {
        rect metal1 [expr {$x + $hw + 0.16}] [expr {$y - $hl - 0.26}] [expr {$x + $hw + 0.42}] [expr {$y + $hl + 0.26}]
        foreach sign {1 -1} {
            rect metal1 [expr {$x - $hw}] [expr {$y + $sign * ($hl + 0.03)}] [expr {$x + $hw + 0.42}] [expr {$y + $sign * ($hl + 0.26)}]
        }
    }
}

# KINDS OF ROW
# pitch, half height, w, l, and where each terminal's stub starts
set kinds {
    res {pitch 1.5 half 7.08 stub 6.5}
    m   {pitch 1.3 half 2.79 w 0.5 l 5 stub 2.7}
    sw  {pitch 3.8 half 0.54 w 3 l 0.5 stub 0.45}
}

proc kind {name key} {
    dict get [dict get $::kinds $name] $key
}

# UNIT PATTERNS
# Every group of four is P N N P of one network, so each row holds the P and
# N halves on one centroid.
proc expand {groups} {
    set columns {}
    foreach network [split $groups ""] {
        set range [expr {$network eq "L" ? "lo" : "hi"}]
        foreach half {p n n p} {
            lappend columns [list $range $half]
        }
    }
    return $columns
}

proc swap {columns} {
    set swapped {}
    foreach column $columns {
        lassign $column range half
        lappend swapped [list $range [expr {$half eq "p" ? "n" : "p"}]]
    }
    return $swapped
}

# Switch rows hold one LO unit per half, so a pair of rows is mirrored.
set switch_row {{hi p} {hi n} {hi n} {hi p} {lo p} {lo n} {hi p} {hi n} {hi n} {hi p}}

proc gate_of {function range} {
    switch $function {
        m1 {return VC1}
        m2 {return VC2}
        default {return [expr {$range eq "lo" ? "SEL_LO" : "SEL_HI"}]}
    }
}

# top, bottom and gate net of one transistor unit
proc fet_nets {function range half} {
    set summing [expr {$half eq "p" ? "SP" : "SN"}]
    switch $function {
        m1 {list m${half}_$range x${half}_$range VC1}
        m2 {list y${half}_$range VCM VC2}
        sc {list m${half}_$range y${half}_$range [gate_of sc $range]}
        ss {list x${half}_$range $summing [gate_of ss $range]}
    }
}

proc fet_row {kind function columns} {
    set units {}
    foreach column $columns {
        lassign $column range half
        lappend units [fet_nets $function $range $half]
    }
    return [list $kind $units]
}

# RESISTOR STRINGS
# Each half of each network is one string from the drive node: R2, then the
# middle node, then R1 to x. The strings snake through the resistor rows, the
# N strings as the mirror image of the P strings, and unit k runs from string
# node k to node k + 1 with its lower-numbered node at the bottom for even k.
set r2_units {lo 32 hi 8}
set r1_units {lo 64 hi 16}
set resistor_rows 6
set resistor_groups LLLHLLHLLL

proc string_node {range half k} {
    set r2 [dict get $::r2_units $range]
    set total [expr {$r2 + [dict get $::r1_units $range]}]
    set drive [expr {$half eq "p" ? "DP" : "DN"}]
    if {$k == 0} {return $drive}
    if {$k == $r2} {return m${half}_$range}
    if {$k == $total} {return x${half}_$range}
    if {$k < $r2} {return r2${half}_$range\[[expr {$r2 - 1 - $k}]\]}
    return r1${half}_$range\[[expr {$total - 1 - $k}]\]
}

proc resistor_rows {} {
    set columns [expand $::resistor_groups]
    set next [dict create]
    foreach key {lo,p lo,n hi,p hi,n} {dict set next $key 0}
    set rows {}
    set forward [range_list [llength $columns]]
    for {set row 0} {$row < $::resistor_rows} {incr row} {
        set units [lrepeat [llength $columns] {}]
        foreach half {p n} {
            set order [expr {($row % 2 == 0) == ($half eq "p") ? $forward : [lreverse $forward]}]
            foreach index $order {
                lassign [lindex $columns $index] range column_half
                if {$column_half ne $half} continue
                set k [dict get $next $range,$half]
                dict incr next $range,$half
                set low [string_node $range $half $k]
                set high [string_node $range $half [expr {$k + 1}]]
                if {$k % 2 == 0} {
                    lset units $index [list $high $low]
                } else {
                    lset units $index [list $low $high]
                }
            }
        }
        lappend rows [list res $units]
    }
    return $rows
}

proc range_list {count} {
    set values {}
    for {set i 0} {$i < $count} {incr i} {lappend values $i}
    return $values
}

# FLOORPLAN
# Rows from the bottom up. The M1 rows and the M2-branch switch rows sit
# between R2 and R1, where the strings pass through the middle nodes, so those
# nodes stay short. The summing-end switches sit under R1 and the M2 rows,
# which hang on the y nodes, at the bottom.
set strings [resistor_rows]
set floorplan {}
foreach group {HHHLHHLHHH HHHLHHLHHH HHHLHHLHHH HHHLHHLHHH HHHLHHLHHH} {
    lappend floorplan [fet_row m m2 [expand $group]]
}
lappend floorplan [fet_row sw ss $switch_row] [fet_row sw ss [swap $switch_row]]

# R1 rows are turned upside down, so the middle nodes leave from the side that
# faces the switches.
foreach row {5 4 3 2} {
    lassign [lindex $strings $row] kind units
    set flipped {}
    foreach unit $units {
        lappend flipped [lreverse $unit]
    }
    lappend floorplan [list $kind $flipped]
}
lappend floorplan [fet_row sw sc $switch_row] [fet_row sw sc [swap $switch_row]]
foreach group {HHLHH HHLHH HHLHH} {
    lappend floorplan [fet_row m m1 [expand $group]]
}
foreach row {1 0} {
    lappend floorplan [lindex $strings $row]
}

set ports {DP DN SP SN VCM VC1 VC2 SEL_LO SEL_HI VSS}
set node_nets {}
foreach half {p n} {
    foreach range {lo hi} {
        lappend node_nets m${half}_$range x${half}_$range y${half}_$range
    }
}

# COLUMN POSITIONS
# A dummy unit closes each end of every row.
set width 0
foreach row $floorplan {
    lassign $row kind units
    set span [expr {([llength $units] + 2) * [kind $kind pitch]}]
    if {$span > $width} {set width $span}
}

# terminals: row -> side -> net -> list of x
set rows {}
foreach row $floorplan {
    lassign $row kind units
    set pitch [kind $kind pitch]
    set count [expr {[llength $units] + 2}]
    set start [expr {($width - $count * $pitch + $pitch) / 2.0}]
    set places {}
    set terminals [dict create top {} bottom {}]
    for {set i 0} {$i < $count} {incr i} {
        set x [expr {$start + $i * $pitch}]
        if {$i == 0 || $i == $count - 1} {
            lappend places [list $x dummy]
            continue
        }
        set nets [lindex $units [expr {$i - 1}]]
        lappend places [list $x $nets]
        dict update terminals top top bottom bottom {
            dict lappend top [lindex $nets 0] $x
            dict lappend bottom [lindex $nets 1] $x
            if {[llength $nets] == 3} {
                dict lappend top [lindex $nets 2] [expr {$x + [kind $kind w] / 2.0 + 0.29}]
            }
        }
    }
    lappend rows [dict create kind $kind places $places terminals $terminals]
}

# RISERS
# A net that leaves its row climbs a metal1 riser beside the array.
set appearances [dict create]
foreach row $rows {
    foreach side {top bottom} {
        dict for {net xs} [dict get $row terminals $side] {
            dict lappend appearances $net $xs
        }
    }
}

# P nets climb on the left and N nets on the right, so the two halves of a
# middle node never run side by side: their coupling counts twice for a
# differential signal. String turns stay on the side where they fall.
proc half_of {net} {
    if {[regexp {^(?:[mxy]|r[12])([pn])_} $net -> half]} {return $half}
    if {[regexp {^[DS]([PN])$} $net -> half]} {return [string tolower $half]}
    return ""
}

set riser_side [dict create]
dict for {net lists} $appearances {
    if {[llength $lists] < 2 && $net ni $ports} continue
    set half [half_of $net]
    if {$net in $ports || $net in $node_nets} {
        dict set riser_side $net [expr {$half eq "n" ? "right" : "left"}]
        continue
    }
    set xs [concat {*}$lists]
    set mean [expr {[tcl::mathop::+ {*}$xs] / [llength $xs]}]
    dict set riser_side $net [expr {$mean < $width / 2.0 ? "left" : "right"}]
}

# Risers nearest the array: middle nodes, each with its own x node beside it,
# then y, the side's own ports and string turns, the shared ports, and the
# other half's turns.
proc riser_rank {net side} {
    set own [expr {$side eq "left" ? "p" : "n"}]
    set half [half_of $net]
    if {$half eq ""} {return 7}
    if {$half ne $own} {return 8}
    switch -regexp -- $net {
        {^m._hi} {return 0}
        {^x._hi} {return 1}
        {^m._lo} {return 2}
        {^x._lo} {return 3}
        {^y} {return 4}
        {^[DS]} {return 5}
        default {return 6}
    }
}

# Risers whose rows do not overlap share a column. A port keeps a column of
# its own, because its riser runs on below its last track to carry the label.
set row_span [dict create]
set index 0
foreach row $rows {
    foreach side {top bottom} {
        foreach net [dict keys [dict get $row terminals $side]] {
            if {[dict exists $row_span $net]} {
                dict set row_span $net [list [lindex [dict get $row_span $net] 0] $index]
            } else {
                dict set row_span $net [list $index $index]
            }
        }
    }
    incr index
}

set riser_x [dict create]
set count [dict create]
foreach side {left right} {
    set nets {}
    dict for {net where} $riser_side {
        if {$where eq $side} {lappend nets [list [riser_rank $net $side] $net]}
    }
    set columns {}
    foreach entry [lsort -index 0 -integer [lsort -index 1 $nets]] {
        set net [lindex $entry 1]
        lassign [dict get $row_span $net] first last
        set chosen -1
        if {$net ni $ports} {
            for {set k 0} {$k < [llength $columns]} {incr k} {
                set free 1
                foreach used [lindex $columns $k] {
                    lassign $used low high
                    if {$low eq "port" || !($last < $low || $first > $high)} {
                        set free 0
                        break
                    }
                }
                if {$free} {
                    set chosen $k
                    break
                }
            }
        }
        if {$chosen < 0} {
            set chosen [llength $columns]
            lappend columns {}
        }
        lset columns $chosen [concat [lindex $columns $chosen] [list [expr {$net in $ports ? {port port} : [list $first $last]}]]]
        if {$side eq "left"} {
            dict set riser_x $net [expr {-1.0 - $chosen * $riser_pitch}]
        } else {
            dict set riser_x $net [expr {$width + 1.0 + $chosen * $riser_pitch}]
        }
    }
    dict set count $side [llength $columns]
}

# TRACKS
# Left-edge assignment of each side's nets to metal2 tracks.
proc assign_tracks {terminals} {
    set spans {}
    dict for {net xs} $terminals {
        set low [tcl::mathfunc::min {*}$xs]
        set high [tcl::mathfunc::max {*}$xs]
        if {[dict exists $::riser_x $net]} {
            set x [dict get $::riser_x $net]
            if {$x < $low} {set low $x}
            if {$x > $high} {set high $x}
        }
        lappend spans [list $low $high $net]
    }
    set ends {}
    set tracks [dict create]
    foreach span [lsort -real -index 0 $spans] {
        lassign $span low high net
        set chosen -1
        for {set t 0} {$t < [llength $ends]} {incr t} {
            if {[lindex $ends $t] + 0.8 <= $low} {
                set chosen $t
                break
            }
        }
        if {$chosen < 0} {
            set chosen [llength $ends]
            lappend ends $high
        } else {
            lset ends $chosen $high
        }
        dict set tracks $net [list $chosen $low $high]
    }
    return [list [llength $ends] $tracks]
}

# Tracks of one half go next to the device and those of the other half
# outside, with the shared nets between them, so P and N never run on
# neighbouring tracks. Rows alternate which half is inside.
proc order_tracks {count tracks inner} {
    set class [lrepeat $count {}]
    dict for {net track} $tracks {
        set half [half_of $net]
        set rank [expr {$half eq "" ? 1 : ($half eq $inner ? 0 : 2)}]
        set index [lindex $track 0]
        lset class $index [lsort -unique [concat [lindex $class $index] $rank]]
    }
    set keyed {}
    for {set t 0} {$t < $count} {incr t} {
        set ranks [lindex $class $t]
        lappend keyed [list $t [expr {[llength $ranks] == 1 ? $ranks : 1}]]
    }
    set position 0
    set moved [dict create]
    foreach entry [lsort -integer -index 1 $keyed] {
        dict set moved [lindex $entry 0] $position
        incr position
    }
    set ordered [dict create]
    dict for {net track} $tracks {
        lset track 0 [dict get $moved [lindex $track 0]]
        dict set ordered $net $track
    }
    return $ordered
}

# ROW STACK
set y 2.0
set placed {}
set parity 0
foreach row $rows {
    set kind [dict get $row kind]
    set inner [expr {$parity % 2 ? "n" : "p"}]
    incr parity
    lassign [assign_tracks [dict get $row terminals bottom]] bottom_count bottom_tracks
    lassign [assign_tracks [dict get $row terminals top]] top_count top_tracks
    set bottom_tracks [order_tracks $bottom_count $bottom_tracks $inner]
    set top_tracks [order_tracks $top_count $top_tracks $inner]
    set half [kind $kind half]
    dict set row tap [expr {$y + 0.3}]
    set y [expr {$y + 0.7}]
    set center [expr {$y + $bottom_count * $track_pitch + $clearance + $half}]
    set bottom_base [expr {$center - $half - $clearance - $track_pitch / 2.0}]
    set top_base [expr {$center + $half + $clearance + $track_pitch / 2.0}]
    dict set row center $center
    dict set row track_y bottom [list $bottom_base [expr {-$track_pitch}] $bottom_tracks]
    dict set row track_y top [list $top_base $track_pitch $top_tracks]
    lappend placed $row
    set y [expr {$center + $half + $clearance + $top_count * $track_pitch + 0.1}]
}
set height $y

# DEVICES
foreach row $placed {
    set kind [dict get $row kind]
    set center [dict get $row center]
    foreach place [dict get $row places] {
        lassign $place x nets
        set dummy [expr {$nets eq "dummy"}]
        if {$kind eq "res"} {
            draw_res $x $center $dummy
        } else {
            draw_fet $x $center [kind $kind w] [kind $kind l] $dummy
        }
    }
}

# STUBS AND TRACKS
set riser_ends [dict create]
foreach row $placed {
    set kind [dict get $row kind]
    set center [dict get $row center]
    set stub [kind $kind stub]
    foreach side {top bottom} sign {1 -1} {
        lassign [dict get $row track_y $side] base step tracks
        dict for {net track} $tracks {
            lassign $track index low high
            set ty [expr {$base + $index * $step}]
            hwire metal2 $ty [expr {$low - 0.2}] [expr {$high + 0.2}] $track_width
            foreach x [dict get $row terminals $side $net] {
                set from [expr {$center + $sign * $stub}]
                vwire metal1 $x $from [expr {$ty + $sign * 0.2}]
                via1 $x $ty
            }
            if {[dict exists $riser_x $net]} {
                set rx [dict get $riser_x $net]
                via1 $rx $ty
                dict lappend riser_ends $net $ty
            }
        }
    }
}

# Gate stubs start at the gate strap, level with the channel centre.
foreach row $placed {
    if {[dict get $row kind] eq "res"} continue
    set center [dict get $row center]
    lassign [dict get $row track_y top] base step tracks
    foreach place [dict get $row places] {
        lassign $place x nets
        if {$nets eq "dummy"} continue
        set gx [expr {$x + [kind [dict get $row kind] w] / 2.0 + 0.29}]
        set ty [expr {$base + [lindex [dict get $tracks [lindex $nets 2]] 0] * $step}]
        vwire metal1 $gx $center [expr {$ty + 0.2}]
    }
}

# Port risers run 1 um further down to carry their labels clear of the vias.
dict for {net ys} $riser_ends {
    set rx [dict get $riser_x $net]
    set extra [expr {$net in $ports ? 1.0 : 0.2}]
    vwire metal1 $rx [expr {[tcl::mathfunc::min {*}$ys] - $extra}] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}] 0.30
}

# GUARD RING
# A p-tap ring on VSS around the array and its risers.
set left [expr {-1.0 - [dict get $count left] * $riser_pitch - 1.5}]
set right [expr {$width + 1.0 + [dict get $count right] * $riser_pitch + 1.5}]
set bottom 0.0
set top [expr {$height + 1.0}]
set ring 0.77
foreach {x1 y1 x2 y2} [list \
        [expr {$left - $ring}] [expr {$bottom - $ring}] [expr {$right + $ring}] $bottom \
        [expr {$left - $ring}] $top [expr {$right + $ring}] [expr {$top + $ring}] \
        [expr {$left - $ring}] $bottom $left $top \
        $right $bottom [expr {$right + $ring}] $top] {
    rect psubdiff $x1 $y1 $x2 $y2
    rect locali $x1 $y1 $x2 $y2
    rect metal1 $x1 $y1 $x2 $y2
}
set inset [expr {($ring - 0.17) / 2.0}]
foreach {x1 y1 x2 y2} [list \
        [expr {$left - $ring + $inset}] [expr {$bottom - $ring + $inset}] [expr {$right + $ring - $inset}] [expr {$bottom - $inset}] \
        [expr {$left - $ring + $inset}] [expr {$top + $inset}] [expr {$right + $ring - $inset}] [expr {$top + $ring - $inset}] \
        [expr {$left - $ring + $inset}] [expr {$bottom + $inset}] [expr {$left - $inset}] [expr {$top - $inset}] \
        [expr {$right + $inset}] [expr {$bottom + $inset}] [expr {$right + $ring - $inset}] [expr {$top - $inset}]] {
    rect psubdiffcont $x1 $y1 $x2 $y2
    rect viali $x1 $y1 $x2 $y2
}

# SUBSTRATE TAPS
# Every row has a p-tap strip below it, joined to the ring, so no n-diffusion
# is more than 15 um from a tap (LU.2). The dummies at the row ends drop a
# metal1 stub onto it and sit on VSS.
foreach row $placed {
    set ty [dict get $row tap]
    rect psubdiff $left [expr {$ty - 0.25}] $right [expr {$ty + 0.25}]
    rect locali $left [expr {$ty - 0.25}] $right [expr {$ty + 0.25}]
    rect psubdiffcont [expr {$left + 0.3}] [expr {$ty - 0.085}] [expr {$right - 0.3}] [expr {$ty + 0.085}]
    set from [expr {[dict get $row center] - [kind [dict get $row kind] stub]}]
    foreach place [dict get $row places] {
        lassign $place x nets
        if {$nets ne "dummy"} continue
        vwire metal1 $x $from [expr {$ty - 0.2}]
        rect viali [expr {$x - 0.085}] [expr {$ty - 0.085}] [expr {$x + 0.085}] [expr {$ty + 0.085}]
    }
}

# PORTS
set index 1
foreach net $ports {
    if {$net eq "VSS"} {
        set x [expr {$left - $ring / 2.0}]
        set y [expr {($bottom + $top) / 2.0}]
    } else {
        set x [dict get $riser_x $net]
        set y [expr {[tcl::mathfunc::min {*}[dict get $riser_ends $net]] - 0.6}]
    }
    box values [u [expr {$x - 0.1}]] [u [expr {$y - 0.1}]] [u [expr {$x + 0.1}]] [u [expr {$y + 0.1}]]
    label $net c metal1
    port make $index
    incr index
}

select top cell
puts "lpf_rmos: [format %.2f [expr {$right - $left + 2 * $ring}]] x [format %.2f [expr {$top - $bottom + 2 * $ring}]] um"
gds write $output/lpf_rmos.gds
save $output/lpf_rmos.mag
quit -noprompt
