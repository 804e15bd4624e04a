# ==============================================================================
# noise.tcl  noise source calibration, static checks and noise bench
# ==============================================================================

namespace eval ::compsize::noise {
    # Band in Hz where a device's drain noise density is read, well above
    # the flicker corner of the kit's core devices
    variable density_band {0.9e9 1.1e9}

    # A device conducts above this channel current in A or this channel
    # conductance in S, a switch at zero V_DS carrying no current
    variable least_current     1e-9
    variable least_conductance 1e-6

    # Region of a device at a static case, from its smoothed overdrives at
    # the drain and source ends
    #   name        limit
    variable saturated  0.05
    variable triode     0.5

    # Reverse body bias in V of the second copy that gives each device's
    # body effect, and the drain step of the third, which gives the
    # conductance at the terminals with the diffusion resistances in series
    variable body_step  0.2
    variable drain_step 1e-3

    variable boltzmann  1.380649e-23
    variable charge     1.602176634e-19
}

# ------------------------------------------------------------------------------
# Static case decks
# ------------------------------------------------------------------------------

# Source and load lines of one static case, each net given the case's suffix
proc ::compsize::noise::case_lines {definition suffix ground} {
    set lines {}
    set count 0
    foreach item $definition {
        set rest [lassign $item kind]
        incr count
        set tag ${kind}${count}_$suffix
        switch -- $kind {
            pin {
                lassign $rest net volts
                lappend lines "v$tag [::compsize::netlist::net $net $suffix $ground] 0 dc [format %.6g $volts]"
            }
            hold {
                # The inductor holds the DC level and the noiseless resistor
                # sets the node's bandwidth.
                lassign $rest net volts resistance
                set node [::compsize::netlist::net $net $suffix $ground]
                lappend lines \
                    "v$tag level_$tag 0 dc [format %.6g $volts]" \
                    "l$tag $node level_$tag 1m" \
                    "r$tag $node level_$tag [format %.6g $resistance] noisy=0"
            }
            bridge {
                lassign $rest first second resistance
                lappend lines "r$tag [::compsize::netlist::net $first $suffix $ground] \
[::compsize::netlist::net $second $suffix $ground] [format %.6g $resistance] noisy=0"
            }
            load {
                lassign $rest net farads
                lappend lines "c$tag [::compsize::netlist::net $net $suffix $ground] 0 [format %.6g $farads]"
            }
            default {
                ::compsize::fail "noise: static case $suffix has an item of unknown kind $kind"
            }
        }
    }
    return $lines
}

# Nets of the kit devices, in order of first appearance
proc ::compsize::noise::device_nets {cell} {
    set nets {}
    foreach device [dict get $cell devices] {
        foreach key {drain gate source bulk} {
            set net [string tolower [dict get $device $key]]
            if {$net ni $nets} {
                lappend nets $net
            }
        }
    }
    return $nets
}

# Name of a kit device's transistor inside its model subcircuit
proc ::compsize::noise::inner_name {instance model} {
    return [string tolower "m.$instance.m$model"]
}

# Nets that the items and comparisons of the static cases name
proc ::compsize::noise::case_nets {cases} {
    set nets {}
    dict for {name entry} $cases {
        lassign $entry items compare
        foreach item $items {
            switch -- [lindex $item 0] {
                bridge  { lappend nets [lindex $item 1] [lindex $item 2] }
                default { lappend nets [lindex $item 1] }
            }
        }
        lappend nets {*}$compare
    }
    return $nets
}

# Instance of the cell in one static case
proc ::compsize::noise::case_instance {name} {
    return xcase_$name
}

# One deck with an instance of the cell in each static case, which lists the
# expanded devices and prints every device net. CASES maps a case name to
# {items compare reference}, and CELL has the nets that the cases hold
# exposed.
proc ::compsize::noise::operating_deck {head cell cases ground} {
    set lines [list "noise calibration operating points" {*}$head [::compsize::netlist::subcircuit $cell]]
    set prints {}
    dict for {name entry} $cases {
        set instance [case_instance $name]
        lappend lines "* static case $name" [::compsize::netlist::instance $cell $instance $name $ground]
        lappend lines {*}[case_lines [lindex $entry 0] $name $ground]
        foreach net [device_nets $cell] {
            set node [::compsize::netlist::probe $cell $instance $net $name $ground]
            if {$node ne "0"} {
                lappend prints "print v($node)"
            }
        }
    }
    lappend lines ".control" "set num_threads=1" "listing e" "op" {*}$prints ".endc" ".end"
    return [join $lines \n]\n
}

# Device names of the expanded listing of a log
proc ::compsize::noise::listed_devices {log} {
    set names {}
    foreach {line name} [regexp -all -inline -line {^\s*\d+\s*:\s*(m\.\S+)\s} $log] {
        lappend names [string tolower $name]
    }
    if {[llength $names] == 0} {
        ::compsize::fail "noise: the expanded listing names no MOSFET"
    }
    return $names
}

