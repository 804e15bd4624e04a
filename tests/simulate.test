# ==============================================================================
# simulate.test  schematic-level runs and the predicted against simulated table
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require compsize

# ------------------------------------------------------------------------------
# Fixtures
# ------------------------------------------------------------------------------

set cases   [file join $root tests cases simulate]
set scratch [file join $root build tests simulate]
file delete -force $scratch
file mkdir $scratch
set kit     [::compsize::kit::load [file join $root kits] sky130]
set target  [::compsize::target::read [file join $root tests cases benches strongarm_sky130.tcl] [file join $root kits]]
set netlist [file join $root tests cases benches strongarm_sky130.spice]
set bench   [file join $scratch delay.sp]
::compsize::write_file $bench [join {
    "test delay bench"
    ".lib /nowhere/sky130.lib.spice tt"
    ".include build/design/strongarm_sky130.spice"
    ".param vdd=1.8"
    "xdut inp inn clk outp outn vdd 0 strongarm_sky130"
    ".end"
} \n]\n

proc refused {script} {
    set status [catch {uplevel 1 $script} message options]
    return [list $status [lindex [dict get $options -errorcode] 0] [expr {[string first \n $message] < 0}]]
}

# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

test simulate-1.1 {a deck takes the corner's models, temperature and supply in place of its own} -body {
    set text [::compsize::simulate::deck $bench $kit ss_cold $netlist]
    list [string match "test delay bench at ss_cold\n*" $text] \
        [regexp -line {^\.lib \S+sky130\.lib\.spice ss$} $text] \
        [regexp -line {^\.temp -40$} $text] [regexp -line {^\.param vdd=1.62$} $text] \
        [regexp -line "^\\.include [string map {. \\.} $netlist]\$" $text] \
        [regexp {nowhere|build/design|vdd=1\.8} $text] [regexp -all -line {^\.end$} $text]
} -result {1 1 1 1 1 0 1}

test simulate-1.2 {a bench without a title line fails on one line} -body {
    set untitled [file join $scratch untitled.sp]
    ::compsize::write_file $untitled ".param vdd=1.8\n.end\n"
    refused {::compsize::simulate::deck $untitled $kit tt $netlist}
} -result {1 COMPSIZE 1}

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

test simulate-2.1 {a missing bench ends the step before any run} -body {
    set folder [file join $scratch missing]
    file mkdir $folder
    refused {::compsize::simulate::run $target $kit $netlist $folder [file join $folder out]}
} -result {1 COMPSIZE 1}

test simulate-2.2 {a bench that prints no figure ends the step and writes no table} -body {
    set folder [file join $scratch silent]
    file mkdir $folder
    foreach name {delay energy offset supply kickback} {
        file copy -force [file join $cases silent.sp] [file join $folder $name.sp]
    }
    set output [file join $folder out]
    list {*}[refused {::compsize::simulate::run $target $kit $netlist $folder $output}] \
        [file exists [file join $output simulated.tcl]]
} -result {1 COMPSIZE 1 0}

test simulate-2.3 {a missing netlist ends the step} -body {
    refused {::compsize::simulate::run $target $kit [file join $scratch none.spice] $scratch [file join $scratch out]}
} -result {1 COMPSIZE 1}

# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

test simulate-3.1 {the table gives the schematic ratio and the prediction with wiring} -body {
    set text [::compsize::report::table [file join $cases predicted.tcl] [file join $cases simulated.tcl]]
    list [regexp -line {^decision_time\s+tt\s+250\s+275\s+1\.100\s+300 ps$} $text] \
        [regexp -line {^energy\s+tt\s+180\s+198\s+1\.100\s+200 fJ$} $text] \
        [regexp -line {^systematic_offset\s+tt\s+-\s+-0\.02\s} $text]
} -result {1 1 1}

test simulate-3.2 {a figure in only one of the files ends the table} -body {
    set partial [file join $scratch partial.tcl]
    ::compsize::write_file $partial "set simulated(delay,tt) 275.0\n"
    refused {::compsize::report::table [file join $cases predicted.tcl] $partial}
} -result {1 COMPSIZE 1}

test simulate-3.3 {a garbled figures file ends the table} -body {
    set garbled [file join $scratch garbled.tcl]
    ::compsize::write_file $garbled "set simulated(delay,tt) \{275.0\n"
    refused {::compsize::report::table [file join $cases predicted.tcl] $garbled}
} -result {1 COMPSIZE 1}

cleanupTests
