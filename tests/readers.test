# ==============================================================================
# readers.test  garbled sizes, kit and quantity files
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require compsize

set scratch [file join $root build tests readers]
file delete -force $scratch
file mkdir $scratch

proc refused {script} {
    set status [catch {uplevel 1 $script} message options]
    return [list $status [lindex [dict get $options -errorcode] 0] [expr {[string first \n $message] < 0}]]
}

# A copy of a file with one brace left open
proc garbled {source name} {
    global scratch
    set path [file join $scratch $name]
    ::compsize::write_file $path "[::compsize::read_file $source]\nset broken \{\n"
    return $path
}

test readers-1.1 {a garbled sizes file fails on one line} -body {
    set path [garbled [file join $root tests cases benches sizes.tcl] sizes.tcl]
    refused {::compsize::sizes::read $path}
} -result {1 COMPSIZE 1}

test readers-1.2 {a sizes file missing a role fails on one line} -body {
    set path [file join $scratch short_sizes.tcl]
    ::compsize::write_file $path [regsub -line {^set size\(tail\).*$} [::compsize::read_file [file join $root tests cases benches sizes.tcl]] ""]
    list {*}[refused {::compsize::sizes::read $path}] [catch {::compsize::sizes::read $path} message] [string match "*size(tail) is not set" $message]
} -result {1 COMPSIZE 1 1 1}

test readers-2.1 {a garbled kit file fails on one line} -body {
    file mkdir [file join $scratch kits sky130]
    file copy -force [garbled [file join $root kits sky130 kit.tcl] kit.tcl] [file join $scratch kits sky130 kit.tcl]
    refused {::compsize::kit::load [file join $scratch kits] sky130}
} -result {1 COMPSIZE 1}

test readers-2.2 {the kit nokit fails on one line} -body {
    refused {::compsize::kit::load [file join $root kits] nokit}
} -result {1 COMPSIZE 1}

test readers-3.1 {a garbled quantities file fails on one line} -body {
    set path [file join $scratch quantities.tcl]
    ::compsize::write_file $path "set quantities \{tt \{vdd 1.8\}\n"
    refused {::compsize::size::read_quantities $path}
} -result {1 COMPSIZE 1}

test readers-3.2 {a quantities file without a corner fails on one line} -body {
    set path [file join $scratch partial_quantities.tcl]
    ::compsize::write_file $path "set quantities {tt {} ss_cold {} mismatch {}}\n"
    list {*}[refused {::compsize::size::read_quantities $path}] [catch {::compsize::size::read_quantities $path} message] [string match "*ff_hot*" $message]
} -result {1 COMPSIZE 1 1 1}

cleanupTests
