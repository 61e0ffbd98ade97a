package require Tcl 8.6

set self [file normalize [info script]]
set folder [file dirname $self]
set timeout 120

# CHILD MODE

# Each test file runs in its own tclsh, started again from this script, and
# reports its counts and failed test names on a last line tagged @@result.
if {[lindex $argv 0] eq "-child"} {
    package require tcltest 2.5
    set file [lindex $argv 1]
    set counts {Total 0 Passed 0 Skipped 0 Failed 0}
    set failures {}

    # cleanupTests clears the counters, so they are added up before that
    proc ::tcltest::cleanupTestsHook {} {
        variable numTests
        foreach key {Total Passed Skipped Failed} {
            dict incr ::counts $key $numTests($key)
        }
    }

    rename ::tcltest::test ::tcltest::SingleTest
    proc ::tcltest::test {name args} {
        variable numTests
        set before $numTests(Failed)
        catch {uplevel 1 [list ::tcltest::SingleTest $name {*}$args]} result options
        if {$numTests(Failed) > $before} {
            lappend ::failures $name
        }
        return -options $options $result
    }

    if {[catch {
        tcltest::configure -testdir $folder {*}[lrange $argv 2 end]
        source $file
    } message]} {
        puts "[file tail $file] did not run to its end: $message"
        dict incr counts Total
        dict incr counts Failed
        lappend failures [file tail $file]
    }
    ::tcltest::cleanupTestsHook
    foreach key {Total Passed Skipped Failed} {
        set ::tcltest::numTests($key) 0
    }
    puts "@@result [list $counts $failures]"
    exit 0
}

# LISTED MISSES

set misses {}
set badList 0
set listPath [file join $folder misses.txt]
if {[file exists $listPath]} {
    set in [open $listPath]
    set number 0
    while {[gets $in line] >= 0} {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set mark [string first "#" $line]
        set name [string trim [string range $line 0 [expr {$mark < 0 ? "end" : $mark - 1}]]]
        set reason [expr {$mark < 0 ? "" : [string trim [string range $line $mark+1 end]]}]
        if {$reason eq ""} {
            puts "misses.txt line $number: '$name' has no reason after '#', so it is not accepted"
            set badList 1
            continue
        }
        dict set misses $name $reason
    }
    close $in
}

# RUN EVERY TEST FILE

proc runFile {file} {
    global timeout
    set command [list [info nameofexecutable] $::self -child $file {*}$::argv]
    set channel [open |[list {*}$command 2>@1] r]
    fconfigure $channel -blocking 0 -buffering line
    set ::state($channel) running
    set ::output($channel) {}
    fileevent $channel readable [list readChild $channel]
    set timer [after [expr {$timeout * 1000}] [list set ::state($channel) timeout]]
    vwait ::state($channel)
    after cancel $timer

    if {$::state($channel) eq "timeout"} {
        # The child was started here, so only its own pid is killed.
        catch {exec kill {*}[pid $channel]}
    }
    fconfigure $channel -blocking 1
    catch {close $channel}

    set result {}
    foreach line $::output($channel) {
        if {[string match "@@result *" $line]} {
            set result [string range $line 9 end]
        } else {
            puts $line
        }
    }
    if {$::state($channel) eq "timeout"} {
        puts "[file tail $file] took longer than $timeout s and was stopped"
        set result {}
    }
    if {$result eq ""} {
        puts "[file tail $file] gave no result"
        set result [list {Total 1 Passed 0 Skipped 0 Failed 1} [list [file tail $file]]]
    }
    unset ::state($channel) ::output($channel)
    return $result
}

proc readChild {channel} {
    while {[gets $channel line] >= 0} {
        lappend ::output($channel) $line
    }
    if {[eof $channel]} {
        set ::state($channel) done
    }
}

set totals {Total 0 Passed 0 Skipped 0 Failed 0}
set failed {}
set files [lsort [glob -nocomplain -directory $folder -types f *.test]]
if {![llength $files]} {
    puts "no test files in $folder"
    dict set totals Failed 1
    lappend failed [list {no test files} $folder]
}
foreach file $files {
    lassign [runFile $file] counts names
    foreach key {Total Passed Skipped Failed} {
        dict incr totals $key [dict get $counts $key]
    }
    foreach name $names {
        lappend failed [list $name [file tail $file]]
    }
}

# SUMMARY

set unlisted 0
set failedNames {}
foreach entry $failed {
    lassign $entry name file
    lappend failedNames $name
    if {[dict exists $misses $name]} {
        puts "listed miss: $name ($file) # [dict get $misses $name]"
    } else {
        puts "FAILED: $name ($file)"
        incr unlisted
    }
}
dict for {name reason} $misses {
    if {$name ni $failedNames} {
        puts "note: $name is listed in misses.txt but did not fail"
    }
}

set summary "[dict get $totals Passed] passed, [dict get $totals Failed] failed"
if {[dict get $totals Skipped]} {
    append summary ", [dict get $totals Skipped] skipped"
}
puts $summary
exit [expr {$unlisted || $badList ? 1 : 0}]
