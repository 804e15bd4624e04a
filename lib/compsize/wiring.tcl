# ==============================================================================
# wiring.tcl  extracted wiring of each net against its budget
# ==============================================================================

namespace eval ::compsize::wiring {
    variable number {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$}
}

# ------------------------------------------------------------------------------
# Extraction
# ------------------------------------------------------------------------------

proc ::compsize::wiring::garbled {path line_number message} {
    ::compsize::fail "$path: line $line_number is garbled, $message"
}

# Fails unless the line has between minimum and maximum fields
proc ::compsize::wiring::count {path line_number fields minimum {maximum {}}} {
    set given [llength $fields]
    set kind [lindex $fields 0]
    if {$maximum eq $minimum && $given != $minimum} {
        garbled $path $line_number "$kind needs $minimum fields and has $given"
    }
    if {$given < $minimum} {
        garbled $path $line_number "$kind needs at least $minimum fields and has $given"
    }
    if {$maximum ne "" && $given > $maximum} {
        garbled $path $line_number "$kind needs at most $maximum fields and has $given"
    }
}

# Fails unless every listed field is a decimal number
proc ::compsize::wiring::numbers {path line_number fields indices} {
    variable number
    foreach index $indices {
        set text [lindex $fields $index]
        if {![regexp $number $text]} {
            garbled $path $line_number "[lindex $fields 0] has '$text' where a number must be"
        }
    }
}

proc ::compsize::wiring::indices {first last} {
    set indices {}
    for {set index $first} {$index <= $last} {incr index} {
        lappend indices $index
    }
    return $indices
}

# Reads a flat Magic extraction. Capacitances come back in F: the node
# line's capacitance to substrate, and the coupling of each cap line.
# The lines that do not bear on the wiring are still checked field by
# field, so that a cut or damaged file is never read in part.
proc ::compsize::wiring::read_extraction {path} {
    set text [::compsize::read_file $path]
    set scale {}
    set classes {}
    set substrate {}
    set nodes [dict create]
    set equivalents {}
    set couplings {}

    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        if {[string trim $line] eq ""} {
            continue
        }
        if {![string is list $line]} {
            garbled $path $line_number "its quotes do not pair"
        }
        set fields [lrange $line 0 end]
        set kind [lindex $fields 0]
        switch -exact -- $kind {
            version - tech - style {
                count $path $line_number $fields 2 2
            }
            timestamp {
                count $path $line_number $fields 2 2
                numbers $path $line_number $fields 1
            }
            scale {
                count $path $line_number $fields 4 4
                numbers $path $line_number $fields {1 2 3}
                if {$scale ne ""} {
                    garbled $path $line_number "scale is given a second time"
                }
                set scale [lindex $fields 2]
                if {$scale <= 0} {
                    garbled $path $line_number "the capacitance scale $scale is not above zero"
                }
            }
            resistclasses {
                numbers $path $line_number $fields [indices 1 [expr {[llength $fields] - 1}]]
                set classes [expr {[llength $fields] - 1}]
            }
            parameters {
                count $path $line_number $fields 2
                foreach field [lrange $fields 2 end] {
                    if {[string first = $field] < 1} {
                        garbled $path $line_number "parameters has '$field' where a NAME=TERM pair must be"
                    }
                }
            }
            port {
                count $path $line_number $fields 8 8
                numbers $path $line_number $fields {2 3 4 5 6}
            }
            node - substrate {
                count $path $line_number $fields 7
                set last [expr {[llength $fields] - 1}]
                numbers $path $line_number $fields [concat {2 3 4 5} [indices 7 $last]]

                # One area and one perimeter for each resistance class
                set pairs [expr {[llength $fields] - 7}]
                if {$classes ne "" && $pairs != 2 * $classes} {
                    garbled $path $line_number "$kind has $pairs area and perimeter fields for $classes resistance classes"
                }
                if {$classes eq "" && $pairs % 2 != 0} {
                    garbled $path $line_number "$kind has an odd count of area and perimeter fields"
                }
                set name [lindex $fields 1]
                if {[dict exists $nodes $name]} {
                    garbled $path $line_number "the node $name is given a second time"
                }
                dict set nodes $name [lindex $fields 3]
                if {$kind eq "substrate"} {
                    if {$substrate ne ""} {
                        garbled $path $line_number "substrate is given a second time"
                    }
                    set substrate $name
                }
            }
            equiv {
                count $path $line_number $fields 3 3
                lappend equivalents [lindex $fields 1] [lindex $fields 2] $line_number
            }
            cap {
                count $path $line_number $fields 4 4
                numbers $path $line_number $fields 3
                lappend couplings [lindex $fields 1] [lindex $fields 2] [lindex $fields 3] $line_number
            }
            device {
                check_device $path $line_number $fields
            }
            default {
                ::compsize::fail "$path: line $line_number is of the unknown kind '$kind'"
            }
        }
    }
    if {$scale eq ""} {
        ::compsize::fail "$path: no scale line, so the capacitance unit is unknown"
    }

    # Magic writes an equiv line for a second label on a node, and the cap
    # lines then use the node line's name. Either name of the equiv line may
    # be the node's.
    set aliases [dict create]
    foreach name [dict keys $nodes] {
        dict set aliases $name $name
    }
    foreach {first second line_number} $equivalents {
        set known {}
        foreach name [list $first $second] {
            if {[dict exists $nodes $name]} {
                lappend known $name
            }
        }
        if {[llength $known] != 1} {
            garbled $path $line_number "equiv must join one node line's name and one other name"
        }
        set node [lindex $known 0]
        set other [expr {$node eq $first ? $second : $first}]
        if {[dict exists $aliases $other]} {
            garbled $path $line_number "the name $other is given to a second node"
        }
        dict set aliases $other $node
    }

    # Capacitances in F
    set unit [expr {$scale * 1e-18}]
    set nodes [dict map {name capacitance} $nodes {expr {$capacitance * $unit}}]
    set pairs {}
    foreach {first second capacitance line_number} $couplings {
        foreach name [list $first $second] {
            if {![dict exists $aliases $name]} {
                ::compsize::fail "$path: line $line_number couples the unknown node $name"
            }
        }
        lappend pairs [dict get $aliases $first] [dict get $aliases $second] [expr {$capacitance * $unit}]
    }
    return [dict create nodes $nodes aliases $aliases substrate $substrate couplings $pairs]
}

