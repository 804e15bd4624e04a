# ==============================================================================
# strongarm.tcl  compact Magic layout generator for strongarm_sky130
# ==============================================================================

namespace eval ::strongarm {
    variable cell    strongarm_sky130
    variable sizes   design/strongarm_sky130/sizes.tcl
    variable out     build/layout/strongarm_sky130.gds
    variable unit    0.005
    variable device  [dict create]
    variable placed  [dict create]
    variable contact [dict create]
    variable segment
    variable column
    variable height
    if {[info exists ::env(SIZES)] && $::env(SIZES) ne ""} {
        set sizes $::env(SIZES)
    }
    if {[info exists ::env(OUT)] && $::env(OUT) ne ""} {
        set out $::env(OUT)
    }
}

# ------------------------------------------------------------------------------
# Rules in um
# ------------------------------------------------------------------------------

namespace eval ::strongarm {
    variable rule
    array set rule {
        li_half          0.085
        li_space         0.17
        contact_offset   0.38
        contact_reach    0.55
        bar_start        0.13
        bar_width        0.15
        poly_space       0.21
        diffusion_gap    0.27
        tap_half         0.085
        tap_metal        0.115
        tap_clearance    0.30
        ring_to_ring     0.48
        well_over_tap    0.18
        m1_half          0.07
        m2_half          0.07
        m3_half          0.15
        m4_half          0.15
        run_pitch        0.50
        twist_reach      0.315
        twist_clear      0.30
        jog_drop         0.35
        jog_step         0.40
        contact_split    0.13
        cross_step       0.46
        cross_clear      0.20
        track_offset     0.22
    }
}

# ------------------------------------------------------------------------------
# Geometry helpers
# ------------------------------------------------------------------------------

namespace eval ::strongarm {

    proc fail {message} {
        return -code error -errorcode {STRONGARM FAIL} $message
    }

    proc internal {value} {
        variable unit
        return [expr {int(round($value / $unit))}]
    }

    proc rect {layer x1 y1 x2 y2} {
        set a [internal [expr {min($x1, $x2)}]]
        set b [internal [expr {min($y1, $y2)}]]
        set c [internal [expr {max($x1, $x2)}]]
        set d [internal [expr {max($y1, $y2)}]]
        if {$a == $c || $b == $d} {
            return
        }
        box values $a $b $c $d
        paint $layer
    }

    proc centered {layer x y half_width half_height} {
        rect $layer [expr {$x - $half_width}] [expr {$y - $half_height}] \
            [expr {$x + $half_width}] [expr {$y + $half_height}]
    }

    # Manhattan wire through the given points, grown by half at both ends
    proc wire {layer half args} {
        foreach {x1 y1} [lrange $args 0 end-2] {x2 y2} [lrange $args 2 end] {
            if {$x2 eq ""} {
                break
            }
            rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
                [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
        }
    }

    proc li_wire {args} {
        variable rule
        wire locali $rule(li_half) {*}$args
    }

    proc mcon {x y} {
        centered locali $x $y 0.085 0.085
        centered mcon $x $y 0.085 0.085
        centered m1 $x $y 0.115 0.145
    }

    proc via1 {x y} {
        centered m1 $x $y 0.13 0.16
        centered m2 $x $y 0.16 0.14
        centered via1 $x $y 0.13 0.13
    }

    proc via2 {x y} {
        centered m2 $x $y 0.185 0.14
        centered m3 $x $y 0.165 0.165
        centered via2 $x $y 0.14 0.14
    }

    # A lone metal3 landing is grown to the 0.24 um2 minimum area.
    proc via3 {x y {landing 0}} {
        if {$landing} {
            centered m3 $x $y 0.245 0.245
        } else {
            centered m3 $x $y 0.2 0.19
        }
        centered m4 $x $y 0.17 0.17
        centered via3 $x $y 0.16 0.16
    }

    # Contacts from local interconnect up to the named metal
    proc stack {x y top} {
        mcon $x $y
        if {$top eq "m1"} {
            centered m1 $x $y 0.13 0.16
            return
        }
        via1 $x $y
        if {$top eq "m2"} {
            return
        }
        via2 $x $y
        if {$top eq "m3"} {
            centered m3 $x $y 0.245 0.245
            return
        }
        via3 $x $y 1
    }

    proc gate_contact {x y} {
        centered poly $x $y 0.135 0.165
        centered pc $x $y 0.085 0.085
        centered locali $x $y 0.085 0.17
    }

    # Tap strip with contacts along its length, stopped short of the
    # junctions with crossing strips. Its local interconnect is cut where
    # other lines of local interconnect cross it, and metal1 covers it only
    # where asked for.
    proc tap_strip {kind x1 y1 x2 y2 {junctions {}} {metal 1} {cuts {}}} {
        variable rule
        set horizontal [expr {abs($x2 - $x1) > abs($y2 - $y1)}]
        if {$kind eq "p"} {
            set diffusion psd
            set contact psc
        } else {
            set diffusion nsd
            set contact nsc
        }
        set tap $rule(tap_half)
        set half $rule(tap_metal)
        if {$horizontal} {
            set y [expr {($y1 + $y2) / 2.0}]
            set ends [lsort -real [concat $x1 $x2 $junctions]]
            rect $diffusion $x1 [expr {$y - $tap}] $x2 [expr {$y + $tap}]
            if {$metal} {
                rect m1 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
            }
        } else {
            set x [expr {($x1 + $x2) / 2.0}]
            set ends [lsort -real [concat $y1 $y2 $junctions]]
            rect $diffusion [expr {$x - $tap}] $y1 [expr {$x + $tap}] $y2
            if {$metal} {
                rect m1 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
            }
        }
        # Local interconnect stops short of the strips that cross it.
        set gap [expr {$rule(li_half) + $rule(li_space)}]
        set pieces [list [list $x1 $x2]]
        if {!$horizontal} {
            set pieces [list [list $y1 $y2]]
        }
        foreach cut [lsort -real $cuts] {
            set next {}
            foreach piece $pieces {
                lassign $piece a b
                if {$cut + $gap <= $a || $cut - $gap >= $b} {
                    lappend next $piece
                    continue
                }
                lappend next [list $a [expr {$cut - $gap}]] [list [expr {$cut + $gap}] $b]
            }
            set pieces $next
        }
        set segments {}
        foreach piece $pieces {
            lassign $piece a b
            if {$b - $a < 2 * $rule(li_half)} {
                continue
            }
            lappend segments $piece
            if {$horizontal} {
                rect locali $a [expr {$y - $tap}] $b [expr {$y + $tap}]
            } else {
                rect locali [expr {$x - $tap}] $a [expr {$x + $tap}] $b
            }
        }
        set spans {}
        foreach a [lrange $ends 0 end-1] b [lrange $ends 1 end] {
            foreach segment $segments {
                lassign $segment c d
                set low [expr {max($a + 0.35, $c + 0.08)}]
                set high [expr {min($b - 0.35, $d - 0.08)}]
                if {$high - $low >= 0.17} {
                    lappend spans [list $low $high]
                }
            }
        }
        foreach span $spans {
            lassign $span a b
            set layers [list $contact]
            if {$metal} {
                lappend layers mcon
            }
            foreach layer $layers {
                if {$horizontal} {
                    rect $layer $a [expr {$y - $tap}] $b [expr {$y + $tap}]
                } else {
                    rect $layer [expr {$x - $tap}] $a [expr {$x + $tap}] $b
                }
            }
        }
    }

    # A label that names a net, not a port
    proc name {name layer x y} {
        box values [internal $x] [internal $y] [internal $x] [internal $y]
        label $name c $layer
    }

    proc pin {name layer x y} {
        centered $layer $x $y 0.05 0.05
        label $name c $layer
        port make
    }
}

# ------------------------------------------------------------------------------
# Device cells
# ------------------------------------------------------------------------------

namespace eval ::strongarm {

