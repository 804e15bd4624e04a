# ==============================================================================
# equations.test  StrongARM equations against hand calculations
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require compsize

# ------------------------------------------------------------------------------
# Fixtures
# ------------------------------------------------------------------------------

set cases [file join $root tests cases equations]
source [file join $root intent strongarm.tcl]

# The equations are called by their bare names
namespace path ::compsize::strongarm

set quantities [::compsize::size::read_quantities [file join $cases quantities.tcl]]
set sizes      [dict get [::compsize::sizes::read [file join $cases sizes.tcl]] size]
set tt         [dict get $quantities tt]
set ss_cold    [dict get $quantities ss_cold]
set ff_hot     [dict get $quantities ff_hot]
set mismatch   [dict get $quantities mismatch]
set load       5e-15

# Wiring allowances in F
# Each node gets a different allowance, so that one added to the wrong node
# moves that node by more than the 5 % tolerance.
set ::compsize::strongarm::wiring {
    integration  1e-15
    latch        2e-15
    tail         3e-15
    clock        4e-15
    output       5e-15
}
set ::compsize::strongarm::corrections {decision_time 1.0 energy 1.0 input_noise 1.0}

# Grids and minimum sizes for device and the search, in um
# The finger grid is twice the drawing grid, so that a finger rounded to
# the drawing grid alone shows.
set kit [dict create grid 0.005 finger_grid 0.01 min_length 0.15 min_finger 0.42]

# Each triple is a name, the code's value and the hand value. The result
# lists every value more than 5 % off its hand value, and every value that
# is no number.
proc within {args} {
    set result {}
    foreach {name actual expected} $args {
        if {![string is double -strict $actual] || !(abs($actual - $expected) <= 0.05 * abs($expected))} {
            if {[string is double -strict $actual]} {
                set actual [format %.5g $actual]
            }
            lappend result [format "%s %s, by hand %.5g" $name $actual $expected]
        }
    }
    return $result
}

# Runs a script that must fail, and returns every unmet condition: an
# error, on one line, that names each of the given words
proc refusal {script words} {
    if {![catch {uplevel 1 $script} message]} {
        return [list "no error"]
    }
    set result {}
    if {[string first \n $message] >= 0} {
        lappend result "more than one line: $message"
    }
    foreach word $words {
        if {![regexp "\\m[string map {. \\.} $word]\\M" $message]} {
            lappend result "$word not named: $message"
        }
    }
    return $result
}

# Figures of three corners, each row a list of tt, ss_cold and ff_hot values
proc corner_figures {rows} {
    set result [dict create]
    foreach corner {tt ss_cold ff_hot} index {0 1 2} {
        dict for {row values} $rows {
            dict set result $corner $row [dict create value [lindex $values $index]]
        }
    }
    return $result
}

# ------------------------------------------------------------------------------
# Interpolation
# ------------------------------------------------------------------------------

test equations-1.1 {interpolate inside a two-column table and at its ends} -body {
    set table {0.0 0.0  1.0 10.0  2.0 30.0}
    # 0.5 lies halfway to 10, 1.5 halfway from 10 to 30
    within \
        start  [interpolate $table 0.0] 0.0 \
        first  [interpolate $table 0.5] 5.0 \
        second [interpolate $table 1.5] 20.0 \
        end    [interpolate $table 2.0] 30.0
} -result {}

test equations-1.2 {interpolate picks the column of a four-column table} -body {
    set table [dict get $tt input 0.15]
    # At V_tail = 0.25 V: 8 - 16 x 0.25 = 4 uA, 200 - 400 x 0.25 = 100 uS, 0.5 + 0.25 x 0.25 = 0.5625 V
    within \
        current     [interpolate $table 0.25 1 4] 4e-6 \
        gm          [interpolate $table 0.25 2 4] 100e-6 \
        threshold   [interpolate $table 0.25 3 4] 0.5625
} -result {}

test equations-1.3 {interpolate below its table fails} -body {
    refusal {interpolate {0.0 0.0 1.0 10.0 2.0 30.0} -0.1} {0.1 outside}
} -result {}

test equations-1.4 {interpolate above its table fails} -body {
    refusal {interpolate [dict get $tt input 0.15] 0.5 1 4} {0.5 outside}
} -result {}

# ------------------------------------------------------------------------------
# Grid and fingers
# ------------------------------------------------------------------------------

# Width, total and finger count of a device, with the check that each
# finger lies on the 0.01 um finger grid
proc snapped {width even {least {}}} {
    if {$least eq {}} {
        set entry [device $::kit $width 0.15 $even]
    } else {
        set entry [device $::kit $width 0.15 $even $least]
    }
    set w [dict get $entry w]
    set nf [dict get $entry nf]
    set steps [expr {$w / $nf / 0.01}]
    return [list [format %.3f $w] $nf [expr {abs($steps - round($steps)) < 1e-6}]]
}

test equations-2.1 {device rounds each finger up to the 0.01 um finger grid} -body {
    # 1.0031 um on one finger becomes 1.01 um
    # 2.001 um on two fingers is 1.0005 um each, which becomes 1.01 um, 2.02 um in all
    # 4.003 um on four fingers is 1.00075 um each, which becomes 1.01 um, 4.04 um in all
    # 1.995 um lies on the 0.005 um drawing grid only and becomes 2.00 um
    # 1.99 um lies on the finger grid and is kept
    list [snapped 1.0031 0] [snapped 2.001 1] [snapped 4.003 1] [snapped 1.995 0] [snapped 1.99 0]
} -result {{1.010 1 1} {2.020 2 1} {4.040 4 1} {2.000 1 1} {1.990 1 1}}

