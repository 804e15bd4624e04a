# ==============================================================================
# schematic.tcl  xschem schematic, symbol and netlist of a cell
# ==============================================================================

namespace eval ::compsize::schematic {
    variable version {xschem version=3.4.7 file_version=1.2}

    # Ports in subckt order, each on the net it names
    #   port  symbol             x     y     flip
    variable ports {
        INP   devices/ipin.sym   -140  -20   0
        INN   devices/ipin.sym    140  -20   1
        CLK   devices/ipin.sym   -300  120   0
        OUTP  devices/opin.sym    360  120   0
        OUTN  devices/opin.sym    680  120   0
        VDD   devices/iopin.sym  -540 -320   1
        VSS   devices/iopin.sym     0  170   1
    }

    # Devices, placed with the kit's pin offsets
    #   name                   role               type  x     y     flip  drain           gate            source          body
    variable devices {
        Mtail                  tail               nmos   -20  120   0     tail            CLK             VSS             VSS
        Minput_p               input              nmos  -120  -20   0     integration_p   INP             tail            VSS
        Minput_n               input              nmos   120  -20   1     integration_n   INN             tail            VSS
        Mlatch_n_p             latch_n            nmos  -120 -140   0     latch_p         latch_n         integration_p   VSS
        Mlatch_n_n             latch_n            nmos   120 -140   1     latch_n         latch_p         integration_n   VSS
        Mlatch_p_p             latch_p            pmos  -120 -260   0     latch_p         latch_n         VDD             VDD
        Mlatch_p_n             latch_p            pmos   120 -260   1     latch_n         latch_p         VDD             VDD
        Mreset_integration_p   reset_integration  pmos  -560 -140   0     integration_p   CLK             VDD             VDD
        Mreset_integration_n   reset_integration  pmos   560 -140   1     integration_n   CLK             VDD             VDD
        Mreset_latch_p         reset_latch        pmos  -340 -260   0     latch_p         CLK             VDD             VDD
        Mreset_latch_n         reset_latch        pmos   340 -260   1     latch_n         CLK             VDD             VDD
        Moutput_p_p            output_p           pmos   300   70   0     OUTP            latch_p         VDD             VDD
        Moutput_n_p            output_n           nmos   300  170   0     OUTP            latch_p         VSS             VSS
        Moutput_p_n            output_p           pmos   620   70   0     OUTN            latch_n         VDD             VDD
        Moutput_n_n            output_n           nmos   620  170   0     OUTN            latch_n         VSS             VSS
    }

    # Wires as polylines of pins and corners
    variable wires {
        {Mreset_integration_p.S {-540 -320} {-320 -320} {-100 -320} {100 -320} {320 -320} {540 -320} Mreset_integration_n.S}
        {Mreset_latch_p.S {-320 -320}}
        {Mlatch_p_p.S {-100 -320}}
        {Mlatch_p_n.S {100 -320}}
        {Mreset_latch_n.S {320 -320}}
        {Mlatch_p_p.D {-100 -200} Mlatch_n_p.D}
        {Mlatch_p_n.D {100 -200} Mlatch_n_n.D}
        {Mreset_latch_p.D {-320 -200} {-100 -200}}
        {Mreset_latch_n.D {320 -200} {100 -200}}
        {Mlatch_n_p.S {-100 -80} Minput_p.D}
        {Mlatch_n_n.S {100 -80} Minput_n.D}
        {Mreset_integration_p.D {-540 -80} {-100 -80}}
        {Mreset_integration_n.D {540 -80} {100 -80}}
        {Minput_p.S {-100 40} {0 40} {100 40} Minput_n.S}
        {{-300 120} Mtail.G}
        {{0 40} {0 60} Mtail.D}
        {Mtail.S {0 170}}
        {{240 120} {280 120}}
        {Moutput_p_p.G {280 120} Moutput_n_p.G}
        {Moutput_p_p.D {320 120} Moutput_n_p.D}
        {{320 120} {360 120}}
        {{560 120} {600 120}}
        {Moutput_p_n.G {600 120} Moutput_n_n.G}
        {Moutput_p_n.D {640 120} Moutput_n_n.D}
        {{640 120} {680 120}}
    }