# Terminal voltages of each device at each case
proc ::compsize::noise::biases {cell cases values ground} {
    set result [dict create]
    dict for {name entry} $cases {
        foreach device [dict get $cell devices] {
            set bias {}
            foreach key {drain gate source bulk} {
                set node [::compsize::netlist::probe $cell [case_instance $name] [dict get $device $key] $name $ground]
                if {$node eq "0"} {
                    lappend bias 0.0
                } else {
                    lappend bias [::compsize::ngspice::value $values v($node) "static case $name"]
                }
            }
            dict set result $name [dict get $device name] $bias
        }
    }
    return $result
}

# One deck of isolated copies, one for each device and case, each held at
# its terminal voltages. Its drain current is copied into 1 Ohm, where
# .noise reads the device's own drain noise density.
proc ::compsize::noise::device_deck {head cell biases} {
    variable density_band
    variable body_step
    variable drain_step
    set lines [list "noise calibration devices" {*}$head \
        "vreference reference 0 dc 0 ac 1" "rreference reference 0 1k noisy=0"]
    set analyses {}
    set prints {}
    set index 0
    dict for {case entry} $biases {
        foreach device [dict get $cell devices] {
            if {[::compsize::netlist::shorted $device]} {
                continue
            }
            incr index
            lassign [dict get $entry [dict get $device name]] drain gate source body
            set model [dict get $device model]
            set shifted [expr {[dict get $device type] eq "n" ? $body - $body_step : $body + $body_step}]
            lappend lines \
                "vd$index d$index 0 dc [format %.9g $drain]" \
                "vg$index g$index 0 dc [format %.9g $gate]" \
                "vs$index s$index 0 dc [format %.9g $source]" \
                "vb$index b$index 0 dc [format %.9g $body]" \
                "vsense$index d$index n$index 0" \
                "x$index n$index g$index s$index b$index $model [join [dict get $device parameters]]" \
                "fcopy$index o$index 0 vsense$index 1" \
                "rcopy$index o$index 0 1 noisy=0" \
                "vbody$index body$index 0 dc [format %.9g $shifted]" \
                "xbody$index d$index g$index s$index body$index $model [join [dict get $device parameters]]" \
                "vstep$index step$index 0 dc [format %.9g [expr {$drain + $drain_step}]]" \
                "xstep$index step$index g$index s$index b$index $model [join [dict get $device parameters]]"
            set inner [inner_name x$index $model]
            foreach parameter {id vth gm gds} {
                lappend prints "let ${parameter}_$index = @$inner\[$parameter\]" "print ${parameter}_$index"
            }
            lappend prints "let body_$index = @[inner_name xbody$index $model]\[vth\]" "print body_$index" \
                "let terminal_$index = abs(@[inner_name xstep$index $model]\[id\] - @${inner}\[id\]) / $drain_step" \
                "print terminal_$index"
            lappend analyses \
                "noise v(o$index) vreference lin 3 [join $density_band]" \
                "let density_$index = mean(noise[expr {2 * $index - 1}].onoise_spectrum^2)" \
                "print density_$index"
            dict set order $index [list $case [dict get $device name]]
        }
    }
    lappend lines ".control" "set num_threads=1" "op" {*}$prints {*}$analyses ".endc" ".end"
    return [list [join $lines \n]\n $order]
}

# ------------------------------------------------------------------------------
# Calibration
# ------------------------------------------------------------------------------

# Measured values of the isolated copies as device -> case -> {id vth gm
# gds density body terminal}, body being the threshold with the body
# reversed further by the body step and terminal the conductance at the
# drain terminal
proc ::compsize::noise::points {measured order} {
    set result [dict create]
    dict for {index entry} $order {
        lassign $entry case name
        foreach key {id vth gm gds density body terminal} {
            dict set result $name $case $key \
                [::compsize::ngspice::value $measured ${key}_$index "noise calibration of $name at $case"]
        }
    }
    return $result
}

# Threshold at zero body bias and slope factor of a device at one bias,
# from its threshold there and with the body reversed by the body step
proc ::compsize::noise::body_effect {type bias point} {
    variable body_step
    lassign $bias drain gate source body
    if {$type eq "n"} {
        set reverse [expr {min($drain, $source) - $body}]
    } else {
        set reverse [expr {$body - max($drain, $source)}]
    }
    set slope [expr {1.0 + (abs([dict get $point body]) - abs([dict get $point vth])) / $body_step}]
    if {$slope < 1.0 || $slope > 3.0} {
        ::compsize::fail "noise: a body effect slope of [format %.3g $slope] is outside 1 to 3"
    }
    return [list [expr {abs([dict get $point vth]) - ($slope - 1.0) * $reverse}] $slope]
}

