# ==============================================================================
# report.tcl  predicted against simulated figures
# ==============================================================================

namespace eval ::compsize::report {
    # Row, predicted key, simulated key, unit
    variable rows {
        decision_time  decision_time  delay     ps
        energy         energy         energy    fJ
        kickback       kickback       kickback  mV
    }
}

proc ::compsize::report::read_array {path name} {
    set result [dict create]
    dict for {key value} [::compsize::read_values $path] {
        if {[string match "${name}(*)" $key]} {
            dict set result [string range $key [string length "${name}("] end-1] $value
        }
    }
    if {[dict size $result] == 0} {
        ::compsize::fail "$path: $name is not set"
    }
    return $result
}

# A table of each row at each corner with the schematic's predicted and
# simulated figures and their ratio, and the prediction for the drawn cell,
# which adds the layout's wiring allowance. A figure missing from either file
# ends the report.
proc ::compsize::report::table {predicted_path simulated_path} {
    variable rows
    set drawn [read_array $predicted_path predicted]
    set predicted [read_array $predicted_path predicted_schematic]
    set simulated [read_array $simulated_path simulated]
    set text [format "%-17s %-8s %10s %10s %7s %10s %s\n" row corner predicted simulated ratio "with wiring" unit]
    foreach {row prediction simulation unit} $rows {
        foreach corner {tt ss_cold ff_hot} {
            set have_predicted [dict exists $predicted $prediction,$corner]
            set have_simulated [dict exists $simulated $simulation,$corner]
            if {!$have_predicted && !$have_simulated} {
                continue
            }
            if {!$have_predicted || !$have_simulated} {
                ::compsize::fail "$row at $corner is in only one of $predicted_path and $simulated_path"
            }
            set p [dict get $predicted $prediction,$corner]
            set s [dict get $simulated $simulation,$corner]
            append text [format "%-17s %-8s %10.4g %10.4g %7.3f %10.4g %s\n" $row $corner $p $s [expr {$s / $p}] \
                [dict get $drawn $prediction,$corner] $unit]
        }
    }
    foreach corner {tt ss_cold ff_hot} {
        if {[dict exists $simulated offset,$corner]} {
            append text [format "%-17s %-8s %10s %10.4g %7s %10s %s\n" systematic_offset $corner - [dict get $simulated offset,$corner] - - mV]
        }
        if {[dict exists $simulated supply,$corner]} {
            append text [format "%-17s %-8s %10s %10.4g %7s %10s %s\n" supply_trip_shift $corner "none" [dict get $simulated supply,$corner] - - mV]
        }
    }
    return $text
}
