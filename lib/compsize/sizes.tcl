# ==============================================================================
# sizes.tcl  reading and writing the sized cell
# ==============================================================================

namespace eval ::compsize::sizes {
    variable roles {
        tail input latch_n latch_p reset_integration reset_latch
        clock_first_n clock_first_p clock_second_n clock_second_p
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
    set text [::compsize::read_file $path]
    set child [interp create -safe]
    try {
        $child eval $text
        foreach name {cell kit} {
            if {![$child eval [list info exists $name]]} {
                ::compsize::fail "$path: $name is not set"
            }
            dict set result $name [$child eval [list set $name]]
        }
        foreach role $roles {
            if {![$child eval [list info exists size($role)]]} {
                ::compsize::fail "$path: size($role) is not set"
            }
            set entry [$child eval [list set size($role)]]
            foreach key {w l nf} {
                if {![dict exists $entry $key] || ![string is double -strict [dict get $entry $key]]} {
                    ::compsize::fail "$path: size($role) needs a number for $key"
                }
            }
            dict set result size $role [dict create \
                w [dict get $entry w] l [dict get $entry l] nf [dict get $entry nf]]
        }
    } trap {COMPSIZE} {message} {
        return -code error -errorcode {COMPSIZE FAIL} $message
    } on error {message} {
        ::compsize::fail "$path: garbled, [lindex [split $message \n] 0]"
    } finally {
        interp delete $child
    }
    return $result
}