    # Reads the rectangles of the named layers back from a saved cell, in um.
    proc read_layers {path layers} {
        set stream [open $path r]
        set text [read $stream]
        close $stream
        set current ""
        set scale 0.01
        foreach name $layers {
            dict set found $name {}
        }
        foreach line [split $text \n] {
            if {[regexp {^magscale (\d+) (\d+)$} $line -> numerator denominator]} {
                set scale [expr {0.01 * $numerator / double($denominator)}]
                continue
            }
            if {[regexp {^<< (\S+) >>$} $line -> layer]} {
                set current $layer
                continue
            }
            if {[lsearch -exact $layers $current] < 0} {
                continue
            }
            if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> a b c d]} {
                dict lappend found $current [list \
                    [expr {$a * $scale}] [expr {$b * $scale}] \
                    [expr {$c * $scale}] [expr {$d * $scale}]]
            }
        }
        return $found
    }

    # The kit's generator draws the device into the named cell with local
    # interconnect on every strip and no metal, gate contact or guard ring.
    # min_allc is 0 because the generator would otherwise alternate gate
    # contacts on short fingers.
    proc generate {name kind parameters} {
        load $name
        box values 0 0 0 0
        if {$kind eq "n"} {
            sky130::sky130_fd_pr__nfet_01v8_draw \
                [dict merge [sky130::sky130_fd_pr__nfet_01v8_defaults] $parameters]
        } else {
            sky130::sky130_fd_pr__pfet_01v8_draw \
                [dict merge [sky130::sky130_fd_pr__pfet_01v8_defaults] $parameters]
        }
    }

    # A finger is centred on the origin, so its width must be a whole number
    # of 0.01 um for both edges to lie on the 0.005 um grid. A device whose
    # contacts are split is read from a draft cell and then drawn and saved
    # once, because Magic writes an out-of-date timestamp into the parent
    # for a cell saved twice within one second.
    proc draw_device {name kind finger_width length fingers {spans {}}} {
        set steps [expr {round($finger_width / 0.01)}]
        if {abs($finger_width - $steps * 0.01) > 1e-6} {
            fail "$name: finger width [format %.4f $finger_width] um is not a multiple of 0.01 um"
        }
        set finger_width [expr {$steps * 0.01}]
        if {$finger_width < 0.42} {
            fail "$name: finger width [format %.3f $finger_width] um is under the 0.42 um minimum"
        }
        if {$length < 0.15} {
            fail "$name: length $length um is under the 0.15 um minimum"
        }
        set parameters [dict create w $finger_width l $length nf $fingers m 1 \
            guard 0 topc 0 botc 0 min_allc 0 viagate 0 viasrc 0 viadrn 0 \
            diffcov 100 full_metal 1]
        if {$kind eq "n"} {
            set gate_layer nmos
            set contact_layer ndiffc
            set diffusion_layer ndiff
        } else {
            set gate_layer pmos
            set contact_layer pdiffc
            set diffusion_layer pdiff
        }
        set draft [expr {$spans eq {} ? $name : "${name}_draft"}]
        generate $draft $kind $parameters
        save $draft
        set shapes [read_layers $draft.mag \
            [list $gate_layer $contact_layer $diffusion_layer locali]]
        if {$draft ne $name} {
            file delete $draft.mag
            generate $name $kind $parameters
            cellname delete $draft
        }

        set gates {}
        foreach shape [dict get $shapes $gate_layer] {
            lassign $shape x1 y1 x2 y2
            lappend gates [list $x1 $x2]
            set half $y2
        }
        set gates [lsort -real -index 0 $gates]
        set strips {}
        foreach shape [dict get $shapes $contact_layer] {
            lassign $shape x1 y1 x2 y2
            set x [expr {($x1 + $x2) / 2.0}]
            if {[lsearch -real $strips $x] < 0} {
                lappend strips $x
            }
        }
        set strips [lsort -real $strips]
        if {[llength $gates] != $fingers || [llength $strips] != $fingers + 1} {
            fail "$name: the generator gave [llength $gates] fingers and [llength $strips] contact strips for nf $fingers"
        }
        set reach 0.0
        foreach shape [dict get $shapes $diffusion_layer] {
            lassign $shape x1 y1 x2 y2
            set reach [expr {max($reach, abs($x1), abs($x2))}]
        }
        set overhang 0.0
        foreach shape [dict get $shapes locali] {
            lassign $shape x1 y1 x2 y2
            set overhang [expr {max($overhang, abs($y1) - $half, abs($y2) - $half)}]
        }
        set contact_top 0.0
        set contact_half 0.0
        foreach shape [dict get $shapes $contact_layer] {
            lassign $shape x1 y1 x2 y2
            set contact_top [expr {max($contact_top, $y2)}]
            set contact_half [expr {max($contact_half, ($x2 - $x1) / 2.0)}]
        }
        set full [list [expr {-$half - $overhang}] [expr {$half + $overhang}]]
        set reaches [lrepeat [llength $strips] $full]
        if {$spans ne {}} {
            set reaches [split_contacts $name $diffusion_layer $contact_layer $strips \
                $contact_top $contact_half [expr {$half + $overhang}] $spans]
        }
        return [dict create cell $name strips $strips gates $gates half $half \
            reach $reach overhang $overhang kind $kind spans $reaches]
    }

    # Contacts of a strip cut back to the lower or upper part of the finger,
    # so that the local interconnect of neighbouring strips that are
    # contacted at opposite ends does not face along the finger. Returns the
    # span of each strip's local interconnect about the device's centre.
    proc split_contacts {name diffusion contact strips contact_top contact_half li_top spans} {
        variable rule
        set split $rule(contact_split)
        set over [expr {$li_top - $contact_top}]
        if {$contact_top - $split < 0.17 - 1e-6} {
            fail "$name: a finger of [format %.2f [expr {2 * $contact_top + 0.12}]] um is too short to split its contacts"
        }
        load $name
        set result {}
        foreach x $strips span $spans {
            switch -- $span {
                low {
                    set cut [list -$split $contact_top]
                    set li [list [expr {-$split + $over}] $li_top]
                    lappend result [list -$li_top [expr {-$split + $over}]]
                }
                high {
                    set cut [list -$contact_top $split]
                    set li [list -$li_top [expr {$split - $over}]]
                    lappend result [list [expr {$split - $over}] $li_top]
                }
                default {
                    lappend result [list -$li_top $li_top]
                    continue
                }
            }
            set x1 [expr {$x - $contact_half}]
            set x2 [expr {$x + $contact_half}]
            box values [internal $x1] [internal [lindex $cut 0]] [internal $x2] [internal [lindex $cut 1]]
            erase $contact
            paint $diffusion
            box values [internal $x1] [internal [lindex $li 0]] [internal $x2] [internal [lindex $li 1]]
            erase locali
            set kept [lindex $result end]
            box values [internal $x1] [internal [lindex $kept 0]] [internal $x2] [internal [lindex $kept 1]]
            paint locali
        }
        save $name
        return $result
    }

    proc role_device {name role kind size} {
        variable cell
        variable device
        set entry [dict get $size $role]
        set fingers [expr {int([dict get $entry nf])}]
        dict set device $name [draw_device ${cell}_$name $kind \
            [expr {[dict get $entry w] / $fingers}] [dict get $entry l] $fingers]
    }

    proc reach {name} {
        variable device
        return [dict get $device $name reach]
    }

    proc half {name} {
        variable device
        return [dict get $device $name half]
    }

    proc overhang {name} {
        variable device
        return [dict get $device $name overhang]
    }
}

