# ==============================================================================
# costs.test  starts and seconds of a sign-off run folder
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require compsize

# ------------------------------------------------------------------------------
# Fixtures
# ------------------------------------------------------------------------------

set scratch [file join $root build tests costs]

# A copy of the case folder whose runs took the given seconds
#   point                      seconds
set durations {
    spec/delay/tt              2.0
    spec/offset/tt             3.0
    spec/offset/tt_sample_1    5.0
    spec/offset/ss_cold        7.0
}

proc fresh_copy {name} {
    global scratch root durations
    set folder [file join $scratch $name]
    file delete -force $folder
    file mkdir $scratch
    file copy [file join $root tests cases costs run] $folder
    foreach {point seconds} $durations {
        exec touch -d @1000000000 [file join $folder $point run.log.cmd]
        exec touch -d @[expr {1000000000 + $seconds}] [file join $folder $point run.log]
    }
    return $folder
}

proc rows {folder} {
    lassign [::compsize::costs::read $folder] runs checks
    return [list [dict get $runs {delay tt}] [dict get $runs {offset tt}] [dict get $runs {offset ss_cold}] $checks]
}

proc refused {script} {
    set status [catch {uplevel 1 $script} message options]
    return [list $status [lindex [dict get $options -errorcode] 0] [expr {[string first \n $message] < 0}]]
}

# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------

test costs-1.1 {runs are counted per bench and corner, with samples under their corner} -body {
    rows [fresh_copy plain]
} -result {{1 2.0} {2 8.0} {1 7.0} {drc 5.5 lvs 1.0 spec 120.0}}

test costs-1.2 {the table sums every run and every check} -body {
    set text [::compsize::costs::table [fresh_copy table]]
    list [regexp -line {^all runs\s+4\s+17\.0$} $text] [regexp -line {^all checks\s+126\.5$} $text]
} -result {1 1}

test costs-2.1 {a missing report fails on one line} -body {
    set folder [fresh_copy no_report]
    file delete [file join $folder report.json]
    refused {::compsize::costs::read $folder}
} -result {1 COMPSIZE 1}

test costs-2.2 {a report without its checks section fails} -body {
    set folder [fresh_copy no_checks]
    ::compsize::write_file [file join $folder report.json] "{\"verdict\": \"OPEN\"}\n"
    refused {::compsize::costs::read $folder}
} -result {1 COMPSIZE 1}

test costs-2.3 {checks without their seconds fail} -body {
    set folder [fresh_copy no_seconds]
    ::compsize::write_file [file join $folder report.json] "{\"checks\": {\"drc\": {\"status\": \"pass\"}}}\n"
    refused {::compsize::costs::read $folder}
} -result {1 COMPSIZE 1}

test costs-2.4 {a run folder without its log fails} -body {
    set folder [fresh_copy no_log]
    file delete [file join $folder spec offset tt_sample_1 run.log]
    refused {::compsize::costs::read $folder}
} -result {1 COMPSIZE 1}

test costs-2.5 {a run folder whose name is no corner fails} -body {
    set folder [fresh_copy bad_name]
    file rename [file join $folder spec offset ss_cold] [file join $folder spec offset {ss cold}]
    refused {::compsize::costs::read $folder}
} -result {1 COMPSIZE 1}

# ------------------------------------------------------------------------------
# Command benches
# ------------------------------------------------------------------------------

proc command_copy {name} {
    global scratch root
    set folder [file join $scratch $name]
    file delete -force $folder
    file mkdir $scratch
    file copy [file join $root tests cases costs command] $folder
    return $folder
}

test costs-3.1 {a command bench is counted by the starts and seconds it reports} -body {
    lassign [::compsize::costs::read [command_copy reported]] runs checks
    dict get $runs {noise tt}
} -result {7 540.5}

test costs-3.2 {a command bench that reports starts without seconds fails} -body {
    set folder [command_copy half]
    ::compsize::write_file [file join $folder spec noise tt command.log] "ngspice_starts = 7\n"
    refused {::compsize::costs::read $folder}
} -result {1 COMPSIZE 1}

test costs-3.3 {a command bench that reports a garbled count fails} -body {
    set folder [command_copy garbled]
    ::compsize::write_file [file join $folder spec noise tt command.log] "ngspice_starts = 7.5\nngspice_seconds = 10\n"
    refused {::compsize::costs::read $folder}
} -result {1 COMPSIZE 1}

test costs-3.4 {a command bench that reports nothing counts one start over its wall time} -body {
    set folder [command_copy silent]
    set log [file join $folder spec noise tt command.log]
    ::compsize::write_file $log "noise_sigma_mv = 0.4524\n"
    exec touch -d @1000000000 $log.cmd
    exec touch -d @1000000012 $log
    lassign [::compsize::costs::read $folder] runs checks
    dict get $runs {noise tt}
} -result {1 12.0}

cleanupTests
