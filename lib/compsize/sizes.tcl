# ==============================================================================
# sizes.tcl  reading and writing the sized cell
# ==============================================================================

namespace eval ::compsize::sizes {
    variable roles {
        tail input latch_n latch_p reset_integration reset_latch
        output_n output_p
    }
}

# ------------------------------------------------------------------------------
# Reader
# ------------------------------------------------------------------------------

# Returns a dict with cell, kit and size (role -> {w l nf}). The file is
# sourced in a safe interpreter, so it can only set values.
proc ::compsize::sizes::read {path} {
    variable roles
    set values [::compsize::read_values $path]
    foreach name {cell kit} {
        if {![dict exists $values $name]} {
            ::compsize::fail "$path: $name is not set"
        }
        dict set result $name [dict get $values $name]
    }
    foreach role $roles {
        if {![dict exists $values size($role)]} {
            ::compsize::fail "$path: size($role) is not set"
        }
        set entry [dict get $values size($role)]
        foreach key {w l nf} {
            if {[catch {dict exists $entry $key} found] || !$found
                    || ![string is double -strict [dict get $entry $key]]} {
                ::compsize::fail "$path: size($role) needs a number for $key"
            }
        }
        dict set result size $role [dict create \
            w [dict get $entry w] l [dict get $entry l] nf [dict get $entry nf]]
    }
    return $result
}
