# ==============================================================================
# util.tcl  shared file, unit and error helpers
# ==============================================================================

namespace eval ::compsize {
    namespace export fail write_file read_file
}

# ------------------------------------------------------------------------------
# Errors
# ------------------------------------------------------------------------------

# A step that cannot go on raises this, and bin/compsize prints the message
# on one line and exits 1.
proc ::compsize::fail {message} {
    return -code error -errorcode {COMPSIZE FAIL} $message
}

# ------------------------------------------------------------------------------
# Files
# ------------------------------------------------------------------------------

proc ::compsize::read_file {path} {
    if {![file readable $path]} {
        ::compsize::fail "$path: cannot be read"
    }
    set stream [open $path r]
    set text [read $stream]
    close $stream
    return $text
}

# Written to a temporary name and renamed, so that a failed step leaves the
# old file in place.
proc ::compsize::write_file {path text} {
    file mkdir [file dirname $path]
    set temporary $path.part[pid]
    set stream [open $temporary w]
    fconfigure $stream -translation lf
    puts -nonewline $stream $text
    close $stream
    file rename -force $temporary $path
    return $path
}

# Runs a file of set commands in a safe interpreter and returns every value
# it set, scalars under their names and array elements as NAME(KEY). A file
# that does not run is garbled.
proc ::compsize::read_values {path} {
    set text [::compsize::read_file $path]
    set child [interp create -safe]
    try {
        set before [$child eval {info vars}]
        $child eval $text
        set values [dict create]
        foreach name [$child eval {info vars}] {
            if {$name in $before} {
                continue
            }
            if {[$child eval [list array exists $name]]} {
                foreach {key value} [$child eval [list array get $name]] {
                    dict set values "${name}($key)" $value
                }
            } else {
                dict set values $name [$child eval [list set $name]]
            }
        }
    } on error {message} {
        ::compsize::fail "$path: garbled, [lindex [split $message \n] 0]"
    } finally {
        interp delete $child
    }
    return $values
}

# ------------------------------------------------------------------------------
# Numbers
# ------------------------------------------------------------------------------

# Fixed-point text for generated files, so that a rebuild gives the same bytes
proc ::compsize::fixed {value digits} {
    set text [format "%.${digits}f" $value]
    if {$text eq "-[format %.${digits}f 0]"} {
        set text [string range $text 1 end]
    }
    return $text
}
