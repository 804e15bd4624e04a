# ==============================================================================
# target.test  the strict reader of a sizing target
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require compsize

# ------------------------------------------------------------------------------
# Fixtures
# ------------------------------------------------------------------------------

set cases   [file join $root tests cases target]
set kits    [file join $root kits]
set scratch [file join $root build tests target]
file delete -force $scratch
file mkdir $scratch

# Kit quantities for the command-line runs
# Without the build's own file the quantities are measured once into
# build/tests and kept, because that takes about 30 s. A failed measurement
# leaves the path empty, and every command-line check then fails on it.
set quantities [file join $root build kits sky130 quantities.tcl]
if {![file readable $quantities]} {
    set quantities [file join $root build tests kits sky130 quantities.tcl]
    if {![file readable $quantities]} {
        if {[catch {exec [info nameofexecutable] [file join $root bin compsize] measure sky130 $quantities 2>@1} message]} {
            puts stderr "target.test: the kit quantities could not be measured: [lindex [split $message \n] end]"
            set quantities {}
        }
    }
}

proc case {name} {
    return [file join $::cases $name strongarm_sky130.tcl]
}

proc read_target {path} {
    return [::compsize::target::read $path $::kits]
}

# A copy of the valid case without the set line of one key
proc without {key} {
    set text [::compsize::read_file [case valid]]
    set kept [lsearch -all -inline -not -regexp [split $text \n] "^set +$key +"]
    set path [file join $::scratch missing_$key strongarm_sky130.tcl]
    ::compsize::write_file $path [join $kept \n]
    return $path
}

# Keys of the valid case, in the order of its set lines
proc case_keys {} {
    set keys {}
    foreach {line key} [regexp -all -inline -line {^set +(\w+) } [::compsize::read_file [case valid]]] {
        lappend keys $key
    }
    return $keys
}

# True when the text names the key as a whole word outside the file's path
proc names_key {text path key} {
    set rest [string map [list $path {}] $text]
    return [regexp "\\m$key\\M" $rest]
}

# ------------------------------------------------------------------------------
# Refusal
# ------------------------------------------------------------------------------

# Runs the reader and then bin/compsize size on a bad target, and returns
# every unmet condition, so that an empty list is a clean refusal. The key
# is empty for a garbled file, which need only be named. A target that the
# reader accepts would make bin/compsize size the whole cell, which is left
# out because the reader check has already failed.
set run 0
proc refusal {path key} {
    set problems {}

    # Reader
    set status [catch {read_target $path} message]
    if {$status == 0} {
        return [list "the reader accepted $path"]
    }
    if {[string first \n $message] >= 0} {
        lappend problems "the message has more than one line: $message"
    }
    if {[string first $path $message] < 0} {
        lappend problems "the message does not name the file: $message"
    }
    if {$key ne "" && ![names_key $message $path $key]} {
        lappend problems "the message does not name $key: $message"
    }

    # Command line
    if {$::quantities eq ""} {
        return [lappend problems "no kit quantities for the command-line run"]
    }
    set folder [file join $::scratch runs [incr ::run]]
    file mkdir $folder
    set output [file join $folder sizes.tcl]
    set status [catch {
        exec [info nameofexecutable] [file join $::root bin compsize] size $path $::quantities $output \
            > [file join $folder stdout] 2> [file join $folder stderr]
    } message options]
    set code 0
    if {$status != 0} {
        set code -1
        if {[lindex [dict get $options -errorcode] 0] eq "CHILDSTATUS"} {
            set code [lindex [dict get $options -errorcode] 2]
        }
    }
    set said [string trimright [::compsize::read_file [file join $folder stderr]] \n]
    if {$code <= 0} {
        lappend problems "bin/compsize exited with $code"
    }
    if {$said eq "" || [string first \n $said] >= 0} {
        lappend problems "bin/compsize did not print one line: $said"
    }
    if {[string first $path $said] < 0 || ($key ne "" && ![names_key $said $path $key])} {
        lappend problems "bin/compsize did not name the file and the key: $said"
    }
    foreach written [list $output [file join $folder predicted.tcl]] {
        if {[file exists $written]} {
            lappend problems "bin/compsize wrote $written"
        }
    }
    return $problems
}

# ------------------------------------------------------------------------------
# Valid targets
# ------------------------------------------------------------------------------

