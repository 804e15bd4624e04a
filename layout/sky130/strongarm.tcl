# ==============================================================================
# strongarm.tcl  Magic layout generator for strongarm_sky130
# ==============================================================================

namespace eval ::strongarm {
    variable cell   strongarm_sky130
    variable sizes  design/strongarm_sky130/sizes.tcl
    variable out    build/layout/strongarm_sky130.gds
    variable unit   0.005
    variable device [dict create]
    variable placed [dict create]
    variable pad    [dict create]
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
        poly_end        0.13
        pad_offset      0.36
        bar_extent      0.53
        level_first     0.16
        level_pitch     0.46
        track_half      0.14
        strip_half      0.115
        clearance       0.30
        device_gap      0.40
        diffusion_gap   0.29
        lane_half       0.50
        lane_metal      0.20
        gate_gap        1.40
        gate_lane       1.20
        gate_bridge     0.50
        ring_half       0.085
        ring_metal      0.115
        ring_pad        0.785
        ring_to_ring    0.48
        well_over_tap   0.18
        m4_half         0.17
        latch_bridge    0.70
        latch_pitch     0.80
        latch_balance   0.42
        screen_half     0.60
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

    # Via1 for a vertical strip under a horizontal track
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

    proc gate_contact {x y with_via} {
        centered poly $x $y 0.135 0.165
        centered li $x $y 0.085 0.17
        centered pc $x $y 0.085 0.085
        centered m1 $x $y 0.115 0.145
        centered mcon $x $y 0.085 0.085
        if {$with_via} {
            via1 $x $y
        }
    }

    proc segment {x1 x2 y} {
        variable rule
        rect m2 $x1 [expr {$y - $rule(track_half)}] $x2 [expr {$y + $rule(track_half)}]
    }

    proc lane {x y1 y2} {
        variable rule
        rect m3 [expr {$x - $rule(lane_metal)}] [expr {min($y1, $y2) - 0.2}] \
            [expr {$x + $rule(lane_metal)}] [expr {max($y1, $y2) + 0.2}]
        via2 $x $y1
        via2 $x $y2
    }

    # Contacts stop short of the junctions, where crossing strips would
    # merge them into shapes that DRC refuses.
    proc tap_strip {kind x1 y1 x2 y2 {junctions {}}} {
        variable rule
        set horizontal [expr {abs($x2 - $x1) > abs($y2 - $y1)}]
        if {$kind eq "p"} {
            set diffusion psd
            set contact psc
        } else {
            set diffusion nsd
            set contact nsc
        }
        set tap $rule(ring_half)
        set metal $rule(ring_metal)
        if {$horizontal} {
            set y [expr {($y1 + $y2) / 2.0}]
            set ends [lsort -real [concat $x1 $x2 $junctions]]
            rect $diffusion $x1 [expr {$y - $tap}] $x2 [expr {$y + $tap}]
            rect li $x1 [expr {$y - $tap}] $x2 [expr {$y + $tap}]
            rect m1 $x1 [expr {$y - $metal}] $x2 [expr {$y + $metal}]
        } else {
            set x [expr {($x1 + $x2) / 2.0}]
            set ends [lsort -real [concat $y1 $y2 $junctions]]
            rect $diffusion [expr {$x - $tap}] $y1 [expr {$x + $tap}] $y2
            rect li [expr {$x - $tap}] $y1 [expr {$x + $tap}] $y2
            rect m1 [expr {$x - $metal}] $y1 [expr {$x + $metal}] $y2
        }
        foreach a [lrange $ends 0 end-1] b [lrange $ends 1 end] {
            set a [expr {$a + 0.35}]
            set b [expr {$b - 0.35}]
            if {$b - $a < 0.17} {
                continue
            }
            foreach layer [list $contact mcon] {
                if {$horizontal} {
                    rect $layer $a [expr {$y - $tap}] $b [expr {$y + $tap}]
                } else {
                    rect $layer [expr {$x - $tap}] $a [expr {$x + $tap}] $b
                }
            }
        }
    }