test equations-2.2 {device gives even finger counts where asked} -body {
    # 1.0 um needs one finger, and two where even
    # 4.1 um needs three fingers of at most 2 um (1.37 um on the grid), 4.11 um in all
    # 4.1 um on four fingers where even is 1.025 um each, which becomes 1.03 um, 4.12 um in all
    # 12 um needs six fingers of 2 um
    list [snapped 1.0 0] [snapped 1.0 1] [snapped 4.1 0] [snapped 4.1 1] [snapped 12.0 1]
} -result {{1.000 1 1} {1.000 2 1} {4.110 3 1} {4.120 4 1} {12.000 6 1}}

test equations-2.3 {device takes the least finger count under the 2 um limit} -body {
    # 3.9 um fits two fingers of 1.95 um, and 2.0 um fits one finger exactly
    # 2.0001 um needs two fingers of 1.00005 um, which become 1.01 um, 2.02 um in all
    list [snapped 3.9 0] [snapped 2.0 0] [snapped 2.0001 0]
} -result {{3.900 2 1} {2.000 1 1} {2.020 2 1}}

test equations-2.4 {device takes the greater of the finger and the kit's minimum} -body {
    # 0.3 um is raised to the 0.42 um minimum, 0.6 um is kept
    # 0.6 um on two fingers is 0.3 um each, raised to 0.42 um
    list [snapped 0.3 0] [snapped 0.6 0] [snapped 0.6 1]
} -result {{0.420 1 1} {0.600 1 1} {0.840 2 1}}

test equations-2.5 {device gives at least the least finger count} -body {
    # 3.0 um fits two fingers, but four are asked, so it gets four of 0.75 um, odd or even
    # 1.0 um on four fingers is 0.25 um each, raised to 0.42 um, 1.68 um in all
    # 1.0 um with a least count of one still gets two fingers where even
    list [snapped 3.0 0 4] [snapped 3.0 1 4] [snapped 1.0 1 4] [snapped 1.0 1 1]
} -result {{3.000 4 1} {3.000 4 1} {1.680 4 1} {1.000 2 1}}

test equations-2.6 {device keeps an even count even above the least count} -body {
    # 10 um on four fingers is 2.5 um each, over the limit
    # With odd counts allowed it takes five fingers of 2 um
    # Where even, it takes six fingers of 1.6667 um, which become 1.67 um, 10.02 um in all
    # 20 um, as the input pair asks it, needs ten fingers of 2 um
    list [snapped 10.0 0 4] [snapped 10.0 1 4] [snapped 20.0 1 4]
} -result {{10.000 5 1} {10.020 6 1} {20.000 10 1}}

test equations-2.7 {device rounds an odd least count up to even where even is asked} -body {
    # Three fingers and an even count are asked, so four is the least count that meets both
    # 1.0 um on four fingers is 0.25 um each, raised to 0.42 um, 1.68 um in all
    # 5.0 um on four fingers is 1.25 um each, 5.00 um in all
    # 5.0 um with odd counts allowed keeps three fingers of 1.6667 um, 1.67 um on the grid
    list [snapped 1.0 1 3] [snapped 5.0 1 3] [snapped 5.0 0 3]
} -result {{1.680 4 1} {5.000 4 1} {5.010 3 1}}

test equations-2.8 {the input pair takes a multiple of four fingers} -body {
    # 6 um fits four fingers of 1.5 um, and 16 um eight of 2 um
    # 10 um would take six fingers, so it takes eight of 1.25 um
    # 20 um would take ten, so it takes twelve of 1.6667 um, 1.67 um on the grid, 20.04 um in all
    lmap width {6 16 10 20} {
        set entry [pair $kit $width 0.15]
        list [format %.3f [dict get $entry w]] [dict get $entry nf]
    }
} -result {{6.000 4} {16.000 8} {10.000 8} {20.040 12}}

# ------------------------------------------------------------------------------
# Operating point and thresholds
# ------------------------------------------------------------------------------

test equations-3.1 {operating point at the start of evaluation} -body {
    set terms [dict get [operating_point $tt $sizes] terms]
    # 2 x 10 um x (8 uA - 16 uA/V x V) = 2 um x 160 uA/V x V gives 160 = 960 V, V = 0.25 V
    # I = 10 um x (8 - 16 x 0.25) uA = 40 uA, g_m = 10 um x 100 uS = 1 mS
    # V_ov = 2 x 40 uA / 1 mS = 80 mV
    within \
        tail_voltage     [dict get $terms tail_voltage]     0.25 \
        current          [dict get $terms current]          40e-6 \
        transconductance [dict get $terms transconductance] 1e-3 \
        overdrive        [dict get $terms overdrive]        0.080
} -result {}

test equations-3.2 {latch threshold with a table short of and past the supply} -body {
    # drop = 0.55 + 0.25 x (1.8 - drop) gives 1.25 drop = 1.0, drop = 0.8 V
    set longer [dict replace $tt threshold_n {0.0 0.55 60e-6  1.0 0.80 40e-6  2.0 1.05 20e-6}]
    within \
        short_table [latch_threshold $tt] 0.8 \
        long_table  [latch_threshold $longer] 0.8
} -result {}

test equations-3.3 {PMOS threshold} -body {
    # drop = 0.6 - 0.2 x drop gives drop = 0.5 V
    within threshold [pmos_threshold $tt] 0.5
} -result {}