# Values in SI units that the valid case must give
set expected {
    cell               strongarm_sky130
    topology           strongarm
    kit                sky130
    supply             1.8
    input_cm           0.9
    clock              2.5e8
    clock_edge         5e-11
    load               5e-15
    input_noise        6e-4
    offset_sigma       6e-3
    decision_time      6e-10
    energy             2.5e-13
    supply_trip_shift  1e-3
    kickback           5e-3
}

# Keys whose values differ from the expected ones
proc differences {values expected} {
    set result {}
    dict for {key wanted} $expected {
        if {![dict exists $values $key]} {
            lappend result "$key missing"
            continue
        }
        set value [dict get $values $key]
        if {![string is double -strict $wanted]} {
            set same [expr {$value eq $wanted}]
        } else {
            set same [expr {abs($value - $wanted) <= 1e-9 * $wanted}]
        }
        if {!$same} {
            lappend result "$key $value"
        }
    }
    foreach key [dict keys $values] {
        if {![dict exists $expected $key]} {
            lappend result "$key extra"
        }
    }
    return $result
}

test target-1.1 {the valid case gives every key in SI units} -body {
    differences [read_target [case valid]] $expected
} -result {}

test target-1.2 {other prefixes, exponents and a sign give the same values} -body {
    differences [read_target [case prefixes]] $expected
} -result {}

test target-1.3 {the product target reads} -body {
    dict get [read_target [file join $root targets strongarm_sky130.tcl]] cell
} -result strongarm_sky130

# ------------------------------------------------------------------------------
# Missing keys
# ------------------------------------------------------------------------------

set number 0
foreach key [case_keys] {
    test target-2.[incr number] "a target without $key is refused" -body {
        refusal [without $key] $key
    } -result {}
}

# ------------------------------------------------------------------------------
# Bad keys and values
# ------------------------------------------------------------------------------

test target-3.1 {an unknown key is refused} -body {
    refusal [case unknown_key] gain
} -result {}

test target-3.2 {a key that Tcl itself defines is refused as unknown} -body {
    refusal [case unknown_key_preset] tcl_interactive
} -result {}

test target-3.3 {a time in volts is refused} -body {
    refusal [case unit_time_in_volts] clock_edge
} -result {}

test target-3.4 {a frequency in seconds is refused} -body {
    refusal [case unit_frequency_in_seconds] clock
} -result {}

test target-3.5 {a number without a unit is refused} -body {
    refusal [case unit_bare_number] load
} -result {}

test target-3.6 {the SPICE spelling meg is refused} -body {
    refusal [case prefix_meg] clock
} -result {}

test target-3.7 {femto spelled as a capital F is refused} -body {
    refusal [case prefix_capital] load
} -result {}

test target-3.8 {a negative value is refused} -body {
    refusal [case negative] supply
} -result {}

test target-3.9 {a zero value is refused} -body {
    refusal [case zero] offset_sigma
} -result {}

# Tcl 8.6 reads an integer with a leading zero as octal, so 050 is 40 and
# 090 is no number at all. Either a decimal reading or a clean refusal passes.
proc decimal_or_refused {path key wanted} {
    if {[catch {read_target $path} values]} {
        return [refusal $path $key]
    }
    return [differences [dict create $key [dict get $values $key]] [dict create $key $wanted]]
}

test target-3.10 {a leading zero reads as a decimal number or is refused} -body {
    decimal_or_refused [case leading_zero] clock_edge 5e-11
} -result {}

test target-3.11 {a leading zero before a nine reads as decimal or is refused} -body {
    decimal_or_refused [case leading_zero_nine] clock_edge 9e-11
} -result {}

# ------------------------------------------------------------------------------
# Kit
# ------------------------------------------------------------------------------

test target-4.1 {the kit nokit is refused} -body {
    refusal [case kit_nokit] kit
} -result {}

# ------------------------------------------------------------------------------
# Garbled files
# ------------------------------------------------------------------------------

test target-5.1 {an unbalanced brace is refused} -body {
    refusal [case garbled_brace] {}
} -result {}

test target-5.2 {a command other than set is refused} -body {
    refusal [case garbled_command] {}
} -result {}

test target-5.3 {a namespaced Tcl command is refused} -body {
    refusal [case garbled_namespaced_command] {}
} -result {}

test target-5.4 {an array is refused} -body {
    refusal [case garbled_array] corner
} -result {}

test target-5.5 {a file that cannot be read is refused} -body {
    refusal [file join $scratch absent strongarm_sky130.tcl] {}
} -result {}

cleanupTests