# Smoothed pinch-off overdrives at the source and drain ends, as the
# rewrite's conduction term forms them, in the body-referred form
# (V_GB - V_T0) / n - V_XB mirrored for a PMOS
proc ::compsize::noise::overdrives {type bias threshold slope thermal_voltage} {
    lassign $bias drain gate source body
    if {$type eq "n"} {
        set pinch [expr {($gate - $body - $threshold) / $slope}]
        set forward [expr {$pinch - (min($drain, $source) - $body)}]
        set reverse [expr {$pinch - (max($drain, $source) - $body)}]
    } else {
        set pinch [expr {($body - $gate - $threshold) / $slope}]
        set forward [expr {$pinch - ($body - max($drain, $source))}]
        set reverse [expr {$pinch - ($body - min($drain, $source))}]
    }
    return [list [softplus $forward $thermal_voltage] [softplus $reverse $thermal_voltage]]
}

# The two terms of the noise conductance from the overdrives at the source
# and drain ends: (U_f - U_r)^2 / (U_f + U_r), which is U_f in saturation,
# and 2 U_f U_r / (U_f + U_r), which is the overdrive of a channel at zero
# V_DS and vanishes in saturation. Both are flat in V_DS near zero, so the
# fluctuation of a switch's own V_DS adds nothing to its noise.
proc ::compsize::noise::shape {forward reverse} {
    set sum [expr {$forward + $reverse}]
    if {$sum <= 0} {
        return {0.0 0.0}
    }
    return [list [expr {($forward - $reverse) ** 2 / $sum}] [expr {2.0 * $forward * $reverse / $sum}]]
}

proc ::compsize::noise::softplus {x scale} {
    set ratio [expr {$x / $scale}]
    if {$ratio > 40} {
        return $x
    }
    if {$ratio < -700} {
        return 0.0
    }
    return [expr {$scale * log(1.0 + exp($ratio))}]
}

proc ::compsize::noise::median {values} {
    set sorted [lsort -real $values]
    set count [llength $sorted]
    if {$count % 2} {
        return [lindex $sorted [expr {$count / 2}]]
    }
    return [expr {([lindex $sorted [expr {$count / 2 - 1}]] + [lindex $sorted [expr {$count / 2}]]) / 2.0}]
}

# Total channel width of an instance in um, from its w and m or mult
proc ::compsize::noise::channel_width {device} {
    set width {}
    set multiplier 1.0
    foreach word [dict get $device parameters] {
        if {![regexp {^([A-Za-z]+)=(.*)$} $word -> key value]} {
            continue
        }
        switch -- [string tolower $key] {
            w { set width $value }
            m - mult {
                if {![string is double -strict $value]} {
                    ::compsize::fail "noise: device [dict get $device name] has a multiplier $value that is no number"
                }
                set multiplier [expr {$multiplier * $value}]
            }
        }
    }
    if {![string is double -strict $width] || $width <= 0} {
        ::compsize::fail "noise: device [dict get $device name] has no width that is a number"
    }
    return [expr {$width * $multiplier}]
}

# Each device's calibration {a b threshold slope}. The noise conductance is
# a times the saturation term of the overdrives, which a saturated device
# gives as gamma g_m, plus b times their conduction term, which a switch in
# triode gives as its conductance. A device takes its threshold and slope
# factor from the first case, in the order given, where it conducts, a from
# the .noise density of the first where it is saturated and b from the
# terminal conductance of the first where its channel is in triode, after
# the part that a already gives. A device with no such case takes the median
# of its type per width. TEMPERATURE is in Celsius.
#
# The switch takes its conductance at the terminals rather than its .noise
# density, because the kit's noise model gives a channel at zero V_DS about
# 0.64 of 4 k T g_ds, where thermal equilibrium demands 4 k T times the
# terminal conductance and the reset noise must be kT/C. The model's own
# g_ds leaves out the diffusion resistances in series, which in the
# schematic netlist cut a 1 um reset switch from 324 uS to 241 uS.
proc ::compsize::noise::calibrate {cell biases measured order temperature} {
    variable least_current
    variable least_conductance
    variable saturated
    variable triode
    variable boltzmann
    variable charge
    set kelvin [expr {$temperature + 273.15}]
    set thermal [expr {4.0 * $boltzmann * $kelvin}]
    set thermal_voltage [expr {$boltzmann * $kelvin / $charge}]
    set points [points $measured $order]

    # Threshold and slope factor
    set form [dict create]
    foreach device [dict get $cell devices] {
        set name [dict get $device name]
        if {![dict exists $points $name]} {
            continue
        }
        set chosen [lindex [dict keys [dict get $points $name]] 0]
        dict for {case point} [dict get $points $name] {
            if {abs([dict get $point id]) > $least_current || [dict get $point gds] > $least_conductance} {
                set chosen $case
                break
            }
        }
        dict set form $name [body_effect [dict get $device type] [dict get $biases $chosen $name] \
            [dict get $points $name $chosen]]
    }

    # Saturated and triode points
    set own [dict create]
    set per_width [dict create]
    foreach field {a b} {
        foreach device [dict get $cell devices] {
            set name [dict get $device name]
            if {![dict exists $points $name]} {
                continue
            }
            set type [dict get $device type]
            lassign [dict get $form $name] threshold slope
            dict for {case point} [dict get $points $name] {
                set density [expr {[dict get $point density] / $thermal}]
                set current [expr {abs([dict get $point id])}]
                lassign [overdrives $type [dict get $biases $case $name] $threshold $slope $thermal_voltage] forward reverse
                lassign [shape $forward $reverse] saturation conduction
                if {$field eq "a" && $current > $least_current && $reverse < $saturated * $forward} {
                    dict set own $name a [expr {$density / $saturation}]
                    break
                }
                if {$field eq "b" && $reverse > $triode * $forward && $reverse > 4.0 * $thermal_voltage} {
                    set a [coefficient $own $per_width a $device]
                    dict set own $name b [expr {max(0.0, [dict get $point terminal] - $a * $saturation) / $conduction}]
                    break
                }
            }
            if {[dict exists $own $name $field]} {
                dict lappend per_width $type,$field [expr {[dict get $own $name $field] / [channel_width $device]}]
            }
        }
    }

    set result [dict create]
    foreach device [dict get $cell devices] {
        set name [dict get $device name]
        if {[dict exists $form $name]} {
            dict set result $name [list [coefficient $own $per_width a $device] \
                [coefficient $own $per_width b $device] {*}[dict get $form $name]]
        }
    }
    return $result
}