test equations-3.4 {latch transconductance takes the greater of start and mid-rail} -body {
    # NMOS at V_SB = 1.8 - 0.8 = 1.0 V: 60 - 20 x 1.0 = 40 uS/um against 30 uS/um mid-rail
    # PMOS at a drop of 0.5 V: 60 x 0.3 = 18 uS/um against 30 uS/um mid-rail
    # Swapped: 50 uS/um mid-rail for the NMOS, 10 uS/um mid-rail for the PMOS
    set swapped [dict replace $tt middle_n {id 20e-6 gm 50e-6 cgg 1.0e-15} middle_p {id 10e-6 gm 10e-6 cgg 2.0e-15}]
    within \
        n_start  [latch_transconductance $tt n]       40.0 \
        p_middle [latch_transconductance $tt p]       30.0 \
        n_middle [latch_transconductance $swapped n]  50.0 \
        p_start  [latch_transconductance $swapped p]  18.0
} -result {}

# ------------------------------------------------------------------------------
# Node capacitances
# ------------------------------------------------------------------------------

test equations-4.1 {node capacitances with their wiring} -body {
    set nodes [capacitances $tt $sizes $load]
    # integration: 10 x 0.5 + 2 x 0.5 + 1 x 1.0 + 1 = 8 fF
    # latch: drains 2 x 0.5 + 2 x 0.6 + 1 x 1.0, gates 2 x 1 + 2 x 2 + 1 x 1 + 2 x 2, wiring 2 = 16.2 fF
    # tail: pair sources 2 x 10 x 0.5, tail drain 2 x 0.5, wiring 3 = 14 fF
    # clock: the CLK pin of equations-4.3, 14.40 fF
    # output: 1 x 0.8 + 2 x 1.0 + 5 + 5 = 12.8 fF
    within \
        integration [dict get $nodes integration] 8.0e-15 \
        latch       [dict get $nodes latch]       16.2e-15 \
        tail        [dict get $nodes tail]        14.0e-15 \
        clock       [dict get $nodes clock]       14.399e-15 \
        output      [dict get $nodes output]      12.8e-15
} -result {}

test equations-4.2 {node capacitances without wiring are the device sums} -setup {
    set saved $::compsize::strongarm::wiring
    set ::compsize::strongarm::wiring {
        integration  0.0
        latch        0.0
        tail         0.0
        clock        0.0
        output       0.0
    }
} -body {
    set nodes [capacitances $tt $sizes $load]
    # The sums of equations-4.1 less their wiring
    within \
        integration [dict get $nodes integration] 7.0e-15 \
        latch       [dict get $nodes latch]       14.2e-15 \
        tail        [dict get $nodes tail]        11.0e-15 \
        clock       [dict get $nodes clock]       10.399e-15 \
        output      [dict get $nodes output]      7.8e-15
} -cleanup {
    set ::compsize::strongarm::wiring $saved
} -result {}

test equations-4.3 {CLK pin capacitance from the gates, their overlap and the wiring} -body {
    set result [clock_pin $tt $sizes]
    # gates: tail 2 x 1.0 + resets 2 x 2.0 x (1 + 1) = 10 fF
    # overlap: PMOS threshold 0.5 V, so the other latch output dips by 0.5 / 1.8 = 0.2778 of the
    #   supply, and the tail node falls from 0.32 V (equations-9.1):
    #   0.1 x (2 x 1 + 1 x 1.2778) + 0.2 x 2 x 0.32 / 1.8 = 0.3278 + 0.0711 = 0.3989 fF
    # total: 10 + 0.3989 + 4 = 14.399 fF
    within \
        gates   [dict get $result terms gates]   10.0e-15 \
        overlap [dict get $result terms overlap] 0.3989e-15 \
        wiring  [dict get $result terms wiring]  4.0e-15 \
        total   [dict get $result value]         14.399e-15
} -result {}

test equations-4.4 {the wiring of a node is the greater of its two nets, in either order} -body {
    set nets {integration_p 1.1e-15 integration_n 1.3e-15 latch_p 1.6e-15 latch_n 1.4e-15
              tail 2.0e-15 CLK 3.0e-15 OUTP 0.7e-15 OUTN 0.9e-15}
    set turned {integration_p 1.3e-15 integration_n 1.1e-15 latch_p 1.4e-15 latch_n 1.6e-15
                tail 2.0e-15 CLK 3.0e-15 OUTP 0.9e-15 OUTN 0.7e-15}
    list [node_wiring $nets] [node_wiring $turned]
} -result [lrepeat 2 {integration 1.3e-15 latch 1.6e-15 tail 2.0e-15 clock 3.0e-15 output 0.9e-15}]

test equations-4.5 {a net without wiring fails with a one-line error} -body {
    refusal {node_wiring {integration_p 1e-15 integration_n 1e-15 latch_p 1e-15 latch_n 1e-15
                          tail 2e-15 OUTP 1e-15 OUTN 1e-15}} CLK
} -result {}

test equations-4.6 {a node without an allowance fails with a one-line error} -setup {
    set saved $::compsize::strongarm::wiring
    set ::compsize::strongarm::wiring [dict remove $saved tail]
} -body {
    refusal {capacitances $tt $sizes $load} tail
} -cleanup {
    set ::compsize::strongarm::wiring $saved
} -result {}

# ------------------------------------------------------------------------------
# Integration
# ------------------------------------------------------------------------------

test equations-5.1 {integration time and gain} -body {
    set result [integration $tt $sizes $load]
    # t_amp = 8 fF x 0.8 V / 40 uA = 160 ps
    # A_int = 1 mS x 160 ps / 8 fF = 20
    within \
        value [dict get $result value]      160e-12 \
        time  [dict get $result terms time] 160e-12 \
        gain  [dict get $result terms gain] 20.0
} -result {}

# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------