    # Names of the wired nets, at wire ends that leave room for the text. The
    # other pins get a label of their own.
    #   net             x     y     text
    variable names {
        latch_p         -100 -200   right
        latch_n          100 -200   left
        integration_p   -540  -80   left
        integration_n    540  -80   right
        tail               0   60   right
        latch_p          240  120   left
        latch_n          560  120   left
    }

    # Lengths of the stubs that carry the labels of sources and bodies
    variable source_stub 20
    variable body_stub   30
}

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

# Fixed point without trailing zeros, so that a rebuild gives the same bytes
proc ::compsize::schematic::number {value digits} {
    set text [::compsize::fixed $value $digits]
    regsub {\.?0+$} $text {} text
    return $text
}

# Returns pin name -> {x y} of a kit symbol, read from its pin boxes
proc ::compsize::schematic::symbol_pins {path} {
    set pins [dict create]
    foreach line [split [::compsize::read_file $path] \n] {
        if {[regexp {^B 5 (\S+) (\S+) (\S+) (\S+) \{(.*)\}\s*$} $line -> x1 y1 x2 y2 properties]
                && [regexp {(?:^|\s)name=(\S+)} $properties -> name]} {
            dict set pins $name [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
        }
    }
    foreach name {D G S B} {
        if {![dict exists $pins $name]} {
            ::compsize::fail "$path: the symbol has no pin $name"
        }
    }
    return $pins
}

# ------------------------------------------------------------------------------
# Checks of the inputs
# ------------------------------------------------------------------------------

proc ::compsize::schematic::check_sizes {sizes} {
    if {![dict exists $sizes cell] || ![regexp {^[A-Za-z][A-Za-z0-9_]*$} [dict get $sizes cell]]} {
        ::compsize::fail "sizes: the cell has no usable name"
    }
    set cell [dict get $sizes cell]
    foreach role $::compsize::sizes::roles {
        if {![dict exists $sizes size $role]} {
            ::compsize::fail "sizes of $cell: size($role) is missing"
        }
        set entry [dict get $sizes size $role]
        foreach key {w l nf} {
            if {![dict exists $entry $key] || ![string is double -strict [dict get $entry $key]]
                    || [dict get $entry $key] <= 0} {
                ::compsize::fail "sizes of $cell: size($role) needs a number above zero for $key"
            }
        }
        set fingers [dict get $entry nf]
        if {$fingers != round($fingers)} {
            ::compsize::fail "sizes of $cell: size($role) has nf = $fingers, which is not a whole number"
        }
    }
}

proc ::compsize::schematic::kit_symbols {kit} {
    foreach key {pdk xschem_nmos xschem_pmos} {
        if {![dict exists $kit $key]} {
            ::compsize::fail "kit: $key is not set"
        }
    }
    if {![info exists ::env(PDK_ROOT)]} {
        ::compsize::fail "kit [dict get $kit pdk]: PDK_ROOT is not set"
    }
    set library [file join $::env(PDK_ROOT) [dict get $kit pdk] libs.tech xschem]
    foreach type {nmos pmos} {
        set reference [dict get $kit xschem_$type]
        set path [file join $library $reference]
        if {![file readable $path]} {
            ::compsize::fail "kit [dict get $kit pdk]: the xschem symbol $path cannot be read"
        }
        dict set result $type [dict create reference $reference pins [symbol_pins $path]]
    }
    return $result
}

# ------------------------------------------------------------------------------
# Schematic
# ------------------------------------------------------------------------------

proc ::compsize::schematic::schematic_text {sizes symbols} {
    variable version
    variable ports
    variable devices
    variable wires
    variable names
    variable source_stub
    variable body_stub
    set cell [dict get $sizes cell]
    set lines [list \
        "* Generated by bin/compsize schematic from design/$cell/sizes.tcl; remake with make views" \
        "v {$version}" "G {}" "K {}" "V {}" "S {}" "E {}"]

    # Pin positions
    set position [dict create]
    foreach {name role type x y flip drain gate source body} $devices {
        dict for {pin offset} [dict get $symbols $type pins] {
            lassign $offset dx dy
            dict set position $name.$pin [list [expr {$flip ? $x - $dx : $x + $dx}] [expr {$y + $dy}]]
        }
    }

    # Wires
    set covered [dict create]
    set segments {}
    foreach polyline $wires {
        set points {}
        foreach point $polyline {
            if {[llength $point] == 1} {
                dict set covered $point 1
                set point [dict get $position $point]
            }
            lappend points $point
        }
        foreach from [lrange $points 0 end-1] to [lrange $points 1 end] {
            lappend segments [concat $from $to]
        }
    }
    foreach {port symbol x y flip} $ports {
        dict for {pin point} $position {
            if {[lindex $point 0] == $x && [lindex $point 1] == $y} {
                dict set covered $pin 1
            }
        }
    }

    # Labels of the remaining pins
    # A gate is labelled on its pin. Sources and drains get a vertical stub
    # and bodies a horizontal one, so that no label covers the texts that
    # the kit's symbols draw beside the device.
    set labels {}
    foreach {net x y side} $names {
        lappend labels [list $x $y $side $net]
    }
    foreach {name role type x y flip drain gate source body} $devices {
        set outward [expr {$flip ? -1 : 1}]
        foreach pin {D G S B} net [list $drain $gate $source $body] {
            if {[dict exists $covered $name.$pin]} {
                continue
            }
            lassign [dict get $position $name.$pin] px py
            switch -- $pin {
                G {
                    lappend labels [list $px $py [expr {$flip ? "right" : "left"}] $net]
                }
                B {
                    set end [expr {$px + $outward * $body_stub}]
                    lappend segments [list $px $py $end $py]
                    lappend labels [list $end $py [expr {$flip ? "left" : "right"}] $net]
                }
                default {
                    set end [expr {$py < $y ? $py - $source_stub : $py + $source_stub}]
                    lappend segments [list $px $py $px $end]
                    lappend labels [list $px $end [expr {$flip ? "right" : "left"}] $net]
                }
            }
        }
    }

    # Records
    foreach segment $segments {
        lappend lines "N [join [lmap value $segment {number $value 4}]] {}"
    }
    set count 0
    foreach {port symbol x y flip} $ports {
        incr count
        lappend lines "C {$symbol} $x $y 0 $flip {name=p$count lab=$port}"
    }
    foreach {name role type x y flip drain gate source body} $devices {
        set entry [dict get $sizes size $role]
        set properties [join [list \
            name=$name \
            W=[number [dict get $entry w] 6] \
            L=[number [dict get $entry l] 6] \
            nf=[expr {round([dict get $entry nf])}] \
            mult=1] \n]
        lappend lines "C {[dict get $symbols $type reference]} $x $y 0 $flip {$properties\n}"
    }
    set count 0
    foreach label $labels {
        lassign $label x y side net
        incr count
        lappend lines [format "C {devices/lab_pin.sym} %s %s 0 %d {name=l%d sig_type=std_logic lab=%s}" \
            [number $x 4] [number $y 4] [expr {$side eq "right"}] $count $net]
    }
    lappend lines "T {$cell} -760 -440 0 0 0.6 0.6 {}"
    return "[join $lines \n]\n"
}

# ------------------------------------------------------------------------------
# Symbol
# ------------------------------------------------------------------------------

proc ::compsize::schematic::symbol_text {cell} {
    variable version

    # Pins in subckt order
    # xschem takes the port order of the cell's subckt from the pin boxes of
    # the symbol beside the schematic, even when it netlists the schematic as
    # the top level.
    #   port  direction  x     y     stub end
    set pins {
        INP   in         -120  -40   -100  -40
        INN   in         -120  -20   -100  -20
        CLK   in         -120   40   -100   40
        OUTP  out         120  -40    100  -40
        OUTN  out         120  -20    100  -20
        VDD   inout         0  -90      0  -70
        VSS   inout         0   90      0   70
    }
    set lines [list \
        "* Generated by bin/compsize schematic from design/$cell/sizes.tcl; remake with make views" \
        "v {$version}" \
        "G {}" \
        "K {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n}" \
        "V {}" "S {}" "E {}"]

    # Body
    lappend lines \
        "L 4 -100 -70 100 -70 {}" \
        "L 4 100 -70 100 70 {}" \
        "L 4 100 70 -100 70 {}" \
        "L 4 -100 70 -100 -70 {}"
    foreach {port direction x y endx endy} $pins {
        lappend lines "L 4 $x $y $endx $endy {}"
    }

    # Pins
    foreach {port direction x y endx endy} $pins {
        lappend lines [format "B 5 %s %s %s %s {name=%s dir=%s}" \
            [number [expr {$x - 2.5}] 4] [number [expr {$y - 2.5}] 4] \
            [number [expr {$x + 2.5}] 4] [number [expr {$y + 2.5}] 4] $port $direction]
    }

    # Texts
    foreach {port direction x y endx endy} $pins {
        switch -- $direction {
            in      {lappend lines "T {$port} [expr {$endx + 5}] [expr {$endy - 6}] 0 0 0.2 0.2 {}"}
            out     {lappend lines "T {$port} [expr {$endx - 5}] [expr {$endy - 6}] 0 1 0.2 0.2 {}"}
            default {
                set offset [expr {$endy < 0 ? 5 : -17}]
                lappend lines "T {$port} [expr {$endx - 10}] [expr {$endy + $offset}] 0 0 0.2 0.2 {}"
            }
        }
    }
    lappend lines \
        "T {@symname} 0 20 0 0 0.3 0.3 {hcenter=true}" \
        "T {@name} 100 -90 0 1 0.25 0.25 {}"
    return "[join $lines \n]\n"
}

# ------------------------------------------------------------------------------
# Writer
# ------------------------------------------------------------------------------

# Every input is checked before the first file is written, so that a bad
# sizes dict leaves the folder as it was.
proc ::compsize::schematic::write {sizes kit folder} {
    check_sizes $sizes
    set symbols [kit_symbols $kit]
    set cell [dict get $sizes cell]
    set schematic [schematic_text $sizes $symbols]
    set symbol [symbol_text $cell]

    set paths [list [file join $folder $cell.sch] [file join $folder $cell.sym]]
    ::compsize::write_file [lindex $paths 0] $schematic
    ::compsize::write_file [lindex $paths 1] $symbol
    return $paths
}

# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

# Returns the xschemrc of the kit, or without a kit that of the one kit under
# PDK_ROOT that holds every kit symbol placed in the schematic.
proc ::compsize::schematic::rcfile {sch kit} {
    if {![info exists ::env(PDK_ROOT)]} {
        ::compsize::fail "$sch: PDK_ROOT is not set"
    }
    if {$kit ne ""} {
        set path [file join $::env(PDK_ROOT) [dict get $kit pdk] libs.tech xschem xschemrc]
        if {![file readable $path]} {
            ::compsize::fail "$sch: the kit's xschemrc $path cannot be read"
        }
        return $path
    }
    set references {}
    foreach {line reference} [regexp -all -inline -line {^C \{([^\}]+)\}} [::compsize::read_file $sch]] {
        if {[file pathtype $reference] eq "relative" && [string first / $reference] > 0
                && ![string match devices/* $reference]} {
            lappend references $reference
        }
    }
    set found {}
    foreach pdk [lsort [glob -nocomplain -type d -directory $::env(PDK_ROOT) *]] {
        set library [file join $pdk libs.tech xschem]
        if {![file readable [file join $library xschemrc]]} {
            continue
        }
        set complete 1
        foreach reference [lsort -unique $references] {
            if {![file readable [file join $library $reference]]} {
                set complete 0
            }
        }
        if {$complete} {
            lappend found [file join $library xschemrc]
        }
    }
    if {[llength $found] != 1} {
        ::compsize::fail "$sch: [llength $found] kits under $::env(PDK_ROOT) hold its symbols and an xschemrc, so the kit must be given"
    }
    return [lindex $found 0]
}

proc ::compsize::schematic::netlist {sch output {kit {}}} {
    if {![file isfile $sch] || ![file readable $sch]} {
        ::compsize::fail "$sch: cannot be read"
    }
    if {![info exists ::env(HOME)] || $::env(HOME) eq ""} {
        ::compsize::fail "HOME is not set, and xschem needs it"
    }
    set rcfile [rcfile $sch $kit]
    set cell [file rootname [file tail $sch]]

    # Make HOME/.xschem first, because where it is missing some xschem runs
    # exit 1 with no netlist. Undo in memory keeps runs that start together
    # apart. top_is_subckt makes the top level a .subckt in the kit's
    # simulation format, whose diffusion areas and perimeters the
    # schematic-level runs need, and which LVS also reads.
    file mkdir [file join $::env(HOME) .xschem]
    set folder [file join [file dirname $output] .[file tail $output].xschem[pid]]
    file delete -force $folder
    file mkdir $folder
    set settings {set undo_type memory; set top_is_subckt 1}
    try {
        set status [catch {
            exec xschem -n -s -q -x -l [file join $folder xschem.log] --rcfile $rcfile --tcl $settings \
                -o $folder -N $cell.spice $sch < /dev/null >& [file join $folder xschem.out]
        } message options]

        # xschem exits 0 on a file it cannot parse, so its log is read too
        set said {}
        foreach name {xschem.log xschem.out} {
            if {[file exists [file join $folder $name]]} {
                lappend said {*}[lsearch -all -inline -regexp \
                    [split [::compsize::read_file [file join $folder $name]] \n] \
                    {^Error:|malformed|[Nn]ot found|IS MISSING}]
            }
        }
        set said [string trim [lindex $said 0]]
        if {$status != 0} {
            set code [dict get $options -errorcode]
            if {[lindex $code 0] eq "CHILDSTATUS"} {
                set reason "xschem exited with status [lindex $code 2]"
            } elseif {[lrange $code 0 1] eq {POSIX ENOENT}} {
                ::compsize::fail "xschem is not on PATH"
            } else {
                set reason "xschem failed ([lindex [split $message \n] 0])"
            }
            if {$said ne ""} {
                append reason ", saying: $said"
            }
            ::compsize::fail "$sch: $reason"
        }
        if {$said ne ""} {
            ::compsize::fail "$sch: xschem said: $said"
        }
        set written [file join $folder $cell.spice]
        if {![file exists $written] || [file size $written] == 0} {
            ::compsize::fail "$sch: xschem wrote no netlist"
        }
        set text [::compsize::read_file $written]
    } finally {
        file delete -force $folder
    }

    # Netlist contents
    if {![regexp -line "^\\.subckt ${cell}(\\s|\$)" $text]} {
        ::compsize::fail "$sch: the netlist has no .subckt $cell line"
    }
    if {![regexp -line {^\.ends\s*$} $text]} {
        ::compsize::fail "$sch: the netlist has no .ends line"
    }
    if {![regexp -line {^[A-Za-z]} $text]} {
        ::compsize::fail "$sch: the netlist is empty, it holds no device"
    }
    if {[regexp -line {^\*.*IS MISSING} $text line]} {
        ::compsize::fail "$sch: the netlist misses a symbol ([string trim $line {* }])"
    }

    # The first line of xschem names the schematic by its absolute path, which
    # would change the bytes from one checkout to the next.
    set lines [split $text \n]
    if {[string match "\*\* sch_path:*" [lindex $lines 0]]} {
        set lines [lrange $lines 1 end]
    }
    set header "* Generated by xschem -n -s -q -x from $sch; remake with make views"
    ::compsize::write_file $output [join [linsert $lines 0 $header] \n]
    return $output
}
