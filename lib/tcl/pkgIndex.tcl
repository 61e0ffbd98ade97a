package ifneeded lpf::spice 1.0 [list source [file join $dir spice.tcl]]
package ifneeded lpf::measure 1.0 [list source [file join $dir measure.tcl]]
package ifneeded lpf::bench 1.0 [list source [file join $dir bench.tcl]]
package ifneeded lpf::flow 1.0 [list source [file join $dir flow.tcl]]