test equations-6.1 {input-referred noise and its terms} -body {
    set result [noise $tt $sizes $load]
    # kT = 1.380649e-23 x 300 K = 4.1419e-21 J, kT/C_int = 4.1419e-21 / 8 fF = 5.1774e-7 V2
    # pair: 5.1774e-7 x (2 x 1.0 x 0.08 / 0.8 + 0.08^2 / (2 x 0.8^2)) = 5.1774e-7 x 0.205 = 1.0614e-7 V2, 325.8 uV
    # reset: 2 x 5.1774e-7 / 20^2 = 2.5887e-9 V2, 50.88 uV
    # latch: 2 x 1.0 x 4.1419e-21 / 16.2 fF / 20^2 = 1.2784e-9 V2, 35.75 uV
    # total: sqrt(1.0614e-7 + 2.5887e-9 + 1.2784e-9) = 331.7 uV
    within \
        pair  [dict get $result terms pair]  325.8e-6 \
        reset [dict get $result terms reset] 50.88e-6 \
        latch [dict get $result terms latch] 35.75e-6 \
        total [dict get $result value]       331.7e-6
} -result {}

# ------------------------------------------------------------------------------
# Offset
# ------------------------------------------------------------------------------

test equations-7.1 {offset of the pair and of the latch referred by the gains} -body {
    set result [offset $tt $mismatch $sizes $load]
    # pair: 5 mV um / sqrt(10 um x 0.15 um) = 4.082 mV
    # latch NMOS: 5 mV um / sqrt(2 um x 0.15 um) / 20 = 9.129 mV / 20 = 0.4564 mV
    # handover gain: 2 um x 40 uS/um x 302.5 ps / 16.2 fF = 1.494
    # latch PMOS: 6 mV um / sqrt(2 um x 0.15 um) / (20 x 1.494) = 10.954 mV / 29.88 = 0.3667 mV
    # latch: sqrt(0.4564^2 + 0.3667^2) = 0.5855 mV
    # total: sqrt(4.082^2 + 0.5855^2) = 4.124 mV
    within \
        input    [dict get $result terms input]    4.082e-3 \
        handover [dict get $result terms handover] 1.494 \
        latch    [dict get $result terms latch]    0.5855e-3 \
        total    [dict get $result value]          4.124e-3
} -result {}

test equations-7.2 {the handover gain of the offset is at least one} -body {
    # With 5 uS/um in the latch NMOS the handover gain is 2 x 5 uS x 302.5 ps / 16.2 fF = 0.187,
    # which counts as 1, so the PMOS term is 10.954 mV / 20 = 0.5477 mV and the latch
    # sqrt(0.4564^2 + 0.5477^2) = 0.7130 mV
    set weak [dict replace $tt \
        threshold_n {0.0 0.55 6e-6  0.6 0.70 4.8e-6  1.2 0.85 3.6e-6} \
        middle_n    {id 20e-6 gm 5e-6 cgg 1.0e-15}]
    set result [offset $weak $mismatch $sizes $load]
    within \
        handover [dict get $result terms handover] 1.0 \
        latch    [dict get $result terms latch]    0.7130e-3
} -result {}

test equations-7.3 {the Pelgrom coefficient is interpolated in length and finger width} -body {
    # Finger 1.0 um: 9 mV um at 0.15 um, 6 at 0.30 um, so 8 at 0.20 um
    # Finger 2.0 um: 7 mV um at 0.15 um, 5 at 0.30 um, so 6.333 at 0.20 um
    # Finger 1.5 um lies halfway: 7.1667 mV um
    set table {1.0 0.15 9e-3  1.0 0.30 6e-3  2.0 0.15 7e-3  2.0 0.30 5e-3}
    within \
        middle [pelgrom $table 1.5 0.20] 7.1667e-3 \
        corner [pelgrom $table 2.0 0.30] 5e-3
} -result {}

test equations-7.4 {a finger or length outside the mismatch table fails} -body {
    set table {1.0 0.15 9e-3  1.0 0.30 6e-3  2.0 0.15 7e-3  2.0 0.30 5e-3}
    list [refusal {pelgrom $table 0.5 0.20} {0.5 outside}] [refusal {pelgrom $table 1.5 0.35} {0.35 outside}]
} -result {{} {}}

# ------------------------------------------------------------------------------
# Decision time
# ------------------------------------------------------------------------------

test equations-8.1 {decision time and its terms} -body {
    set result [decision_time $tt $sizes $load]
    # turn-on: 0.0986 ps, as in equations-8.2 with the tt drive of 500 uA/um
    # handover: (16.2 + 8) fF x 0.5 V / 40 uA = 302.5 ps
    # tau: 16.2 fF / (2 x 40 + 2 x 30) uS = 115.71 ps
    # regeneration: 115.71 ps x ln(1.8 V / (2 x 20 x 1 mV)) = 115.71 x 3.8067 = 440.5 ps
    # latch fall: 24.2 fF x 1.8 V / (4 x 40 uA) = 272.25 ps
    # output: 12.8 fF x 1.8 V / 400 uA / 2 + 2 x 272.25 / 2 = 28.8 + 272.25 = 301.05 ps
    # total: 0.0986 + 160 + 302.5 + 440.5 + 301.05 = 1204.15 ps
    within \
        clock        [dict get $result terms clock]        0.0986e-12 \
        integration  [dict get $result terms integration]  160e-12 \
        handover     [dict get $result terms handover]     302.5e-12 \
        tau          [dict get $result terms tau]          115.71e-12 \
        regeneration [dict get $result terms regeneration] 440.5e-12 \
        output       [dict get $result terms output]       301.05e-12 \
        total        [dict get $result value]              1204.15e-12
} -result {}