# ------------------------------------------------------------------------------
# Placed devices
# ------------------------------------------------------------------------------

# A placed device is known by a key. Its strips carry nets, given from left
# to right, and each strip's local interconnect can be drawn on towards the
# row below or above.
namespace eval ::strongarm {

    proc place {key name x bottom} {
        variable device
        variable placed
        set record [dict get $device $name]
        set y [expr {$bottom + [dict get $record half]}]
        box values [internal $x] [internal $y] [internal $x] [internal $y]
        getcell [dict get $record cell] child 0 0
        set strips {}
        foreach strip [dict get $record strips] {
            lappend strips [expr {$x + $strip}]
        }
        set gates {}
        foreach gate [dict get $record gates] {
            lassign $gate x1 x2
            lappend gates [list [expr {$x + $x1}] [expr {$x + $x2}]]
        }
        set top [expr {$y + [dict get $record half]}]
        set spans {}
        foreach span [dict get $record spans] {
            lappend spans [list [expr {$y + [lindex $span 0]}] [expr {$y + [lindex $span 1]}]]
        }
        dict set placed $key [dict merge $record [dict create x $x y $y \
            bottom $bottom top $top strips $strips gates $gates spans $spans]]
    }

    proc get {key field} {
        variable placed
        return [dict get $placed $key $field]
    }

    proc strip {key index} {
        return [lindex [get $key strips] $index]
    }

    # Span of a strip's local interconnect
    proc span {key index} {
        return [lindex [get $key spans] $index]
    }

    proc strip_count {key} {
        return [llength [get $key strips]]
    }

    # Strip nets from the end nearest the axis outwards: even positions take
    # the first net, odd positions the second. A device on the axis counts
    # from its centre strip, or from its left end when it has none.
    proc nets_outward {key first second} {
        set strips [get $key strips]
        set count [llength $strips]
        set x [get $key x]
        set nets {}
        for {set index 0} {$index < $count} {incr index} {
            if {abs($x) < 0.001} {
                if {$count % 2 == 1} {
                    set position [expr {abs($index - $count / 2)}]
                } else {
                    set position $index
                }
            } elseif {$x < 0} {
                set position [expr {$count - 1 - $index}]
            } else {
                set position $index
            }
            lappend nets [expr {$position % 2 == 0 ? $first : $second}]
        }
        return $nets
    }

    # Local interconnect drawn on from the end of a strip to height y
    proc extend {key index y} {
        variable rule
        set x [strip $key $index]
        lassign [lindex [get $key spans] $index] low high
        rect locali [expr {$x - $rule(li_half)}] [expr {min($low, $y)}] \
            [expr {$x + $rule(li_half)}] [expr {max($high, $y)}]
    }

    proc extend_net {key nets net y} {
        foreach index [lsearch -all -exact $nets $net] {
            extend $key $index $y
        }
    }

    # Edge of the diffusion on a side, and the height of gate contacts there
    proc edge {key side} {
        return [get $key [expr {$side > 0 ? "top" : "bottom"}]]
    }

    proc contact_height {key side} {
        variable rule
        return [expr {[edge $key $side] + $side * $rule(contact_offset)}]
    }

    # Poly bar over all fingers on one side, out to a gate contact at x.
    # The contact must stand clear of every strip drawn on past that side,
    # which the caller names in busy.
    proc bar {key side x {busy {}} {first 0} {last end}} {
        variable rule
        set edge [edge $key $side]
        set gates [lrange [get $key gates] $first $last]
        foreach index $busy {
            set strip_x [strip $key $index]
            if {abs($strip_x - $x) < 2 * $rule(li_half) + $rule(li_space) - 0.001} {
                fail "$key: the gate contact at [format %.3f $x] um meets strip $index"
            }
        }
        set x1 [expr {min([lindex $gates 0 0], $x - 0.135)}]
        set x2 [expr {max([lindex $gates end 1], $x + 0.135)}]
        set near [expr {$edge + $side * $rule(bar_start)}]
        set far [expr {$edge + $side * ($rule(bar_start) + $rule(bar_width))}]
        foreach gate $gates {
            lassign $gate a b
            rect poly $a $edge $b $far
        }
        rect poly $x1 $near $x2 $far
        set y [contact_height $key $side]
        gate_contact $x $y
        return [list $x $y]
    }

    # Contact position nearest the wish among the strips, the fingers and
    # the positions one pitch beyond either end, clear of the busy strips
    proc contact_x {key busy wish} {
        variable rule
        set strips [get $key strips]
        set pitch [expr {[llength $strips] > 1 ? \
            ([lindex $strips end] - [lindex $strips 0]) / ([llength $strips] - 1) : 0.44}]
        set pitch [expr {max($pitch, 0.44)}]
        set candidates [concat $strips [expr {[lindex $strips 0] - $pitch}] \
            [expr {[lindex $strips end] + $pitch}]]
        foreach gate [get $key gates] {
            lappend candidates [expr {([lindex $gate 0] + [lindex $gate 1]) / 2.0}]
        }
        set best ""
        foreach x $candidates {
            set clear 1
            foreach index $busy {
                if {abs([strip $key $index] - $x) < 2 * $rule(li_half) + $rule(li_space) - 0.001} {
                    set clear 0
                }
            }
            if {!$clear} {
                continue
            }
            if {$best eq "" || abs($x - $wish) < abs($best - $wish) - 0.001} {
                set best $x
            }
        }
        if {$best eq ""} {
            fail "$key: no room for a gate contact"
        }
        return $best
    }
}

# ------------------------------------------------------------------------------
# Inputs and devices
# ------------------------------------------------------------------------------

proc ::strongarm::read_sizes {} {
    variable sizes
    lappend ::auto_path [file normalize lib]
    package require compsize
    set size [dict get [::compsize::sizes::read $sizes] size]

    # Finger counts
    dict for {role entry} $size {
        set fingers [dict get $entry nf]
        if {$fingers < 1 || $fingers != int($fingers)} {
            fail "size($role): nf must be a whole number of at least 1"
        }
    }
    set fingers [dict get $size input nf]
    if {$fingers % 2 != 0 || $fingers < 4} {
        fail "size(input): nf must be even and at least 4 for the cross-quad, not $fingers"
    }
    return $size
}

proc ::strongarm::make_devices {size} {
    variable cell
    variable device

    # Each input row is drawn as two half rows of nf/2 fingers, one per
    # input. The dummy at each end is a finger of the same size on its own
    # diffusion, with every terminal on VSS, which LVS drops as a shorted
    # device.
    # Each segment's strips are contacted over the lower part of the finger
    # where they carry the tail and over the upper part where they carry
    # its drain, so that neighbouring strips do not face along the finger.
    # The lower row's axis strip, which carries the tail on up to the upper
    # row, is contacted over the whole finger.
    set fingers [expr {int([dict get $size input nf])}]
    set width [expr {[dict get $size input w] / $fingers}]
    set length [dict get $size input l]
    set count [expr {$fingers / 2 + 1}]
    foreach key {lower_left lower_right upper_left upper_right} {
        set spans {}
        for {set index 0} {$index < $count} {incr index} {
            set position [expr {[string match *_left $key] ? $count - 1 - $index : $index}]
            if {$position % 2 == 1} {
                lappend spans high
            } elseif {$position == 0 && [string match lower_* $key]} {
                lappend spans full
            } else {
                lappend spans low
            }
        }
        dict set device input_$key [draw_device ${cell}_input_$key n $width $length \
            [expr {$fingers / 2}] $spans]
    }
    dict set device input_half [dict get $device input_lower_right]
    dict set device input_dummy [draw_device ${cell}_input_dummy n $width $length 1]
    role_device tail           tail              n $size
    role_device latch_n        latch_n           n $size
    role_device latch_p        latch_p           p $size
    role_device reset_latch    reset_latch       p $size
    role_device reset_int      reset_integration p $size
    role_device output_n       output_n          n $size
    role_device output_p       output_p          p $size
}

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

