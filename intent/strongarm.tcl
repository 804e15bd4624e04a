# ==============================================================================
# strongarm.tcl  StrongARM roles, sizing equations and first sizing
# ==============================================================================

namespace eval ::compsize::strongarm {
    variable boltzmann          1.380649e-23
    variable test_input         1e-3
    variable source_resistance  1e3

    # Wiring of the drawn cell in F, added to each node's device capacitance.
    # The values are the extracted wiring of the compact layout on an earlier
    # candidate with a 14 um pair, rounded up to the next 0.1 fF.
    variable wiring {
        integration     2.8e-15
        latch           2.9e-15
        clock_bar       1.0e-15
        clock_internal  4.5e-15
        output          0.8e-15
    }
}

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

# Linear interpolation in a flat table of rows {x y1 y2 ...} with rising x.
# A point outside the table is an error, because extrapolated device data is
# guesswork.
proc ::compsize::strongarm::interpolate {table x {column 1} {width 2}} {
    set count [expr {[llength $table] / $width}]
    for {set k 0} {$k < $count - 1} {incr k} {
        set x0 [lindex $table [expr {$k * $width}]]
        set x1 [lindex $table [expr {($k + 1) * $width}]]
        if {$x >= $x0 - 1e-12 && $x <= $x1 + 1e-12} {
            set y0 [lindex $table [expr {$k * $width + $column}]]
            set y1 [lindex $table [expr {($k + 1) * $width + $column}]]
            return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
        }
    }
    ::compsize::fail "the point $x lies outside the measured table"
}

proc ::compsize::strongarm::width {sizes role} {
    return [expr {[dict get $sizes $role w] * 1e-6}]
}

# Drain capacitance per metre of width, for a single finger or shared drains
proc ::compsize::strongarm::drain_per_width {quantities type nf} {
    set key drain_${type}_[expr {$nf > 1 ? 2 : 1}]
    return [expr {[dict get $quantities $key] * 1e6}]
}

proc ::compsize::strongarm::kelvin {quantities} {
    return [expr {[dict get $quantities temp] + 273.15}]
}

# ------------------------------------------------------------------------------
# Operating point at the start of evaluation
# ------------------------------------------------------------------------------

# The tail node settles where the pair's current, at V_GS = V_CM - V_tail
# with its body at VSS, equals the tail's triode current at V_DS = V_tail.
proc ::compsize::strongarm::operating_point {quantities sizes} {
    set length [format %.2f [dict get $sizes input l]]
    if {![dict exists $quantities input $length]} {
        ::compsize::fail "no input device data at L = $length um"
    }
    set table [dict get $quantities input $length]
    set pair [width $sizes input]
    set tail [width $sizes tail]
    set low 0.0
    set high [lindex $table end-3]
    set mismatch [expr {2 * $pair * 1e6 * [interpolate $table $high 1 4] - $tail * 1e6 * [interpolate [dict get $quantities tail] $high]}]
    if {$mismatch > 0} {
        ::compsize::fail "the tail node rises above $high V, outside the measured table"
    }
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        set pair_current [expr {2 * $pair * 1e6 * [interpolate $table $middle 1 4]}]
        set tail_current [expr {$tail * 1e6 * [interpolate [dict get $quantities tail] $middle]}]
        if {$pair_current > $tail_current} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set tail_voltage [expr {($low + $high) / 2.0}]
    set current [expr {$pair * 1e6 * [interpolate $table $tail_voltage 1 4]}]
    set transconductance [expr {$pair * 1e6 * [interpolate $table $tail_voltage 2 4]}]
    return [dict create value $current terms [dict create \
        tail_voltage $tail_voltage current $current transconductance $transconductance \
        overdrive [expr {2.0 * $current / $transconductance}]]]
}

