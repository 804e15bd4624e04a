# ==============================================================================
# measure.test  kit quantities against fresh ngspice runs
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require compsize

# ------------------------------------------------------------------------------
# Fixtures
# ------------------------------------------------------------------------------

set scratch [file join $root build tests measure]
file delete -force $scratch
file mkdir $scratch
set kit [::compsize::kit::load [file join $root kits] sky130]
set quantities [::compsize::measure::corner $kit tt [file join $scratch table]]
set nmos [dict get $kit nmos]
set pmos [dict get $kit pmos]

# One fresh run at tt with a device for each checked point, each device
# built by hand and not by the measurement's deck writer
proc fresh {} {
    global kit nmos pmos scratch
    set deck "* fresh points at tt\n[::compsize::ngspice::models $kit tt]\n.temp 27\n"
    append deck "vsupply supply 0 1.8\nvgate gate 0 0.9\nvsource source 0 0.1\nvhalf half 0 0.9\n"
    append deck "vbody body 0 0.9\n"
    append deck "xinput supply gate source 0 $nmos w=1 l=0.3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58\n"
    append deck "xtail source supply 0 0 $nmos w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58\n"
    append deck "xthreshold supply supply body 0 $nmos w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58\n"
    append deck "xon 0 0 supply supply $pmos w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58\n"

    # Gate charge of a switched NMOS, for its capacitance
    append deck "vramp ramp 0 pwl(0 0 0.1n 0 1.1n 1.8)\nvsense ramp ramp_gate 0\n"
    append deck "xcharge 0 ramp_gate 0 0 $nmos w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58\n"
    append deck ".control\nop\n"
    foreach {model name parameter} [list $nmos input id $nmos tail id $nmos threshold vth $pmos on id] {
        append deck "print @m.x$name.m$model\[$parameter\]\n"
    }
    append deck "tran 2p 1.2n\nmeas tran gate_charge integ i(vsense) from=0 to=1.2n\n.endc\n.end\n"
    return [::compsize::ngspice::values [::compsize::ngspice::run $deck [file join $scratch fresh] fresh]]
}
set points [fresh]

proc near {measured expected tolerance} {
    return [expr {abs($measured - $expected) <= $tolerance * abs($expected)}]
}

proc probe {model name parameter} {
    global points
    return [::compsize::ngspice::value $points "@m.x$name.m$model\[$parameter\]" fresh]
}

# ------------------------------------------------------------------------------
# Tables against fresh points
# ------------------------------------------------------------------------------

test measure-1.1 {the input table at L = 0.30 um and V_S = 0.10 V holds the fresh drain current} -body {
    set row [lsearch -exact [dict get $quantities input 0.30] 0.10]
    set table_current [lindex [dict get $quantities input 0.30] [expr {$row + 1}]]
    near $table_current [probe $nmos input id] 0.02
} -result 1

test measure-1.2 {the tail table at V_DS = 0.10 V holds the fresh triode current} -body {
    set row [lsearch -exact [dict get $quantities tail] 0.10]
    near [lindex [dict get $quantities tail] [expr {$row + 1}]] [probe $nmos tail id] 0.02
} -result 1

test measure-1.3 {the threshold table at V_SB = 0.90 V holds the fresh threshold} -body {
    set row [lsearch -exact [dict get $quantities threshold_n] 0.90]
    near [lindex [dict get $quantities threshold_n] [expr {$row + 1}]] [probe $nmos threshold vth] 0.02
} -result 1

test measure-1.4 {the PMOS on-current matches a fresh device fully on} -body {
    near [dict get $quantities on_p id] [expr {abs([probe $pmos on id])}] 0.02
} -result 1

# The small-signal gate capacitance at full gate voltage and the charge of a
# 0 to 1.8 V gate swing differ, because the gate is depleted below its
# threshold. A factor of two in either would show here.
test measure-1.5 {the gate capacitance per width is near the charge of a full gate swing} -body {
    set swing [expr {abs([::compsize::ngspice::value $points gate_charge fresh]) / 1.8}]
    near [dict get $quantities on_n cgg] $swing 0.35
} -result 1

