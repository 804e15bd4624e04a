# ==============================================================================
# costs.tcl  ngspice starts and seconds of a sign-off run
# ==============================================================================

namespace eval ::compsize::costs {}

# Modification time with its fraction, which file mtime rounds away
proc ::compsize::costs::modified {path} {
    return [exec stat -c %.3Y $path]
}

# Seconds of one run folder, from the command file written at its start to
# the log written at its end
proc ::compsize::costs::run_seconds {folder} {
    foreach {start end} {run.log.cmd run.log command.log.cmd command.log} {
        set first [file join $folder $start]
        set last [file join $folder $end]
        if {[file exists $first] && [file exists $last]} {
            return [expr {max(0.0, [modified $last] - [modified $first])}]
        }
    }
    ::compsize::fail "$folder: no run log with its command file, so the run's time is unknown"
}

# Starts and seconds that a command bench reported of its own ngspice runs
# as ngspice_starts and ngspice_seconds in its log, or nothing where it
# reported neither
proc ::compsize::costs::reported {point} {
    set log [file join $point command.log]
    if {![file exists $log]} {
        return {}
    }
    set values [dict create]
    foreach line [split [::compsize::read_file $log] \n] {
        if {[regexp {^\s*ngspice_(starts|seconds)\s*=\s*(\S+)\s*$} $line -> name value]} {
            if {![string is double -strict $value] || $value < 0} {
                ::compsize::fail "$log: ngspice_$name = $value is no count or time"
            }
            dict set values $name $value
        }
    }
    if {[dict size $values] == 0} {
        return {}
    }
    foreach name {starts seconds} {
        if {![dict exists $values $name]} {
            ::compsize::fail "$log: gives ngspice starts or seconds without the other"
        }
    }
    if {![string is integer -strict [dict get $values starts]]} {
        ::compsize::fail "$log: ngspice_starts = [dict get $values starts] is no count"
    }
    return [list [dict get $values starts] [dict get $values seconds]]
}

# Returns {bench corner starts seconds} rows and {check seconds} rows of a
# sign-off run folder. A command bench that reports its own ngspice runs is
# counted by them, because its command starts several.
proc ::compsize::costs::read {folder} {
    set report [file join $folder report.json]
    if {![file readable $report]} {
        ::compsize::fail "$report: cannot be read"
    }
    set text [::compsize::read_file $report]
    if {![regexp {"checks"\s*:} $text]} {
        ::compsize::fail "$report: no checks section"
    }

    # Check times, one per check entry of the report
    set checks {}
    foreach {match name seconds} [regexp -all -inline {"(\w+)"\s*:\s*\{\s*"status"\s*:\s*"\w[^"]*"\s*,\s*"seconds"\s*:\s*([0-9.]+)} $text] {
        lappend checks $name $seconds
    }
    if {[llength $checks] == 0} {
        ::compsize::fail "$report: no check gives its seconds"
    }

    # Bench runs, one folder per bench and point
    set runs [dict create]
    foreach bench_folder [lsort [glob -nocomplain -type d -directory [file join $folder spec] *]] {
        set bench [file tail $bench_folder]
        foreach point [lsort [glob -nocomplain -type d -directory $bench_folder *]] {
            if {![regexp {^([A-Za-z0-9_.+-]+?)(_sample_[0-9]+)?$} [file tail $point] -> corner]} {
                ::compsize::fail "$point: a run folder that names no corner"
            }
            dict update runs "$bench $corner" entry {
                if {![info exists entry]} {
                    set entry {0 0}
                }
                lassign $entry starts seconds
                set own [reported $point]
                if {[llength $own] == 0} {
                    set own [list 1 [run_seconds $point]]
                }
                set entry [list [expr {$starts + [lindex $own 0]}] [expr {$seconds + [lindex $own 1]}]]
            }
        }
    }
    return [list $runs $checks]
}

proc ::compsize::costs::table {folder} {
    lassign [read $folder] runs checks
    set text [format "%-10s %-10s %7s %9s\n" bench corner starts seconds]
    set total_starts 0
    set total_seconds 0.0
    dict for {key entry} $runs {
        lassign $key bench corner
        lassign $entry starts seconds
        append text [format "%-10s %-10s %7d %9.1f\n" $bench $corner $starts $seconds]
        incr total_starts $starts
        set total_seconds [expr {$total_seconds + $seconds}]
    }
    append text [format "%-21s %7d %9.1f\n" "all runs" $total_starts $total_seconds]
    append text [format "\n%-21s %17s\n" check seconds]
    set sum 0.0
    foreach {name seconds} $checks {
        append text [format "%-21s %17.1f\n" $name $seconds]
        set sum [expr {$sum + $seconds}]
    }
    append text [format "%-21s %17.1f\n" "all checks" $sum]
    return $text
}
