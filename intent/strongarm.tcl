# ==============================================================================
# strongarm.tcl  StrongARM roles, sizing equations and first sizing
# ==============================================================================

namespace eval ::compsize::strongarm {
    variable boltzmann          1.380649e-23
    variable test_input         1e-3
    variable source_resistance  1e3

    # Wiring budget in F of each net, the extracted capacitance of the net
    # less that of its devices, in total to every other net
    variable wiring_budget {
        integration_p  1.5e-15
        integration_n  1.5e-15
        latch_p        1.5e-15
        latch_n        1.5e-15
        tail           2.0e-15
        CLK            3.0e-15
        OUTP           1.0e-15
        OUTN           1.0e-15
    }

    # Nets of each node that the equations name
    variable wiring_nodes {
        integration  {integration_p integration_n}
        latch        {latch_p latch_n}
        tail         {tail}
        clock        {CLK}
        output       {OUTP OUTN}
    }

    # Wiring allowance in F of each node, and the factors that scale the
    # equations to the benches. The size step sets both from the cell's
    # committed files.
    variable wiring      {}
    variable corrections {decision_time 1.0 energy 1.0 input_noise 1.0}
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

# The solved operating points of one sizing are kept while its figures are
# made, keyed by the corner's supply and temperature, because every figure
# solves them again. Outside that the command runs each time.
proc ::compsize::strongarm::recall {name quantities command} {
    variable memory
    if {![info exists memory]} {
        return [uplevel 1 $command]
    }
    set key [list $name [dict get $quantities vdd] [dict get $quantities temp]]
    if {![dict exists $memory $key]} {
        dict set memory $key [uplevel 1 $command]
    }
    return [dict get $memory $key]
}

# ------------------------------------------------------------------------------
# Operating point at the start of evaluation
# ------------------------------------------------------------------------------

# The tail node settles where the pair's current, at V_GS = V_CM - V_tail
# with its body at VSS, equals the tail's triode current at V_DS = V_tail.
proc ::compsize::strongarm::operating_point {quantities sizes} {
    return [recall [list operating_point $sizes] $quantities [list solve_operating_point $quantities $sizes]]
}

proc ::compsize::strongarm::solve_operating_point {quantities sizes} {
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
    return [recall latch_threshold $quantities [list solve_latch_threshold $quantities]]
}

proc ::compsize::strongarm::solve_latch_threshold {quantities} {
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
    return [recall pmos_threshold $quantities [list solve_pmos_threshold $quantities]]
}

proc ::compsize::strongarm::solve_pmos_threshold {quantities} {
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
    set drain_n(input)     [expr {[width $sizes input] * [drain_per_width $quantities n [dict get $sizes input nf]]}]
    foreach {role type} {latch_n n latch_p p reset_integration p reset_latch p output_n n output_p p tail n} {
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

    # Tail node: both pair sources and the tail drain
    set tail [expr {2.0 * $drain_n(input) + $drain(tail)}]

    # Output with its load
    set output [expr {$drain(output_n) + $drain(output_p) + $load}]

    set nodes [dict create integration $integration latch $latch tail $tail output $output]
    foreach node [dict keys $nodes] {
        dict set nodes $node [expr {[dict get $nodes $node] + [allowance $node]}]
    }
    dict set nodes clock [dict get [clock_pin $quantities $sizes] value]
    return $nodes
}

proc ::compsize::strongarm::allowance {node} {
    variable wiring
    if {![dict exists $wiring $node]} {
        ::compsize::fail "no wiring allowance for the $node node"
    }
    return [dict get $wiring $node]
}

# Wiring allowance of each node from the wiring of its nets, the greatest
# of the nets where a node has two
proc ::compsize::strongarm::node_wiring {nets} {
    variable wiring_nodes
    set result [dict create]
    dict for {node names} $wiring_nodes {
        set greatest {}
        foreach net $names {
            if {![dict exists $nets $net]} {
                ::compsize::fail "no wiring for the net $net"
            }
            set value [dict get $nets $net]
            if {$greatest eq {} || $value > $greatest} {
                set greatest $value
            }
        }
        dict set result $node $greatest
    }
    return $result
}

# ------------------------------------------------------------------------------
# CLK pin capacitance
# ------------------------------------------------------------------------------

# The charge that the CLK pin takes in a cycle over the clock's high level.
# The gates of the tail and the four resets swing across the supply. While
# CLK is held high, both integration nodes and one latch output fall by the
# supply and the other latch output dips by the PMOS threshold, and the tail
# node falls from its reset level, so their gate-drain overlap draws that
# charge through the pin a second time.
proc ::compsize::strongarm::clock_pin {quantities sizes} {
    set vdd [dict get $quantities vdd]
    set reset_integration [width $sizes reset_integration]
    set reset_latch [width $sizes reset_latch]
    set gates [expr {1e6 * ([dict get $quantities gate_swing_n] * [width $sizes tail]
        + 2.0 * [dict get $quantities gate_swing_p] * ($reset_integration + $reset_latch))}]
    set dip [expr {[pmos_threshold $quantities] / $vdd}]
    set source [pair_source $quantities $sizes [dict get $quantities input_cm]]
    set overlap [expr {1e6 * ([dict get $quantities overlap_p] * (2.0 * $reset_integration + $reset_latch * (1.0 + $dip))
        + [dict get $quantities overlap_n] * [width $sizes tail] * $source / $vdd)}]
    set wiring [allowance clock]
    return [dict create value [expr {$gates + $overlap + $wiring}] terms [dict create \
        gates $gates overlap $overlap wiring $wiring]]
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
    foreach role {input latch_n latch_p} type {n n p} {
        set entry [dict get $sizes $role]
        set coefficient [pelgrom [dict get $mismatch avt_$type] \
            [expr {[dict get $entry w] / [dict get $entry nf]}] [dict get $entry l]]
        set area [expr {[dict get $entry w] * [dict get $entry l]}]
        set sigma($role) [expr {$coefficient / sqrt($area)}]
    }
    set latch [expr {sqrt(($sigma(latch_n) / $gain) ** 2 + ($sigma(latch_p) / ($gain * $handover)) ** 2)}]
    return [dict create value [expr {sqrt($sigma(input) ** 2 + $latch ** 2)}] terms [dict create \
        input $sigma(input) latch $latch gain $gain handover $handover]]
}

# Pelgrom coefficient of a finger, interpolated in length and then in
# finger width in a table of rows {finger length coefficient} in um and V um
proc ::compsize::strongarm::pelgrom {table finger length} {
    set rows [dict create]
    foreach {width row_length coefficient} $table {
        dict lappend rows $width $row_length $coefficient
    }
    set column {}
    foreach width [lsort -real [dict keys $rows]] {
        lappend column $width [interpolate [dict get $rows $width] $length]
    }
    return [interpolate $column $finger]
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

# Tail turn-on after the 50 % point of the CLK edge. CLK ramps linearly over
# the edge, and integration is taken to start when the tail's saturation
# current, square in the gate overdrive, reaches the pair's current.
proc ::compsize::strongarm::turn_on {quantities sizes clock_edge} {
    set vdd [dict get $quantities vdd]
    set threshold [lindex [dict get $quantities threshold_n] 1]
    set pair [expr {2.0 * [dict get [operating_point $quantities $sizes] value]}]
    set full [expr {[width $sizes tail] * 1e6 * [dict get $quantities on_n id]}]
    set gate [expr {$threshold + ($vdd - $threshold) * sqrt(min(1.0, $pair / $full))}]
    return [expr {max(0.0, $clock_edge * ($gate / $vdd - 0.5))}]
}

proc ::compsize::strongarm::decision_time {quantities sizes load {clock_edge 50e-12}} {
    variable test_input
    set vdd [dict get $quantities vdd]
    set nodes [capacitances $quantities $sizes $load]
    set integration [dict get [integration $quantities $sizes $load] terms]
    set clock [turn_on $quantities $sizes $clock_edge]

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
    set clock [expr {[dict get $nodes clock] * $square}]
    set overlap [edge_overlap $quantities $sizes $clock_edge]

    # Pair refill: at the end of evaluation both input devices sit in triode
    # with their channels formed. At reset the drains and the tail node are
    # pulled up from VDD until the source sits a threshold under the common
    # mode, so the gate charge of the pair is drawn again every cycle.
    set cm [dict get $quantities input_cm]
    set source [pair_source $quantities $sizes $cm]
    set gate [expr {[width $sizes input] * 1e6 * [dict get $quantities input_gate [format %.2f [dict get $sizes input l]]]}]
    set refill [expr {$vdd * (2.0 * $gate * ($cm - $source) + ([dict get $nodes tail] + 2.0 * $gate) * $source)}]

    return [dict create value [expr {$integration + $latch + $output + $clock + $overlap + $refill}] terms [dict create \
        integration $integration latch $latch output $output clock $clock overlap $overlap refill $refill]]
}

# Charge from VDD while the tail and the reset switches conduct together,
# on the rising and the falling CLK edge alike. CLK ramps linearly, so the
# time in the window is the edge times its share of the supply. The current
# through the stack is the least of the tail's and the four resets'
# saturation currents, each square in its overdrive, and the pair's current.
proc ::compsize::strongarm::edge_overlap {quantities sizes clock_edge} {
    set vdd [dict get $quantities vdd]
    set threshold_n [lindex [dict get $quantities threshold_n] 1]
    set threshold_p [pmos_threshold $quantities]
    set low $threshold_n
    set high [expr {$vdd - $threshold_p}]
    if {$high <= $low} {
        return 0.0
    }
    set tail [expr {[width $sizes tail] * 1e6 * [dict get $quantities on_n id]}]
    set resets [expr {2.0 * ([width $sizes reset_integration] + [width $sizes reset_latch]) * 1e6 * [dict get $quantities on_p id]}]
    set pair [expr {2.0 * [dict get [operating_point $quantities $sizes] value]}]
    set steps 64
    set charge 0.0
    for {set k 0} {$k < $steps} {incr k} {
        set gate [expr {$low + ($k + 0.5) * ($high - $low) / $steps}]
        set tail_current [expr {$tail * (($gate - $threshold_n) / ($vdd - $threshold_n)) ** 2}]
        set reset_current [expr {$resets * (($vdd - $threshold_p - $gate) / ($vdd - $threshold_p)) ** 2}]
        set charge [expr {$charge + min($tail_current, $reset_current, $pair) * ($high - $low) / $steps}]
    }
    return [expr {2.0 * $vdd * $clock_edge / $vdd * $charge}]
}

# Tail node voltage at the end of reset, where the pair's source sits one
# threshold under the common mode
proc ::compsize::strongarm::pair_source {quantities sizes cm} {
    return [recall [list pair_source $sizes $cm] $quantities [list solve_pair_source $quantities $sizes $cm]]
}

proc ::compsize::strongarm::solve_pair_source {quantities sizes cm} {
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
    # Design points, the budgets that the sizing aims at, and the bound on
    # the CLK pin capacitance
    variable design_point {
        decision_time  510e-12
        energy         207e-15
        offset_sigma   4.5e-3
        input_noise    0.47e-3
    }
    variable clock_pin_limit 20e-15

    # Delay share of the output inverter at ss_cold
    variable output_share 40e-12

    # Candidate sizes in um
    variable input_lengths             {0.15 0.18 0.20 0.25 0.30}
    variable input_widths              {6 8 10 12 14 16 20}
    variable tail_widths               {1.5 2 2.5 3 3.5 4}
    variable latch_widths              {1 1.5 2 3}
    variable reset_integration_widths  {0.5 1.0}
    variable reset_latch_widths        {0.5 1.0}
    variable finger_limit              2.0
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

# The input pair's finger count is a multiple of four, so that each of the
# cross-quad's four segments has an even count and ends on the tail node at
# both sides.
proc ::compsize::strongarm::pair {kit width length} {
    set entry [device $kit $width $length 1 4]
    while {[dict get $entry nf] % 4 != 0} {
        set entry [device $kit $width $length 1 [expr {[dict get $entry nf] + 2}]]
    }
    return $entry
}

# ------------------------------------------------------------------------------
# Output inverters
# ------------------------------------------------------------------------------

# The output PMOS drives the 5 fF load within the output share at ss_cold,
# and the NMOS is half as wide.
proc ::compsize::strongarm::outputs {kit quantities sizes load} {
    variable output_share
    set slow [dict get $quantities ss_cold]
    set vdd [dict get $slow vdd]
    set length [dict get $kit min_length]
    set current_p [expr {[dict get $slow on_p id] * 1e6}]
    set output_p 1.0
    for {set step 0} {$step < 8} {incr step} {
        dict set sizes output_p [device $kit $output_p $length 0]
        dict set sizes output_n [device $kit [expr {$output_p / 2.0}] $length 0]
        set capacitance [dict get [capacitances $slow $sizes $load] output]
        set output_p [expr {$capacitance * $vdd / (2.0 * $current_p * $output_share) * 1e6}]
    }
    dict set sizes output_p [device $kit $output_p $length 0]
    dict set sizes output_n [device $kit [expr {$output_p / 2.0}] $length 0]
    return $sizes
}

# ------------------------------------------------------------------------------
# Figures of one sizing
# ------------------------------------------------------------------------------

# Predicted figures with their terms: decision time, noise, offset and the
# CLK pin at every corner, energy at tt. Decision time, energy and noise are
# the model's times their correction, with both among the terms.
proc ::compsize::strongarm::figures {quantities sizes load {clock_edge 50e-12}} {
    variable memory
    set memory [dict create]
    try {
        return [figures_at_corners $quantities $sizes $load $clock_edge]
    } finally {
        unset memory
    }
}

proc ::compsize::strongarm::figures_at_corners {quantities sizes load clock_edge} {
    variable corrections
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
        dict set result $corner clock_pin [clock_pin $corner_quantities $sizes]
        dict for {row factor} $corrections {
            set figure [dict get $result $corner $row]
            dict set figure terms model [dict get $figure value]
            dict set figure terms correction $factor
            dict set figure value [expr {[dict get $figure value] * $factor}]
            dict set result $corner $row $figure
        }
    }
    return $result
}

# Worst of each figure over the corners that the row names
proc ::compsize::strongarm::worst {figures} {
    set result [dict create]
    foreach row {decision_time input_noise offset_sigma kickback clock_pin} {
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

# Among the candidates whose predicted decision time, energy, noise and
# offset meet their design points and whose CLK pin stays within its bound,
# the least energy at tt wins. When none meets them all, the candidate that
# uses up the least of the room between design point and limit wins, scored
# as the largest share over the rows, and the rows it misses are named. The
# energy row is held to its design point as well, because a search that
# left it free would buy the other rows' design points with energy past
# its limit.
proc ::compsize::strongarm::size {kit quantities target} {
    variable design_point
    variable clock_pin_limit
    variable input_lengths
    variable input_widths
    variable tail_widths
    variable latch_widths
    variable reset_integration_widths
    variable reset_latch_widths
    set load [dict get $target load]
    set clock_edge [dict get $target clock_edge]
    set length [dict get $kit min_length]
    set best {}
    set best_energy {}
    set fallback {}
    set fallback_key {}
    set evaluated 0
    foreach input_length $input_lengths {
      foreach input_width $input_widths {
        foreach tail_width $tail_widths {
          foreach latch_width $latch_widths {
            foreach reset_integration_width $reset_integration_widths {
              foreach reset_latch_width $reset_latch_widths {
                set sizes [dict create]
                dict set sizes input [pair $kit $input_width $input_length]
                dict set sizes tail [device $kit $tail_width $length 1]
                dict set sizes latch_n [device $kit $latch_width $length 1]
                dict set sizes latch_p [device $kit $latch_width $length 1]
                dict set sizes reset_integration [device $kit $reset_integration_width $length 0]
                dict set sizes reset_latch [device $kit $reset_latch_width $length 0]
                set sizes [outputs $kit $quantities $sizes $load]
                set worst [worst [figures $quantities $sizes $load $clock_edge]]
                incr evaluated
                if {[dict get $worst clock_pin value] > $clock_pin_limit} {
                    continue
                }
                set energy [dict get $worst energy value]
                if {[llength [misses $worst]] == 0 && ($best_energy eq {} || $energy < $best_energy)} {
                    set best_energy $energy
                    set best [dict create sizes $sizes worst $worst]
                }
                set key [score $worst $target]
                if {$fallback_key eq {} || [lindex $key 0] < [lindex $fallback_key 0]
                    || ([lindex $key 0] == [lindex $fallback_key 0] && [lindex $key 1] < [lindex $fallback_key 1])} {
                    set fallback_key $key
                    set fallback [dict create sizes $sizes worst $worst]
                }
              }
            }
          }
        }
      }
    }
    if {$best eq {}} {
        set best $fallback
    }
    if {$best eq {}} {
        ::compsize::fail "no candidate sizing keeps the CLK pin within [format %.3g [expr {$clock_pin_limit * 1e15}]] fF"
    }
    dict set best misses [misses [dict get $best worst]]
    dict set best evaluated $evaluated
    return $best
}

# Rows whose worst figure lies past its design point
proc ::compsize::strongarm::misses {worst} {
    variable design_point
    set result {}
    foreach {row aim} $design_point {
        if {[dict get $worst $row value] > $aim} {
            lappend result $row
        }
    }
    return $result
}

# Sort key of a candidate: the largest share of room used, then the sum of
# the shares
proc ::compsize::strongarm::score {worst target} {
    variable design_point
    set largest 0.0
    set sum 0.0
    foreach {row aim} $design_point {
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

# Decision time at ss_cold with the tail width halved, corrected as the
# figures are
proc ::compsize::strongarm::half_tail {kit quantities sizes load {clock_edge 50e-12}} {
    variable corrections
    dict set sizes tail w [expr {[dict get $sizes tail w] / 2.0}]
    set model [dict get [decision_time [dict get $quantities ss_cold] $sizes $load $clock_edge] value]
    return [expr {$model * [dict get $corrections decision_time]}]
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

    # Capacitance on each integration node in the evaluation case, about
    # the wiring of the drawn cell. On the bare nodes of the direct-clocked
    # schematic ngspice's time step collapses on an integration node in
    # most runs of that case.
    variable hold_load 2e-15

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
# their noise there says nothing of regeneration. The reset case holds CLK
# at VSS, so that the reset switches conduct and the tail does not.
proc ::compsize::strongarm::noise_cases {context} {
    variable hold_resistance
    variable hold_load
    dict with context {}
    set common [list [list pin VDD $vdd] [list pin INP $input_cm] [list pin INN $input_cm] \
        [list load OUTP $load] [list load OUTN $load]]
    set crossing [expr {max(0.0, $vdd - $latch_threshold - $pmos_threshold)}]
    return [dict create \
        evaluation [list [concat $common [list \
            [list pin CLK $vdd] \
            [list hold integration_p $vdd $hold_resistance] \
            [list hold integration_n $vdd $hold_resistance] \
            [list load integration_p $hold_load] [list load integration_n $hold_load] \
            [list pin latch_p $vdd] [list pin latch_n $vdd]]] {integration_p integration_n} noise] \
        regeneration [list [concat $common [list \
            [list pin CLK $vdd] \
            [list pin integration_p $crossing] [list pin integration_n $crossing] \
            [list bridge latch_p latch_n $bridge]]] {latch_p latch_n} noise] \
        reset [list [concat $common [list [list pin CLK 0]]] {integration_p} thermal]]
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