test equations-8.2 {tail turn-on after the 50 % point of the CLK edge} -body {
    # ss_cold: the pair takes 2 x 40 uA, the tail gives 2 um x 300 uA = 600 uA at full gate,
    #   so it carries the pair's current at 0.55 + (1.62 - 0.55) x sqrt(80 / 600) = 0.9407 V,
    #   50 ps x (0.9407 / 1.62 - 0.5) = 4.034 ps
    # A drive of 10 uA/um gives the tail 20 uA, less than the pair's, so the gate must reach VDD: 25 ps
    # A 0.3 V threshold and a 100 um tail reach the pair's current at 0.3 + 1.32 x 0.0516 = 0.368 V,
    #   before the 50 % point, which counts as no delay
    set weak [dict replace $ss_cold on_n {id 10e-6 gm 20e-6 cgg 0.7e-15}]
    set wide [dict replace $sizes tail {w 100 l 0.15 nf 2}]
    set low [dict replace $ss_cold threshold_n {0.0 0.30 60e-6  0.6 0.45 48e-6  1.2 0.60 36e-6}]
    list {*}[within \
        slow   [turn_on $ss_cold $sizes 50e-12]  4.034e-12 \
        weak   [turn_on $weak $sizes 50e-12]    25e-12] \
        [turn_on $low $wide 50e-12]
} -result 0.0

# ------------------------------------------------------------------------------
# Energy
# ------------------------------------------------------------------------------

test equations-9.1 {energy per comparison and its terms} -body {
    set result [energy $tt $sizes $load]
    # integration nodes: 2 x 8 fF x 1.8^2 = 51.84 fJ
    # latch outputs: 16.2 fF x 1.8 V x (1.8 + 0.5) V = 67.07 fJ
    # output with its load: 12.8 fF x 1.8^2 = 41.47 fJ
    # clock: the CLK pin's 14.399 fF x 1.8^2 = 46.65 fJ
    # overlap: 1.924 fJ, as in equations-9.3
    # refill: 0.9 - V - (0.5 + 0.25 V) = 0 gives V = 0.32 V, gate 10 x 1 = 10 fF, tail node
    #   14 fF, 1.8 x (2 x 10 x 0.58 + (14 + 20) x 0.32) fF V = 40.46 fJ
    # total: 51.84 + 67.07 + 41.47 + 46.65 + 1.924 + 40.46 = 249.41 fJ
    within \
        integration [dict get $result terms integration] 51.84e-15 \
        latch       [dict get $result terms latch]       67.07e-15 \
        output      [dict get $result terms output]      41.47e-15 \
        clock       [dict get $result terms clock]       46.65e-15 \
        overlap     [dict get $result terms overlap]     1.924e-15 \
        refill      [dict get $result terms refill]      40.46e-15 \
        total       [dict get $result value]             249.41e-15
} -result {}

test equations-9.2 {the reset overlap is zero when the thresholds fill the supply} -body {
    # A PMOS threshold of 1.42 - 0.1 x drop gives drop = 1.291 V, and 1.8 - 1.291 - 0.55 is below zero
    set high [dict replace $tt threshold_p {0.2 1.40 0.0  1.2 1.30 60e-6  1.6 1.26 84e-6}]
    dict get [energy $high $sizes $load] terms overlap
} -result 0.0

test equations-9.3 {overlap charge of the tail and resets on both CLK edges} -body {
    # tt: the window runs from 0.55 V to 1.8 - 0.5 = 1.3 V. The tail gives 1 mA x ((V - 0.55) / 1.25)^2,
    #   the resets 800 uA x ((1.3 - V) / 1.3)^2, which cross at 0.8968 V under the pair's 80 uA:
    #   640 x 0.3468^3 / 3 + 473.4 x 0.4032^3 / 3 = 8.897 + 10.344 = 19.24 uA V,
    #   and each edge spends 50 ps / 1.8 V of it at 1.8 V, so 2 x 50 ps x 19.24 uA = 1.924 fJ
    # ff_hot: the tail gives 1.4 mA and the resets 1.12 mA, and from 0.8918 V to 1.0845 V
    #   both exceed the pair's 80 uA, which then sets the current:
    #   684.6 x 0.3418^3 / 3 + 80 x 0.1926 + 511.3 x 0.3955^3 / 3 = 9.116 + 15.41 + 10.55 = 35.07 uA V,
    #   2 x 50 ps x 35.07 uA = 3.507 fJ
    within \
        tt     [edge_overlap $tt $sizes 50e-12]     1.924e-15 \
        ff_hot [edge_overlap $ff_hot $sizes 50e-12] 3.507e-15 \
        faster [edge_overlap $tt $sizes 10e-12]     0.3848e-15
} -result {}

# ------------------------------------------------------------------------------
# Kickback
# ------------------------------------------------------------------------------

test equations-10.1 {kickback takes the lesser of the current and charge limits} -body {
    # overlap 10 um x 0.2 fF = 2 fF, gate 10 um x 1 fF = 10 fF
    # current limit: 1 kOhm x 2 fF x 1.8 V / (2 x 440.5 ps) = 4.086 mV
    # charge limit: 2 / (2 + 10) x 0.9 V = 150 mV
    # With a gate of 100 fF/um the charge limit is 2 / (2 + 1000) x 0.9 V = 1.796 mV
    set heavy [dict replace $tt input_gate {0.15 100e-15}]
    set light [kickback $tt $sizes $load]
    set loaded [kickback $heavy $sizes $load]
    within \
        current_limit [dict get $light terms current_limited] 4.086e-3 \
        charge_limit  [dict get $light terms charge_limited]  150e-3 \
        light         [dict get $light value]                 4.086e-3 \
        heavy         [dict get $loaded value]                1.796e-3
} -result {}

# ------------------------------------------------------------------------------
# Missing quantities
# ------------------------------------------------------------------------------

