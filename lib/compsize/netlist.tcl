# ==============================================================================
# netlist.tcl  reading, exposing and noise rewrite of cell netlists
# ==============================================================================

namespace eval ::compsize::netlist {
    # Noise conductance that every source keeps, so that the square root
    # never reaches zero, where its derivative stalls the Newton steps. It
    # adds about 4e-15 A per root hertz, far under any conducting device.
    # The root takes the magnitude, because a Newton step can pass through
    # overdrives that make the sum negative before it converges.
    variable conductance_floor 1e-9

    variable boltzmann  1.380649e-23
    variable charge     1.602176634e-19
}

# ------------------------------------------------------------------------------
# Lines and words
# ------------------------------------------------------------------------------

# Lines of a SPICE text with comments dropped and continuations joined
proc ::compsize::netlist::lines {text} {
    set result {}
    foreach line [split [string map {\r {}} $text] \n] {
        if {[regexp {^\s*\*} $line] || [string trim $line] eq ""} {
            continue
        }
        if {[regexp {^\s*\+(.*)$} $line -> rest]} {
            if {[llength $result] == 0} {
                ::compsize::fail "netlist: a continuation line stands first: $line"
            }
            lset result end "[lindex $result end] [string trim $rest]"
            continue
        }
        lappend result [string trim $line]
    }
    return $result
}