# Integration ends when the latch NMOS conducts. Its gate and drain sit at
# VDD and its body at VSS, so the drop is its threshold at V_SB = VDD - drop.
proc ::compsize::strongarm::latch_threshold {quantities} {
    set vdd [dict get $quantities vdd]
    set table [dict get $quantities threshold_n]
    set low [expr {max(0.0, $vdd - [lindex $table end-2])}]
    set high $vdd
    if {$low - [interpolate $table [expr {$vdd - $low}] 1 3] > 0} {
        ::compsize::fail "the latch threshold lies beyond the measured body voltages"
    }
    for {set step 0} {$step < 60} {incr step} {
        set drop [expr {($low + $high) / 2.0}]
        if {$drop < [interpolate $table [expr {$vdd - $drop}] 1 3]} {
            set low $drop
        } else {
            set high $drop
        }
    }
    return [expr {($low + $high) / 2.0}]
}

# The latch PMOS turns on once the opposite latch output has dropped by its
# threshold, with its gate and drain moving together.
proc ::compsize::strongarm::pmos_threshold {quantities} {
    set table [dict get $quantities threshold_p]
    set low [lindex $table 0]
    set high [lindex $table end-2]
    if {$low - [interpolate $table $low 1 3] > 0 || $high - [interpolate $table $high 1 3] < 0} {
        ::compsize::fail "the PMOS threshold lies outside the measured drops"
    }
    for {set step 0} {$step < 60} {incr step} {
        set drop [expr {($low + $high) / 2.0}]
        if {$drop < [interpolate $table $drop 1 3]} {
            set low $drop
        } else {
            set high $drop
        }
    }
    return [expr {($low + $high) / 2.0}]
}

# Transconductance per metre of a latch device during regeneration. It is
# taken at the larger of two points: where regeneration starts (each NMOS
# with gate and drain near VDD and its source one threshold below, each PMOS
# with gate and drain one threshold below VDD) and at mid-rail, where it ends.
proc ::compsize::strongarm::latch_transconductance {quantities type} {
    set vdd [dict get $quantities vdd]
    if {$type eq "n"} {
        set drop [latch_threshold $quantities]
        set start [interpolate [dict get $quantities threshold_n] [expr {$vdd - $drop}] 2 3]
    } else {
        set drop [pmos_threshold $quantities]
        set start [interpolate [dict get $quantities threshold_p] $drop 2 3]
    }
    return [expr {max($start, [dict get $quantities middle_$type gm]) * 1e6}]
}

# ------------------------------------------------------------------------------
# Node capacitances
# ------------------------------------------------------------------------------

proc ::compsize::strongarm::capacitances {quantities sizes load} {
    variable wiring
    set drain_n(input)     [expr {[width $sizes input] * [drain_per_width $quantities n [dict get $sizes input nf]]}]
    foreach {role type} {latch_n n latch_p p reset_integration p reset_latch p
                         clock_first_n n clock_first_p p clock_second_n n clock_second_p p
                         output_n n output_p p tail n} {
        set drain($role) [expr {[width $sizes $role] * [drain_per_width $quantities $type [dict get $sizes $role nf]]}]
    }
    set gate_n [expr {[dict get $quantities gate_swing_n] * 1e6}]
    set gate_p [expr {[dict get $quantities gate_swing_p] * 1e6}]

    # Integration node: pair drain, latch NMOS source, reset drain
    set integration [expr {$drain_n(input) + $drain(latch_n) + $drain(reset_integration)}]

    # Latch output: both latch drains, reset drain, opposite latch gates, inverter gate
    set latch [expr {$drain(latch_n) + $drain(latch_p) + $drain(reset_latch)
        + $gate_n * [width $sizes latch_n] + $gate_p * [width $sizes latch_p]
        + $gate_n * [width $sizes output_n] + $gate_p * [width $sizes output_p]}]

    # Clock nodes
    set pin [expr {$gate_n * [width $sizes clock_first_n] + $gate_p * [width $sizes clock_first_p]}]
    set clock_bar [expr {$drain(clock_first_n) + $drain(clock_first_p)
        + $gate_n * [width $sizes clock_second_n] + $gate_p * [width $sizes clock_second_p]}]

    # The drains of both integration resets and of one latch reset swing by
    # the full supply against the falling gate, so their overlap counts twice
    set miller [expr {2.0 * [dict get $quantities overlap_p] * 1e6
        * (2.0 * [width $sizes reset_integration] + [width $sizes reset_latch])}]
    set clock_internal [expr {$drain(clock_second_n) + $drain(clock_second_p)
        + $gate_n * [width $sizes tail]
        + 2 * $gate_p * ([width $sizes reset_integration] + [width $sizes reset_latch]) + $miller}]

    # Output with its load
    set output [expr {$drain(output_n) + $drain(output_p) + $load}]
    set nodes [dict create integration $integration latch $latch pin $pin \
        clock_bar $clock_bar clock_internal $clock_internal output $output]
    dict for {node capacitance} $wiring {
        dict set nodes $node [expr {[dict get $nodes $node] + $capacitance}]
    }
    return $nodes
}