    proc tap_ring {kind x1 y1 x2 y2 {side_junctions {}}} {
        variable rule
        set tap $rule(ring_half)
        tap_strip $kind [expr {$x1 - $tap}] $y1 [expr {$x2 + $tap}] $y1
        tap_strip $kind [expr {$x1 - $tap}] $y2 [expr {$x2 + $tap}] $y2
        tap_strip $kind $x1 [expr {$y1 - $tap}] $x1 [expr {$y2 + $tap}] $side_junctions
        tap_strip $kind $x2 [expr {$y1 - $tap}] $x2 [expr {$y2 + $tap}] $side_junctions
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
    # A file without a magscale line is in lambda, which is 0.01 um here.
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

    # The kit's generator draws the device into its own cell, without gate
    # contacts or guard ring. min_allc is set to 0 because the generator
    # would otherwise alternate gate contacts on short fingers. A finger is
    # centred on the origin, so its width must be a whole number of 0.01 um
    # for both edges to lie on the 0.005 um grid.
    proc draw_device {name kind finger_width length fingers} {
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
            guard 0 topc 0 botc 0 min_allc 0 viagate 0 viasrc 100 viadrn 100 \
            diffcov 100 full_metal 1]
        load $name
        box values 0 0 0 0
        if {$kind eq "n"} {
            sky130::sky130_fd_pr__nfet_01v8_draw \
                [dict merge [sky130::sky130_fd_pr__nfet_01v8_defaults] $parameters]
            set gate_layer nmos
            set contact_layer ndiffc
            set diffusion_layer ndiff
        } else {
            sky130::sky130_fd_pr__pfet_01v8_draw \
                [dict merge [sky130::sky130_fd_pr__pfet_01v8_defaults] $parameters]
            set gate_layer pmos
            set contact_layer pdiffc
            set diffusion_layer pdiff
        }
        save $name
        set shapes [read_layers $name.mag \
            [list $gate_layer $contact_layer $diffusion_layer locali metal1]]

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
        foreach layer [list $diffusion_layer $contact_layer locali metal1] {
            foreach shape [dict get $shapes $layer] {
                lassign $shape x1 y1 x2 y2
                set reach [expr {max($reach, abs($x1), abs($x2))}]
            }
        }
        return [dict create cell $name strips $strips gates $gates half $half reach $reach]
    }

    # Device of one role
    proc role_device {name role kind size} {
        variable cell
        variable device
        set entry [dict get $size $role]
        set fingers [expr {int([dict get $entry nf])}]
        dict set device $name [draw_device ${cell}_$name $kind \
            [expr {[dict get $entry w] / $fingers}] [dict get $entry l] $fingers]
    }

    proc reach {args} {
        variable device
        set result 0.0
        foreach name $args {
            set result [expr {max($result, [dict get $device $name reach])}]
        }
        return $result
    }

    proc half {name} {
        variable device
        return [dict get $device $name half]
    }
}

# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------

# Each row has a gate edge, the diffusion edge beside its poly gate bar, and
# a track side opposite, where metal2 tracks run at levels 1, 2 and 3.
namespace eval ::strongarm {

    # side is 1 when the gate bar lies above the diffusion and -1 below it.
    proc place {key name x edge side} {
        variable device
        variable placed
        set record [dict get $device $name]
        set y [expr {$edge - $side * [dict get $record half]}]
        box values [internal $x] [internal $y] [internal $x] [internal $y]
        getcell [dict get $record cell] child 0 0
        dict set placed $key [dict merge $record [dict create x $x y $y edge $edge side $side]]
    }

    proc strips_of {key} {
        variable placed
        set record [dict get $placed $key]
        set result {}
        foreach strip [dict get $record strips] {
            lappend result [expr {[dict get $record x] + $strip}]
        }
        return $result
    }

    proc gates_of {key} {
        variable placed
        set record [dict get $placed $key]
        set result {}
        foreach gate [dict get $record gates] {
            lassign $gate x1 x2
            lappend result [list [expr {[dict get $record x] + $x1}] [expr {[dict get $record x] + $x2}]]
        }
        return $result
    }

    proc edge_of {key} {
        variable placed
        return [dict get $placed $key edge]
    }

    # Strip nets counted from the axis outward: even positions carry the
    # source net, odd positions the drain net.
    proc nets_outward {key source drain} {
        set strips [strips_of $key]
        set centre [expr {([lindex $strips 0] + [lindex $strips end]) / 2.0}]
        set count [llength $strips]
        set nets {}
        for {set index 0} {$index < $count} {incr index} {
            if {$centre < -0.001} {
                set position [expr {$count - 1 - $index}]
            } else {
                set position $index
            }
            lappend nets [expr {$position % 2 == 0 ? $source : $drain}]
        }
        return $nets
    }

    proc level_y {key level} {
        variable placed
        variable rule
        set record [dict get $placed $key]
        return [expr {[dict get $record edge] - [dict get $record side] * \
            ($rule(level_first) + ($level - 1) * $rule(level_pitch))}]
    }

    # Strips of one net to a metal2 track at height y, which runs out to the
    # reach points. Strips are drawn on where the track lies beyond them.
    proc track {key nets net y reach} {
        variable placed
        variable rule
        set record [dict get $placed $key]
        set low [expr {[dict get $record y] - [dict get $record half]}]
        set high [expr {[dict get $record y] + [dict get $record half]}]
        set points $reach
        foreach x [strips_of $key] strip_net $nets {
            if {$strip_net ne $net} {
                continue
            }
            lappend points $x
            rect m1 [expr {$x - $rule(strip_half)}] [expr {min($low, $y - 0.16)}] \
                [expr {$x + $rule(strip_half)}] [expr {max($high, $y + 0.16)}]
            via1 $x $y
        }
        if {[llength $points] == 0} {
            fail "$key: no strip or reach point for $net"
        }
        set points [lsort -real $points]
        segment [expr {[lindex $points 0] - 0.2}] [expr {[lindex $points end] + 0.2}] $y
    }

