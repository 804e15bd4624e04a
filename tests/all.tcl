#!/usr/bin/env tclsh
# ==============================================================================
# all.tcl  runs every suite and counts passes, failures and misses
# ==============================================================================

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]

# ------------------------------------------------------------------------------
# Listed misses
# ------------------------------------------------------------------------------

# Each line of tests/misses is a test name and its reason. A listed test that
# fails is a miss and does not fail the run; a listed test that passes is
# reported, so that the line can be removed.
set misses [dict create]
set stream [open [file join $here misses] r]
foreach line [split [read $stream] \n] {
    set line [string trim $line]
    if {$line eq "" || [string index $line 0] eq "#"} {
        continue
    }
    if {![regexp {^(\S+)\s+(\S.*)$} $line -> name reason]} {
        puts stderr "tests/misses: a line needs a test name and a reason: $line"
        exit 2
    }
    dict set misses $name $reason
}
close $stream

# ------------------------------------------------------------------------------
# Suites
# ------------------------------------------------------------------------------

set suites [lsort [glob -directory $here *.test]]
if {[llength $argv] > 0} {
    set suites [lmap name $argv {file join $here $name.test}]
}
set passed 0
set failed 0
set missed 0
set failures {}
set fixed {}
set executable [info nameofexecutable]
foreach suite $suites {
    set name [file rootname [file tail $suite]]
    puts "---- $name"
    set started [clock milliseconds]
    set status [catch {exec $executable $suite -verbose pe 2>@1} output options]
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]

    # Summary line of tcltest
    set counts [regexp -all -inline -line {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output]
    if {[llength $counts] != 5} {
        puts $output
        puts "$name: no tcltest summary, so the suite counts as one failure"
        incr failed
        lappend failures "$name (no summary)"
        continue
    }
    lassign $counts -> total passes skips fails
    if {$skips > 0} {
        puts $output
        puts "$name: $skips skipped tests count as failures"
        incr failed $skips
        lappend failures "$name (skipped tests)"
    }
    incr passed $passes
    # tcltest prints a failed test's name at the start and at the end of its report
    set seen {}
    foreach {line test} [regexp -all -inline -line {^==== (\S+) .*FAILED} $output] {
        if {$test in $seen} {
            continue
        }
        lappend seen $test
        if {[dict exists $misses $test]} {
            incr missed
            puts "miss: $test ([dict get $misses $test])"
        } else {
            incr failed
            lappend failures $test
        }
    }
    foreach test [dict keys $misses] {
        if {[regexp -line "^\\+\\+\\+\\+ [string map {. \\.} $test] PASSED" $output]} {
            lappend fixed $test
        }
    }
    if {$status != 0 && $fails == 0} {
        puts $output
        puts "$name: exited with an error but tcltest counted no failure, so it counts as one"
        incr failed
        lappend failures "$name (exit)"
    }
    puts [format "%s: %d tests, %d passed, %d failed, %.1f s" $name $total $passes $fails $seconds]
}

# ------------------------------------------------------------------------------
# Summary
# ------------------------------------------------------------------------------

foreach test $fixed {
    puts "listed miss now passes: $test"
}
foreach test $failures {
    puts "failed: $test"
}
puts "$missed listed misses"
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