# A device's own coefficient, or the median of its type per width
proc ::compsize::noise::coefficient {own per_width field device} {
    set name [dict get $device name]
    if {[dict exists $own $name $field]} {
        return [dict get $own $name $field]
    }
    set type [dict get $device type]
    if {![dict exists $per_width $type,$field]} {
        set what [dict get {a "saturated and conducting" b "a conducting switch"} $field]
        ::compsize::fail "noise: no [expr {$type eq "n" ? "NMOS" : "PMOS"}] of the cell is $what in any static case"
    }
    return [expr {[median [dict get $per_width $type,$field]] * [channel_width $device]}]
}

# ------------------------------------------------------------------------------
# Calibration runs
# ------------------------------------------------------------------------------

# Calibration of every device of the cell at the static cases, after the
# check that every MOSFET which conducts is one that the rewrite sources.
# HEAD holds the deck lines that load the models and set the corner.
proc ::compsize::noise::calibration {head cell cases ground temperature folder} {
    set cell [::compsize::netlist::expose $cell [case_nets $cases]]
    set deck [operating_deck $head $cell $cases $ground]
    set log [::compsize::ngspice::run $deck $folder operating]
    set values [::compsize::ngspice::values $log]
    set starts [expr {2 + [coverage $head $cell $cases $ground $deck [listed_devices $log] $folder]}]
    set biases [biases $cell $cases $values $ground]
    lassign [device_deck $head $cell $biases] deck order
    set measured [::compsize::ngspice::values [::compsize::ngspice::run $deck $folder devices]]
    return [dict create sources [calibrate $cell $biases $measured $order $temperature] \
        biases $biases points [points $measured $order] starts $starts]
}

# Every listed MOSFET that is not a kit device of the cell is read once
# more, and one that conducts in any static case fails the run. Returns the
# number of ngspice starts that this took.
proc ::compsize::noise::coverage {head cell cases ground deck listed folder} {
    variable least_current
    variable least_conductance
    set known {}
    dict for {case entry} $cases {
        foreach device [dict get $cell devices] {
            lappend known [inner_name [case_instance $case].[dict get $device name] [dict get $device model]]
        }
    }
    set unknown [lmap name $listed { expr {$name in $known ? [continue] : $name} }]
    if {[llength $unknown] == 0} {
        return 0
    }
    set prints {}
    foreach name $unknown index [lsearch -all $unknown *] {
        foreach parameter {id gds} {
            lappend prints "let ${parameter}_$index = @$name\[$parameter\]" "print ${parameter}_$index"
        }
    }
    set text [regsub {\nlisting e\nop\n.*\.endc\n} $deck "\nop\n[join $prints \n]\n.endc\n"]
    set values [::compsize::ngspice::values [::compsize::ngspice::run $text $folder unknown]]
    foreach name $unknown index [lsearch -all $unknown *] {
        set current [::compsize::ngspice::value $values id_$index "noise coverage"]
        set conductance [::compsize::ngspice::value $values gds_$index "noise coverage"]
        if {abs($current) > $least_current || $conductance > $least_conductance} {
            ::compsize::fail "noise: $name conducts [format %.3g $current] A and [format %.3g $conductance] S\
                in a static case and has no noise source"
        }
    }
    return 1
}