# Columns are x positions right of the axis, on the INN side; the INP side
# is their mirror image. The latch NMOS sits over the upper input row with
# its inner source strip on the row's innermost drain strip, and the latch
# PMOS, reset switches and output inverter stand in columns above it.
proc ::strongarm::plan_columns {} {
    variable rule
    variable device
    variable segment
    variable column

    # Input segments: the half rows, each centred so that its inner end
    # strip lies on the axis. These lines place them, and the routing of
    # the input pair follows their strips.
    set strips [dict get $device input_half strips]
    set axis [expr {-[lindex $strips 0]}]
    set segment(lower_left)  [expr {-$axis}]
    set segment(lower_right) $axis
    set segment(upper_left)  [expr {-$axis}]
    set segment(upper_right) $axis

    # Outer strip of the rows and innermost drain of the upper row, taken
    # from both sides to keep the floorplan a mirror image
    set outer 0.0
    set drains {}
    foreach key [lsort [array names segment]] {
        set xs [lsort -real [lmap strip $strips {expr {abs($segment($key) + $strip)}}]]
        set outer [expr {max($outer, [lindex $xs end])}]
        if {[string match upper_* $key]} {
            lappend drains [lindex $xs 1]
        }
    }
    set drain_inner [tcl::mathfunc::min {*}$drains]
    set row_reach [expr {$outer + [reach input_half] - [lindex $strips end]}]

    # The lower row's gate contacts stand beyond its outer strips, clear of
    # the dummies' gates, and the input lanes beyond those contacts.
    set row_contact [expr {$outer + 2 * $rule(li_half) + $rule(li_space)}]
    set gate [lindex [dict get $device input_dummy gates] 0]
    set gate_half [expr {([lindex $gate 1] - [lindex $gate 0]) / 2.0}]
    set column(dummy) [expr {max($row_reach + $rule(diffusion_gap) + [reach input_dummy], \
        $row_contact + 0.135 + $rule(poly_space) + $gate_half)}]
    set column(lane) [expr {max($column(dummy), $row_contact + 0.165 + 0.3 + $rule(m3_half))}]

    # The integration nodes rise in metal2 from their crossing over the upper
    # row to the latch, over the outermost drain strip of a segment. Where a
    # segment has only one, each node's riser stands over the other's rise
    # in metal1 between the crossing heights. The screens in metal1 and
    # metal2 at the crossing end one spacing from the vias on the axis.
    set pitch [expr {[lindex $strips 1] - [lindex $strips 0]}]
    set drains {}
    for {set index 1} {$index < [llength $strips]} {incr index 2} {
        lappend drains [expr {$index * $pitch}]
    }
    set column(drop) [lindex $drains 0]
    set column(screen) [expr {0.13 + 0.14 + 0.07}]
    set column(riser) [lindex $drains end]

    # The inputs' twisted crossing steps between its runs beyond the tail.
    set column(twist) [expr {max($rule(twist_reach), [reach tail] + $rule(twist_clear))}]

    # Latch NMOS, aligned where the axis leaves room
    set inner [lindex [dict get $device latch_n strips] 0]
    set column(latch) [expr {max($drain_inner - $inner, \
        $rule(diffusion_gap) / 2.0 + max([reach latch_n], [reach latch_p]))}]

    # Integration reset switch beside the latch PMOS, output inverters
    # beyond it
    set column(reset_int) [expr {$column(latch) + [reach latch_p] + \
        $rule(diffusion_gap) + [reach reset_int]}]
    set column(output) [expr {max($column(reset_int) + [reach reset_int], \
        $column(latch) + [reach latch_n]) + $rule(diffusion_gap) + \
        max([reach output_p], [reach output_n])}]

    # The output NMOS's inner supply strip comes down onto the upper
    # dummy's tie, so it stands no nearer the axis than the dummy's inner
    # strip, clear of the upper row's gate contact.
    set column(output) [expr {max($column(output), $column(dummy) + \
        [lindex [dict get $device input_dummy strips] 0] - \
        [lindex [dict get $device output_n strips] 0])}]

    # The reset switch of the latch output has its outer strip on the
    # latch PMOS drain.
    set latch_strips [dict get $device latch_p strips]
    set drain [expr {$column(latch) + [lindex $latch_strips 1]}]
    set reset_strips [dict get $device reset_latch strips]
    set column(reset_latch) [expr {$drain - [lindex $reset_strips 1]}]
    set column(reset_latch) [expr {max($column(reset_latch), \
        $rule(diffusion_gap) / 2.0 + [reach reset_latch])}]

    # Ring sides
    set nmos [expr {max($column(dummy) + [reach input_dummy], \
        $column(output) + [reach output_n], [reach tail])}]
    set pmos [expr {$column(output) + [reach output_p]}]
    set column(nring) [expr {$pmos + $rule(tap_clearance) + $rule(tap_half)}]
    set column(pring) [expr {max($nmos + $rule(tap_clearance) + $rule(tap_half), \
        $column(nring) + $rule(ring_to_ring))}]
}