test equations-11.1 {each quantity of a corner missing fails with a one-line error} -body {
    set result {}
    foreach name {
        vdd temp input_cm input input_gate overlap_n overlap_p tail threshold_n
        threshold_p middle_n middle_p on_n on_p gate_swing_n gate_swing_p drain_n_1
        drain_n_2 drain_p_1 drain_p_2 gamma
    } {
        set lacking [dict replace $quantities tt [dict remove $tt $name]]
        foreach problem [refusal {figures $lacking $sizes $load} $name] {
            lappend result "$name: $problem"
        }
    }
    set result
} -result {}

test equations-11.2 {a missing Pelgrom coefficient fails with a one-line error} -body {
    concat \
        [refusal {figures [dict replace $quantities mismatch [dict remove $mismatch avt_n]] $sizes $load} avt_n] \
        [refusal {figures [dict replace $quantities mismatch [dict remove $mismatch avt_p]] $sizes $load} avt_p]
} -result {}

test equations-11.3 {an input length without device data fails} -body {
    refusal {operating_point $tt [dict replace $sizes input {w 10.00 l 0.20 nf 2}]} {0.20}
} -result {}

# ------------------------------------------------------------------------------
# Worst corner
# ------------------------------------------------------------------------------

test equations-12.1 {worst picks the greatest of each row over the corners} -body {
    # Worst in the middle (ss_cold) and last (ff_hot) of the corners, and the
    # energy from tt although ff_hot draws more
    set figures [corner_figures {
        decision_time  {300e-12  500e-12  200e-12}
        input_noise    {0.50e-3  0.40e-3  0.60e-3}
        offset_sigma   {4.0e-3   4.2e-3   4.1e-3}
        kickback       {3e-3     2e-3     4e-3}
        clock_pin      {10e-15   12e-15   11e-15}
        energy         {200e-15  180e-15  220e-15}
    }]
    set picked [worst $figures]
    lmap row {decision_time input_noise offset_sigma kickback clock_pin energy} {
        list $row [dict get $picked $row corner] [expr {double([dict get $picked $row value])}]
    }
} -result {{decision_time ss_cold 5e-10} {input_noise ff_hot 0.0006} {offset_sigma ss_cold 0.0042}\
    {kickback ff_hot 0.004} {clock_pin ss_cold 1.2e-14} {energy tt 2e-13}}

test equations-12.2 {worst picks tt when the first corner is the worst} -body {
    set figures [corner_figures {
        decision_time  {600e-12  500e-12  200e-12}
        input_noise    {0.70e-3  0.40e-3  0.60e-3}
        offset_sigma   {5.0e-3   4.2e-3   4.1e-3}
        kickback       {6e-3     2e-3     4e-3}
        clock_pin      {13e-15   12e-15   11e-15}
        energy         {200e-15  180e-15  220e-15}
    }]
    set picked [worst $figures]
    lmap row {decision_time input_noise offset_sigma kickback clock_pin} {
        list $row [dict get $picked $row corner] [expr {double([dict get $picked $row value])}]
    }
} -result {{decision_time tt 6e-10} {input_noise tt 0.0007} {offset_sigma tt 0.005} {kickback tt 0.006}\
    {clock_pin tt 1.3e-14}}

# ------------------------------------------------------------------------------
# Score
# ------------------------------------------------------------------------------

# A worst dict whose rows are the given multiples of their design points
proc worst_at {decision energy offset} {
    set point $::compsize::strongarm::design_point
    set result [dict create]
    foreach row {decision_time energy offset_sigma input_noise} factor [list $decision $energy $offset 0.5] {
        dict set result $row [dict create value [expr {$factor * [dict get $point $row]}] corner tt]
    }
    return $result
}

proc key_text {key} {
    return [lmap value $key {format %.4f $value}]
}

# Limits at twice each design point, so that the room above a design point
# equals the design point and a share of the room equals the relative excess
set limits [dict create \
    decision_time [expr {2 * [dict get $::compsize::strongarm::design_point decision_time]}] \
    energy        [expr {2 * [dict get $::compsize::strongarm::design_point energy]}] \
    offset_sigma  [expr {2 * [dict get $::compsize::strongarm::design_point offset_sigma]}] \
    input_noise   [expr {2 * [dict get $::compsize::strongarm::design_point input_noise]}]]

test equations-13.1 {score takes the largest share of room, whichever row has it} -body {
    # Excesses 0.2, 0.05, 0.1 and 0.1, 0.05, 0.2: largest 0.2, sum 0.35 either way
    list [key_text [score [worst_at 1.2 1.05 1.1] $limits]] [key_text [score [worst_at 1.1 1.05 1.2] $limits]]
} -result {{0.2000 0.3500} {0.2000 0.3500}}

test equations-13.2 {score counts a row under its design point as no excess} -body {
    # Excesses -0.1, 0.3, 0.1 count as 0, 0.3, 0.1; a design met everywhere scores zero
    list [key_text [score [worst_at 0.9 1.3 1.1] $limits]] [key_text [score [worst_at 0.8 0.9 0.95] $limits]]
} -result {{0.3000 0.4000} {0.0000 0.0000}}

test equations-13.3 {score divides each excess by that row's own room} -body {
    # Decision time room halved to 0.5 design point: excess 0.1 is a share of 0.2,
    # larger than the energy share 0.15; in the other order energy leads
    set narrow [dict replace $limits decision_time [expr {1.5 * [dict get $::compsize::strongarm::design_point decision_time]}]]
    list [key_text [score [worst_at 1.1 1.15 1.0] $narrow]] [key_text [score [worst_at 1.05 1.15 1.0] $narrow]]
} -result {{0.2000 0.3500} {0.1500 0.2500}}

test equations-13.4 {a limit at its design point fails on one line} -body {
    set flat [dict replace $limits energy [dict get $::compsize::strongarm::design_point energy]]
    list [catch {score [worst_at 1.0 1.0 1.0] $flat} message] [string match "*energy limit*design point*" $message]
} -result {1 1}