# ------------------------------------------------------------------------------
# Static checks
# ------------------------------------------------------------------------------

# Deck of one static check, which compares the variance of the compared
# nets of a static case in a transient with the noise sources against
# .noise integrated from the inverse of the record length to half the
# inverse of the sample interval. For a single net it also measures the
# net's capacitance at 1 GHz, for the kT/C comparison.
proc ::compsize::noise::check_deck {head cell sources case entry temperature interval record} {
    lassign $entry items compare
    set cell [::compsize::netlist::expose $cell [case_nets [dict create $case $entry]]]
    set instance [case_instance $case]
    set nodes [lmap net $compare { ::compsize::netlist::probe $cell $instance $net $case VSS }]
    # The run stops half a sample off the trnoise grid, because a sample
    # on the last time point can stop ngspice with a time step too small.
    set settle [format %.6g [expr {$record / 20.0}]]
    set stop [format %.6g [expr {$record / 20.0 + $record + $interval / 2.0}]]
    set step [format %.6g $interval]

    set lines [list "noise static check $case" {*}$head ".param noise_scale=1" \
        [::compsize::netlist::rewrite $cell $sources $temperature $interval] \
        [::compsize::netlist::instance $cell $instance $case VSS] \
        {*}[case_lines $items $case VSS] \
        "vreference reference 0 dc 0 ac 1" "rreference reference 0 1k noisy=0"]
    set control [list ".control" "set num_threads=1" "op" \
        "noise v([join $nodes ,]) vreference dec 20 [format %.6g [expr {1.0 / $record}]] [format %.6g [expr {0.5 / $interval}]]" \
        "let integrated = onoise_total^2" "print integrated"]
    if {[llength $nodes] == 1} {
        lappend lines "iprobe 0 [lindex $nodes 0] dc 0 ac 1"
        lappend control "ac lin 1 1g 1g" \
            "let capacitance = imag(1 / v([lindex $nodes 0])) / (2 * pi * 1e9)" "print capacitance"
    }
    lappend control \
        "tran $step $stop 0 $step" \
        "let compared = [join [lmap node $nodes { string cat v($node) }] -]" \
        "meas tran level avg compared from=$settle to=$stop" \
        "let deviation = compared - level" \
        "meas tran spread rms deviation from=$settle to=$stop" \
        "let transient = spread^2" "print transient" ".endc"
    return [join [concat $lines $control [list .end]] \n]\n
}

# Figures of a static check's log: transient and integrated variance, for
# a single net its capacitance and kT/C, and the ratio of the transient
# variance to the REFERENCE, .noise or kT/C (thermal)
proc ::compsize::noise::check_figures {log case temperature reference} {
    variable boltzmann
    set values [::compsize::ngspice::values $log]
    set result [dict create]
    foreach key {transient integrated} {
        dict set result $key [::compsize::ngspice::value $values $key "static check $case"]
    }
    if {[dict exists $values capacitance]} {
        set capacitance [dict get $values capacitance]
        dict set result capacitance $capacitance
        dict set result thermal [expr {$boltzmann * ($temperature + 273.15) / $capacitance}]
    }
    set reference [expr {$reference eq "thermal" ? "thermal" : "integrated"}]
    dict set result ratio [expr {[dict get $result transient] / [dict get $result $reference]}]
    return $result
}

# ------------------------------------------------------------------------------
# Decision runs
# ------------------------------------------------------------------------------

# Input of one run, one difference per cycle. Each step starts half a
# clock edge late, so that every corner of the clock and the inputs falls
# midway between two trnoise samples when the sample interval is 50 ps over
# an odd number. A sample that meets another source's corner can leave
# ngspice two breakpoints a rounding error apart, and the run then stops
# with a time step too small.
proc ::compsize::noise::input_wave {context differences} {
    return [::compsize::benches::input_wave $context $differences \
        [expr {[dict get $context timing edge] / 2.0}]]
}

# Deck of one run of cycles, one input difference per cycle, which prints
# the output difference at the end of each evaluation. CONTEXT is that of
# the bench writer. The run stops half a sample short of the last period,
# off the trnoise grid, for the reason given at the static checks.
proc ::compsize::noise::decision_deck {head netlist context differences interval} {
    set timing [dict get $context timing]
    set period [dict get $timing period]
    set count [llength $differences]
    set lines [list "[dict get $context cell] noise decisions" {*}$head ".param noise_scale=1" \
        $netlist \
        [::compsize::benches::sources $context] \
        [::compsize::benches::inputs $context [input_wave $context $differences]] \
        [::compsize::benches::cell $context]]
    set step [format %.6g $interval]
    set stop [format %.6g [expr {$count * $period - $interval / 2.0}]]
    set control [list ".control" "set num_threads=1" "save v(outp) v(outn) v(vdd)" \
        "tran $step $stop 0 $step" "let difference = v(outp) - v(outn)"]
    for {set k 0} {$k < $count} {incr k} {
        lappend control "meas tran decision_$k find difference at=[format %.6g [::compsize::benches::read_time $timing $k]]"
    }
    lappend control ".endc"
    return [join [concat $lines $control [list .end]] \n]\n
}