# ------------------------------------------------------------------------------
# Integration time and gain
# ------------------------------------------------------------------------------

proc ::compsize::strongarm::integration {quantities sizes load} {
    set point [dict get [operating_point $quantities $sizes] terms]
    set capacitance [dict get [capacitances $quantities $sizes $load] integration]
    set threshold [latch_threshold $quantities]
    set current [dict get $point current]
    set time [expr {$capacitance * $threshold / $current}]
    set gain [expr {[dict get $point transconductance] * $time / $capacitance}]
    return [dict create value $time terms [dict merge $point [dict create \
        capacitance $capacitance threshold $threshold time $time gain $gain]]]
}

# ------------------------------------------------------------------------------
# Input-referred noise
# ------------------------------------------------------------------------------

# Pair term of the integrator model. The reset noise left on both
# integration nodes and the latch noise on its outputs are divided by the
# integration gain.
proc ::compsize::strongarm::noise {quantities sizes load} {
    variable boltzmann
    set terms [dict get [integration $quantities $sizes $load] terms]
    set capacitance [dict get $terms capacitance]
    set threshold [dict get $terms threshold]
    set overdrive [dict get $terms overdrive]
    set gain [dict get $terms gain]
    set gamma [dict get $quantities gamma]
    set thermal [expr {$boltzmann * [kelvin $quantities]}]
    set pair [expr {$thermal / $capacitance
        * (2.0 * $gamma * $overdrive / $threshold + $overdrive * $overdrive / (2.0 * $threshold * $threshold))}]
    set latch_capacitance [dict get [capacitances $quantities $sizes $load] latch]
    set reset [expr {2.0 * $thermal / $capacitance / ($gain * $gain)}]
    set latch [expr {2.0 * $gamma * $thermal / $latch_capacitance / ($gain * $gain)}]
    return [dict create value [expr {sqrt($pair + $reset + $latch)}] terms [dict create \
        pair [expr {sqrt($pair)}] reset [expr {sqrt($reset)}] latch [expr {sqrt($latch)}] \
        gamma $gamma overdrive $overdrive threshold $threshold capacitance $capacitance gain $gain]]
}

# ------------------------------------------------------------------------------
# Offset
# ------------------------------------------------------------------------------

# The latch NMOS mismatch shifts the end of integration, so it is divided by
# the integration gain. The latch PMOS joins only after the outputs have
# fallen by its threshold, so its mismatch is further divided by the gain of
# that handover, the latch NMOS transconductance times the handover time over
# the latch output capacitance.
proc ::compsize::strongarm::offset {quantities mismatch sizes load} {
    set gain [dict get [integration $quantities $sizes $load] terms gain]
    set timing [dict get [decision_time $quantities $sizes $load] terms]
    set latch_capacitance [dict get [capacitances $quantities $sizes $load] latch]
    set handover [expr {max(1.0, [width $sizes latch_n] * [latch_transconductance $quantities n]
        * [dict get $timing handover] / $latch_capacitance)}]
    foreach role {input latch_n latch_p} coefficient [list [dict get $mismatch avt_n] [dict get $mismatch avt_n] [dict get $mismatch avt_p]] {
        set area [expr {[dict get $sizes $role w] * [dict get $sizes $role l]}]
        set sigma($role) [expr {$coefficient / sqrt($area)}]
    }
    set latch [expr {sqrt(($sigma(latch_n) / $gain) ** 2 + ($sigma(latch_p) / ($gain * $handover)) ** 2)}]
    return [dict create value [expr {sqrt($sigma(input) ** 2 + $latch ** 2)}] terms [dict create \
        input $sigma(input) latch $latch gain $gain handover $handover]]
}

