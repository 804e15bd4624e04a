# ==============================================================================
# faults.test  headers and patching of the planted test bugs
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require compsize

# ------------------------------------------------------------------------------
# Fixtures
# ------------------------------------------------------------------------------

set scratch    [file join $root build tests faults]
set patches    [lsort [glob -directory [file join $root tests faults] *.patch]]
set target     targets/strongarm_sky130.tcl
set quantities build/kits/sky130/quantities.tcl
set kit        [::compsize::kit::load [file join $root kits] sky130]

# A copy of the tracked files and of every patch. The files are taken from
# the working tree, so uncommitted edits are tried as well.
proc tracked_copy {name} {
    global root scratch patches
    set copy [file join $scratch $name]
    file delete -force $copy
    foreach path [split [string trimright [exec git -C $root ls-files -z] \0] \0] {
        set source [file join $root $path]
        if {![file exists $source]} {
            continue
        }
        file mkdir [file dirname [file join $copy $path]]
        file copy $source [file join $copy $path]
    }
    file mkdir [file join $copy tests faults]
    foreach patch $patches {
        file copy -force $patch [file join $copy tests faults]
    }
    return $copy
}

# Offsets are allowed, because a re-sizing may move the lines, but fuzz is
# not, and a reversed patch is not turned round.
proc apply_patch {copy patch args} {
    exec patch -p1 --force --fuzz=0 {*}$args -d $copy -i $patch </dev/null
}

# Tail of one run of the size step in a copy
proc sized_tail {copy name} {
    global target quantities
    set output [file join $copy build $name sizes.tcl]
    exec tclsh [file join $copy bin compsize] size [file join $copy $target] \
        [file join $copy $quantities] $output
    return [dict get [::compsize::sizes::read $output] size tail]
}

# ------------------------------------------------------------------------------
# Headers
# ------------------------------------------------------------------------------

test faults-1.1 {every patch begins with a line saying it is a deliberate test bug} -body {
    lmap patch $patches {
        set first [lindex [split [::compsize::read_file $patch] \n] 0]
        expr {[regexp -nocase {^deliberate test bug\M} $first] ? [continue] : [file tail $patch]}
    }
} -result {}

# ------------------------------------------------------------------------------
# Patching
# ------------------------------------------------------------------------------

set number 0
foreach patch $patches {
    set name [file rootname [file tail $patch]]
    test faults-2.[incr number] "$name applies to a fresh copy of the tracked files" -setup {
        set copy [tracked_copy $name]
    } -body {
        apply_patch $copy $patch --dry-run
        return applied
    } -cleanup {
        file delete -force $copy
    } -result applied
}

# ------------------------------------------------------------------------------
# Halved tail
# ------------------------------------------------------------------------------

# The size step takes the measured quantities of the project's own build, so
# make views must have run. The halved finger must stay on the kit's finger
# grid and at or over its minimum, because the layout refuses it otherwise.
test faults-3.1 {half_tail halves the tail width that the size step writes, within one grid step a finger} -setup {
    if {![file exists [file join $root $quantities]]} {
        error "$quantities is missing, so make views must run first"
    }
    set copy [tracked_copy half_tail_size]
    file mkdir [file join $copy [file dirname $quantities]]
    file copy [file join $root $quantities] [file join $copy $quantities]
} -body {
    set clean [sized_tail $copy clean]
    apply_patch $copy [file join $copy tests faults half_tail.patch]
    set halved [sized_tail $copy halved]
    set finger [expr {[dict get $halved w] / [dict get $halved nf]}]
    set steps  [expr {$finger / [dict get $kit finger_grid]}]
    list [expr {abs([dict get $halved w] - [dict get $clean w] / 2.0) <= [dict get $halved nf] * [dict get $kit finger_grid] + 1e-9}] \
        [expr {[dict get $halved nf] == [dict get $clean nf]}] \
        [expr {abs($steps - round($steps)) < 1e-6 && $finger >= [dict get $kit min_finger] - 1e-9}]
} -cleanup {
    file delete -force $copy
} -result {1 1 1}

cleanupTests