# Runs the static checks of the topology on netlist TEXT at one CORNER
# {name temperature supply}, side by side, and returns each case's figures
# with the calibration under the key calibration
proc ::compsize::noise::static_checks {head text kit settings corner interval record folder} {
    dict with corner {}
    set topology [dict get $settings topology]
    set cell [::compsize::netlist::read $text [dict get $settings cell] $kit]
    set context [dict create vdd $supply input_cm [dict get $settings input_cm] load [dict get $settings load] \
        latch_threshold [dict get $settings latch_threshold $name] \
        pmos_threshold [dict get $settings pmos_threshold $name] bridge 1e5]
    set calibration [calibration $head $cell [::compsize::${topology}::noise_cases $context] VSS \
        $temperature [file join $folder calibration]]
    dict set context bridge [::compsize::${topology}::noise_bridge $cell [dict get $calibration points]]
    set cases [::compsize::${topology}::noise_cases $context]
    set runs {}
    dict for {case entry} $cases {
        lappend runs [list [check_deck $head $cell [dict get $calibration sources] $case $entry \
            $temperature $interval $record] [file join $folder $case] check]
    }
    set result [dict create calibration $calibration]
    foreach case [dict keys $cases] log [::compsize::ngspice::run_all $runs [dict get $settings jobs]] {
        dict set result $case [check_figures $log $case $temperature [lindex [dict get $cases $case] 2]]
    }
    return $result
}

# ==============================================================================
# Noise bench
# ==============================================================================

namespace eval ::compsize::noise {
    # Settings of the bench file, each a number but the first three
    variable settings_words   {cell kit topology}
    variable settings_numbers {input_cm clock clock_edge load interval step levels decisions span probes runs jobs}
    variable corner_values    {predicted latch_threshold pmos_threshold}

    # Method of the bench. The trnoise sample interval is 50 ps over 7, the
    # largest of the intervals that put every clock and input corner
    # midway between two samples that passed the static checks at every
    # corner.
    #   name        value
    variable method {
        interval    7.142857e-12
        step        5e-12
        levels      9
        decisions   64
        span        2.5
        probes      11
        runs        4
        jobs        4
    }
}

# ------------------------------------------------------------------------------
# Settings file
# ------------------------------------------------------------------------------

# Text of the bench's settings: the target's conditions, the method and,
# for each corner, the predicted noise and the two latch thresholds that
# place the regeneration case
proc ::compsize::noise::settings_text {target_path sizes_path target sizes quantities} {
    variable method
    set cell [dict get $target cell]
    set topology [dict get $target topology]
    set load [dict get $target load]
    set text "# Generated by bin/compsize noise-settings from $target_path, $sizes_path and the kit quantities; remake with make views\n"
    append text "# [string repeat = 78]\n# noise.tcl  $cell noise bench settings\n# [string repeat = 78]\n\n"
    append text "# Cell\n"
    foreach key {cell kit topology} {
        append text [format "set %-16s %s\n" $key [dict get $target $key]]
    }
    append text "\n# Conditions\n"
    foreach key {input_cm clock clock_edge load} {
        append text [format "set %-16s %s\n" $key [::compsize::benches::number [dict get $target $key]]]
    }
    append text "\n# Method\n"
    dict for {key value} $method {
        append text [format "set %-16s %s\n" $key $value]
    }
    append text "\n# Equations at each corner, in V\n"
    foreach corner {tt ss_cold ff_hot} {
        set corner_quantities [dict get $quantities $corner]
        set values [list \
            predicted       [dict get [::compsize::${topology}::noise $corner_quantities [dict get $sizes size] $load] value] \
            latch_threshold [::compsize::${topology}::latch_threshold $corner_quantities] \
            pmos_threshold  [::compsize::${topology}::pmos_threshold $corner_quantities]]
        foreach {name value} $values {
            append text [format "set %-24s %s\n" "$name\($corner\)" [::compsize::fixed $value 6]]
        }
    }
    return $text
}