    # Supply track to both ring sides
    proc supply_track {y x} {
        segment [expr {-$x - 0.2}] [expr {$x + 0.2}] $y
        via1 [expr {-$x}] $y
        via1 $x $y
    }

    proc centre_of {key first last} {
        set gates [gates_of $key]
        return [expr {([lindex $gates $first 0] + [lindex $gates $last 1]) / 2.0}]
    }

    # Poly bar with one gate contact
    proc bar {key first last x {with_via 1} {edge ""} {side ""}} {
        variable placed
        variable rule
        set record [dict get $placed $key]
        set gates [gates_of $key]
        if {$edge eq ""} {
            set edge [dict get $record edge]
            set side [dict get $record side]
        }
        rect poly [lindex $gates $first 0] [expr {$edge + $side * $rule(poly_end)}] \
            [lindex $gates $last 1] [expr {$edge + $side * ($rule(pad_offset) + 0.165)}]
        set y [expr {$edge + $side * $rule(pad_offset)}]
        gate_contact $x $y $with_via
        return [list $x $y]
    }

    proc whole_bar {key {with_via 1}} {
        set last [expr {[llength [gates_of $key]] - 1}]
        return [bar $key 0 $last [centre_of $key 0 $last] $with_via]
    }

    # Gate bar on the track side of a row, beyond its tracks: the fingers
    # are drawn on in poly from the diffusion to the bar.
    proc far_bar {key edge} {
        variable placed
        variable rule
        set record [dict get $placed $key]
        set side [expr {-[dict get $record side]}]
        set end [expr {[dict get $record y] + $side * [dict get $record half]}]
        foreach gate [gates_of $key] {
            lassign $gate x1 x2
            rect poly $x1 $end $x2 [expr {$edge + $side * $rule(poly_end)}]
        }
        set last [expr {[llength [gates_of $key]] - 1}]
        return [bar $key 0 $last [centre_of $key 0 $last] 1 $edge $side]
    }