# ------------------------------------------------------------------------------
# Decision time
# ------------------------------------------------------------------------------

# Each inverter stage moves its node by half the supply with the saturation
# current of the device that drives the edge, and is slowed by half of the
# transition at its input. Its own transition is the full swing at that
# current.
proc ::compsize::strongarm::stage {quantities sizes role type capacitance input_transition} {
    set vdd [dict get $quantities vdd]
    set current [expr {[width $sizes $role] * 1e6 * [dict get $quantities on_$type id]}]
    set transition [expr {$capacitance * $vdd / $current}]
    return [list [expr {$transition / 2.0 + $input_transition / 2.0}] $transition]
}

proc ::compsize::strongarm::decision_time {quantities sizes load {clock_edge 50e-12}} {
    variable test_input
    set vdd [dict get $quantities vdd]
    set nodes [capacitances $quantities $sizes $load]
    set integration [dict get [integration $quantities $sizes $load] terms]

    # CLK rising: clock_bar falls, clock_internal rises
    lassign [stage $quantities $sizes clock_first_n n [dict get $nodes clock_bar] $clock_edge] first first_transition
    lassign [stage $quantities $sizes clock_second_p p [dict get $nodes clock_internal] $first_transition] second second_transition
    set clock [expr {$first + $second}]

    # Latch outputs fall by the PMOS threshold with the pair's current
    set current [dict get $integration current]
    set threshold_p [pmos_threshold $quantities]
    set handover [expr {([dict get $nodes latch] + [dict get $integration capacitance]) * $threshold_p / $current}]

    # Regeneration from the integrated difference to half the supply
    set latch_gm [expr {[width $sizes latch_n] * [latch_transconductance $quantities n]
        + [width $sizes latch_p] * [latch_transconductance $quantities p]}]
    set tau [expr {[dict get $nodes latch] / $latch_gm}]
    set start [expr {2.0 * [dict get $integration gain] * $test_input}]
    set regeneration [expr {$tau * log($vdd / $start)}]

    # The winning latch output then falls the rest of the way through the
    # latch NMOS, the input device and the tail, so no faster than the whole
    # pair current allows. That fall is the output inverter's input edge.
    set fall [expr {([dict get $nodes latch] + [dict get $integration capacitance]) * $vdd / (4.0 * $current)}]
    lassign [stage $quantities $sizes output_p p [dict get $nodes output] [expr {2.0 * $fall}]] output

    set total [expr {$clock + [dict get $integration time] + $handover + $regeneration + $output}]
    return [dict create value $total terms [dict create clock $clock \
        integration [dict get $integration time] handover $handover regeneration $regeneration \
        output $output tau $tau fall $fall]]
}

# ------------------------------------------------------------------------------
# Energy per comparison
# ------------------------------------------------------------------------------

