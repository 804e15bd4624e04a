# ==============================================================================
# measure.tcl  kit quantities that the first sizing needs
# ==============================================================================

namespace eval ::compsize::measure {
    # Input pair lengths and tail node voltages that are tabulated
    variable lengths     {0.15 0.18 0.20 0.25 0.30 0.35 0.40 0.50}
    variable sources     {0.00 0.02 0.04 0.06 0.08 0.10 0.12 0.14 0.16 0.18 0.20
                          0.22 0.24 0.26 0.28 0.30 0.32 0.34 0.36 0.38 0.40}
    variable bodies      {0.00 0.10 0.20 0.30 0.40 0.50 0.60 0.70 0.80 0.90 1.00 1.10 1.20}
    variable drops       {0.20 0.30 0.40 0.50 0.60 0.70 0.80 0.90 1.00 1.10 1.20}
    variable pairs       100
    variable seed        17

    # Finger widths and lengths of the mismatch pairs, in um. The spread of a
    # short, narrow finger is well above the Pelgrom law of a long one, so
    # each geometry that a sized device can have is measured.
    variable mismatch_fingers {0.42 1.00 1.50 2.00}
    variable mismatch_lengths {0.15 0.18 0.20 0.25 0.30}
    variable jobs             4
    variable boltzmann   1.380649e-23
}

# ------------------------------------------------------------------------------
# Device lines
# ------------------------------------------------------------------------------

# Diffusion areas and perimeters as the kit's xschem symbols compute them,
# so that the measured drain capacitance is that of the netlisted cell.
proc ::compsize::measure::geometry {w nf} {
    set finger [expr {double($w) / $nf}]
    set drains [expr {($nf + 1) / 2}]
    set sources [expr {($nf + 2) / 2}]
    return [format "ad=%.6g as=%.6g pd=%.6g ps=%.6g" \
        [expr {$drains * $finger * 0.29}] [expr {$sources * $finger * 0.29}] \
        [expr {2 * $drains * ($finger + 0.29)}] [expr {2 * $sources * ($finger + 0.29)}]]
}

proc ::compsize::measure::device {name drain gate source body model w l nf} {
    return "x$name $drain $gate $source $body $model w=$w l=$l nf=$nf [geometry $w $nf]"
}

proc ::compsize::measure::probe {model name parameter} {
    return "print @m.x$name.m$model\[$parameter\]"
}

# ------------------------------------------------------------------------------
# Deck of one corner
# ------------------------------------------------------------------------------