# ------------------------------------------------------------------------------
# Search
# ------------------------------------------------------------------------------

# Runs the search over the given input widths with every other candidate
# list cut to one entry, and puts the candidate lists back afterwards
proc search {widths {lengths 0.15} {quantities {}}} {
    if {$quantities eq {}} {
        set quantities $::quantities
    }
    set names {input_lengths input_widths tail_widths latch_widths reset_integration_widths reset_latch_widths}
    foreach name $names {
        set saved($name) [set ::compsize::strongarm::$name]
    }
    set ::compsize::strongarm::input_lengths      $lengths
    set ::compsize::strongarm::input_widths       $widths
    set ::compsize::strongarm::tail_widths        {2}
    set ::compsize::strongarm::latch_widths       {2}
    set ::compsize::strongarm::reset_integration_widths {1.0}
    set ::compsize::strongarm::reset_latch_widths {1.0}
    try {
        return [size $::kit $quantities [dict merge $::limits [dict create load $::load clock_edge 50e-12]]]
    } finally {
        foreach name $names {
            set ::compsize::strongarm::$name $saved($name)
        }
    }
}

# Figures made up for each input width, as multiples of the design points
# of decision time, energy, offset and noise and of the CLK pin's bound, in
# place of the equations' figures. Noise and CLK pin are half their design
# point and bound unless given.
proc search_with {designed widths} {
    set ::designed $designed
    rename ::compsize::strongarm::figures ::compsize::strongarm::figures_of_equations
    proc ::compsize::strongarm::figures {quantities sizes load {clock_edge 50e-12}} {
        lassign [concat [dict get $::designed [format %g [dict get $sizes input w]]] 0.5 0.5] \
            decision energy offset noise pin
        set point $::compsize::strongarm::design_point
        return [corner_figures [dict create \
            decision_time [lrepeat 3 [expr {$decision * [dict get $point decision_time]}]] \
            energy        [lrepeat 3 [expr {$energy * [dict get $point energy]}]] \
            offset_sigma  [lrepeat 3 [expr {$offset * [dict get $point offset_sigma]}]] \
            input_noise   [lrepeat 3 [expr {$noise * [dict get $point input_noise]}]] \
            kickback      [lrepeat 3 1e-3] \
            clock_pin     [lrepeat 3 [expr {$pin * $::compsize::strongarm::clock_pin_limit}]]]]
    }
    try {
        set best [search $widths]
        return [list [format %g [dict get $best sizes input w]] [dict get $best misses]]
    } finally {
        rename ::compsize::strongarm::figures {}
        rename ::compsize::strongarm::figures_of_equations ::compsize::strongarm::figures
    }
}

test equations-14.1 {the search picks the least largest excess in either order} -body {
    # 6 um: excesses 0.3, 0, 0 (largest 0.3); 12 um: 0.2, 0.2, 0.2 (largest 0.2, larger sum)
    set designed {6 {1.3 1.0 1.0} 12 {1.2 1.2 1.2}}
    list [search_with $designed {6 12}] [search_with $designed {12 6}]
} -result {{12 {decision_time energy offset_sigma}} {12 {decision_time energy offset_sigma}}}

test equations-14.2 {the search picks the narrower pair when it scores less} -body {
    # 6 um: excesses 0.1, 0, 0 (largest 0.1); 12 um: 0, 0, 0.3 (largest 0.3)
    set designed {6 {1.1 1.0 1.0} 12 {1.0 1.0 1.3}}
    list [search_with $designed {6 12}] [search_with $designed {12 6}]
} -result {{6 decision_time} {6 decision_time}}

test equations-14.3 {the search breaks a tie of the largest excess by the least sum} -body {
    # 6 um: 0.2, 0.2, 0 (sum 0.4); 12 um: 0.2, 0, 0 (sum 0.2)
    set designed {6 {1.2 1.2 1.0} 12 {1.2 1.0 1.0}}
    list [search_with $designed {6 12}] [search_with $designed {12 6}]
} -result {{12 decision_time} {12 decision_time}}

test equations-14.4 {the search on the equations' own figures picks the least score} -body {
    set first [search {6 12}]
    set second [search {12 6}]
    set keys [lmap width {6 12} {
        set candidate [dict create \
            input             [pair $kit $width 0.15] \
            tail              [device $kit 2 0.15 1] \
            latch_n           [device $kit 2 0.15 1] \
            latch_p           [device $kit 2 0.15 1] \
            reset_integration [device $kit 1.0 0.15 0] \
            reset_latch       [device $kit 1.0 0.15 0]]
        set candidate [outputs $kit $quantities $candidate $load]
        score [worst [figures $quantities $candidate $load]] $::limits
    }]
    set least [expr {[lindex $keys 0 0] < [lindex $keys 1 0] ? 6 : 12}]
    list [expr {[lindex $keys 0 0] != [lindex $keys 1 0]}] \
        [expr {[format %g [dict get $first sizes input w]] == $least}] \
        [expr {[format %g [dict get $second sizes input w]] == $least}]
} -result {1 1 1}

test equations-14.7 {among candidates that meet their design points the least energy wins} -body {
    # Both meet every design point; 12 um draws 0.9 of the energy design point, 6 um 0.95
    set designed {6 {1.0 0.95 1.0} 12 {0.9 0.9 0.9}}
    list [search_with $designed {6 12}] [search_with $designed {12 6}]
} -result {{12 {}} {12 {}}}

