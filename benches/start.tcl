lappend auto_path [file join [file dirname [file normalize [info script]]] .. lib tcl]
package require lpf::bench

# Each case is its own deck: ramps, an undriven VCM, outputs forced high and an overload.
set dir $::env(SIGNOFF_DIR)
set vdd $::env(SIGNOFF_VDD)
set vddio $::env(SIGNOFF_VDDIO)
set vc1 1.3
set tolerance 0.005
set commonModeLimit 0.02
set observe 150e-6
set points 300
set outputs {outp outn xdut.xcore.o1a xdut.xcore.o1b}

# VC2 is watched too, because with no input the outputs sit at VCM whatever VC2 is.
set nodes [list {*}$outputs xdut.xcore.vc2]

# CASES
# name, core ramp start and length, I/O ramp start and length, kind
set cases {
    ramp10u_core_first  1e-6 10e-6    11e-6 10e-6    plain
    ramp10u_io_first    11e-6 10e-6   1e-6 10e-6     plain
    ramp1m_core_first   1e-6 1e-3     1.001e-3 1e-3  plain
    ramp1m_io_first     1.001e-3 1e-3 1e-6 1e-3      plain
    vcm_undriven        1e-6 10e-6    1e-6 10e-6     vcm_open
    outputs_at_vdd      0 0           0 0            outputs_high
    overload            0 0           0 0            overload
}

# Case names on the command line pick a subset.
if {$argc} {
    set picked {}
    foreach wanted $argv {
        set found 0
        foreach {name coreStart coreRamp ioStart ioRamp kind} $cases {
            if {$name eq $wanted} {
                lappend picked $name $coreStart $coreRamp $ioStart $ioRamp $kind
                set found 1
            }
        }
        if {!$found} {
            error "unknown start case '$wanted'"
        }
    }
    set cases $picked
}

proc supplyLine {name node level start length} {
    if {$length == 0} {
        return "$name $node 0 dc $level"
    }
    return "$name $node 0 pwl(0 0 $start 0 [expr {$start + $length}] $level)"
}

foreach {name coreStart coreRamp ioStart ioRamp kind} $cases {
    set from [expr {max($coreStart + 0.9 * $coreRamp, $ioStart + 0.9 * $ioRamp)}]
    set sourceP "vinp inp_source 0 dc 0.45"
    set sourceN "vinn inn_source 0 dc 0.45"
    set extra {}
    switch -- $kind {
        overload {
            set from 20e-6
            set burst "(time < 20u ? 0.4 * sin(6.283185307179586 * 100e3 * time) : 0)"
            set sourceP "binp inp_source 0 v = 0.45 + $burst"
            set sourceN "binn inn_source 0 v = 0.45 - $burst"
        }
        outputs_high {
            foreach node $outputs {
                lappend extra ".ic v($node)=$vdd"
            }
        }
        vcm_open {
            set from 20e-6
        }
    }
    set stop [expr {$from + $observe}]
    set step [expr {min($stop / $points, 4e-6)}]

    # Supplies that start at zero need no nodesets, and .ic sets the outputs in
    # one case. RST_N is held low until both supplies are up, as the datasheet
    # asks of the system.
    set release [expr {max($coreStart + $coreRamp, $ioStart + $ioRamp) + $::lpf::bench::resetRelease}]
    set fixture [::lpf::bench::fixture lpf 100k $vc1 $sourceP $sourceN 0 $release]
    set fixture [string map [list "vdd vdd 0 {vdd}" [supplyLine vdd vdd $vdd $coreStart $coreRamp] \
                                 "vddio vddio 0 {vddio}" [supplyLine vddio vddio $vddio $ioStart $ioRamp]] $fixture]
    if {$kind eq "vcm_open"} {
        set fixture [string map {"rcm vcm_source vcm 500" "svcm vcm_source vcm vcm_drive 0 vcm_switch"} $fixture]
        lappend extra "vvcm_drive vcm_drive 0 pwl(0 0 20u 0 20.1u 1)" \
            ".model vcm_switch sw vt=0.5 vh=0.1 ron=500 roff=1e12"
    }

    set record [file join $dir start_$name.txt]
    set deck "* Start-up case $name\n[::lpf::spice::header]$fixture\n[join $extra \n]\n"
    append deck [string map [list @STEP@ $step @STOP@ $stop @RECORD@ $record @NODES@ "v([join $nodes ") v("]) v(vcm)"] {
.option klu
.control
set num_threads=1
tran @STEP@ @STOP@
wrdata @RECORD@ @NODES@
.endc
.end
}]
    ::lpf::spice::run $dir start_$name $deck

    # wrdata repeats the time column before every vector
    set names [list {*}$nodes vcm]
    set indexes 0
    foreach node $names {
        lappend indexes [expr {2 * [llength $indexes] - 1}]
    }
    set vectors [lassign [::lpf::bench::columns $record 0 $indexes] time]
    set columns [dict create]
    foreach node $names values $vectors {
        dict set columns $node $values
    }

    set finalVcm [lindex [dict get $columns vcm] end]
    set settle 0.0
    set latched {}
    foreach node $nodes {
        set values [dict get $columns $node]
        set final [lindex $values end]
        if {$node in $outputs && abs($final - $finalVcm) > $commonModeLimit} {
            lappend latched [format "%s at %.3f V" $node $final]
            continue
        }
        if {[catch {::lpf::measure::settle_time $time $values $final $tolerance $from} settled]} {
            set settled $observe
        }
        set settle [expr {max($settle, $settled)}]
    }

    # An output that ends away from VCM is a dead start, whatever its settling.
    if {[llength $latched]} {
        puts "start case $name: ended away from VCM: [join $latched {, }]"
        set settle $observe
    }
    puts "start case $name:"
    ::lpf::spice::figure settle_us [expr {$settle * 1e6}]
}