# A device line holds its type, model and box, NAME=VALUE parameters, the
# substrate node, and a node, length and attributes for every terminal.
proc ::compsize::wiring::check_device {path line_number fields} {
    variable number
    count $path $line_number $fields 8
    numbers $path $line_number $fields {3 4 5 6}

    # Parameters
    set index 7
    while {$index < [llength $fields] && [regexp {^([A-Za-z_][A-Za-z0-9_]*)=(.*)$} [lindex $fields $index] -> key value]} {
        if {![regexp $number $value]} {
            garbled $path $line_number "device has '$value' where the number of $key must be"
        }
        incr index
    }

    # Substrate and terminals
    set terminals [expr {[llength $fields] - $index - 1}]
    if {$terminals < 3 || $terminals % 3 != 0} {
        garbled $path $line_number "device needs a substrate node and a node, length and attributes for each terminal"
    }
    set lengths {}
    for {set length [expr {$index + 2}]} {$length < [llength $fields]} {incr length 3} {
        lappend lengths $length
    }
    numbers $path $line_number $fields $lengths
}

# ------------------------------------------------------------------------------
# Wiring
# ------------------------------------------------------------------------------

# Wiring in F of each named net, to every other net. The substrate net also
# gathers every node line's capacitance, which is to the substrate.
proc ::compsize::wiring::measure {path nets} {
    set extraction [read_extraction $path]
    set aliases [dict get $extraction aliases]
    set nodes [dict get $extraction nodes]

    set missing {}
    foreach net $nets {
        if {![dict exists $aliases $net]} {
            lappend missing $net
        }
    }
    if {[llength $missing] == 1} {
        ::compsize::fail "$path: the net $missing is not in the extraction"
    }
    if {[llength $missing] > 1} {
        ::compsize::fail "$path: the nets [join $missing {, }] are not in the extraction"
    }

    set totals $nodes
    foreach {first second capacitance} [dict get $extraction couplings] {
        dict set totals $first [expr {[dict get $totals $first] + $capacitance}]
        dict set totals $second [expr {[dict get $totals $second] + $capacitance}]
    }
    set substrate [dict get $extraction substrate]
    if {$substrate ne ""} {
        dict for {name capacitance} $nodes {
            if {$name ne $substrate} {
                dict set totals $substrate [expr {[dict get $totals $substrate] + $capacitance}]
            }
        }
    }

    set wiring [dict create]
    foreach net $nets {
        dict set wiring $net [dict get $totals [dict get $aliases $net]]
    }
    return $wiring
}

