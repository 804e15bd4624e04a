# ==============================================================================
# target.tcl  strict reader of a sizing target
# ==============================================================================

namespace eval ::compsize::target {
    # key              unit   kind
    variable keys {
        cell               {}     name
        topology           {}     name
        kit                {}     name
        supply             V      number
        input_cm           V      number
        clock              Hz     number
        clock_edge         s      number
        load               F      number
        input_noise        V      number
        offset_sigma       V      number
        decision_time      s      number
        energy             J      number
        supply_trip_shift  V      number
        kickback           V      number
    }
    variable topologies {strongarm}
    variable prefixes {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 "" 1 k 1e3 M 1e6 G 1e9}
}

# ------------------------------------------------------------------------------
# Values
# ------------------------------------------------------------------------------

# Converts text such as 250MHz or 0.9V into SI units. The unit must be the
# key's own, so a time given in volts or a bare number is refused.
proc ::compsize::target::value {path key text unit} {
    variable prefixes
    set pattern {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)(f|p|n|u|m|k|M|G)?([A-Za-z]+)$}
    if {![regexp $pattern $text -> number prefix given]} {
        ::compsize::fail "$path: $key = '$text' is not a number with the unit $unit"
    }
    if {$given ne $unit} {
        ::compsize::fail "$path: $key = '$text' has the unit [expr {$given eq {} ? {none} : "$prefix$given"}], not $unit"
    }
    # scan reads 050 as fifty, where expr would take it as octal
    scan $number %g mantissa
    return [expr {$mantissa * [dict get $prefixes $prefix]}]
}

# ------------------------------------------------------------------------------
# Reader
# ------------------------------------------------------------------------------

# Returns a dict of every key in SI units. The file is parsed, never run, so
# anything but plain set commands is an error.
proc ::compsize::target::read {path kits_folder} {
    variable keys
    variable topologies
    set text [::compsize::read_file $path]

    # Commands, read without running any of them
    set given [dict create]
    set command ""
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        append command $line \n
        if {![info complete $command]} {
            continue
        }
        set words [string trim $command]
        set command ""
        if {$words eq "" || [string index $words 0] eq "#"} {
            continue
        }
        if {[regexp {[][$\\;]} $words] || [catch {llength $words} count] || $count != 3
                || [lindex $words 0] ne "set"} {
            ::compsize::fail "$path: garbled at line $line_number, where a target holds only set KEY VALUE"
        }
        set name [lindex $words 1]
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} {
            ::compsize::fail "$path: $name is not a target key"
        }
        if {[dict exists $given $name]} {
            ::compsize::fail "$path: $name is set twice"
        }
        dict set given $name [lindex $words 2]
    }
    if {[string trim $command] ne ""} {
        ::compsize::fail "$path: garbled, a brace or quote is left open"
    }

    # Keys
    set known [dict create]
    foreach {key unit kind} $keys {
        dict set known $key $unit
    }
    foreach name [lsort [dict keys $given]] {
        if {![dict exists $known $name]} {
            ::compsize::fail "$path: $name is not a target key"
        }
    }
    set result [dict create]
    foreach {key unit kind} $keys {
        if {![dict exists $given $key]} {
            ::compsize::fail "$path: $key is missing"
        }
        set text [string trim [dict get $given $key]]
        if {$kind eq "name"} {
            if {![regexp {^[a-z][a-z0-9_]*$} $text]} {
                ::compsize::fail "$path: $key = '$text' is not a name"
            }
            dict set result $key $text
        } else {
            set number [value $path $key $text $unit]
            if {$number <= 0} {
                ::compsize::fail "$path: $key = '$text' must be above zero"
            }
            dict set result $key $number
        }
    }

    # Names that must exist
    set kit [dict get $result kit]
    if {![file readable [file join $kits_folder $kit kit.tcl]]} {
        ::compsize::fail "$path: kit = '$kit' is not a kit of this project"
    }
    if {[dict get $result topology] ni $topologies} {
        ::compsize::fail "$path: topology = '[dict get $result topology]' is not one of $topologies"
    }
    if {[dict get $result cell] ne [file rootname [file tail $path]]} {
        ::compsize::fail "$path: cell = '[dict get $result cell]' differs from the file's name"
    }
    return $result
}