# Both integration nodes discharge fully. One latch output falls fully and
# the other dips by about the PMOS threshold before it is held. The CLK pin
# is counted as its driver pays it, once per cycle.
proc ::compsize::strongarm::energy {quantities sizes load {clock_edge 50e-12}} {
    set vdd [dict get $quantities vdd]
    set nodes [capacitances $quantities $sizes $load]
    set square [expr {$vdd * $vdd}]
    set integration [expr {2.0 * [dict get $nodes integration] * $square}]
    set latch [expr {[dict get $nodes latch] * $vdd * ($vdd + [pmos_threshold $quantities])}]
    set output [expr {[dict get $nodes output] * $square}]
    set clock [expr {([dict get $nodes pin] + [dict get $nodes clock_bar] + [dict get $nodes clock_internal]) * $square}]

    # Reset overlap: as clock_internal falls, the reset switches open
    # before the tail has shut, and current flows from VDD straight through
    # the pair and the tail. The tail current is taken at the middle of the
    # window, where a square law leaves a quarter of its full current.
    lassign [stage $quantities $sizes clock_first_p p [dict get $nodes clock_bar] $clock_edge] first first_transition
    lassign [stage $quantities $sizes clock_second_n n [dict get $nodes clock_internal] $first_transition] second falling
    set threshold_n [lindex [dict get $quantities threshold_n] 1]
    set window [expr {max(0.0, $vdd - [pmos_threshold $quantities] - $threshold_n) / $vdd}]
    set tail_current [expr {[width $sizes tail] * 1e6 * [dict get $quantities on_n id] / 4.0}]
    set overlap [expr {$vdd * $tail_current * $window * $falling}]

    # Pair refill: at the end of evaluation both input devices sit in triode
    # with their channels formed. At reset the drains and the tail node are
    # pulled up from VDD until the source sits a threshold under the common
    # mode, so the gate charge of the pair is drawn again every cycle.
    set cm [dict get $quantities input_cm]
    set source [pair_source $quantities $sizes $cm]
    set gate [expr {[width $sizes input] * 1e6 * [dict get $quantities input_gate [format %.2f [dict get $sizes input l]]]}]
    set tail_node [expr {2.0 * [width $sizes input] * [drain_per_width $quantities n [dict get $sizes input nf]]
        + [width $sizes tail] * [drain_per_width $quantities n [dict get $sizes tail nf]]}]
    set refill [expr {$vdd * (2.0 * $gate * ($cm - $source) + ($tail_node + 2.0 * $gate) * $source)}]

    return [dict create value [expr {$integration + $latch + $output + $clock + $overlap + $refill}] terms [dict create \
        integration $integration latch $latch output $output clock $clock overlap $overlap refill $refill]]
}

# Tail node voltage at the end of reset, where the pair's source sits one
# threshold under the common mode
proc ::compsize::strongarm::pair_source {quantities sizes cm} {
    set table [dict get $quantities input [format %.2f [dict get $sizes input l]]]
    set low 0.0
    set high [lindex $table end-3]
    if {$cm - $high - [interpolate $table $high 3 4] > 0} {
        return $high
    }
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        if {$cm - $middle - [interpolate $table $middle 3 4] > 0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {($low + $high) / 2.0}]
}

# ------------------------------------------------------------------------------
# Kickback
# ------------------------------------------------------------------------------

# The gate-drain overlap of each input device couples the drains' parting
# swing, half the supply over one regeneration time, into the 1 kOhm source.
# Charge sharing with the gate bounds it when the edge is fast.
proc ::compsize::strongarm::kickback {quantities sizes load} {
    variable source_resistance
    set vdd [dict get $quantities vdd]
    set regeneration [dict get [decision_time $quantities $sizes $load] terms regeneration]
    set overlap [expr {[width $sizes input] * 1e6 * [dict get $quantities overlap_n]}]
    set gate [expr {[width $sizes input] * 1e6 * [dict get $quantities input_gate [format %.2f [dict get $sizes input l]]]}]
    set current_limited [expr {$source_resistance * $overlap * $vdd / (2.0 * $regeneration)}]
    set charge_limited [expr {$overlap / ($overlap + $gate) * $vdd / 2.0}]
    return [dict create value [expr {min($current_limited, $charge_limited)}] terms [dict create \
        overlap $overlap gate $gate current_limited $current_limited charge_limited $charge_limited]]
}

# ==============================================================================
# First sizing
# ==============================================================================

namespace eval ::compsize::strongarm {
    # Design points, the budgets that the sizing aims at
    variable design_point {
        decision_time  510e-12
        energy         207e-15
        offset_sigma   4.5e-3
        input_noise    0.47e-3
    }

    # Delay shares of the clock buffer and the output inverter at ss_cold
    variable clock_share  90e-12
    variable output_share 40e-12

    # Candidate sizes in um. The tail stays at or under 4 um because it sets
    # the ff_hot current, which the noise row must hold down. The input pair
    # has at least four fingers, so that the cross-quad's gate contacts stay
    # clear of the axis where INP and INN cross.
    variable input_lengths {0.15 0.18 0.20 0.25 0.30}
    variable input_widths  {4 6 8 10 12 14 16 20}
    variable tail_widths   {2 3 4}
    variable latch_widths  {1 1.5 2 3}
    variable reset_integration_width 1.0
    variable reset_latch_widths      {0.5 1.0}
    variable finger_limit  2.0
}

