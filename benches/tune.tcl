lappend auto_path [file join [file dirname [file normalize [info script]]] .. lib tcl]
package require lpf::bench

foreach range {100k 400k} {
    set result [::lpf::bench::tune $::env(SIGNOFF_DIR) $range]
    ::lpf::spice::figure vc1_${range}_v [dict get $result vc1]
    ::lpf::spice::figure f3db_${range}_khz [expr {[dict get $result f3db] / 1e3}]
    ::lpf::spice::figure err_${range}_pct [dict get $result error_pct]
}