# Rows from the bottom up, with each device placed as its row is set
proc ::strongarm::plan_rows {} {
    variable rule
    variable segment
    variable column
    variable height

    # Tail over the twisted crossing of INP and INN. The crossing's runs lie
    # over the ring's metal1 and the tail's fingers end above them, because
    # its two inputs pass the axis at different heights and a tail gate over
    # them would couple to one more than the other.
    set height(pring_bottom) 0.0
    set height(bottom) [expr {$height(pring_bottom) - $rule(tap_metal)}]
    set height(run_jog) $height(pring_bottom)
    set height(run_lower) [expr {$height(run_jog) + $rule(jog_drop)}]
    set height(run_upper) [expr {$height(run_lower) + $rule(run_pitch)}]
    set bottom [expr {max($height(pring_bottom) + $rule(tap_half) + $rule(tap_clearance), \
        $height(run_upper) + 0.165 + $rule(bar_start))}]
    place tail tail 0.0 $bottom
    set height(tail_contact) [contact_height tail 1]

    # Lower row, its gate bar one poly space over the tail's gate contacts
    set bottom [expr {$height(tail_contact) + 0.165 + $rule(poly_space) + \
        $rule(bar_start) + $rule(bar_width)}]
    foreach key {lower_left lower_right} {
        place $key input_$key $segment($key) $bottom
    }
    place lower_dummy_left input_dummy -$column(dummy) $bottom
    place lower_dummy_right input_dummy $column(dummy) $bottom

    # The integration nodes cross between the rows, clear of the poly ends
    # of both rows' fingers.
    set height(cross_low) [expr {[get lower_left top] + $rule(cross_clear)}]
    set height(cross_high) [expr {$height(cross_low) + $rule(cross_step)}]
    set bottom [expr {max($height(cross_high) + $rule(cross_clear), \
        [get lower_left top] + 2 * $rule(bar_start) + $rule(poly_space))}]
    foreach key {upper_left upper_right} {
        place $key input_$key $segment($key) $bottom
    }
    place upper_dummy_left input_dummy -$column(dummy) $bottom
    place upper_dummy_right input_dummy $column(dummy) $bottom

    # Drain joiners in metal1 over the upper part of each row
    foreach row {lower upper} {
        set span [span ${row}_right [lsearch -glob [segment_nets ${row}_right] integration_*]]
        set height(drains_$row) [expr {0.01 * round(50.0 * ([lindex $span 0] + [get ${row}_right top]))}]
    }

    # Latch NMOS over the source bar, and output NMOS level with it at the
    # top. The bar lies just over the upper row's gate bar unless it would
    # meet that row's gate contacts on either side.
    set top [get upper_left top]
    set clear [expr {2 * $rule(li_half) + $rule(li_space) - 0.001}]
    set height(source_bar) [expr {$top + $rule(bar_start) + $rule(bar_width) + 0.02}]
    foreach key {upper_left upper_right} sign {-1 1} {
        lassign [source_bar $sign] x1 x2
        set x [upper_contact_x $key]
        if {$x <= $x2 + $clear && $x >= $x1 - $clear} {
            set height(source_bar) [expr {$top + $rule(contact_reach) + $rule(li_space)}]
        }
    }
    # The output NMOS's strips and poly ends stand clear of the upper
    # dummies' gate contacts under them.
    set dummy [contact_height upper_dummy_left 1]
    set top [expr {max($height(source_bar) + 2 * $rule(li_half) + $rule(li_space) + \
        [overhang latch_n] + 2 * [half latch_n], \
        $dummy + 0.17 + $rule(li_space) + [overhang output_n] + 2 * [half output_n], \
        $dummy + 0.165 + $rule(poly_space) + $rule(bar_start) + 2 * [half output_n])}]
    place latch_n_p latch_n -$column(latch) [expr {$top - 2 * [half latch_n]}]
    place latch_n_n latch_n $column(latch) [expr {$top - 2 * [half latch_n]}]
    set bottom [expr {$top - 2 * [half output_n]}]
    place output_n_p output_n -$column(output) $bottom
    place output_n_n output_n $column(output) $bottom

    # Ring gap: the n-tap ring's lower side alone, one contact reach over
    # the NMOS core and under the PMOS core
    set reach [expr {$rule(contact_reach) + $rule(li_space) + $rule(tap_half)}]
    set height(nring_bottom) [expr {$top + $reach}]
    set bottom [expr {$height(nring_bottom) + $reach}]
    place latch_p_p latch_p -$column(latch) $bottom
    place latch_p_n latch_p $column(latch) $bottom
    place reset_int_p reset_int -$column(reset_int) $bottom
    place reset_int_n reset_int $column(reset_int) $bottom
    place output_p_p output_p -$column(output) $bottom
    place output_p_n output_p $column(output) $bottom

    # Latch reset switches over the latch PMOS, clear of its fingers
    set bottom [expr {[get latch_p_p top] + 2 * $rule(bar_start) + $rule(poly_space)}]
    place reset_latch_p reset_latch -$column(reset_latch) $bottom
    place reset_latch_n reset_latch $column(reset_latch) $bottom
    set height(clock_line) [contact_height reset_latch_p 1]

    # n-tap ring top
    set top [expr {max([get reset_latch_p top], [get reset_int_p top])}]
    set height(nring_top) [expr {max($top + $reach, \
        [get output_p_p top] + $rule(tap_clearance) + $rule(tap_half))}]

    # p-tap ring top, one ring spacing over the n-tap ring's top
    set height(pring_top) [expr {$height(nring_top) + $rule(ring_to_ring)}]
    set height(top) [expr {$height(pring_top) + $rule(tap_metal)}]
}

# Span of the bar on one side of the axis that joins the upper segment's
# drains to the latch NMOS sources
proc ::strongarm::source_bar {sign} {
    variable device
    variable column
    set key [expr {$sign < 0 ? "upper_left" : "upper_right"}]
    set xs [list [expr {$sign * $column(riser)}]]
    set strips [dict get $device latch_n strips]
    for {set index 0} {$index < [llength $strips]} {incr index 2} {
        lappend xs [expr {$sign * ($column(latch) + [lindex $strips $index])}]
    }
    set xs [lsort -real $xs]
    return [list [lindex $xs 0] [lindex $xs end]]
}

# Gate contact of an upper segment: over its outermost tail strip
proc ::strongarm::upper_contact_x {key} {
    set tails [lsearch -all -exact [segment_nets $key] tail]
    return [strip $key [lindex [outward $key $tails] end]]
}

# ------------------------------------------------------------------------------
# Rings
# ------------------------------------------------------------------------------

# The p-tap ring closes round the whole cell and the n-tap ring round the
# PMOS core. No p-tap strip parts the cores, because every line that
# crosses between them would grow by a ring spacing. The n-tap ring's lower
# side, which the latch lines cross, and its top carry no metal1.
proc ::strongarm::draw_rings {} {
    variable rule
    variable column
    variable height
    variable crossing
    set tap $rule(tap_half)

    # n-well over the n-tap ring
    set well [expr {$tap + $rule(well_over_tap)}]
    rect nwell [expr {-$column(nring) - $well}] [expr {$height(nring_bottom) - $well}] \
        [expr {$column(nring) + $well}] [expr {$height(nring_top) + $well}]

    # n-tap ring
    set x $column(nring)
    set cuts {}
    foreach x1 $crossing {
        lappend cuts $x1 [expr {-$x1}]
    }
    tap_strip n [expr {-$x - $tap}] $height(nring_bottom) [expr {$x + $tap}] \
        $height(nring_bottom) {} 0 $cuts
    tap_strip n [expr {-$x - $tap}] $height(nring_top) [expr {$x + $tap}] $height(nring_top) {} 0
    foreach side [list -$x $x] {
        tap_strip n $side [expr {$height(nring_bottom) - $tap}] $side \
            [expr {$height(nring_top) + $tap}]
    }

    # p-tap ring
    set x $column(pring)
    foreach y [list $height(pring_bottom) $height(pring_top)] {
        tap_strip p [expr {-$x - $tap}] $y [expr {$x + $tap}] $y
    }
    foreach side [list -$x $x] {
        tap_strip p $side [expr {$height(pring_bottom) - $tap}] $side \
            [expr {$height(pring_top) + $tap}]
    }
}

# ------------------------------------------------------------------------------
# Tail and input pair
# ------------------------------------------------------------------------------

# The tail's drain is its middle strip, on the axis, and rises in local
# interconnect to the lower row's axis strip. Its gate bar lies over it
# and takes CLK at two contacts over its outer strips, one on either side.
proc ::strongarm::draw_tail {} {
    variable rule
    variable height
    variable column
    variable contact
    set nets [nets_outward tail tail VSS]
    extend_net tail $nets VSS $height(pring_bottom)
    set busy [lsearch -all -exact $nets tail]
    foreach index $busy {
        extend tail $index [get lower_left bottom]
    }
    set x [contact_x tail $busy [strip tail end]]
    bar tail 1 -$x $busy
    dict set contact tail [bar tail 1 $x $busy]

    # A VSS screen in metal2 over the inputs' crossing, where one input's
    # run passes nearer the tail's gate than the other's does, tied to the
    # tail's supply strips
    set y $height(run_upper)
    set gap [expr {2 * $rule(li_half) + $rule(li_space)}]
    set outer [expr {min(abs([strip lower_left 0]), abs([strip lower_right end]))}]
    set reach [expr {$outer + $gap - 0.185 - 0.14 - $rule(m2_half)}]
    wire m2 $rule(m2_half) -$reach $y $reach $y
    foreach index [lsearch -all -exact $nets VSS] {
        mcon [strip tail $index] $y
        via1 [strip tail $index] $y
    }
}

# Cross-quad: the lower row has INN on the left and INP on the right, the
# upper row the other way round. A segment's strips count from its inner
# end: even positions carry the tail, odd ones the segment's drain.
proc ::strongarm::segment_nets {key} {
    set drains {
        lower_left   integration_n
        lower_right  integration_p
        upper_left   integration_p
        upper_right  integration_n
    }
    return [nets_outward $key tail [dict get $drains $key]]
}