# Nets whose wiring is above their budget, in the budget's order
proc ::compsize::wiring::over {wiring budget} {
    set nets {}
    dict for {net limit} $budget {
        if {[dict get $wiring $net] > $limit} {
            lappend nets $net
        }
    }
    return $nets
}

proc ::compsize::wiring::report {wiring budget} {
    set nets [over $wiring $budget]
    set text [format "%-15s %8s    %8s     %s\n" net wiring budget verdict]
    dict for {net limit} $budget {
        append text [format "%-15s %8s fF %8s fF  %s\n" $net \
            [::compsize::fixed [expr {[dict get $wiring $net] * 1e15}] 3] [::compsize::fixed [expr {$limit * 1e15}] 3] \
            [expr {$net in $nets ? "over" : "within"}]]
    }
    if {[llength $nets] == 0} {
        append text "no net is over its budget\n"
    } else {
        append text "over budget: [join $nets {, }]\n"
    }
    return $text
}

# ------------------------------------------------------------------------------
# Wiring file
# ------------------------------------------------------------------------------

proc ::compsize::wiring::text {cell wiring} {
    set text "# Generated by bin/compsize wiring $cell from build/layout/$cell.ext; remake with make layout wiring\n"
    append text "# ==============================================================================\n"
    append text "# wiring.tcl  $cell extracted wiring of each net\n"
    append text "# ==============================================================================\n\n"
    append text "# Wiring in fF of each net to every other net, its devices left out\n"
    set width 0
    foreach net [dict keys $wiring] {
        set width [expr {max($width, [string length "set wiring($net)"])}]
    }
    dict for {net value} $wiring {
        append text [format "%-*s  %s\n" $width "set wiring($net)" [::compsize::fixed [expr {$value * 1e15}] 3]]
    }
    return $text
}

# Returns the wiring in F of each named net from a wiring file.
proc ::compsize::wiring::read {path nets} {
    variable number
    set values [::compsize::read_values $path]
    foreach name [dict keys $values] {
        if {$name ni [lmap net $nets {string cat wiring($net)}]} {
            ::compsize::fail "$path: $name is not the wiring of a budget net"
        }
    }
    set wiring [dict create]
    foreach net $nets {
        if {![dict exists $values wiring($net)]} {
            ::compsize::fail "$path: wiring($net) is not set"
        }
        set value [dict get $values wiring($net)]
        if {![regexp $number $value]} {
            ::compsize::fail "$path: wiring($net) = '$value' is not a number"
        }
        dict set wiring $net [expr {$value * 1e-15}]
    }
    return $wiring
}

# ------------------------------------------------------------------------------
# Step
# ------------------------------------------------------------------------------

# Measures the wiring of every budget net in the cell's extraction and
# writes it to the design folder, once every step has passed. A net over
# its budget is reported and does not stop the step.
proc ::compsize::wiring::run {cell targets_folder kits_folder intent_folder layout_folder design_folder} {
    variable number
    set target [::compsize::target::read [file join $targets_folder $cell.tcl] $kits_folder]
    set topology [dict get $target topology]
    set intent [file join $intent_folder $topology.tcl]
    if {![file readable $intent]} {
        ::compsize::fail "$cell: no design intent $intent"
    }
    uplevel #0 [list source $intent]

    # Budget
    if {![info exists ::compsize::${topology}::wiring_budget]} {
        ::compsize::fail "$intent: wiring_budget is not set"
    }
    set budget [set ::compsize::${topology}::wiring_budget]
    if {[catch {dict size $budget} size] || $size == 0} {
        ::compsize::fail "$intent: wiring_budget is not a dict of nets and capacitances"
    }
    dict for {net limit} $budget {
        if {![regexp $number $limit] || $limit <= 0} {
            ::compsize::fail "$intent: the wiring budget of $net = '$limit' is not a capacitance above zero"
        }
    }

    # Extraction
    set extraction [file join $layout_folder $cell.ext]
    if {![file exists $extraction]} {
        ::compsize::fail "$extraction: no extraction, which make layout wiring builds"
    }
    set wiring [measure $extraction [dict keys $budget]]

    set path [file join $design_folder $cell wiring.tcl]
    set report [report $wiring $budget]
    ::compsize::write_file $path [text $cell $wiring]
    return [dict create path $path report $report wiring $wiring over [over $wiring $budget]]
}
