# ==============================================================================
# schematic.test  xschem schematic, symbol and netlist of strongarm_sky130
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require compsize

# ------------------------------------------------------------------------------
# Fixtures
# ------------------------------------------------------------------------------

set cases   [file join $root tests cases schematic]
set scratch [file join $root build tests schematic]
file delete -force $scratch
file mkdir $scratch

# xschem runs with a HOME that has no .xschem yet, as in CI
set ::env(HOME) [file join $scratch home]
file mkdir $::env(HOME)

set sizes [::compsize::sizes::read [file join $root design strongarm_sky130 sizes.tcl]]
set kit   [::compsize::kit::load [file join $root kits] sky130]
set cell  [dict get $sizes cell]

# Connectivity of the StrongARM
#   device                 role               type  drain           gate            source          body
set expected {
    Mtail                  tail               nmos  tail            CLK             VSS             VSS
    Minput_p               input              nmos  integration_p   INP             tail            VSS
    Minput_n               input              nmos  integration_n   INN             tail            VSS
    Mlatch_n_p             latch_n            nmos  latch_p         latch_n         integration_p   VSS
    Mlatch_n_n             latch_n            nmos  latch_n         latch_p         integration_n   VSS
    Mlatch_p_p             latch_p            pmos  latch_p         latch_n         VDD             VDD
    Mlatch_p_n             latch_p            pmos  latch_n         latch_p         VDD             VDD
    Mreset_integration_p   reset_integration  pmos  integration_p   CLK             VDD             VDD
    Mreset_integration_n   reset_integration  pmos  integration_n   CLK             VDD             VDD
    Mreset_latch_p         reset_latch        pmos  latch_p         CLK             VDD             VDD
    Mreset_latch_n         reset_latch        pmos  latch_n         CLK             VDD             VDD
    Moutput_n_p            output_n           nmos  OUTP            latch_p         VSS             VSS
    Moutput_p_p            output_p           pmos  OUTP            latch_p         VDD             VDD
    Moutput_n_n            output_n           nmos  OUTN            latch_n         VSS             VSS
    Moutput_p_n            output_p           pmos  OUTN            latch_n         VDD             VDD
}

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

# Writes the views into a folder of the scratch area and netlists them
proc build {name sizes} {
    global kit scratch
    set folder [file join $scratch $name]
    lassign [::compsize::schematic::write $sizes $kit $folder] sch
    return [::compsize::schematic::netlist $sch [file join $folder [dict get $sizes cell].spice]]
}

# Returns {ports PORTS lines LINES devices {NAME {nets NETS model MODEL w W l L nf NF m M}}}
proc parse {path} {
    set text [::compsize::read_file $path]
    regsub -all {\n\+} $text { } text
    set result [dict create ports {} lines {} devices {}]
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        dict lappend result lines $line
        if {[regexp {^\.subckt\s+\S+\s*(.*)$} $line -> ports]} {
            dict set result ports $ports
        } elseif {[regexp -nocase {^x(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)(.*)$} $line -> name d g s b model rest]} {
            set entry [dict create nets [list $d $g $s $b] model $model]
            foreach {- key value} [regexp -all -inline {(\w+)=(\S+)} $rest] {
                dict set entry [string tolower $key] $value
            }
            dict set result devices $name $entry
        }
    }
    return $result
}

# Runs a script that must fail, and returns its one-line message
proc failure {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return "no failure"
    }
    if {[dict get $options -errorcode] ne {COMPSIZE FAIL}} {
        return "not a compsize failure: $message"
    }
    if {[string first \n $message] >= 0} {
        return "more than one line: $message"
    }
    return "failed: $message"
}

# Device lines that differ between two netlists
proc changed {first second} {
    set before [dict get [parse $first] devices]
    set after  [dict get [parse $second] devices]
    set names {}
    foreach name [lsort -unique [concat [dict keys $before] [dict keys $after]]] {
        if {![dict exists $before $name] || ![dict exists $after $name]
                || [dict get $before $name] ne [dict get $after $name]} {
            lappend names $name
        }
    }
    return $names
}

set reference [build reference $sizes]

# ------------------------------------------------------------------------------
# Written files
# ------------------------------------------------------------------------------