# ------------------------------------------------------------------------------
# Grid and fingers
# ------------------------------------------------------------------------------

# The smallest finger count, even where asked, that keeps each finger at or
# under the limit. The width is then rounded up so that every finger lies on
# the kit's grid, and to at least the kit's minimum finger.
proc ::compsize::strongarm::device {kit width length even {least 1}} {
    variable finger_limit
    set grid [dict get $kit finger_grid]
    set count [expr {$even ? max(2, $least + $least % 2) : $least}]
    while {double($width) / $count > $finger_limit + 1e-9} {
        incr count [expr {$even ? 2 : 1}]
    }
    set finger [expr {max(double($width) / $count, [dict get $kit min_finger])}]
    set finger [expr {ceil($finger / $grid - 1e-6) * $grid}]
    return [dict create w [expr {$finger * $count}] l $length nf $count]
}

# ------------------------------------------------------------------------------
# Buffers
# ------------------------------------------------------------------------------

# The second clock inverter's PMOS drives the tail and reset gates within the
# clock share at ss_cold, and the first inverter is a third of the second.
# The output PMOS drives the 5 fF load within the output share.
proc ::compsize::strongarm::buffers {kit quantities sizes load} {
    variable clock_share
    variable output_share
    set slow [dict get $quantities ss_cold]
    set vdd [dict get $slow vdd]
    set length [dict get $kit min_length]
    set current_p [expr {[dict get $slow on_p id] * 1e6}]

    # Starting sizes
    foreach role {output_n output_p clock_first_n clock_first_p clock_second_n clock_second_p} {
        dict set sizes $role [device $kit 1.0 $length 0]
    }

    # Output inverter
    set output_p 1.0
    for {set step 0} {$step < 8} {incr step} {
        dict set sizes output_p [device $kit $output_p $length 0]
        dict set sizes output_n [device $kit [expr {$output_p / 2.0}] $length 0]
        set capacitance [dict get [capacitances $slow $sizes $load] output]
        set output_p [expr {$capacitance * $vdd / (2.0 * $current_p * $output_share) * 1e6}]
    }
    dict set sizes output_p [device $kit $output_p $length 0]
    dict set sizes output_n [device $kit [expr {$output_p / 2.0}] $length 0]

    # Clock buffer, half of the share to each inverter
    set second_p 2.0
    for {set step 0} {$step < 8} {incr step} {
        dict set sizes clock_second_p [device $kit $second_p $length 1]
        dict set sizes clock_second_n [device $kit [expr {$second_p / 2.0}] $length 1]
        dict set sizes clock_first_p [device $kit [expr {$second_p / 3.0}] $length 0]
        dict set sizes clock_first_n [device $kit [expr {$second_p / 6.0}] $length 0]
        set capacitance [dict get [capacitances $slow $sizes $load] clock_internal]
        set second_p [expr {$capacitance * $vdd / ($current_p * $clock_share) * 1e6}]
    }
    dict set sizes clock_second_p [device $kit $second_p $length 1]
    dict set sizes clock_second_n [device $kit [expr {$second_p / 2.0}] $length 1]
    dict set sizes clock_first_p [device $kit [expr {$second_p / 3.0}] $length 0]
    dict set sizes clock_first_n [device $kit [expr {$second_p / 6.0}] $length 0]
    return $sizes
}

# ------------------------------------------------------------------------------
# Figures of one sizing
# ------------------------------------------------------------------------------

# Predicted figures with their terms: decision time, noise and offset at
# every corner, energy at tt
proc ::compsize::strongarm::figures {quantities sizes load {clock_edge 50e-12}} {
    set mismatch [dict get $quantities mismatch]
    set result [dict create]
    foreach corner {tt ss_cold ff_hot} {
        set corner_quantities [dict get $quantities $corner]
        dict set result $corner decision_time [decision_time $corner_quantities $sizes $load $clock_edge]
        dict set result $corner input_noise [noise $corner_quantities $sizes $load]
        dict set result $corner offset_sigma [offset $corner_quantities $mismatch $sizes $load]
        dict set result $corner energy [energy $corner_quantities $sizes $load $clock_edge]
        dict set result $corner kickback [kickback $corner_quantities $sizes $load]
        dict set result $corner integration [integration $corner_quantities $sizes $load]
    }
    return $result
}