# Strip indices in order of distance from the axis
proc ::strongarm::outward {key indices} {
    set pairs [lmap index $indices {list $index [expr {abs([strip $key $index])}]}]
    return [lmap pair [lsort -real -index 1 $pairs] {lindex $pair 0}]
}

proc ::strongarm::draw_input_pair {} {
    variable rule
    variable height
    variable column
    variable contact
    foreach key {lower_left lower_right upper_left upper_right} {
        set nets($key) [segment_nets $key]
    }

    # Tail. Each segment's tail strips are joined in local interconnect
    # across the lower part of the row, and the axis strips of both rows
    # join the segments and the tail's drain in one line on the axis.
    foreach key {lower_left lower_right upper_left upper_right} {
        set tails [lsearch -all -exact $nets($key) tail]
        set y [expr {[lindex [span $key [lindex $tails 0]] 0] + $rule(li_half)}]
        set xs [lsort -real [lmap index $tails {strip $key $index}]]
        li_wire [lindex $xs 0] $y [lindex $xs end] $y
    }
    li_wire 0.0 [get lower_left top] 0.0 [get upper_left bottom]

    # Drains. Each segment's drain strips are joined in metal1 across the
    # upper part of the row. In the gap between the rows integration_n
    # rises from its lower segment over the innermost drain to the low
    # crossing height, runs to the axis in metal1 and on in metal2 to the
    # riser column on the other side, and rises in metal2 over the upper
    # segment, which it takes on the way, to the latch. integration_p makes
    # the mirror image at the high crossing height, so that each node has
    # as much metal1 and metal2 as the other: each node's rise in metal1
    # and its riser in metal2 span both crossing heights, so that the two
    # cross twice, each passing over the other once.
    #
    # Each node also runs a screen in metal1 from its rise and one in
    # metal2 from its riser at the other node's crossing height, in to the
    # vias on the axis. The vias' metal2 takes the shape of their metal1,
    # so that both screens end in one column. Seen from above or below,
    # each side of the axis then shows metal of one node at both heights,
    # and the two sides are mirror images. Magic's extraction couples an
    # edge to metal up to 8 um away, and without the metal2 screens the
    # clock line over the reset switches would reach integration_p's run
    # on its side but not integration_n's, which lies lower.
    foreach key {lower_left lower_right upper_left upper_right} sign {-1 1 -1 1} {
        set row [lindex [split $key _] 0]
        set y $height(drains_$row)
        set xs {}
        foreach index [lsearch -all -glob $nets($key) integration_*] {
            mcon [strip $key $index] $y
            lappend xs [strip $key $index]
        }
        if {$row eq "upper"} {
            lappend xs [expr {$sign * $column(riser)}]
        }
        set xs [lsort -real $xs]
        wire m1 $rule(m1_half) [lindex $xs 0] $y [lindex $xs end] $y
    }
    set top [expr {$height(source_bar) + $rule(li_half)}]
    set low $height(cross_low)
    set high $height(cross_high)
    foreach sign {-1 1} cross [list $low $high] {
        set drop [expr {$sign * $column(drop)}]
        set riser [expr {-$sign * $column(riser)}]
        wire m1 $rule(m1_half) $drop $height(drains_lower) $drop $high
        wire m1 $rule(m1_half) $drop $cross 0.0 $cross
        set other [expr {$cross == $low ? $high : $low}]
        wire m1 $rule(m1_half) $drop $other [expr {$sign * $column(screen)}] $other
        centered m1 0.0 $cross 0.13 0.16
        centered m2 0.0 $cross 0.13 0.16
        centered via1 0.0 $cross 0.13 0.13
        wire m2 $rule(m2_half) 0.0 $cross $riser $cross
        wire m2 $rule(m2_half) $riser $other [expr {-$sign * $column(screen)}] $other
        wire m2 $rule(m2_half) $riser $low $riser $top
        via1 $riser $height(drains_upper)
        stack $riser $top m2
    }

    # Magic couples facing edges of one layer across several um, and the
    # first metal2 on the axis above and below the crossing would be one
    # node's via. Pads of the tail on the axis strips, one over and one
    # under the crossing, face the clock's metal2 instead. Their metal2
    # reaches out to the ends of the metal2 screens to cover the gaps
    # beside the vias, where one node would be seen at one height and the
    # other node at the other.
    set reach [expr {0.16 + 0.14 + 0.16}]
    set wide [expr {$column(screen) - $rule(m1_half) - 0.14 + 0.07}]
    set wide_m2 [expr {$column(screen) - $rule(m2_half)}]
    foreach y [list [expr {$low - $reach}] [expr {$high + $reach}]] {
        mcon 0.0 $y
        via1 0.0 $y
        rect m1 -$wide [expr {$y - 0.07}] $wide [expr {$y + 0.07}]
        rect m2 -$wide_m2 [expr {$y - 0.07}] $wide_m2 [expr {$y + 0.07}]
    }

    # Gate bars: the lower row's on its lower side, contacted beyond each
    # segment's outer strip, the upper row's on its upper side, over each
    # segment's outermost tail strip.
    set gap [expr {2 * $rule(li_half) + $rule(li_space)}]
    foreach key {lower_left lower_right} sign {-1 1} {
        set outer [strip $key [lindex [outward $key [list 0 end]] end]]
        dict set contact $key [bar $key -1 [expr {$outer + $sign * $gap}] {0 end}]
    }
    foreach key {upper_left upper_right} {
        dict set contact $key [bar $key 1 [upper_contact_x $key] {}]
    }

    draw_dummies
    draw_inputs
}

# Dummies: gate contact beyond the outer strip, everything tied by local
# interconnect to the ring side
proc ::strongarm::draw_dummies {} {
    variable rule
    variable column
    variable height
    variable device
    foreach row {lower upper} side {-1 1} {
        foreach end {left right} sign {-1 1} {
            set key ${row}_dummy_$end
            set y [contact_height $key $side]
            set strips [get $key strips]
            set outer [expr {$sign < 0 ? [lindex $strips 0] : [lindex $strips end]}]
            set inner [expr {$sign < 0 ? [lindex $strips end] : [lindex $strips 0]}]

            # The lower dummies tie off under their gate contacts, clear of
            # the row's own contacts, and the upper ones at theirs, under the
            # output NMOS.
            set x [expr {abs($outer) + 0.44}]
            if {$row eq "lower"} {
                set tie [expr {$y - 2 * $rule(li_half) - $rule(li_space) - $rule(li_half)}]
            } else {
                set tie $y
            }
            set x [expr {$sign * $x}]
            if {$row eq "lower"} {
                set upper [string map {lower upper} $key]
                set join [expr {[get $upper bottom] - [get $upper overhang] - \
                    $rule(li_space) - $rule(li_half)}]
                for {set index 0} {$index < [llength $strips]} {incr index} {
                    extend $key $index [expr {$join + $rule(li_half)}]
                }
                li_wire $inner $join $outer $join
                extend $key [lsearch -real $strips $outer] $tie
            } else {
                for {set index 0} {$index < [llength $strips]} {incr index} {
                    extend $key $index $tie
                }
            }
            bar $key $side $x
            li_wire $x $y $x $tie
            set height(tie_$row) $tie
            set start [expr {$row eq "lower" ? $outer : $inner}]
            li_wire $start $tie [expr {$sign * $column(pring)}] $tie
        }
    }
}