test schematic-1.1 {write returns the schematic and the symbol of the cell} -body {
    lmap path [::compsize::schematic::write $sizes $kit [file join $scratch paths]] {
        file tail $path
    }
} -result [list $cell.sch $cell.sym]

test schematic-1.2 {the first line of each view names its generator and make views} -body {
    set problems {}
    foreach path [glob -directory [file join $scratch reference] *.sch *.sym] {
        set first [lindex [split [::compsize::read_file $path] \n] 0]
        if {![string match "\\* Generated by bin/compsize schematic from *sizes.tcl; remake with make views" $first]} {
            lappend problems "[file tail $path]: $first"
        }
    }
    set problems
} -result {}

# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

test schematic-2.1 {the netlist holds every device of the sizes with its W, L and nf} -body {
    set devices [dict get [parse $reference] devices]
    set problems {}
    foreach {name role type drain gate source body} $expected {
        if {![dict exists $devices $name]} {
            lappend problems "$name: missing"
            continue
        }
        set entry [dict get $devices $name]
        set size  [dict get $sizes size $role]
        foreach {key wanted} [list w [dict get $size w] l [dict get $size l] nf [dict get $size nf] m 1] {
            if {![dict exists $entry $key] || [dict get $entry $key] != $wanted} {
                lappend problems "$name: $key is [expr {[dict exists $entry $key] ? [dict get $entry $key] : {missing}}], not $wanted"
            }
        }
        if {[dict get $entry model] ne [dict get $kit $type]} {
            lappend problems "$name: model [dict get $entry model]"
        }
    }
    list [dict size $devices] $problems
} -result {15 {}}

test schematic-2.2 {every device sits on the nets of the StrongARM} -body {
    set devices [dict get [parse $reference] devices]
    set problems {}
    foreach {name role type drain gate source body} $expected {
        if {[dict exists $devices $name] && [dict get $devices $name nets] ne [list $drain $gate $source $body]} {
            lappend problems "$name: [dict get $devices $name nets]"
        }
    }
    set problems
} -result {}

test schematic-2.3 {netlisting made the .xschem folder that the empty HOME lacked} -body {
    file isdirectory [file join $::env(HOME) .xschem]
} -result 1

test schematic-2.4 {a second netlist of the same schematic gives the same bytes} -body {
    set again [::compsize::schematic::netlist [file join $scratch reference $cell.sch] \
        [file join $scratch reference again.spice]]
    string equal [::compsize::read_file $reference] [::compsize::read_file $again]
} -result 1

# ------------------------------------------------------------------------------
# Sizes
# ------------------------------------------------------------------------------

test schematic-3.1 {a changed size changes the devices of its role only} -body {
    set changed [dict get $sizes size reset_latch w]
    set changed [expr {$changed + 0.5}]
    set wider $sizes
    dict set wider size reset_latch w $changed
    set netlist [build wider $wider]
    set devices [dict get [parse $netlist] devices]
    list [changed $reference $netlist] \
        [expr {[dict get $devices Mreset_latch_p w] == $changed}] \
        [expr {[dict get $devices Mreset_latch_n w] == $changed}]
} -result {{Mreset_latch_n Mreset_latch_p} 1 1}

# ------------------------------------------------------------------------------
# Ports and symbol
# ------------------------------------------------------------------------------

test schematic-4.1 {the subckt line lists the ports in order} -body {
    lindex [dict get [parse $reference] lines] 0
} -result ".subckt $cell INP INN CLK OUTP OUTN VDD VSS"

test schematic-4.2 {an instance of the symbol netlists with its pins in port order} -body {
    set folder [file join $scratch reference]

    # Pins of the parent on the symbol's pins, read from its pin boxes
    set records {}
    foreach {- x1 y1 x2 y2 name direction} [regexp -all -inline -line \
            {^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\S+) dir=(\S+)\}} [::compsize::read_file [file join $folder $cell.sym]]] {
        set symbol [dict get {in ipin out opin inout iopin} $direction]
        lappend records [format "C {devices/%s.sym} %g %g 0 0 {name=p%s lab=%s}" \
            $symbol [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}] $name [string tolower $name]]
    }
    set parent [file join $scratch symbol parent.sch]
    ::compsize::write_file $parent [join [list \
        "v {xschem version=3.4.7 file_version=1.2}" "G {}" "K {}" "V {}" "S {}" "E {}" \
        "C {[file join $folder $cell.sym]} 0 0 0 0 {name=x1}" {*}$records] \n]\n
    set netlist [::compsize::schematic::netlist $parent [file join $scratch symbol parent.spice] $kit]
    lsearch -all -inline -regexp [split [::compsize::read_file $netlist] \n] {^x1\s}
} -result [list "x1 inp inn clk outp outn vdd vss $cell"]