    # Depth on the track side
    proc zone_depth {names levels} {
        variable rule
        set depth [expr {$rule(level_first) + ($levels - 1) * $rule(level_pitch) + 0.16}]
        foreach name $names {
            set depth [expr {max($depth, 2.0 * [half $name] + $rule(poly_end))}]
        }
        return $depth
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
    if {$fingers % 2 != 0} {
        fail "size(input): nf must be even for the cross-quad, not $fingers"
    }
    return $size
}

proc ::strongarm::make_devices {size} {
    variable cell
    variable device

    # One input row holds both halves of a quad row. The dummy at each end
    # is a finger of the same size on its own diffusion, with every terminal
    # on VSS, which LVS drops as a shorted device.
    role_device input_row      input             n $size
    dict set device input_dummy [draw_device ${cell}_input_dummy n \
        [expr {[dict get $size input w] / [dict get $size input nf]}] \
        [dict get $size input l] 1]
    role_device tail           tail              n $size
    role_device latch_n        latch_n           n $size
    role_device latch_p        latch_p           p $size
    role_device reset_latch    reset_latch       p $size
    role_device reset_int      reset_integration p $size
    role_device output_n       output_n          n $size
    role_device output_p       output_p          p $size
    role_device clock_first_n  clock_first_n     n $size
    role_device clock_first_p  clock_first_p     p $size
    role_device clock_second_n clock_second_n    n $size
    role_device clock_second_p clock_second_p    p $size
}

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

# Columns are x positions right of the axis; the left half is their mirror
# image. Left of the axis is the INP side: integration_p, latch_p, OUTP.
proc ::strongarm::plan_columns {} {
    variable rule
    variable device
    variable column

    # Input pair
    set column(dummy) [expr {[lindex [dict get $device input_row strips] end] + 0.145 + \
        $rule(diffusion_gap) + 0.145 - [lindex [dict get $device input_dummy strips] 0]}]
    set column(gate_lane) $rule(gate_lane)
    set column(tail_lane) [expr {$column(gate_lane) + 2 * $rule(lane_half)}]

    # Latch rows. The axis lane widens where the latch bridge needs room or
    # the integration lane would come within a lane of the tail lane.
    set latch_half [reach latch_n latch_p]
    set reset_room [expr {2 * [reach reset_latch] + $rule(device_gap) + 2 * [reach reset_int]}]
    set axis_half [expr {max($rule(lane_half), \
        $rule(latch_bridge) + 0.2 + $rule(clearance) + 0.245 - $latch_half, \
        $column(tail_lane) + 2 * $rule(lane_half) - \
        (2 * $latch_half + 3 * $rule(lane_half) + $reset_room))}]
    set column(latch)       [expr {$axis_half + $latch_half}]
    set column(drain_lane)  [expr {$column(latch) + $latch_half + $rule(lane_half)}]
    set column(reset_latch) [expr {$column(drain_lane) + $rule(lane_half) + [reach reset_latch]}]
    set column(reset_int)   [expr {$column(reset_latch) + [reach reset_latch] + \
                                   $rule(device_gap) + [reach reset_int]}]
    set column(int_lane)    [expr {$column(reset_int) + [reach reset_int] + $rule(lane_half)}]
    set output_half [reach output_n output_p]
    set column(output)      [expr {$column(int_lane) + $rule(lane_half) + $output_half}]
    set column(output_lane) [expr {$column(output) + $output_half + $rule(lane_half)}]

    # Clock buffer
    set column(clock_bar_lane) [expr {[reach clock_first_n clock_first_p \
        clock_second_n clock_second_p] + $rule(lane_half)}]
    set column(clock_lane) [expr {$column(clock_bar_lane) + 2 * $rule(lane_half)}]

    # Ring sides
    set pmos_edge [expr {max($column(output_lane), $column(clock_lane)) + $rule(lane_half)}]
    set nmos_edge [expr {max($column(output_lane) + $rule(lane_half), \
        $column(dummy) + [reach input_dummy] + $rule(device_gap), \
        [reach tail] + $rule(device_gap))}]
    set column(pring) [expr {max($pmos_edge + 0.1 + $rule(ring_half) + $rule(ring_to_ring), \
        $nmos_edge + 0.1 + $rule(ring_half))}]
    set column(nring) [expr {$column(pring) - $rule(ring_to_ring)}]
}

# Rows from the bottom up
proc ::strongarm::plan_rows {} {
    variable rule
    variable column
    variable height

    # NMOS core
    set height(pring_bottom) 0.0
    set edge [expr {$height(pring_bottom) + $rule(ring_pad)}]
    place tail tail 0.0 $edge -1
    set lower [expr {$edge + [zone_depth tail 2] + $rule(clearance) + [zone_depth input_row 3]}]
    set upper [expr {$lower + $rule(gate_gap)}]
    foreach {key edge side} [list lower $lower 1 upper $upper -1] {
        place $key input_row 0.0 $edge $side
        place ${key}_dummy_left input_dummy [expr {-$column(dummy)}] $edge $side
        place ${key}_dummy_right input_dummy $column(dummy) $edge $side
    }
    set edge [expr {$upper + [zone_depth input_row 3] + $rule(clearance) + \
        [zone_depth {latch_n output_n} 2]}]
    foreach {key name x} [list latch_n_p latch_n -$column(latch) latch_n_n latch_n $column(latch) \
            output_n_p output_n -$column(output) output_n_n output_n $column(output)] {
        place $key $name $x $edge 1
    }
    set height(latch_edge) $edge

    # PMOS core between the lower p-tap strip and the n-tap ring
    set height(pstrip_lower) [expr {$edge + $rule(ring_pad)}]
    set height(nring_bottom) [expr {$height(pstrip_lower) + $rule(ring_to_ring)}]
    set edge [expr {$height(nring_bottom) + $rule(ring_pad)}]
    foreach {key name x} [list \
            latch_p_p latch_p -$column(latch) latch_p_n latch_p $column(latch) \
            reset_latch_p reset_latch -$column(reset_latch) \
            reset_latch_n reset_latch $column(reset_latch) \
            reset_int_p reset_int -$column(reset_int) reset_int_n reset_int $column(reset_int) \
            output_p_p output_p -$column(output) output_p_n output_p $column(output)] {
        place $key $name $x $edge -1
    }
    set height(pmos_edge) $edge

    # The reset switches take their gate contacts above the row, clear of
    # its tracks and of the screen over them, so that the clock track stays
    # out of the latch channel.
    set height(reset_bar) [expr {$edge + max(2 * [half reset_latch], 2 * [half reset_int], \
        $rule(level_first) + $rule(level_pitch) + 0.16 + 0.2)}]
    set depth [expr {max([zone_depth {latch_p reset_latch reset_int output_p} 2], \
        $height(reset_bar) - $edge + $rule(bar_extent))}]

    # Clock buffer: both PMOS inside the n-tap ring, both NMOS above it
    set edge [expr {$edge + $depth + $rule(clearance) + [zone_depth clock_second_p 2]}]
    place clock_second_p clock_second_p 0.0 $edge 1
    set edge [expr {$edge + $rule(bar_extent) + $rule(clearance) + [zone_depth clock_first_p 2]}]
    place clock_first_p clock_first_p 0.0 $edge 1
    set height(nring_top) [expr {$edge + $rule(ring_pad)}]
    set height(pstrip_upper) [expr {$height(nring_top) + $rule(ring_to_ring)}]
    set edge [expr {$height(pstrip_upper) + $rule(ring_pad)}]
    place clock_first_n clock_first_n 0.0 $edge -1
    set edge [expr {$edge + [zone_depth clock_first_n 2] + $rule(clearance) + $rule(bar_extent)}]
    place clock_second_n clock_second_n 0.0 $edge -1
    set height(pring_top) [expr {$edge + [zone_depth clock_second_n 2] + \
        $rule(clearance) + $rule(ring_half)}]
    set height(bottom) [expr {$height(pring_bottom) - $rule(ring_metal) - 0.4}]
    set height(top) [expr {$height(pring_top) + $rule(ring_metal) + 0.4}]
}

# The p-tap ring round the cell is cut by two p-tap strips into closed rings
# round the NMOS core and the clock buffer NMOS. The n-tap ring closes round
# all PMOS in the one n-well.
proc ::strongarm::draw_rings {} {
    variable rule
    variable column
    variable height
    set well [expr {$rule(ring_half) + $rule(well_over_tap)}]
    rect nwell [expr {-$column(nring) - $well}] [expr {$height(nring_bottom) - $well}] \
        [expr {$column(nring) + $well}] [expr {$height(nring_top) + $well}]
    tap_ring n -$column(nring) $height(nring_bottom) $column(nring) $height(nring_top)
    tap_ring p -$column(pring) $height(pring_bottom) $column(pring) $height(pring_top) \
        [list $height(pstrip_lower) $height(pstrip_upper)]
    foreach y [list $height(pstrip_lower) $height(pstrip_upper)] {
        tap_strip p -$column(pring) $y $column(pring) $y
    }
}

# ------------------------------------------------------------------------------
# Tail and input pair
# ------------------------------------------------------------------------------

proc ::strongarm::draw_tail {} {
    variable column
    variable pad
    set nets [nets_outward tail VSS tail]
    track tail $nets VSS [level_y tail 1] [list -$column(pring) $column(pring)]
    via1 -$column(pring) [level_y tail 1]
    via1 $column(pring) [level_y tail 1]
    track tail $nets tail [level_y tail 2] [list -$column(tail_lane) $column(tail_lane)]
    dict set pad tail [whole_bar tail]
}

# Cross-quad: the lower row has INN on the left and INP on the right, the
# upper row the other way round. Strips at an even distance from the centre
# strip carry the tail, odd ones the drain of their half.
proc ::strongarm::draw_input_pair {fingers} {
    variable rule
    variable column
    variable height
    variable pad
    set half_fingers [expr {$fingers / 2}]
    set last [expr {$fingers - 1}]
    foreach {key left right} {lower integration_n integration_p upper integration_p integration_n} {
        set nets {}
        for {set index 0} {$index <= $fingers} {incr index} {
            if {abs($index - $half_fingers) % 2 == 0} {
                lappend nets tail
            } else {
                lappend nets [expr {$index < $half_fingers ? $left : $right}]
            }
        }
        dict set quad_nets $key $nets
    }

    # Drain tracks run over the whole pair and as far as the gate tracks,
    # even in the upper row where each half could stop at the axis, and the
    # upper row has them in the opposite order. Each integration node then
    # has one track beside the gate channel and one further off, and runs
    # beside INP and INN for the same length.
    set x_end $column(gate_lane)
    foreach key {lower upper} {
        foreach {first final} [list 0 [expr {$half_fingers - 1}] $half_fingers $last] {
            set x_end [expr {max($x_end, abs([centre_of $key $first $final]) + 0.16)}]
        }
    }
    set x_end [expr {$x_end + 0.2}]
    set x_far $x_end
    foreach x [strips_of lower] net [dict get $quad_nets lower] {
        if {$net ne "tail"} {
            set x_far [expr {max($x_far, abs($x))}]
        }
    }
    foreach {key first second} {lower integration_p integration_n upper integration_n integration_p} {
        set nets [dict get $quad_nets $key]
        foreach net [list $first $second] level {1 2} {
            set sign [expr {$net eq "integration_p" ? -1 : 1}]
            track $key $nets $net [level_y $key $level] \
                [list [expr {$sign * $column(int_lane)}] [expr {-$sign * $x_far}]]
        }
    }

    # The tail tracks run out past the integration lanes, where they screen
    # the integration tracks from the rows beyond, the tail transistor below
    # and the latch NMOS above, which differ.
    foreach key {lower upper} {
        track $key [dict get $quad_nets $key] tail [level_y $key 3] \
            [list [expr {-$column(int_lane) - 0.4}] [expr {$column(int_lane) + 0.4}]]
    }

    # Dummy gates and strips to the ring
    foreach key {lower upper} {
        foreach dummy [list ${key}_dummy_left ${key}_dummy_right] direction {-1 1} {
            lassign [whole_bar $dummy 0] x y
            set edge [edge_of $dummy]
            set strips [strips_of $dummy]
            set inner [lindex $strips [expr {$direction < 0 ? 1 : 0}]]
            set outer [lindex $strips [expr {$direction < 0 ? 0 : 1}]]
            rect m1 [expr {$inner - $direction * $rule(strip_half)}] $edge \
                [expr {$outer + $direction * $rule(strip_half)}] \
                [expr {$y + ($y > $edge ? 1 : -1) * 0.145}]
            rect m1 $inner [expr {$y - $rule(ring_metal)}] \
                [expr {$direction * $column(pring)}] [expr {$y + $rule(ring_metal)}]
        }
        dict set gate_pads $key left [bar $key 0 [expr {$half_fingers - 1}] \
            [centre_of $key 0 [expr {$half_fingers - 1}]]]
        dict set gate_pads $key right [bar $key $half_fingers $last \
            [centre_of $key $half_fingers $last]]
    }

    # Gate tracks. INP runs on the upper track left of the axis and on the
    # lower one right of it, INN the other way round.
    lassign [dict get $gate_pads lower left] x_inn_low y_low
    lassign [dict get $gate_pads lower right] x_inp_low -
    lassign [dict get $gate_pads upper left] x_inp_high y_high
    lassign [dict get $gate_pads upper right] x_inn_high -
    if {min(-$x_inn_low, $x_inp_low, -$x_inp_high, $x_inn_high) < 0.475} {
        fail "size(input): nf $fingers leaves the gate contacts too close to the axis for the INP and INN crossing; nf 4 or more leaves room"
    }
    set bridge $rule(gate_bridge)
    segment -$x_end [expr {max($x_inp_high + 0.16, -$bridge + 0.185)}] $y_high
    via2 -$bridge $y_high
    rect m3 [expr {-$bridge - 0.165}] [expr {$y_high - 0.165}] 0.2 [expr {$y_high + 0.165}]
    rect m3 -0.2 [expr {$y_low - 0.165}] 0.2 [expr {$y_high + 0.165}]
    rect m3 -0.2 [expr {$y_low - 0.165}] [expr {$bridge + 0.165}] [expr {$y_low + 0.165}]
    via2 $bridge $y_low
    segment [expr {min($bridge - 0.185, $x_inp_low - 0.16)}] $x_end $y_low
    segment -$x_end 0.14 $y_low
    rect m2 -0.14 $y_low 0.14 $y_high
    segment -0.14 $x_end $y_high

    # INP and INN lanes down to the bottom edge
    foreach x [list -$column(gate_lane) $column(gate_lane)] {
        via2 $x $y_high
        rect m3 [expr {$x - $rule(lane_metal)}] $height(bottom) \
            [expr {$x + $rule(lane_metal)}] [expr {$y_high + 0.2}]
    }
}

# ------------------------------------------------------------------------------
# Latch rows
# ------------------------------------------------------------------------------

proc ::strongarm::draw_latch_rows {} {
    variable column
    variable height
    variable pad

    # Latch NMOS and output NMOS
    foreach {side sign latch_net int_net output_net} {
            p -1 latch_p integration_p OUTP
            n  1 latch_n integration_n OUTN} {
        set key latch_n_$side
        set nets [nets_outward $key $int_net $latch_net]
        track $key $nets $latch_net [level_y $key 1] [list [expr {$sign * $column(drain_lane)}]]
        track $key $nets $int_net [level_y $key 2] [list [expr {$sign * $column(int_lane)}]]
        dict set pad $key [whole_bar $key]
        set key output_n_$side
        set nets [nets_outward $key VSS $output_net]
        track $key $nets $output_net [level_y $key 1] [list [expr {$sign * $column(output_lane)}]]
        track $key $nets VSS [level_y $key 2] [list [expr {$sign * $column(pring)}]]
        via1 [expr {$sign * $column(pring)}] [level_y $key 2]
        dict set pad $key [whole_bar $key]
    }

    # Latch PMOS, reset switches and output PMOS
    supply_track [level_y latch_p_p 2] $column(nring)
    foreach {side sign latch_net int_net output_net} {
            p -1 latch_p integration_p OUTP
            n  1 latch_n integration_n OUTN} {
        foreach {key drain lane} [list \
                latch_p_$side $latch_net drain_lane reset_latch_$side $latch_net drain_lane \
                reset_int_$side $int_net int_lane output_p_$side $output_net output_lane] {
            set nets [nets_outward $key VDD $drain]
            track $key $nets $drain [level_y $key 1] [list [expr {$sign * $column($lane)}]]
            track $key $nets VDD [level_y $key 2] {}
            if {[string match reset_* $key]} {
                dict set pad $key [far_bar $key $height(reset_bar)]
            } else {
                dict set pad $key [whole_bar $key]
            }
        }
    }

    # Lanes
    foreach sign {-1 1} {
        set x [expr {$sign * $column(drain_lane)}]
        lane $x [level_y latch_n_p 1] [level_y latch_p_p 1]
        set x [expr {$sign * $column(output_lane)}]
        lane $x [level_y output_n_p 1] [level_y output_p_p 1]

        # Both integration lanes start at the lower row's second track, so
        # that they have the same length.
        set x [expr {$sign * $column(int_lane)}]
        lane $x [level_y lower [expr {$sign < 0 ? 1 : 2}]] [level_y reset_int_p 1]
        rect m3 [expr {$x - 0.2}] [expr {[level_y lower 2] - 0.2}] [expr {$x + 0.2}] [level_y lower 1]
        via2 $x [level_y upper [expr {$sign < 0 ? 2 : 1}]]
        via2 $x [level_y latch_n_p 2]

        set x [expr {$sign * $column(tail_lane)}]
        lane $x [level_y tail 2] [level_y upper 3]
        via2 $x [level_y lower 3]
    }
}

# Two metal4 tracks for the latch nets between the latch rows, reached by
# metal2 stubs from the gate contacts. The nets swap tracks at the axis, so
# that each has the lower track on its own side and the upper one on the
# other: latch_p steps up by a metal4 jog and latch_n crosses under it by a
# metal3 bridge.
proc ::strongarm::draw_latch_channel {} {
    variable rule
    variable column
    variable height
    variable pad
    set low [expr {$height(latch_edge) + $rule(ring_pad) - 0.4}]
    set high [expr {$low + $rule(latch_pitch)}]
    foreach {lower upper y} [list latch_n_p latch_p_p $high latch_n_n latch_p_n $high \
            output_n_p output_p_p $low output_n_n output_p_n $low] {
        lassign [dict get $pad $lower] x y1
        lassign [dict get $pad $upper] - y2
        rect m2 [expr {$x - 0.14}] $y1 [expr {$x + 0.14}] $y2
        via2 $x $y
        via3 $x $y 1
    }
    set reach_low [expr {$column(output) + 0.245}]
    set reach_high [expr {$column(latch) + 0.245}]
    set bridge $rule(latch_bridge)
    set width $rule(m4_half)
    rect m4 -$reach_low [expr {$low - $width}] 0.2 [expr {$low + $width}]
    rect m4 -0.2 [expr {$low - $width}] 0.2 [expr {$high + $width}]
    rect m4 -0.2 [expr {$high - $width}] $reach_high [expr {$high + $width}]
    rect m4 -$reach_high [expr {$high - $width}] [expr {-$bridge + 0.17}] [expr {$high + $width}]
    rect m4 [expr {$bridge - 0.17}] [expr {$low - $width}] $reach_low [expr {$low + $width}]
    via3 -$bridge $high
    via3 $bridge $low
    rect m3 [expr {-$bridge - 0.2}] [expr {$low - 0.2}] [expr {-$bridge + 0.2}] [expr {$high + 0.19}]
    rect m3 [expr {-$bridge - 0.2}] [expr {$low - 0.2}] [expr {$bridge + 0.2}] [expr {$low + 0.2}]

    # The bridge gives latch_n more metal3 than latch_p. A metal3 piece under
    # the top of the jog gives latch_p the like; its length was set so that
    # the extracted latch_p and latch_n agree within 0.1 % on the sizing of
    # design/strongarm_sky130/sizes.tcl, and it is just long enough for the
    # metal3 minimum area.
    via3 0.0 $high
    rect m3 -0.2 [expr {$high - 0.2}] $rule(latch_balance) [expr {$high + 0.2}]

    foreach sign {-1 1} {
        via3 [expr {$sign * $column(drain_lane)}] $low
    }
    set height(output_pin) [expr {($high + $height(pmos_edge)) / 2.0}]
}

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------

# VDD screens over the PMOS row keep the clock above it from seeing the
# crossing of the latch nets: one in metal4 under the whole clock track and
# one in metal3 at the axis.
proc ::strongarm::draw_clock_track {} {
    variable rule
    variable column
    variable height
    variable pad
    set screen [level_y latch_p_p 2]
    foreach x [list -$column(latch) $column(latch)] {
        via2 $x $screen
        via3 $x $screen 1
    }
    via2 0.0 $screen
    rect m3 -$rule(screen_half) [expr {[level_y latch_p_p 1] - 0.165}] \
        $rule(screen_half) [expr {$screen + 0.165}]

    set height(clock_track) [lindex [dict get $pad reset_latch_p] 1]
    foreach key {reset_latch_p reset_latch_n reset_int_p reset_int_n} {
        lassign [dict get $pad $key] x y
        via2 $x $y
        via3 $x $y 1
    }
    set reach [expr {$column(reset_int) + 0.245}]
    set width $rule(m4_half)
    foreach y [list $height(clock_track) $screen] {
        rect m4 -$reach [expr {$y - $width}] $reach [expr {$y + $width}]
    }
}

proc ::strongarm::draw_clock_buffer {} {
    variable rule
    variable column
    variable height
    variable pad

    # Second inverter PMOS: clock_internal on its first track
    set nets [nets_outward clock_second_p VDD clock_internal]
    track clock_second_p $nets clock_internal [level_y clock_second_p 1] \
        [list -$column(clock_lane) 0.0 $column(clock_lane)]
    track clock_second_p $nets VDD [level_y clock_second_p 2] {}
    supply_track [level_y clock_second_p 2] $column(nring)
    lassign [whole_bar clock_second_p] x_second_p y_second_p

    # First inverter PMOS: clock_bar down to the gate of the second
    set nets [nets_outward clock_first_p VDD clock_bar]
    track clock_first_p $nets VDD [level_y clock_first_p 1] {}
    supply_track [level_y clock_first_p 1] $column(nring)
    track clock_first_p $nets clock_bar [level_y clock_first_p 2] \
        [list -$column(clock_bar_lane) $x_second_p $column(clock_bar_lane)]
    rect m2 [expr {$x_second_p - 0.14}] $y_second_p [expr {$x_second_p + 0.14}] \
        [level_y clock_first_p 2]
    lassign [whole_bar clock_first_p] x_first_p y_first_p

    # First inverter NMOS: clock_bar up to the gate of the second
    lassign [whole_bar clock_first_n] x_first_n y_first_n
    lassign [whole_bar clock_second_n] x_second_n y_second_n
    set nets [nets_outward clock_first_n VSS clock_bar]
    track clock_first_n $nets VSS [level_y clock_first_n 1] {}
    supply_track [level_y clock_first_n 1] $column(pring)
    track clock_first_n $nets clock_bar [level_y clock_first_n 2] \
        [list -$column(clock_bar_lane) $x_second_n $column(clock_bar_lane)]
    rect m2 [expr {$x_second_n - 0.14}] [level_y clock_first_n 2] \
        [expr {$x_second_n + 0.14}] $y_second_n

    # Second inverter NMOS
    set nets [nets_outward clock_second_n VSS clock_internal]
    track clock_second_n $nets clock_internal [level_y clock_second_n 1] \
        [list -$column(clock_lane) $column(clock_lane)]
    track clock_second_n $nets VSS [level_y clock_second_n 2] {}
    supply_track [level_y clock_second_n 2] $column(pring)

    # CLK joins the first inverter's gates and leaves at the top
    rect m2 [expr {$x_first_p - 0.14}] $y_first_p [expr {$x_first_p + 0.14}] $y_first_n
    via2 $x_first_n $y_first_n
    rect m3 [expr {$x_first_n - $rule(lane_metal)}] [expr {$y_first_n - 0.2}] \
        [expr {$x_first_n + $rule(lane_metal)}] $height(top)
    set height(clock_pin) [expr {$height(top) - 0.1}]
    set column(clock_pin) $x_first_n
    foreach sign {-1 1} {
        lane [expr {$sign * $column(clock_bar_lane)}] [level_y clock_first_p 2] \
            [level_y clock_first_n 2]
        lane [expr {$sign * $column(clock_lane)}] [level_y clock_second_p 1] \
            [level_y clock_second_n 1]
    }
}

# clock_internal drops at both reset_latch columns, in metal3 through the
# latch channel and in metal4 over the input pair, to a bar under the tail
# gate. The bar is in metal2 because in metal4 it would face the jog of
# latch_p.
proc ::strongarm::draw_clock_drop {} {
    variable rule
    variable column
    variable height
    variable pad
    set start [level_y clock_second_p 1]
    via2 0.0 $start
    rect m3 -$rule(lane_metal) [expr {$height(clock_track) - 0.2}] $rule(lane_metal) \
        [expr {$start + 0.2}]
    via3 0.0 $height(clock_track)
    set drop [expr {$height(latch_edge) - 0.3}]
    lassign [dict get $pad tail] - y_gate
    foreach x [list -$column(reset_latch) $column(reset_latch)] {
        rect m3 [expr {$x - $rule(lane_metal)}] [expr {$drop - 0.2}] \
            [expr {$x + $rule(lane_metal)}] $height(clock_track)
        via3 $x $drop
        rect m4 [expr {$x - 0.2}] [expr {$y_gate - 0.2}] [expr {$x + 0.2}] [expr {$drop + 0.2}]
        via3 $x $y_gate 1
        via2 $x $y_gate
    }
    segment [expr {-$column(reset_latch) - 0.185}] [expr {$column(reset_latch) + 0.185}] $y_gate
}

# ------------------------------------------------------------------------------
# Build
# ------------------------------------------------------------------------------

proc ::strongarm::build {} {
    variable cell
    variable out
    variable unit
    variable column
    variable height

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
    draw_rings
    draw_tail
    draw_input_pair [dict get $size input nf]
    draw_latch_rows
    draw_latch_channel
    draw_clock_track
    draw_clock_buffer
    draw_clock_drop

    # Ports
    pin VSS  m1 0.0 $height(pring_bottom)
    pin VDD  m1 0.0 $height(nring_bottom)
    pin INP  m3 -$column(gate_lane) [expr {$height(bottom) + 0.1}]
    pin INN  m3 $column(gate_lane) [expr {$height(bottom) + 0.1}]
    pin OUTP m3 -$column(output_lane) $height(output_pin)
    pin OUTN m3 $column(output_lane) $height(output_pin)
    pin CLK  m3 $column(clock_pin) $height(clock_pin)

    # Output
    save $cell
    gds write $out
    select top cell
    lassign [box values] x1 y1 x2 y2
    puts [format "strongarm: wrote %s, %.2f um x %.2f um" $out \
        [expr {($x2 - $x1) * $unit}] [expr {($y2 - $y1) * $unit}]]
}

if {[catch {::strongarm::build} message]} {
    puts stderr "strongarm: $message"
    exit 1
}
quit -noprompt