# INP and INN. Each takes its upper row contact out to a metal3 lane over
# the dummies and down to its pin, and its lower row contact down beside the
# rows to a twisted crossing over the tail transistor.
proc ::strongarm::draw_inputs {} {
    variable rule
    variable column
    variable height
    variable contact
    set lane $column(lane)
    set upper $height(run_upper)
    set lower $height(run_lower)
    set twist $column(twist)
    foreach sign {-1 1} upper_key {upper_left upper_right} lower_key {lower_right lower_left} {
        lassign [dict get $contact $upper_key] x y
        stack $x $y m1
        wire m1 $rule(m1_half) $x $y [expr {$sign * $lane}] $y
        via1 [expr {$sign * $lane}] $y
        via2 [expr {$sign * $lane}] $y
        wire m3 $rule(m3_half) [expr {$sign * $lane}] $y [expr {$sign * $lane}] $height(bottom)
        lassign [dict get $contact $lower_key] x y
        stack $x $y m2
        wire m2 $rule(m2_half) $x $y $x $upper
        via2 $x $upper
        wire m3 0.165 $x $upper [expr {-$sign * $twist}] $upper
        via2 [expr {$sign * $lane}] $lower
    }

    # Twisted crossing. Each input runs in metal3 on the upper run from its
    # contact to the axis and in metal2 on the lower run from the axis out
    # to its lane, so that the two halves are mirror images and the clock's
    # tail gate contacts above couple to both alike. The two cannot change
    # runs at one point, so INN steps down left of the axis, and INP steps
    # down right of it past the lower run to the jog run, away from the
    # contacts, and comes back up beyond INN's via. The steps are as wide
    # as a via's metal3, because a narrower step leaves a notch under the
    # upper run that fails the metal3 spacing.
    wire m3 0.165 -$twist $upper -$twist $lower
    via2 -$twist $lower
    wire m2 $rule(m2_half) -$twist $lower $lane $lower
    set back [expr {-$twist - $rule(jog_step)}]
    wire m3 0.165 $twist $upper $twist $height(run_jog)
    via2 $twist $height(run_jog)
    wire m2 $rule(m2_half) $twist $height(run_jog) $back $height(run_jog) \
        $back $lower -$lane $lower
}

# ------------------------------------------------------------------------------
# Latch, reset switches and output inverters
# ------------------------------------------------------------------------------

# Each half crosses the ring gap with five lines of local interconnect,
# which pass the tap strips through gaps in their local interconnect: the
# cross-coupled gates, the latch output, the output inverter's gates, its
# output and the integration node's reset connection. The latch outputs
# cross the axis in metal1 over the tap strips.
proc ::strongarm::draw_latch {} {
    variable rule
    variable column
    variable height
    variable contact
    variable crossing
    set half $rule(m1_half)
    set crossing {}

    foreach side {p n} sign {-1 1} latch {latch_p latch_n} integration {integration_p integration_n} \
            output {OUTP OUTN} {
        set low [contact_height latch_n_$side 1]
        set high [contact_height latch_p_$side -1]

        # Latch NMOS: sources down to the bar over the upper row's drains,
        # the outer source up to the reset connection, drains up to the
        # latch PMOS
        set key latch_n_$side
        set nets [nets_outward $key $integration $latch]
        set sources [lsearch -all -exact $nets $integration]
        foreach index $sources {
            extend $key $index $height(source_bar)
        }
        lassign [source_bar $sign] x1 x2
        rect locali [expr {$x1 - $rule(li_half)}] $height(source_bar) \
            [expr {$x2 + $rule(li_half)}] [expr {$height(source_bar) + 2 * $rule(li_half)}]
        set outer_source [expr {$sign < 0 ? [lindex $sources 0] : [lindex $sources end]}]
        set drains [lsearch -all -exact $nets $latch]
        set inner_drain [expr {$sign < 0 ? [lindex $drains end] : [lindex $drains 0]}]
        join_strips $key $drains
        set busy [concat $drains $outer_source]
        set inner [expr {$sign < 0 ? [strip $key end] : [strip $key 0]}]
        lassign [bar $key 1 [contact_x $key $busy $inner] $busy] gate_x

        # Latch PMOS: drains down to the latch NMOS, the inner supply strip
        # up to the reset switch, the others down to the ring
        set key latch_p_$side
        set nets [nets_outward $key VDD $latch]
        set p_drains [lsearch -all -exact $nets $latch]
        set p_inner_drain [expr {$sign < 0 ? [lindex $p_drains end] : [lindex $p_drains 0]}]
        join_strips $key $p_drains
        set supplies [lsearch -all -exact $nets VDD]
        set inner_supply [expr {$sign < 0 ? [lindex $supplies end] : [lindex $supplies 0]}]
        foreach index $supplies {
            if {$index != $inner_supply} {
                extend $key $index $height(nring_bottom)
            }
        }
        set busy [lsearch -all -inline -not -exact [concat $p_drains $supplies] $inner_supply]
        bar $key -1 $gate_x $busy
        li_wire $gate_x $low $gate_x $high
        set drain_x [strip latch_n_$side $inner_drain]
        set p_drain_x [strip $key $p_inner_drain]
        set middle [expr {($low + $high) / 2.0}]
        li_wire $drain_x [get latch_n_$side top] $drain_x $middle $p_drain_x $middle \
            $p_drain_x [get $key bottom]
        lappend crossing $gate_x $drain_x
        dict set contact gate_$side $gate_x
        dict set contact drain_$side $drain_x

        # Reset switch of the latch output, over the latch PMOS drain
        set key reset_latch_$side
        set nets [nets_outward $key VDD $latch]
        foreach index [lsearch -all -exact $nets $latch] {
            extend $key $index [get latch_p_$side top]
        }
        extend latch_p_$side $p_inner_drain [get $key bottom]
        set reset_supplies [lsearch -all -exact $nets VDD]
        foreach index $reset_supplies {
            extend $key $index $height(nring_top)
        }
        set x1 [strip latch_p_$side $inner_supply]
        set x2 [strip $key [expr {$sign < 0 ? [lindex $reset_supplies end] : [lindex $reset_supplies 0]}]]
        rect locali [expr {min($x1, $x2) - $rule(li_half)}] [get latch_p_$side top] \
            [expr {max($x1, $x2) + $rule(li_half)}] [get $key bottom]
        set x [contact_x $key $reset_supplies [get $key x]]
        dict set contact reset_latch_$side [bar $key 1 $x $reset_supplies]
        stack {*}[dict get $contact reset_latch_$side] m2

        # Output inverter: supplies inside, outputs outside
        set key output_n_$side
        set nets [nets_outward $key VSS $output]
        set outputs [lsearch -all -exact $nets $output]
        set supplies [lsearch -all -exact $nets VSS]
        foreach index $supplies {
            extend $key $index [expr {$height(tie_upper) - $rule(li_half)}]
        }
        join_strips $key $outputs
        set inner [strip $key [expr {$sign < 0 ? [lindex $supplies end] : [lindex $supplies 0]}]]
        lassign [bar $key 1 [contact_x $key $outputs $inner] $outputs] output_gate_x
        set key output_p_$side
        set nets [nets_outward $key VDD $output]
        set p_outputs [lsearch -all -exact $nets $output]
        foreach index [lsearch -all -exact $nets VDD] {
            extend $key $index $height(nring_top)
        }
        join_strips $key $p_outputs
        bar $key -1 $output_gate_x $p_outputs
        li_wire $output_gate_x $low $output_gate_x $high
        set n_output [strip output_n_$side [expr {$sign < 0 ? [lindex $outputs 0] : [lindex $outputs end]}]]
        set p_output [strip $key [expr {$sign < 0 ? [lindex $p_outputs 0] : [lindex $p_outputs end]}]]
        li_wire $n_output [get output_n_$side top] $n_output $middle $p_output $middle \
            $p_output [get $key bottom]
        lappend crossing $output_gate_x $n_output
        dict set contact output_gate_$side $output_gate_x
        set y [get output_n_$side y]
        mcon $n_output $y
        centered m1 $n_output $y 0.13 0.16
        dict set contact output_$side [list $n_output $y]

        # Reset switch of the integration node, beside the latch PMOS: its
        # drains run down through the ring gap in local interconnect and
        # over to the outer source of the latch NMOS.
        set key reset_int_$side
        set nets [nets_outward $key $integration VDD]
        set reset_drains [lsearch -all -exact $nets $integration]
        foreach index [lsearch -all -exact $nets VDD] {
            extend $key $index $height(nring_bottom)
        }
        set x [contact_x $key {} [get $key x]]
        dict set contact reset_int_$side [bar $key 1 $x {}]
        stack {*}[dict get $contact reset_int_$side] m2
        set jog [expr {[get latch_n_$side top] + 0.2}]
        set source_x [strip latch_n_$side $outer_source]
        extend latch_n_$side $outer_source $jog
        foreach index $reset_drains {
            set x [strip $key $index]
            li_wire $x [get $key bottom] $x $jog $source_x $jog
            lappend crossing $x
        }

    }

    # Cross-coupling in metal1 on two tracks, one either side of the n-tap
    # strip and clear of its local interconnect. Both latch outputs run out
    # to their output inverters on the upper track, where they pass under
    # the gates of the integration reset switches alike. latch_p then steps
    # down to the lower track to cross the axis under latch_n.
    set low [expr {$height(nring_bottom) - $rule(track_offset)}]
    set high [expr {$height(nring_bottom) + $rule(track_offset)}]
    set height(latch_high) $high
    set output [dict get $contact output_gate_p]
    set drain [dict get $contact drain_p]
    set far [dict get $contact gate_n]
    wire m1 $half $output $high $drain $high $drain $low $far $low
    foreach {x y} [list $output $high $drain $high $far $low] {
        mcon $x $y
    }
    set output [dict get $contact output_gate_n]
    set drain [dict get $contact drain_n]
    set far [dict get $contact gate_p]
    wire m1 $half $output $high $far $high
    foreach x [list $output $drain $far] {
        mcon $x $high
    }

    # latch_n gets the mirror image of latch_p's step, as a spur, so that
    # the two differ only where they cross the axis.
    wire m1 $half $drain $high $drain $low

    # Clock line over the reset switches, in metal2: Magic couples
    # parallel edges of one layer across several um, and in metal1 this
    # line would see more of latch_n's run than of latch_p's.
    set y $height(clock_line)
    set left [lindex [dict get $contact reset_int_p] 0]
    set right [lindex [dict get $contact reset_int_n] 0]
    wire m2 $rule(m2_half) $left $y $right $y
    foreach side {p n} {
        lassign [dict get $contact reset_int_$side] x low
        wire m2 $rule(m2_half) $x $low $x $y
    }
}