proc ::compsize::measure::corner_deck {kit corner} {
    variable lengths
    variable sources
    variable bodies
    variable drops
    set entry [dict get [dict get $kit corners] $corner]
    set vdd [dict get $entry vdd]
    set cm [dict get $kit input_cm]
    set half [expr {$vdd / 2.0}]
    set nmos [dict get $kit nmos]
    set pmos [dict get $kit pmos]
    set lmin [dict get $kit min_length]
    set circuit {}
    set probes {}

    # Supplies
    lappend circuit "vsupply supply 0 $vdd" "vcm cm 0 $cm" "vhalf half 0 $half"

    # Input device against its source voltage
    foreach l $lengths {
        set tag [string map {. p} $l]
        foreach v $sources {
            set node s_[string map {. p} $v]
            if {$l == [lindex $lengths 0]} {
                lappend circuit "v$node $node 0 $v"
            }
            set name input_${tag}_[string map {. p} $v]
            lappend circuit [device $name supply cm $node 0 $nmos 1 $l 1]
            foreach parameter {id gm vth} {
                lappend probes [probe $nmos $name $parameter]
            }
        }
        set name input_cap_$tag
        lappend circuit [device $name supply cm s_0p10 0 $nmos 1 $l 1]
        lappend probes [probe $nmos $name cgg] [probe $nmos $name cgdo]
    }

    # Tail in triode against its drain voltage
    foreach v $sources {
        set name tail_[string map {. p} $v]
        lappend circuit [device $name s_[string map {. p} $v] supply 0 0 $nmos 1 $lmin 1]
        lappend probes [probe $nmos $name id]
    }

    # Latch threshold against source-to-body voltage
    foreach v $bodies {
        set node b_[string map {. p} $v]
        lappend circuit "v$node $node 0 $v"
        set name threshold_n_[string map {. p} $v]
        lappend circuit [device $name supply supply $node 0 $nmos 1 $lmin 1]
        lappend probes [probe $nmos $name vth] [probe $nmos $name gm]
    }
    foreach v $drops {
        set node d_[string map {. p} $v]
        lappend circuit "v$node $node 0 [expr {$vdd - $v}]"
        set name threshold_p_[string map {. p} $v]
        lappend circuit [device $name $node $node supply supply $pmos 1 $lmin 1]
        lappend probes [probe $pmos $name vth] [probe $pmos $name gm]
    }

    # Devices at mid-rail and fully on
    lappend circuit [device middle_n half half 0 0 $nmos 1 $lmin 1]
    lappend circuit [device middle_p half half supply supply $pmos 1 $lmin 1]
    lappend circuit [device on_n supply supply 0 0 $nmos 1 $lmin 1]
    lappend circuit [device on_p 0 0 supply supply $pmos 1 $lmin 1]
    foreach {model name} [list $nmos middle_n $pmos middle_p $nmos on_n $pmos on_p] {
        foreach parameter {id gm cgg} {
            lappend probes [probe $model $name $parameter]
        }
    }

    # Drain capacitance of one and of two fingers
    foreach {model type drain gate body} [list $nmos n half 0 0 $pmos p half supply supply] {
        foreach nf {1 2} {
            set name drain_${type}_$nf
            lappend circuit [device $name $drain $gate $body $body $model $nf $lmin $nf]
            foreach parameter {capbd cgdo} {
                lappend probes [probe $model $name $parameter]
            }
        }
    }

    # Charge of a drain swung from VSS to the supply, which sets the energy.
    # The junction is widest open near 0 V, so this exceeds the small-signal
    # capacitance at mid-rail.
    set ramp "pwl(0 0 0.2n 0 1.2n $vdd)"
    lappend circuit "vswing_n swing_n 0 $ramp" "vswing_p swing_p 0 pwl(0 $vdd 0.2n $vdd 1.2n 0)"
    foreach nf {1 2} {
        lappend circuit [device swing_n_$nf swing_n_$nf 0 0 0 $nmos $nf [lindex $lengths 0] $nf]
        lappend circuit [device swing_p_$nf swing_p_$nf supply supply supply $pmos $nf [lindex $lengths 0] $nf]
    }
    foreach type {n p} {
        foreach nf {1 2} {
            lappend circuit "vsense_${type}_$nf swing_${type}_$nf swing_$type 0"
        }
    }

    # Charge of a gate swung across the supply with drain and source held,
    # which is what a switching gate draws. It exceeds the small-signal
    # capacitance at full gate voltage, because overlap and channel both count.
    lappend circuit "vgate_swing_n gate_swing_n 0 pwl(0 0 0.2n 0 1.2n $vdd)" "vgate_swing_p gate_swing_p 0 pwl(0 $vdd 0.2n $vdd 1.2n 0)"
    lappend circuit [device gate_swing_n 0 gate_swing_n 0 0 $nmos 1 [lindex $lengths 0] 1]
    lappend circuit [device gate_swing_p supply gate_swing_p supply supply $pmos 1 [lindex $lengths 0] 1]

    # Channel noise of an input device near the common mode
    # The noise current flows through the drain source, and a current-
    # controlled source copies it into 1 Ohm, where .noise can read it.
    lappend circuit "vnoise_gate noise_gate 0 dc $cm ac 1" "vnoise_drain supply_noise 0 $vdd"
    lappend circuit [device noise noise_drain noise_gate s_0p10 0 $nmos 1 [lindex $lengths 5] 1]
    lappend circuit "vnoise_sense supply_noise noise_drain 0" "fnoise noise_out 0 vnoise_sense 1" "rnoise noise_out 0 1 noisy=0"
    lappend probes [probe $nmos noise gm]

    set text "* kit quantities of [dict get $kit name] at $corner\n"
    append text "[::compsize::ngspice::models $kit $corner]\n.temp [dict get $entry temp]\n"
    append text [join $circuit \n]\n
    append text ".control\nset num_threads=1\nop\n[join $probes \n]\n"
    append text "noise v(noise_out) vnoise_gate lin 3 0.9e9 1.1e9\nsetplot noise1\n"
    append text "let density = mean(onoise_spectrum^2)\nprint density\n"
    append text "tran 5p 1.3n\n"
    foreach type {n p} {
        foreach nf {1 2} {
            append text "meas tran swing_${type}_$nf integ i(vsense_${type}_$nf) from=0.1n to=1.3n\n"
        }
        append text "meas tran gate_swing_$type integ i(vgate_swing_$type) from=0.1n to=1.3n\n"
    }
    append text ".endc\n.end\n"
    return $text
}

