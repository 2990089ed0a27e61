# ------------------------------------------------------------------------------
# all.tcl  runs every measurement test and counts them
# ------------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set testsDirectory [file dirname [file normalize [info script]]]
set root [file dirname $testsDirectory]
foreach library {table bestfit pattern settle loopgain noisesum spectrum sine plots modelfit stress} {
    source [file join $root tcl $library.tcl]
}
configure -verbose {e}

# ------------------------------------------------------------------------------
# Listed misses
# ------------------------------------------------------------------------------

# A failing case stays in the suite. Listed here with its reason, it is
# reported as a miss and does not fail the run.
set misses [dict create]
set missFile [file join $testsDirectory misses.txt]
if {[file exists $missFile]} {
    set channel [open $missFile r]
    foreach line [split [read $channel] "\n"] {
        if {[regexp {^(\S+)\s+(.+)$} $line -> name reason] && ![string match #* $name]} {
            dict set misses $name $reason
        }
    }
    close $channel
}

# ------------------------------------------------------------------------------
# Outcome of each test
# ------------------------------------------------------------------------------

set passed {}
set failed {}
rename ::test {}
proc ::test {name args} {
    set before $::tcltest::numTests(Failed)
    set skippedBefore $::tcltest::numTests(Skipped)
    uplevel 1 [list ::tcltest::test $name {*}$args]
    if {$::tcltest::numTests(Skipped) != $skippedBefore} {
        error "$name was skipped, and no test may be"
    }
    if {$::tcltest::numTests(Failed) != $before} {
        lappend ::failed $name
    } else {
        lappend ::passed $name
    }
}

foreach file [lsort [glob -directory $testsDirectory *.test]] {
    source $file
}

# ------------------------------------------------------------------------------
# Summary
# ------------------------------------------------------------------------------

set unlisted {}
foreach name $failed {
    if {[dict exists $misses $name]} {
        puts "listed miss: $name ([dict get $misses $name])"
    } else {
        lappend unlisted $name
    }
}
foreach name [dict keys $misses] {
    if {$name ni $failed} {
        puts "listed miss now passes, remove it from misses.txt: $name"
        lappend unlisted $name
    }
}
puts "[llength $passed] passed, [llength $failed] failed"
exit [expr {[llength $unlisted] > 0}]