# Worst of each figure over the corners that the row names
proc ::compsize::strongarm::worst {figures} {
    set result [dict create]
    foreach row {decision_time input_noise offset_sigma kickback} {
        set worst -1.0
        foreach corner [dict keys $figures] {
            set value [dict get $figures $corner $row value]
            if {$value > $worst} {
                set worst $value
                set where $corner
            }
        }
        dict set result $row [dict create value $worst corner $where]
    }
    dict set result energy [dict create value [dict get $figures tt energy value] corner tt]
    return $result
}

# ------------------------------------------------------------------------------
# Search
# ------------------------------------------------------------------------------

# Every candidate pair, tail and latch is scored by the largest share of
# the room between design point and limit that its predicted decision time,
# energy or offset uses up, and the least wins. A share of 0 meets the design
# point and a share of 1 sits on the limit, so no row is traded away for
# another. Noise is predicted and reported but not yet sized for, because it
# needs capacitance that the cell does not have yet.
proc ::compsize::strongarm::size {kit quantities target} {
    variable design_point
    variable input_lengths
    variable input_widths
    variable tail_widths
    variable latch_widths
    variable reset_integration_width
    variable reset_latch_widths
    set load [dict get $target load]
    set clock_edge [dict get $target clock_edge]
    set length [dict get $kit min_length]
    set best {}
    set best_key {}
    set evaluated 0
    foreach input_length $input_lengths {
        foreach input_width $input_widths {
            foreach tail_width $tail_widths {
                foreach latch_width $latch_widths {
                  foreach reset_latch_width $reset_latch_widths {
                    set sizes [dict create]
                    dict set sizes input [device $kit $input_width $input_length 1 4]
                    dict set sizes tail [device $kit $tail_width $length 1]
                    dict set sizes latch_n [device $kit $latch_width $length 1]
                    dict set sizes latch_p [device $kit $latch_width $length 1]
                    dict set sizes reset_integration [device $kit $reset_integration_width $length 0]
                    dict set sizes reset_latch [device $kit $reset_latch_width $length 0]
                    set sizes [buffers $kit $quantities $sizes $load]
                    set worst [worst [figures $quantities $sizes $load $clock_edge]]
                    incr evaluated
                    set key [score $worst $target]
                    if {$best_key eq {} || [lindex $key 0] < [lindex $best_key 0]
                        || ([lindex $key 0] == [lindex $best_key 0] && [lindex $key 1] < [lindex $best_key 1])} {
                        set best_key $key
                        set best [dict create sizes $sizes worst $worst]
                    }
                  }
                }
            }
        }
    }
    if {$best eq {}} {
        ::compsize::fail "no candidate sizing could be evaluated"
    }
    set misses {}
    foreach {row aim} $design_point {
        if {[dict get $best worst $row value] > $aim} {
            lappend misses $row
        }
    }
    dict set best misses $misses
    dict set best evaluated $evaluated
    return $best
}

# Sort key of a candidate: the largest share of room used, then the sum of
# the three shares
proc ::compsize::strongarm::score {worst target} {
    variable design_point
    set largest 0.0
    set sum 0.0
    foreach row {decision_time energy offset_sigma} {
        set aim [dict get $design_point $row]
        set room [expr {[dict get $target $row] - $aim}]
        if {$room <= 0} {
            ::compsize::fail "the $row limit of the target lies at or under its design point"
        }
        set share [expr {max(0.0, ([dict get $worst $row value] - $aim) / $room)}]
        set largest [expr {max($largest, $share)}]
        set sum [expr {$sum + $share}]
    }
    return [list $largest $sum]
}

# Decision time at ss_cold with the tail width halved
proc ::compsize::strongarm::half_tail {kit quantities sizes load {clock_edge 50e-12}} {
    dict set sizes tail w [expr {[dict get $sizes tail w] / 2.0}]
    return [dict get [decision_time [dict get $quantities ss_cold] $sizes $load $clock_edge] value]
}