# ------------------------------------------------------------------------------
# Mismatch deck
# ------------------------------------------------------------------------------

# Each instance draws its own mismatch, so one run gives many pairs. Each
# geometry runs in a deck of its own with a seed of its own, because
# ngspice's time on a mismatch deck grows much faster than its device count.
proc ::compsize::measure::mismatch_deck {kit finger length seed} {
    variable pairs
    set nmos [dict get $kit nmos]
    set pmos [dict get $kit pmos]
    set vdd [dict get [dict get [dict get $kit corners] tt] vdd]
    set circuit [list "vsupply supply 0 $vdd" "vcm cm 0 [dict get $kit input_cm]"]
    set probes {}
    set tag [mismatch_tag $finger $length]
    for {set k 0} {$k < 2 * $pairs} {incr k} {
        lappend circuit [device mn${tag}_$k supply cm 0 0 $nmos $finger $length 1]
        lappend circuit [device mp${tag}_$k 0 0 supply supply $pmos $finger $length 1]
        lappend probes [probe $nmos mn${tag}_$k vth] [probe $pmos mp${tag}_$k vth]
    }
    set text "* threshold mismatch of [dict get $kit name] at tt, $finger um by $length um\n"
    append text "[::compsize::ngspice::models $kit tt 1]\n.option seed=$seed\n.temp 27\n"
    append text [join $circuit \n]\n
    append text ".control\nset num_threads=1\nop\n[join $probes \n]\n.endc\n.end\n"
    return $text
}

proc ::compsize::measure::mismatch_tag {finger length} {
    return [string map {. p} "${finger}_$length"]
}

# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

proc ::compsize::measure::read_probe {values model name parameter where} {
    return [::compsize::ngspice::value $values "@m.x$name.m$model\[$parameter\]" $where]
}