# Settings of the bench as a dict, with predicted, latch_threshold and
# pmos_threshold as dicts by corner
proc ::compsize::noise::read_settings {path} {
    variable settings_words
    variable settings_numbers
    variable corner_values
    set values [::compsize::read_values $path]
    set result [dict create]
    foreach key [concat $settings_words $settings_numbers] {
        if {![dict exists $values $key]} {
            ::compsize::fail "$path: $key is not set"
        }
        set value [dict get $values $key]
        if {$key in $settings_numbers && (![string is double -strict $value] || $value <= 0)} {
            ::compsize::fail "$path: $key = '$value' is not a number above zero"
        }
        dict set result $key $value
    }
    foreach key {levels decisions probes runs jobs} {
        if {![string is integer -strict [dict get $result $key]]} {
            ::compsize::fail "$path: $key = '[dict get $result $key]' is not a whole number"
        }
    }
    foreach name $corner_values {
        dict set result $name [dict create]
        dict for {key value} $values {
            if {[regexp "^$name\\((\[A-Za-z0-9_]+)\\)\$" $key -> corner]} {
                if {![string is double -strict $value] || $value <= 0} {
                    ::compsize::fail "$path: $key = '$value' is not a number above zero"
                }
                dict set result $name $corner $value
            }
        }
    }
    return $result
}

# ------------------------------------------------------------------------------
# Decisions
# ------------------------------------------------------------------------------

# Level of each cycle. The levels take turns with a stride prime to their
# count, so that every level follows every other and no level sits in one
# stretch of a run.
proc ::compsize::noise::schedule {levels decisions} {
    set stride [expr {$levels / 2 + 1}]
    while {$levels > 1 && [gcd $stride $levels] != 1} {
        incr stride
    }
    set result {}
    for {set k 0} {$k < $levels * $decisions} {incr k} {
        lappend result [expr {($k * $stride) % $levels}]
    }
    return $result
}

proc ::compsize::noise::gcd {a b} {
    while {$b != 0} {
        lassign [list $b [expr {$a % $b}]] a b
    }
    return $a
}

# Decision of each cycle of a run log, 1 where OUTP won, and the number of
# slow cycles, whose outputs were less than half the supply apart when the
# evaluation ended. A slow cycle counts by the sign of its outputs, which
# regeneration has already set. A cycle that the log does not give fails
# the run, because ngspice can stop a long run early.
proc ::compsize::noise::decisions {log count supply} {
    set values [::compsize::ngspice::values $log]
    set result {}
    set slow 0
    for {set k 0} {$k < $count} {incr k} {
        if {![dict exists $values decision_$k]} {
            ::compsize::fail "noise: the run gave [llength $result] of $count decisions"
        }
        set difference [dict get $values decision_$k]
        if {$difference == 0} {
            ::compsize::fail "noise: cycle $k ended with both outputs equal"
        }
        if {abs($difference) < 0.5 * $supply} {
            incr slow
        }
        lappend result [expr {$difference > 0}]
    }
    return [list $result $slow]
}

# Deck of the coarse pass, a bisection without noise sources on the cell
# as given, as the offset bench searches
proc ::compsize::noise::coarse_deck {head netlist context probes} {
    lassign [::compsize::benches::trip_window] low high
    set control [list ".control" "set num_threads=1" "let failed = 0" \
        [::compsize::benches::search $context trip $low $high $probes] \
        "if failed > 0" "  echo \"trip_mv = failed\"" "else" \
        "  let trip_mv = 1e3 * trip" "  print trip_mv" "end" ".endc"]
    return [join [list "[dict get $context cell] noise coarse pass" {*}$head $netlist \
        [::compsize::benches::sources $context] \
        [::compsize::benches::inputs $context "dc 0"] \
        [::compsize::benches::cell $context] \
        {*}$control .end] \n]\n
}

# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

# The noise bench on the netlist that sign-off gives, at its corner.
# Returns the figures as a dict of names and values.
proc ::compsize::noise::bench {settings_path intent_folder kits_folder} {
    set started [clock milliseconds]
    foreach name {NETLIST HEADER DIR CORNER TEMP VDD} {
        if {![info exists ::env(SIGNOFF_$name)] || $::env(SIGNOFF_$name) eq ""} {
            ::compsize::fail "noise bench: SIGNOFF_$name is not set"
        }
    }
    set settings [read_settings $settings_path]
    set topology [dict get $settings topology]
    uplevel #0 [list source [file join $intent_folder $topology.tcl]]
    set kit [::compsize::kit::load $kits_folder [dict get $settings kit]]
    set text [::compsize::read_file $::env(SIGNOFF_NETLIST)]
    set corner [dict create name $::env(SIGNOFF_CORNER) temperature $::env(SIGNOFF_TEMP) supply $::env(SIGNOFF_VDD)]
    set result [measure [list ".include $::env(SIGNOFF_HEADER)"] $text $kit $settings $corner $::env(SIGNOFF_DIR)]
    dict set result noise_seconds [format %.1f [expr {([clock milliseconds] - $started) / 1000.0}]]
    return $result
}