# Figures of the schematic, whose nodes have no wiring
proc ::compsize::strongarm::schematic_figures {quantities sizes load {clock_edge 50e-12}} {
    variable wiring
    set saved $wiring
    set wiring [dict map {node capacitance} $wiring {expr {0.0}}]
    try {
        return [figures $quantities $sizes $load $clock_edge]
    } finally {
        set wiring $saved
    }
}

# ==============================================================================
# Transient noise
# ==============================================================================

namespace eval ::compsize::strongarm {
    # Noiseless resistance that sets the bandwidth of each integration node
    # in the evaluation case, about t_amp / C_int of the cell
    variable hold_resistance 5e3

    # Latch outputs and integration nodes, by their nets in the cell
    variable latch_nets       {latch_p latch_n}
    variable integration_nets {integration_p integration_n}
}

# Static cases of the noise calibration and checks, in the order in which a
# device takes its calibration, each with its items, the nets compared and
# the reference of the check, .noise or kT/C (thermal).
# CONTEXT holds vdd, input_cm, load, latch_threshold, pmos_threshold and
# bridge, the resistance across the latch outputs in the regeneration case.
# That case holds the integration nodes a latch PMOS threshold under VDD
# less the latch threshold, or at VSS where the two thresholds exceed VDD,
# where the transient stands when the latch PMOS joins. At VDD less the
# latch threshold alone both latch pairs conduct only nanoamperes, and
# their noise there says nothing of regeneration. The reset case holds the
# internal clock at VSS, because the clock buffer's noise would otherwise
# reach the integration node through the reset switch's gate and the node
# would not show the switch's kT/C alone.
proc ::compsize::strongarm::noise_cases {context} {
    variable hold_resistance
    dict with context {}
    set common [list [list pin VDD $vdd] [list pin INP $input_cm] [list pin INN $input_cm] \
        [list load OUTP $load] [list load OUTN $load]]
    set crossing [expr {max(0.0, $vdd - $latch_threshold - $pmos_threshold)}]
    return [dict create \
        evaluation [list [concat $common [list \
            [list pin CLK $vdd] \
            [list hold integration_p $vdd $hold_resistance] \
            [list hold integration_n $vdd $hold_resistance] \
            [list pin latch_p $vdd] [list pin latch_n $vdd]]] {integration_p integration_n} noise] \
        regeneration [list [concat $common [list \
            [list pin CLK $vdd] \
            [list pin integration_p $crossing] [list pin integration_n $crossing] \
            [list bridge latch_p latch_n $bridge]]] {latch_p latch_n} noise] \
        reset [list [concat $common [list [list pin CLK 0] [list pin clock_internal 0]]] {integration_p} thermal]]
}

# Role of a device in the noise runs: latch for the cross-coupled pairs,
# reset for a PMOS that charges an integration node or a latch output from
# VDD, other for the rest
proc ::compsize::strongarm::noise_role {device} {
    variable latch_nets
    variable integration_nets
    set gate [string tolower [dict get $device gate]]
    set channel [string tolower [list [dict get $device drain] [dict get $device source]]]
    set latched [llength [lmap net $channel { expr {$net in $latch_nets ? $net : [continue]} }]]
    if {$gate in $latch_nets && $latched > 0} {
        return latch
    }
    if {[dict get $device type] eq "p" && $gate ni $latch_nets && "vdd" in $channel
            && [llength [lmap net $channel { expr {$net in [concat $latch_nets $integration_nets] ? $net : [continue]} }]] > 0} {
        return reset
    }
    return other
}

# Resistance across the latch outputs in the regeneration case that leaves
# the latch the conductance of one side's transconductance, so that the
# case is stable and its bandwidth that of regeneration. POINTS are the
# calibration's measured values by device and case.
proc ::compsize::strongarm::noise_bridge {cell points} {
    set transconductance 0.0
    foreach device [dict get $cell devices] {
        set name [dict get $device name]
        if {[noise_role $device] eq "latch" && [dict exists $points $name regeneration]} {
            set transconductance [expr {$transconductance + [dict get $points $name regeneration gm]}]
        }
    }
    if {$transconductance <= 0} {
        ::compsize::fail "noise: the latch conducts nothing in the regeneration case"
    }
    return [expr {2.0 / $transconductance}]
}