proc ::compsize::measure::corner {kit corner folder} {
    variable lengths
    variable sources
    variable bodies
    variable drops
    variable boltzmann
    set nmos [dict get $kit nmos]
    set pmos [dict get $kit pmos]
    set where "kit quantities at $corner"
    set values [::compsize::ngspice::values \
        [::compsize::ngspice::run [corner_deck $kit $corner] $folder $corner]]
    set entry [dict get [dict get $kit corners] $corner]
    set result [dict create vdd [dict get $entry vdd] temp [dict get $entry temp] input_cm [dict get $kit input_cm]]

    # Input device table
    foreach l $lengths {
        set tag [string map {. p} $l]
        set table {}
        foreach v $sources {
            set name input_${tag}_[string map {. p} $v]
            lappend table $v \
                [read_probe $values $nmos $name id $where] \
                [read_probe $values $nmos $name gm $where] \
                [read_probe $values $nmos $name vth $where]
        }
        dict set result input $l $table
        dict set result input_gate $l [read_probe $values $nmos input_cap_$tag cgg $where]
    }
    dict set result overlap_n [read_probe $values $nmos input_cap_0p30 cgdo $where]
    dict set result overlap_p [read_probe $values $pmos drain_p_1 cgdo $where]

    # Tail, thresholds and devices at fixed bias
    set table {}
    foreach v $sources {
        lappend table $v [read_probe $values $nmos tail_[string map {. p} $v] id $where]
    }
    dict set result tail $table
    set table {}
    foreach v $bodies {
        lappend table $v [read_probe $values $nmos threshold_n_[string map {. p} $v] vth $where] \
            [read_probe $values $nmos threshold_n_[string map {. p} $v] gm $where]
    }
    dict set result threshold_n $table
    set table {}
    foreach v $drops {
        lappend table $v [expr {abs([read_probe $values $pmos threshold_p_[string map {. p} $v] vth $where])}] \
            [read_probe $values $pmos threshold_p_[string map {. p} $v] gm $where]
    }
    dict set result threshold_p $table
    foreach {model name} [list $nmos middle_n $pmos middle_p $nmos on_n $pmos on_p] {
        foreach parameter {id gm cgg} {
            dict set result $name $parameter [expr {abs([read_probe $values $model $name $parameter $where])}]
        }
    }
    foreach {model type} [list $nmos n $pmos p] {
        foreach nf {1 2} {
            set name drain_${type}_$nf
            dict set result $name [expr {([read_probe $values $model $name capbd $where] \
                + [read_probe $values $model $name cgdo $where]) / $nf}]
        }
    }

    # Swing charge per width, as a capacitance over the supply
    foreach type {n p} {
        foreach nf {1 2} {
            dict set result swing_${type}_$nf [expr {abs([::compsize::ngspice::value $values swing_${type}_$nf $where]) / [dict get $entry vdd] / $nf}]
        }
    }

    foreach type {n p} {
        dict set result gate_swing_$type [expr {abs([::compsize::ngspice::value $values gate_swing_$type $where]) / [dict get $entry vdd]}]
    }

    # Noise factor
    set density [::compsize::ngspice::value $values density $where]
    set gm [read_probe $values $nmos noise gm $where]
    set kelvin [expr {[dict get $entry temp] + 273.15}]
    dict set result gamma [expr {$density / (4.0 * $boltzmann * $kelvin * $gm)}]
    return $result
}

proc ::compsize::measure::mismatch {kit folder} {
    variable pairs
    variable seed
    variable mismatch_fingers
    variable mismatch_lengths
    variable jobs
    set nmos [dict get $kit nmos]
    set pmos [dict get $kit pmos]

    # Runs
    set runs {}
    set geometries {}
    set next $seed
    foreach finger $mismatch_fingers {
        foreach length $mismatch_lengths {
            lappend runs [list [mismatch_deck $kit $finger $length $next] $folder mismatch_[mismatch_tag $finger $length]]
            lappend geometries $finger $length
            incr next
        }
    }
    set logs [::compsize::ngspice::run_all $runs $jobs]

    # Coefficients
    set result [dict create avt_n {} avt_p {}]
    foreach {finger length} $geometries log $logs {
        set values [::compsize::ngspice::values $log]
        set tag [mismatch_tag $finger $length]
        foreach {model type} [list $nmos n $pmos p] {
            set sum 0.0
            set squares 0.0
            for {set k 0} {$k < $pairs} {incr k} {
                set first [read_probe $values $model m$type${tag}_[expr {2 * $k}] vth mismatch]
                set second [read_probe $values $model m$type${tag}_[expr {2 * $k + 1}] vth mismatch]
                set difference [expr {$first - $second}]
                set sum [expr {$sum + $difference}]
                set squares [expr {$squares + $difference * $difference}]
            }
            set mean [expr {$sum / $pairs}]
            set sigma [expr {sqrt(($squares - $pairs * $mean * $mean) / ($pairs - 1))}]
            if {$sigma <= 0} {
                ::compsize::fail "mismatch: the $type pairs of $finger um by $length um show no threshold spread"
            }

            # Pelgrom coefficient of the pair difference, in V um
            dict lappend result avt_$type $finger $length [expr {$sigma * sqrt($finger * $length)}]
        }
    }
    return $result
}

# ------------------------------------------------------------------------------
# All corners
# ------------------------------------------------------------------------------

# Returns {corner -> quantities} for tt, ss_cold and ff_hot, with the
# mismatch coefficients under the key mismatch.
proc ::compsize::measure::kit {kit folder} {
    set result [dict create]
    foreach corner {tt ss_cold ff_hot} {
        dict set result $corner [corner $kit $corner $folder]
    }
    dict set result mismatch [mismatch $kit $folder]
    return $result
}