# The bench's method on one netlist TEXT at one CORNER {name temperature
# supply}. It calibrates the sources, finds the trip point without noise,
# steps the input over the predicted sigma with noise and fits sigma. ROLES,
# when given, keeps the sources of the devices whose noise role is among
# them and the predicted sigma PREDICTED in place of the settings' one.
proc ::compsize::noise::measure {head text kit settings corner folder {roles {}} {predicted {}}} {
    dict with corner {}
    set topology [dict get $settings topology]
    foreach key {predicted latch_threshold pmos_threshold} {
        if {![dict exists $settings $key $name]} {
            ::compsize::fail "noise: the settings have no ${key}($name)"
        }
    }
    if {$predicted eq ""} {
        set predicted [dict get $settings predicted $name]
    }
    set cell [::compsize::netlist::read $text [dict get $settings cell] $kit]
    set interval [dict get $settings interval]

    # Calibration
    set cases [::compsize::${topology}::noise_cases [dict create vdd $supply \
        input_cm [dict get $settings input_cm] load [dict get $settings load] \
        latch_threshold [dict get $settings latch_threshold $name] \
        pmos_threshold [dict get $settings pmos_threshold $name] bridge 1e5]]
    set calibration [calibration $head $cell $cases VSS $temperature [file join $folder calibration]]
    set sources [dict get $calibration sources]
    if {[llength $roles] > 0} {
        foreach device [dict get $cell devices] {
            if {[::compsize::${topology}::noise_role $device] ni $roles} {
                dict unset sources [dict get $device name]
            }
        }
        if {[dict size $sources] == 0} {
            ::compsize::fail "noise: no device of the cell has the role [join $roles { or }]"
        }
    }
    set starts [dict get $calibration starts]

    # Coarse pass
    set context [dict create cell [dict get $settings cell] supply $supply \
        input_cm [dict get $settings input_cm] load [dict get $settings load] \
        step [dict get $settings step] \
        timing [dict create period [expr {1.0 / [dict get $settings clock]}] edge [dict get $settings clock_edge]]]
    set values [::compsize::ngspice::values [::compsize::ngspice::run \
        [coarse_deck $head $text $context [dict get $settings probes]] [file join $folder coarse] coarse]]
    set trip [expr {[::compsize::ngspice::value $values trip_mv "noise coarse pass"] * 1e-3}]
    incr starts

    # Levels around the trip point
    set levels [dict get $settings levels]
    set middle [expr {($levels - 1) / 2.0}]
    set spacing [expr {[dict get $settings span] * $predicted / max($middle, 1.0)}]
    set inputs {}
    for {set j 0} {$j < $levels} {incr j} {
        lappend inputs [expr {$trip + ($j - $middle) * $spacing}]
    }

    # Fine pass in runs side by side
    set order [schedule $levels [dict get $settings decisions]]
    set length [expr {int(ceil([llength $order] / double([dict get $settings runs])))}]
    dict set context step $interval
    set netlist [::compsize::netlist::rewrite $cell $sources $temperature $interval]
    set decks {}
    set parts {}
    for {set first 0} {$first < [llength $order]} {incr first $length} {
        set part [lrange $order $first [expr {$first + $length - 1}]]
        lappend parts $part
        set differences [lmap j $part { lindex $inputs $j }]
        lappend decks [list [decision_deck $head $netlist $context $differences $interval] \
            [file join $folder fine_[llength $parts]] fine]
    }
    set logs [::compsize::ngspice::run_all $decks [dict get $settings jobs]]
    incr starts [llength $decks]
    set ups [lrepeat $levels 0]
    set totals [lrepeat $levels 0]
    set slow 0
    foreach log $logs part $parts {
        lassign [decisions $log [llength $part] $supply] made late
        incr slow $late
        foreach j $part decision $made {
            lset ups $j [expr {[lindex $ups $j] + $decision}]
            lset totals $j [expr {[lindex $totals $j] + 1}]
        }
    }

    # Fit
    set counts [lmap input $inputs up $ups total $totals { list $input $up $total }]
    set path [file join $folder counts.txt]
    ::compsize::probit::write_counts $path $counts
    set fit [::compsize::probit::fit [::compsize::probit::read_counts $path]]
    set seconds 0.0
    foreach deck [glob -nocomplain -directory $folder -- */*.sp] {
        set log [file rootname $deck].log
        if {[file exists $log]} {
            set seconds [expr {$seconds + max(0.0, [::compsize::costs::modified $log] - [::compsize::costs::modified $deck])}]
        }
    }
    return [dict create \
        noise_sigma_mv       [format %.4f [expr {1e3 * [dict get $fit sigma]}]] \
        noise_sigma_error_mv [format %.4f [expr {1e3 * [dict get $fit sigma_error]}]] \
        noise_mean_mv        [format %.4f [expr {1e3 * [dict get $fit mu]}]] \
        noise_trip_mv        [format %.4f [expr {1e3 * $trip}]] \
        noise_inner_levels   [dict get $fit inner] \
        noise_decisions      [llength $order] \
        noise_slow_decisions $slow \
        ngspice_starts       $starts \
        ngspice_seconds      [format %.1f $seconds]]
}