# Strips of one net joined in metal1 across the middle of the device, when
# there are several
proc ::strongarm::join_strips {key indices} {
    variable rule
    if {[llength $indices] < 2} {
        return
    }
    set y [get $key y]
    set xs {}
    foreach index $indices {
        mcon [strip $key $index] $y
        lappend xs [strip $key $index]
    }
    set xs [lsort -real $xs]
    wire m1 $rule(m1_half) [lindex $xs 0] $y [lindex $xs end] $y
}

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------

# CLK runs in metal4 on the axis, from the clock line over the reset
# switches down to the tail, where it steps down on the axis to metal1 and
# forks to the tail gate's two contacts. The landings on the axis face the
# tail's VSS screen over the inputs' crossing below and a stack of the tail
# above. Metal4 is two layers above the metal2 of the integration
# nodes' crossing and three above the latch outputs' metal1, and the
# crossings under it are mirror images but for the step between their
# heights and the vias on the axis, which the tail's pads and stack hide
# from the clock's lower layers.
proc ::strongarm::draw_clock {} {
    variable rule
    variable height
    variable column
    variable contact
    set y $height(clock_line)
    via2 0.0 $y
    via3 0.0 $y 1
    lassign [dict get $contact tail] x low
    wire m4 $rule(m4_half) 0.0 $y 0.0 $low
    via3 0.0 $low 1
    via2 0.0 $low
    via1 0.0 $low
    wire m1 $rule(m1_half) -$x $low $x $low
    foreach side [list -$x $x] {
        mcon $side $low
    }

    # Tail stack over the lower landing. Magic couples an edge of metal3 to
    # metal2 up to 8 um beyond it unless other metal3 stands between, and
    # from the landing the integration node that crosses lower is the
    # nearer. A stack on the tail's axis strip ends in metal3 one spacing
    # over the landing, and its metal1 hides the gaps beside the crossing's
    # vias from the fork as far out as the metal1 screens.
    set stack [expr {$low + 2 * 0.245 + 0.3}]
    stack 0.0 $stack m3
    set wide [expr {$column(screen) - $rule(m1_half)}]
    rect m1 -$wide [expr {$stack - $rule(m1_half)}] $wide [expr {$stack + $rule(m1_half)}]

    set height(clock_pin) $y
}

# ------------------------------------------------------------------------------
# Build
# ------------------------------------------------------------------------------

proc ::strongarm::build {} {
    variable cell
    variable out
    variable rule
    variable unit
    variable column
    variable height
    variable contact

    # Inputs and output folder
    if {abs([cif scale out] - $unit) > 1e-6} {
        fail "Magic's internal unit is [cif scale out] um, not $unit um"
    }
    set size [read_sizes]
    set out [file normalize $out]
    set directory [file dirname $out]
    file mkdir $directory
    foreach stale [glob -nocomplain -directory $directory ${cell}*.mag] {
        file delete $stale
    }

    # Magic names a saved cell after its path, so the cells are saved from
    # inside the output folder.
    cd $directory
    snap internal
    make_devices $size
    load $cell
    snap internal

    # Floorplan and routing
    plan_columns
    plan_rows
    draw_tail
    draw_input_pair
    draw_latch
    draw_clock
    draw_rings

    # Ports
    pin VSS  m1 0.0 $height(pring_bottom)
    pin VDD  m1 $column(nring) [expr {($height(nring_bottom) + $height(nring_top)) / 2.0}]
    pin INP  m3 -$column(lane) [expr {$height(bottom) + $rule(m3_half)}]
    pin INN  m3 $column(lane) [expr {$height(bottom) + $rule(m3_half)}]
    pin OUTP m1 {*}[dict get $contact output_p]
    pin OUTN m1 {*}[dict get $contact output_n]
    pin CLK  m4 0.0 $height(clock_pin)

    # Names of the internal nets
    set y $height(drains_lower)
    name integration_p m1 $column(drop) $y
    name integration_n m1 -$column(drop) $y
    name tail locali 0.0 [expr {([get lower_left top] + [get upper_left bottom]) / 2.0}]
    name latch_p m1 [dict get $contact drain_p] $height(latch_high)
    name latch_n m1 [dict get $contact drain_n] $height(latch_high)

    # Output
    save $cell
    gds write $out
    select top cell
    lassign [box values] x1 y1 x2 y2
    puts [format "strongarm: wrote %s, %.2f um x %.2f um" $out \
        [expr {($x2 - $x1) * $unit}] [expr {($y2 - $y1) * $unit}]]
}

if {[catch {::strongarm::build} message options]} {
    puts stderr "strongarm: $message"
    if {[dict get $options -errorcode] ne {STRONGARM FAIL}} {
        puts stderr $::errorInfo
    }
    exit 1
}
quit -noprompt