test measure-1.6 {the gate swing charge per width matches a fresh ramp of a gate} -body {
    set swing [expr {abs([::compsize::ngspice::value $points gate_charge fresh]) / 1.8}]
    near [dict get $quantities gate_swing_n] $swing 0.02
} -result 1

test measure-1.7 {gamma of the input device lies between 0.5 and 3} -body {
    set gamma [dict get $quantities gamma]
    expr {$gamma > 0.5 && $gamma < 3.0}
} -result 1

# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

test measure-2.1 {a name that ngspice never printed fails on one line} -body {
    list [catch {::compsize::ngspice::value [dict create a 1.0] missing here} message] $message
} -result {1 {here: ngspice printed no value for missing}}

test measure-2.2 {a printed value that is no number fails} -body {
    list [catch {::compsize::ngspice::values "gain = nan\n"} message] $message
} -result {1 {ngspice printed gain = nan, which is not a number}}

test measure-2.3 {a deck that ngspice cannot run fails and names the deck} -body {
    set status [catch {::compsize::ngspice::run "* broken\nx1 a b nosuchmodel\n.end\n" [file join $scratch broken] broken} message]
    list $status [string match "ngspice on *broken.sp*" $message]
} -result {1 1}

test measure-2.4 {a corner whose model section is missing fails to load the kit} -body {
    set folder [file join $scratch kits]
    file delete -force $folder
    file mkdir [file join $folder sky130]
    set text [::compsize::read_file [file join $root kits sky130 kit.tcl]]
    ::compsize::write_file [file join $folder sky130 kit.tcl] [string map {"section ss " "section nosection "} $text]
    list [catch {::compsize::kit::load $folder sky130} message] [string match "*section nosection is not in*" $message]
} -result {1 1}

test measure-2.5 {a run whose log holds an error line fails, as does a failed measure} -body {
    set results {}
    foreach {name control} {
        error   {echo Error: a line that voids the run}
        measure {tran 1n 2n
meas tran late find v(a) at=1}
    } {
        set deck "* $name\nv1 a 0 1\nr1 a 0 1k\n.control\nop\n$control\n.endc\n.end\n"
        lappend results [catch {::compsize::ngspice::run $deck [file join $scratch $name] $name} message]
    }
    set results
} -result {1 1}

test measure-2.6 {a model section that the kit's library lacks fails} -body {
    set kit [::compsize::kit::load [file join $root kits] sky130]
    dict set kit corners [dict create tt {section nosection mismatch tt_mm vdd 1.8 temp 27}]
    list [catch {::compsize::ngspice::section_lines $kit tt} message] [string match "*no section nosection" $message]
} -result {1 1}

# ------------------------------------------------------------------------------
# Runs side by side
# ------------------------------------------------------------------------------

# A deck that prints VALUE after a transient of LENGTH
proc printing {value length} {
    return "* value $value\nv1 a 0 $value\nr1 a 0 1k\nc1 a 0 1p\n.control\ntran 1n $length\nlet level = v(a)\[length(v(a)) - 1\]\nprint level\n.endc\n.end\n"
}

test measure-3.1 {runs side by side give their logs in the order given, the longer run first or last} -body {
    set results {}
    foreach lengths {{20u 1n} {1n 20u}} {
        set runs {}
        foreach value {1.5 0.5} length $lengths {
            lappend runs [list [printing $value $length] [file join $scratch side $value] run]
        }
        lappend results [lmap log [::compsize::ngspice::run_all $runs 2] {
            ::compsize::ngspice::value [::compsize::ngspice::values $log] level side
        }]
    }
    set results
} -result {{1.5 0.5} {1.5 0.5}}

test measure-3.2 {runs side by side with a failing one fail} -body {
    set runs [list [list [printing 1.0 1n] [file join $scratch failing good] run] \
        [list "* broken\nx1 a b nosuchmodel\n.end\n" [file join $scratch failing broken] run]]
    list [catch {::compsize::ngspice::run_all $runs 2} message] [string match "ngspice on *broken*" $message]
} -result {1 1}

test measure-3.3 {a count of runs side by side that is no whole number above zero fails} -body {
    list [catch {::compsize::ngspice::run_all {} 0}] [catch {::compsize::ngspice::run_all {} two}]
} -result {1 1}

cleanupTests