# ------------------------------------------------------------------------------
# Ideal elements
# ------------------------------------------------------------------------------

test schematic-5.1 {the netlist holds only kit transistors} -body {
    set problems {}
    foreach line [dict get [parse $reference] lines] {
        if {[regexp {^\.(subckt|ends)(\s|$)} $line]} {
            continue
        }
        if {![regexp -nocase {^x\S+\s+\S+\s+\S+\s+\S+\s+\S+\s+(\S+)\s} $line -> model]
                || $model ni [list [dict get $kit nmos] [dict get $kit pmos]]} {
            lappend problems $line
        }
    }
    set problems
} -result {}

test schematic-5.2 {the schematic places kit transistors, ports and labels only} -body {
    set allowed [list [dict get $kit xschem_nmos] [dict get $kit xschem_pmos] \
        devices/ipin.sym devices/opin.sym devices/iopin.sym devices/lab_pin.sym]
    set problems {}
    foreach {- symbol} [regexp -all -inline -line {^C \{([^\}]+)\}} \
            [::compsize::read_file [file join $scratch reference $cell.sch]]] {
        if {$symbol ni $allowed} {
            lappend problems $symbol
        }
    }
    set problems
} -result {}

# ------------------------------------------------------------------------------
# Rebuild
# ------------------------------------------------------------------------------

test schematic-6.1 {the same inputs give the same bytes} -body {
    set first  [::compsize::schematic::write $sizes $kit [file join $scratch again_first]]
    set second [::compsize::schematic::write $sizes $kit [file join $scratch again_second]]
    lmap one $first two $second {
        string equal [::compsize::read_file $one] [::compsize::read_file $two]
    }
} -result {1 1}

# ------------------------------------------------------------------------------
# Failures
# ------------------------------------------------------------------------------

test schematic-7.1 {a sizes dict missing a role fails and writes nothing} -body {
    set partial $sizes
    dict unset partial size tail
    set folder [file join $scratch partial]
    list [failure {::compsize::schematic::write $partial $kit $folder}] [file exists $folder]
} -match glob -result {{failed: *size(tail) is missing} 0}

test schematic-7.2 {a finger count that is not whole fails and writes nothing} -body {
    set fractional $sizes
    dict set fractional size input nf 2.5
    set folder [file join $scratch fractional]
    list [failure {::compsize::schematic::write $fractional $kit $folder}] [file exists $folder]
} -match glob -result {{failed: *size(input) has nf = 2.5*} 0}

test schematic-8.1 {a garbled schematic fails in xschem and leaves no netlist} -body {
    set output [file join $scratch garbled garbled.spice]
    list [failure {::compsize::schematic::netlist [file join $cases garbled.sch] $output}] \
        [file exists $output]
} -match glob -result {{failed: *garbled.sch: xschem exited with status *} 0}

test schematic-8.2 {a schematic that netlists to no device fails} -body {
    set output [file join $scratch empty empty.spice]
    list [failure {::compsize::schematic::netlist [file join $cases empty.sch] $output}] \
        [file exists $output]
} -match glob -result {{failed: *empty.sch: the netlist is empty*} 0}

test schematic-8.3 {a missing schematic fails} -body {
    failure {::compsize::schematic::netlist [file join $cases absent.sch] [file join $scratch absent.spice]}
} -match glob -result {failed: *absent.sch: cannot be read}

test schematic-8.4 {xschem missing from PATH fails} -setup {
    set path $::env(PATH)
    set ::env(PATH) [file join $scratch nothing]
} -body {
    failure {::compsize::schematic::netlist [file join $scratch reference $cell.sch] [file join $scratch nopath.spice]}
} -cleanup {
    set ::env(PATH) $path
} -result {failed: xschem is not on PATH}

cleanupTests