# Words of one line, a quoted or braced expression staying in its word
proc ::compsize::netlist::words {line} {
    set pattern {(?:[^\s'\x7b]|'[^']*'|\x7b[^\x7d]*\x7d)+}
    set words [regexp -all -inline $pattern $line]
    if {[string trim [regsub -all $pattern $line ""]] ne ""} {
        ::compsize::fail "netlist: unbalanced quote or brace in: $line"
    }
    return $words
}

# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

# Returns a dict of the cell: ports, body (lines of the subcircuit), others
# (lines of every other subcircuit of the file, for a deck to carry) and
# devices, one dict per kit MOSFET with name, drain, gate, source, bulk,
# model, type (n or p), parameters and index (its line in the body).
proc ::compsize::netlist::read {text cell kit} {
    set all [lines $text]
    set inside {}
    set ports {}
    set body {}
    set others {}
    set found 0
    foreach line $all {
        set words [words $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            if {$inside ne ""} {
                ::compsize::fail "netlist: subcircuit [lindex $words 1] opens inside $inside"
            }
            set inside [lindex $words 1]
            if {[string equal -nocase $inside $cell]} {
                if {$found} {
                    ::compsize::fail "netlist: cell $cell is defined twice"
                }
                set found 1
                set ports [lmap word [lrange $words 2 end] {
                    if {[string first = $word] >= 0} { break }
                    set word
                }]
            } else {
                lappend others $line
            }
            continue
        }
        if {$first eq ".ends"} {
            if {$inside eq ""} {
                ::compsize::fail "netlist: .ends without a subcircuit"
            }
            if {![string equal -nocase $inside $cell]} {
                lappend others $line
            }
            set inside ""
            continue
        }
        if {$inside eq ""} {
            continue
        }
        if {[string equal -nocase $inside $cell]} {
            lappend body $line
        } else {
            lappend others $line
        }
    }
    if {$inside ne ""} {
        ::compsize::fail "netlist: subcircuit $inside has no .ends"
    }
    if {!$found} {
        ::compsize::fail "netlist: no subcircuit $cell"
    }
    if {[llength $ports] == 0} {
        ::compsize::fail "netlist: cell $cell has no ports"
    }

    # Kit MOSFETs
    set types [dict create [string tolower [dict get $kit nmos]] n [string tolower [dict get $kit pmos]] p]
    set devices {}
    set names {}
    foreach line $body index [lsearch -all $body *] {
        set words [words $line]
        set name [lindex $words 0]
        if {[string tolower [string index $name 0]] ne "x"} {
            continue
        }
        set split [instance_split $words]
        if {$split < 2} {
            ::compsize::fail "netlist: instance $name names no subcircuit"
        }
        set model [string tolower [lindex $words $split-1]]
        if {![dict exists $types $model]} {
            continue
        }
        set nodes [lrange $words 1 $split-2]
        if {[llength $nodes] != 4} {
            ::compsize::fail "netlist: MOSFET $name has [llength $nodes] nodes, not 4"
        }
        if {[string tolower $name] in $names} {
            ::compsize::fail "netlist: device $name stands twice"
        }
        lappend names [string tolower $name]
        lassign $nodes drain gate source bulk
        lappend devices [dict create name $name drain $drain gate $gate source $source bulk $bulk \
            model [lindex $words $split-1] type [dict get $types $model] \
            parameters [lrange $words $split end] index $index]
    }
    if {[llength $devices] == 0} {
        ::compsize::fail "netlist: cell $cell holds no MOSFET of kit [dict get $kit name]"
    }
    return [dict create cell $cell ports $ports exposed {} body $body others $others devices $devices]
}

# Index of the first parameter word of an X line, or its length. The word
# before it names the subcircuit.
proc ::compsize::netlist::instance_split {words} {
    for {set k 1} {$k < [llength $words]} {incr k} {
        if {[string first = [lindex $words $k]] >= 0} {
            return $k
        }
    }
    return [llength $words]
}

# A device whose drain and source are one net carries no channel current
proc ::compsize::netlist::shorted {device} {
    return [string equal -nocase [dict get $device drain] [dict get $device source]]
}

# ------------------------------------------------------------------------------
# Instances
# ------------------------------------------------------------------------------

# Node of a cell net in a deck holding one instance per static case: ground
# is node 0, and every other net gets the case's suffix.
proc ::compsize::netlist::net {node suffix ground} {
    if {[string equal -nocase $node $ground] || $node eq "0"} {
        return 0
    }
    return [string tolower ${node}_$suffix]
}

# Node name of a cell net as ngspice knows it from the top level of a deck
proc ::compsize::netlist::probe {cell instance net suffix ground} {
    foreach port [concat [dict get $cell ports] [dict get $cell exposed]] {
        if {[string equal -nocase $port $net]} {
            return [net $net $suffix $ground]
        }
    }
    return [string tolower $instance.$net]
}

# Instance line of the cell for one static case, its ports and exposed
# inner nets on the case's nodes
proc ::compsize::netlist::instance {cell instance suffix ground} {
    set nodes [lmap port [concat [dict get $cell ports] [dict get $cell exposed]] { net $port $suffix $ground }]
    return "$instance [join $nodes] [dict get $cell cell]"
}

# The cell with inner nets added to its ports, so that a static case can
# hold them
proc ::compsize::netlist::expose {cell nets} {
    set inner {}
    foreach net $nets {
        if {[lsearch -exact -nocase [concat [dict get $cell ports] $inner] $net] < 0} {
            lappend inner $net
        }
    }
    foreach net $inner {
        set used 0
        foreach line [dict get $cell body] {
            if {[lsearch -exact -nocase [lrange [words $line] 1 end] $net] >= 0} {
                set used 1
                break
            }
        }
        if {!$used} {
            ::compsize::fail "netlist: cell [dict get $cell cell] has no net $net"
        }
    }
    dict set cell exposed $inner
    return $cell
}

# Text of the cell as a subcircuit, with BODY in place of its own lines
proc ::compsize::netlist::subcircuit {cell {body {}}} {
    if {[llength $body] == 0} {
        set body [dict get $cell body]
    }
    set ports [concat [dict get $cell ports] [dict get $cell exposed]]
    return [join [concat [dict get $cell others] \
        [list ".subckt [dict get $cell cell] [join $ports]"] $body [list .ends]] \n]\n
}

# ------------------------------------------------------------------------------
# Noise rewrite
# ------------------------------------------------------------------------------

# Sourced devices in parallel groups, each a dict with name (its first
# device), type, gate, bulk, drain, source, members and the combined
# calibration. Devices in parallel share one source, because their channels
# see the same voltages, so a and b add up.
proc ::compsize::netlist::groups {cell sources} {
    set groups [dict create]
    foreach device [dict get $cell devices] {
        set name [dict get $device name]
        if {![dict exists $sources $name]} {
            continue
        }
        if {[shorted $device]} {
            ::compsize::fail "rewrite: device $name has its drain and source on one net, so it takes no source"
        }
        set calibration [dict get $sources $name]
        if {[llength $calibration] != 4} {
            ::compsize::fail "rewrite: device $name has no usable calibration: $calibration"
        }
        foreach value $calibration {
            if {![string is double -strict $value] || $value < 0} {
                ::compsize::fail "rewrite: device $name has no usable calibration: $calibration"
            }
        }
        set channel [lsort [string tolower [list [dict get $device drain] [dict get $device source]]]]
        set key [list [dict get $device type] [string tolower [dict get $device gate]] \
            [string tolower [dict get $device bulk]] $channel]
        if {![dict exists $groups $key]} {
            dict set groups $key [dict create name $name type [dict get $device type] \
                gate [dict get $device gate] bulk [dict get $device bulk] \
                drain [dict get $device drain] source [dict get $device source] \
                members {} a 0.0 b 0.0 threshold {} slope {}]
        }
        lassign $calibration device_a device_b device_threshold device_slope
        dict update groups $key group {
            dict lappend group members $name
            dict set group a [expr {[dict get $group a] + $device_a}]
            dict set group b [expr {[dict get $group b] + $device_b}]
            dict lappend group threshold $device_threshold
            dict lappend group slope $device_slope
        }
    }
    set result {}
    dict for {key group} $groups {
        foreach field {threshold slope} {
            set values [dict get $group $field]
            dict set group $field [expr {[::tcl::mathop::+ {*}$values] / [llength $values]}]
        }
        lappend result $group
    }
    return $result
}

# Text of the cell as a subcircuit whose sourced devices carry a
# channel-noise current from drain to source. SOURCES maps a device name to
# its calibration {a b threshold slope}. From the smoothed pinch-off
# overdrives U_f and U_r at the source and drain ends, the noise conductance
# is a (U_f - U_r)^2 / (U_f + U_r) plus 2 b U_f U_r / (U_f + U_r), so that it
# follows the device from weak inversion through saturation to a switch in
# triode. The
# unit trnoise source has an rms of 1 V over samples INTERVAL apart, so its
# one-sided density is 2 INTERVAL V^2/Hz, and the root is scaled to 4 k T G.
# The parameter noise_scale multiplies every source.
proc ::compsize::netlist::rewrite {cell sources temperature interval} {
    variable boltzmann
    variable charge
    variable conductance_floor
    set kelvin [expr {$temperature + 273.15}]
    set density [expr {4.0 * $boltzmann * $kelvin / (2.0 * $interval)}]
    set scale [format %.6g [expr {$boltzmann * $kelvin / $charge}]]

    # The overdrives stand on nodes of their own in mV, where ngspice's
    # voltage tolerance of 1 uV leaves them a fine grain.
    set millivolt 1e3

    set added [dict create]
    foreach group [groups $cell $sources] {
        dict with group {
            set low "min(v($drain),v($source))"
            set high "max(v($drain),v($source))"
            if {$type eq "n"} {
                set pinch [format "(v(%s)-v(%s)-%.6g)/%.6g" $gate $bulk $threshold $slope]
                set forward "$pinch-($low-v($bulk))"
                set reverse "$pinch-($high-v($bulk))"
            } else {
                set pinch [format "(v(%s)-v(%s)-%.6g)/%.6g" $bulk $gate $threshold $slope]
                set forward "$pinch-(v($bulk)-$high)"
                set reverse "$pinch-(v($bulk)-$low)"
            }
            set f "v(noise_forward_$name)"
            set r "v(noise_reverse_$name)"
            set conductance [format "%.6g*(%s-%s)^2/(%s+%s+1e-30)+%.6g*%s*%s/(%s+%s+1e-30)+%.3g" \
                [expr {$a / $millivolt}] $f $r $f $r [expr {2.0 * $b / $millivolt}] $f $r $f $r $conductance_floor]
            dict set added [lindex $members end] [list \
                "boverdrive_forward_$name noise_forward_$name 0 v = [format %.6g [expr {$millivolt * $scale}]]*ln(1+exp(($forward)/$scale))" \
                "boverdrive_reverse_$name noise_reverse_$name 0 v = [format %.6g [expr {$millivolt * $scale}]]*ln(1+exp(($reverse)/$scale))" \
                "vnoise_$name noise_unit_$name 0 dc 0 trnoise(1 [format %.6g $interval] 0 0)" \
                "bnoise_$name $drain $source i = noise_scale*v(noise_unit_$name)*sqrt([format %.6g $density]*abs($conductance))"]
        }
    }

    set lines {}
    foreach line [dict get $cell body] {
        lappend lines $line
        set name [lindex [words $line] 0]
        if {[dict exists $added $name]} {
            lappend lines {*}[dict get $added $name]
        }
    }
    return [subcircuit $cell $lines]
}
