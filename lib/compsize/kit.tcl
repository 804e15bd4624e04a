# ==============================================================================
# kit.tcl  loading a kit profile
# ==============================================================================

namespace eval ::compsize::kit {
    variable required {
        name pdk nmos pmos xschem_nmos xschem_pmos vdd_nominal input_cm
        model_library corners grid finger_grid min_length min_width min_finger max_finger
    }
}

# Returns the kit profile as a dict. The model library is given as a whole
# path under PDK_ROOT, and each corner's sections must be in it.
proc ::compsize::kit::load {kits_folder name} {
    variable required
    set path [file join $kits_folder $name kit.tcl]
    if {![file readable $path]} {
        ::compsize::fail "$path: kit $name is not a kit of this project"
    }
    set values [::compsize::read_values $path]
    foreach key $required {
        if {![dict exists $values kit($key)]} {
            ::compsize::fail "$path: kit($key) is not set"
        }
        dict set result $key [dict get $values kit($key)]
    }

    # Model library
    if {![info exists ::env(PDK_ROOT)]} {
        ::compsize::fail "$path: PDK_ROOT is not set"
    }
    set library [file join $::env(PDK_ROOT) [dict get $result model_library]]
    if {![file readable $library]} {
        ::compsize::fail "$path: model library $library cannot be read"
    }
    dict set result model_library $library
    set sections {}
    foreach {line section} [regexp -all -inline -line {^\.lib\s+(\S+)\s*$} [::compsize::read_file $library]] {
        lappend sections $section
    }
    foreach {corner entry} [dict get $result corners] {
        foreach key {section mismatch} {
            set wanted [dict get $entry $key]
            if {$wanted ni $sections} {
                ::compsize::fail "$path: corner $corner: section $wanted is not in $library"
            }
        }
    }
    return $result
}