test equations-14.12 {a candidate that misses only energy by far loses to one that misses every row by little} -body {
    # 6 um: energy 30 % over, a share of 0.3 x 207 / 43 = 1.44 of its room
    # 12 um: every row 5 % over, the largest share 0.05 x 510 / 90 = 0.28 (decision time)
    set designed {6 {1.0 1.3 1.0} 12 {1.05 1.05 1.05}}
    list [search_with $designed {6 12}] [search_with $designed {12 6}]
} -result {{12 {decision_time energy offset_sigma}} {12 {decision_time energy offset_sigma}}}

test equations-14.8 {a candidate that meets its design points wins over a more frugal one that does not} -body {
    set designed {6 {1.0 0.9 1.0} 12 {1.1 0.8 1.0}}
    list [search_with $designed {6 12}] [search_with $designed {12 6}]
} -result {{6 {}} {6 {}}}

test equations-14.9 {a candidate whose noise misses its design point is not taken for its energy} -body {
    set designed {6 {1.0 0.8 1.0 1.1} 12 {1.0 0.9 1.0 0.9}}
    list [search_with $designed {6 12}] [search_with $designed {12 6}]
} -result {{12 {}} {12 {}}}

test equations-14.10 {a CLK pin over its bound rules a candidate out} -body {
    # 6 um would win on energy, but its CLK pin is 1 % over 20 fF
    set designed {6 {1.0 0.8 1.0 0.5 1.01} 12 {1.0 0.9 1.0 0.5 0.99}}
    list [search_with $designed {6 12}] [search_with $designed {12 6}]
} -result {{12 {}} {12 {}}}

test equations-14.11 {the search fails when every candidate's CLK pin is over its bound} -body {
    refusal {search_with {6 {1.0 0.8 1.0 0.5 1.01} 12 {1.0 0.9 1.0 0.5 1.02}} {6 12}} {CLK 20}
} -result {}

test equations-14.5 {the search names a quantity missing at one corner} -body {
    set lacking [dict replace $quantities ff_hot [dict remove [dict get $quantities ff_hot] gamma]]
    refusal {search {6 12} 0.15 $lacking} gamma
} -result {}

test equations-14.6 {the search fails when one candidate length has no device data} -body {
    refusal {search {6 12} {0.15 0.30}} {0.30}
} -result {}

# ------------------------------------------------------------------------------
# Wiring allowance and noise correction
# ------------------------------------------------------------------------------

# Runs the size step's reading of a design folder and returns its notes,
# the wiring and the corrections that it set, restoring both afterwards
proc allowances_of {folder} {
    set wiring $::compsize::strongarm::wiring
    set corrections $::compsize::strongarm::corrections
    try {
        set notes [::compsize::size::allowances strongarm [file join $::cases $folder]]
        return [list [llength $notes] $notes $::compsize::strongarm::wiring $::compsize::strongarm::corrections]
    } finally {
        set ::compsize::strongarm::wiring $wiring
        set ::compsize::strongarm::corrections $corrections
    }
}

test equations-15.1 {without wiring and corrections the budget stands in and the equations are uncorrected} -body {
    lassign [allowances_of nothing] count notes wiring corrections
    list $count [string match "*no extracted wiring*budget stands in*" [lindex $notes 0]] \
        [string match "*no corrections*uncorrected*" [lindex $notes 1]] $wiring $corrections
} -result {2 1 1 {integration 1.5e-15 latch 1.5e-15 tail 2.0e-15 clock 3.0e-15 output 1.0e-15}\
    {decision_time 1.0 energy 1.0 input_noise 1.0}}

test equations-15.2 {the extracted wiring and the corrections of the design folder are read} -body {
    lassign [allowances_of design] count notes wiring corrections
    list $count [string match "*input_noise*scaled by 0.69*" [lindex $notes 2]] \
        [dict map {node value} $wiring {format %.2f [expr {$value * 1e15}]}] $corrections
} -result {3 1 {integration 1.20 latch 1.40 tail 1.80 clock 2.60 output 0.70}\
    {decision_time 0.88 energy 1.04 input_noise 0.69}}

test equations-15.3 {a figure without its correction stands uncorrected} -body {
    lassign [allowances_of decision_only] count notes wiring corrections
    list [string match "*no correction of energy, input_noise*uncorrected*" [lindex $notes end]] $corrections
} -result {1 {decision_time 0.9 energy 1.0 input_noise 1.0}}

test equations-15.4 {a correction that is no number fails} -body {
    refusal {allowances_of garbled} {input_noise number}
} -result {}

test equations-15.6 {a correction under a name that no equation has fails} -body {
    refusal {allowances_of unknown_key} {noise input_noise}
} -result {}

test equations-15.5 {the figures scale decision time, energy and noise by their corrections} -setup {
    set saved $::compsize::strongarm::corrections
    set ::compsize::strongarm::corrections {decision_time 0.9 energy 1.1 input_noise 0.5}
} -body {
    set tt_figures [dict get [figures $quantities $sizes $load] tt]
    # 1204.15 ps of equations-8.1 times 0.9, 249.41 fJ of equations-9.1 times 1.1,
    # 331.7 uV of equations-6.1 halved; offset stands uncorrected
    within \
        decision_model [dict get $tt_figures decision_time terms model] 1204.15e-12 \
        decision       [dict get $tt_figures decision_time value]       1083.7e-12 \
        energy         [dict get $tt_figures energy value]              274.35e-15 \
        noise_model    [dict get $tt_figures input_noise terms model]   331.7e-6 \
        correction     [dict get $tt_figures input_noise terms correction] 0.5 \
        noise          [dict get $tt_figures input_noise value]         165.85e-6 \
        offset         [dict get $tt_figures offset_sigma value]        4.124e-3
} -cleanup {
    set ::compsize::strongarm::corrections $saved
} -result {}

cleanupTests
