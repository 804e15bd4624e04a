# ==============================================================================
# wiring.test  extracted wiring of each net and its budget
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require compsize

# ------------------------------------------------------------------------------
# Fixtures
# ------------------------------------------------------------------------------

set cases   [file join $root tests cases wiring]
set targets [file join $root targets]
set kits    [file join $root kits]
set intent  [file join $root intent]
set scratch [file join $root build tests wiring]
file delete -force $scratch
file mkdir $scratch

set extraction [file join $cases strongarm_sky130.ext]
set expected   [file join $cases wiring.tcl]
set nets       {integration_p integration_n latch_p latch_n tail CLK OUTP OUTN}

# The strongarm budget, typed here so that the report tests stand alone
set budget {
    integration_p  1.5e-15
    integration_n  1.5e-15
    latch_p        1.5e-15
    latch_n        1.5e-15
    tail           2.0e-15
    CLK            3.0e-15
    OUTP           1.0e-15
    OUTN           1.0e-15
}

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

# A layout folder holding the case extraction after a list of edits:
#   replace OLD NEW    OLD must occur exactly once
#   rename NAME NEW    every quoted "NAME" becomes "NEW"
#   drop PATTERN       every line matching PATTERN goes, at least one
#   after PATTERN LINE LINE follows the one line matching PATTERN
#   cut PATTERN COUNT  the one line matching PATTERN keeps COUNT fields
proc variant {name edits} {
    set text [::compsize::read_file $::extraction]
    foreach edit $edits {
        set words [lassign $edit operation]
        switch -- $operation {
            replace {
                lassign $words old new
                set found [expr {([string length $text] - [string length [string map [list $old {}] $text]])
                                 / [string length $old]}]
                if {$found != 1} {
                    error "$name: '$old' occurs $found times"
                }
                set text [string map [list $old $new] $text]
            }
            rename {
                lassign $words old new
                set text [string map [list "\"$old\"" "\"$new\""] $text]
            }
            drop - after - cut {
                lassign $words pattern argument
                set lines [split [string trimright $text \n] \n]
                set matched [lsearch -all -regexp $lines $pattern]
                if {[llength $matched] == 0 || ($operation ne "drop" && [llength $matched] != 1)} {
                    error "$name: '$pattern' matches [llength $matched] lines"
                }
                switch -- $operation {
                    drop {
                        set lines [lsearch -all -inline -not -regexp $lines $pattern]
                    }
                    after {
                        set lines [linsert $lines [expr {$matched + 1}] $argument]
                    }
                    cut {
                        lset lines $matched [join [lrange [split [lindex $lines $matched] " "] 0 [expr {$argument - 1}]] " "]
                    }
                }
                set text [join $lines \n]\n
            }
        }
    }
    set folder [file join $::scratch layout $name]
    ::compsize::write_file [file join $folder strongarm_sky130.ext] $text
    return $folder
}

proc figure {folder net} {
    set wiring [::compsize::wiring::measure [file join $folder strongarm_sky130.ext] [list $net]]
    return [format %.2f [expr {[dict get $wiring $net] * 1e18}]]
}

# Runs the step into a design folder of its own
proc step {name folder} {
    set design [file join $::scratch design $name]
    ::compsize::wiring::run strongarm_sky130 $::targets $::kits $::intent $folder $design
}

# Status, error code and message of a step that must fail, and whether it
# wrote a wiring file. The message is given without the scratch folder.
proc refused {name folder} {
    set design [file join $::scratch design $name]
    set status [catch {
        ::compsize::wiring::run strongarm_sky130 $::targets $::kits $::intent $folder $design
    } message options]
    list $status [lindex [dict get $options -errorcode] 0] \
        [file exists [file join $design strongarm_sky130 wiring.tcl]] [string map [list $folder/ {}] $message]
}

# Verdict word of each net in the report, and its closing line
proc verdicts {text} {
    set result {}
    foreach line [split [string trimright $text \n] \n] {
        if {[regexp {^(\S+)\s+[0-9.]+ fF\s+[0-9.]+ fF\s+(over|within)$} $line -> net word]} {
            lappend result $net $word
        }
    }
    lappend result [lindex [split [string trimright $text \n] \n] end]
}

# A copy of the project with the given extraction, so that the command line
# writes its design folder into the scratch area
proc project {name text} {
    set folder [file join $::scratch projects $name]
    file mkdir [file join $folder bin] [file join $folder build layout]
    file copy -force [file join $::root bin compsize] [file join $folder bin compsize]
    foreach part {lib kits targets intent} {
        file link -symbolic [file join $folder $part] [file join $::root $part]
    }
    ::compsize::write_file [file join $folder build layout strongarm_sky130.ext] $text
    return $folder
}

proc command {folder args} {
    set status [catch {
        exec [info nameofexecutable] [file join $folder bin compsize] {*}$args \
            > [file join $folder stdout] 2> [file join $folder stderr]
    } message options]
    set code 0
    if {$status != 0} {
        set code -1
        if {[lindex [dict get $options -errorcode] 0] eq "CHILDSTATUS"} {
            set code [lindex [dict get $options -errorcode] 2]
        }
    }
    list $code [::compsize::read_file [file join $folder stdout]] [::compsize::read_file [file join $folder stderr]]
}

# ------------------------------------------------------------------------------
# Figures against hand sums
# ------------------------------------------------------------------------------

# integration_p in the case extraction, with cscale 1 on line 5:
#   node line 16                      612.40
#   line 28  to INP                   287.15
#   line 30  to latch_p               236.70
#   line 32  to integration_n          18.93
#   line 33  from CLK                  41.62
#   line 35  to VDD                   104.25
#   line 37  to tail                   36.05
#   total                            1337.10 aF
test wiring-1.1 {integration_p equals the hand sum of its node and cap lines} -body {
    figure $cases integration_p
} -result 1337.10

test wiring-1.2 {a capacitance scale of 2 doubles the figure} -body {
    figure [variant cscale_2 {{replace {scale 1000 1 500000} {scale 1000 2 500000}}}] integration_p
} -result 2674.20

# VSS is the substrate, so the capacitance of every node line is to VSS:
#   612.40 + 627.63 + 612.85 + 615.50 + 1187.23 + 1685.15 + 583.19
#   + 587.79 + 402.36 + 398.91 + 3512.84 = 10825.85 aF
test wiring-1.3 {VSS gathers the capacitance to substrate of every node} -body {
    figure $cases VSS
} -result 10825.85

# tail summed by hand: 1187.23 + 36.05 + 35.81 + 412.66 + 96.30 + 95.88
# + 12.47 = 1876.40 aF
test wiring-1.4 {a net named by a second label has its node's wiring} -body {
    figure [variant equiv {{rename tail a_n0_711#} {after {^node "a_n0_711#"} {equiv "a_n0_711#" "tail"}}}] tail
} -result 1876.40

test wiring-1.5 {the second label may come first on the equiv line} -body {
    figure [variant equiv_reversed {{rename tail a_n0_711#} {after {^node "a_n0_711#"} {equiv "tail" "a_n0_711#"}}}] tail
} -result 1876.40

test wiring-1.6 {every budget net of the case} -body {
    set wiring [::compsize::wiring::measure $extraction $nets]
    dict map {net value} $wiring {format %.2f [expr {$value * 1e18}]}
} -result {integration_p 1337.10 integration_n 1352.60 latch_p 1501.20 latch_n 1498.80 tail 1876.40 CLK 2943.10 OUTP 912.70 OUTN 921.70}

# ------------------------------------------------------------------------------
# Budget report
# ------------------------------------------------------------------------------

test wiring-2.1 {latch_p 1.2 aF over its budget is named, latch_n 1.2 aF under is not} -body {
    set wiring [::compsize::wiring::measure $extraction $nets]
    verdicts [::compsize::wiring::report $wiring $budget]
} -result {integration_p within integration_n within latch_p over latch_n within tail within CLK within OUTP within OUTN within {over budget: latch_p}}

test wiring-2.2 {with no net over its budget the report says so} -body {
    set wiring [::compsize::wiring::measure $extraction $nets]
    set relaxed [dict replace $budget latch_p 1.6e-15]
    lindex [verdicts [::compsize::wiring::report $wiring $relaxed]] end
} -result {no net is over its budget}

test wiring-2.3 {two nets over are named in the budget's order, latch_p first} -body {
    set wiring [::compsize::wiring::measure $extraction {latch_p latch_n}]
    lindex [verdicts [::compsize::wiring::report $wiring {latch_p 1.5e-15 latch_n 1.49e-15}]] end
} -result {over budget: latch_p, latch_n}

test wiring-2.4 {two nets over are named in the budget's order, latch_n first} -body {
    set wiring [::compsize::wiring::measure $extraction {latch_p latch_n}]
    lindex [verdicts [::compsize::wiring::report $wiring {latch_n 1.49e-15 latch_p 1.5e-15}]] end
} -result {over budget: latch_n, latch_p}

test wiring-2.5 {the report gives the wiring and the budget in fF} -body {
    set wiring [::compsize::wiring::measure $extraction $nets]
    lrange [split [::compsize::wiring::report $wiring $budget] \n] 0 1
} -result {{net               wiring      budget     verdict} {integration_p      1.337 fF    1.500 fF  within}}

# ------------------------------------------------------------------------------
# Wiring file
# ------------------------------------------------------------------------------

test wiring-3.1 {the step writes the expected wiring file} -body {
    set result [step clean $cases]
    list [dict get $result over] [string equal [::compsize::read_file [dict get $result path]] \
        [::compsize::read_file $expected]]
} -result {latch_p 1}

test wiring-3.2 {the reader reads back what the step wrote} -body {
    set written [::compsize::wiring::run strongarm_sky130 $targets $kits $intent $cases [file join $scratch design round_trip]]
    set wiring [::compsize::wiring::read [dict get $written path] $nets]
    dict map {net value} $wiring {format %.3f [expr {$value * 1e15}]}
} -result {integration_p 1.337 integration_n 1.353 latch_p 1.501 latch_n 1.499 tail 1.876 CLK 2.943 OUTP 0.913 OUTN 0.922}

test wiring-3.3 {the reader fails on a missing net and names it} -body {
    set path [file join $cases reader missing_net.tcl]
    list [catch {::compsize::wiring::read $path $nets} message] [string map [list $cases/ {}] $message]
} -result {1 {reader/missing_net.tcl: wiring(tail) is not set}}

test wiring-3.4 {the reader fails on a figure that is not a number} -body {
    set path [file join $cases reader not_a_number.tcl]
    list [catch {::compsize::wiring::read $path $nets} message] [string map [list $cases/ {}] $message]
} -result {1 {reader/not_a_number.tcl: wiring(CLK) = '2.943fF' is not a number}}

test wiring-3.6 {the reader fails on a net that has no budget} -body {
    set path [file join $scratch unknown_net.tcl]
    ::compsize::write_file $path "[::compsize::read_file $expected]set wiring(clock_internal) 1.200\n"
    list [catch {::compsize::wiring::read $path $nets} message] [string map [list $scratch/ {}] $message]
} -result {1 {unknown_net.tcl: wiring(clock_internal) is not the wiring of a budget net}}

test wiring-3.5 {the reader fails on a missing file} -body {
    set path [file join $cases reader none.tcl]
    list [catch {::compsize::wiring::read $path $nets} message] [string map [list $cases/ {}] $message]
} -result {1 {reader/none.tcl: cannot be read}}

# ------------------------------------------------------------------------------
# Extractions that must fail
# ------------------------------------------------------------------------------

test wiring-4.1 {a budget net missing from the extraction fails and is named} -body {
    refused missing_net [variant missing_net {{drop {"tail"}}}]
} -result {1 COMPSIZE 0 {strongarm_sky130.ext: the net tail is not in the extraction}}

test wiring-4.2 {a letter in a capacitance fails with its line} -body {
    refused letter [variant letter {{replace {cap "integration_p" "INP" 287.15} {cap "integration_p" "INP" 287.1S}}}]
} -result {1 COMPSIZE 0 {strongarm_sky130.ext: line 28 is garbled, cap has '287.1S' where a number must be}}

test wiring-4.3 {a cap line with three fields fails with its line} -body {
    refused short_cap [variant short_cap {{cut {^cap "tail" "CLK"} 3}}]
} -result {1 COMPSIZE 0 {strongarm_sky130.ext: line 46 is garbled, cap needs 4 fields and has 3}}

test wiring-4.4 {a node line cut among its areas fails with its line} -body {
    refused short_node [variant short_node {{cut {^node "CLK"} 20}}]
} -result {1 COMPSIZE 0 {strongarm_sky130.ext: line 21 is garbled, node has 13 area and perimeter fields for 24 resistance classes}}

test wiring-4.5 {a stray quote fails with its line} -body {
    refused open_quote [variant open_quote {{replace {cap "tail" "CLK"} {cap "tail "CLK"}}}]
} -result {1 COMPSIZE 0 {strongarm_sky130.ext: line 46 is garbled, its quotes do not pair}}

test wiring-4.6 {a line of an unknown kind fails with its line} -body {
    refused unknown [variant unknown {{after {^substrate "VSS"} {resist "tail" "CLK" 12500}}}]
} -result {1 COMPSIZE 0 {strongarm_sky130.ext: line 28 is of the unknown kind 'resist'}}

test wiring-4.7 {a missing extraction fails} -body {
    set folder [file join $scratch layout none]
    file mkdir $folder
    refused none $folder
} -result {1 COMPSIZE 0 {strongarm_sky130.ext: no extraction, which make layout wiring builds}}

test wiring-4.8 {an extraction without a scale line fails} -body {
    refused no_scale [variant no_scale {{drop {^scale }}}]
} -result {1 COMPSIZE 0 {strongarm_sky130.ext: no scale line, so the capacitance unit is unknown}}

test wiring-4.9 {a cap line naming an unknown node fails with its line} -body {
    refused unknown_node [variant unknown_node {{replace {cap "OUTP" "OUTN"} {cap "OUTP" "OUTX"}}}]
} -result {1 COMPSIZE 0 {strongarm_sky130.ext: line 52 couples the unknown node OUTX}}

test wiring-4.10 {an equiv line that names no node fails with its line} -body {
    refused loose_equiv [variant loose_equiv {{after {^node "tail"} {equiv "tail_a" "tail_b"}}}]
} -result {1 COMPSIZE 0 {strongarm_sky130.ext: line 21 is garbled, equiv must join one node line's name and one other name}}

test wiring-4.11 {a failed step leaves the earlier wiring file as it was} -body {
    set design [file join $scratch design earlier]
    set path [file join $design strongarm_sky130 wiring.tcl]
    ::compsize::write_file $path "set wiring(tail) 9.999\n"
    set folder [variant earlier {{drop {^scale }}}]
    set status [catch {::compsize::wiring::run strongarm_sky130 $targets $kits $intent $folder $design}]
    list $status [::compsize::read_file $path] [glob -nocomplain -directory [file dirname $path] *.part*]
} -result {1 {set wiring(tail) 9.999
} {}}

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

test wiring-5.1 {bin/compsize wiring reports latch_p over, exits 0 and writes the file} -body {
    set folder [project clean [::compsize::read_file $extraction]]
    lassign [command $folder wiring strongarm_sky130] code output errors
    set path [file join $folder design strongarm_sky130 wiring.tcl]
    list $code $errors [llength [regexp -all -inline -line {^\S+\s+[0-9.]+ fF\s+[0-9.]+ fF\s+(?:over|within)$} $output]] \
        [regexp -line {^over budget: latch_p$} $output] [expr {"wrote $path" in [split $output \n]}] \
        [string equal [::compsize::read_file $path] [::compsize::read_file $expected]]
} -result {0 {} 8 1 1 1}

test wiring-5.2 {bin/compsize wiring fails on a garbled line in one line and writes nothing} -body {
    set text [::compsize::read_file [file join [variant command_letter {{replace {cap "tail" "CLK" 412.66} {cap "tail" "CLK" 412,66}}}] strongarm_sky130.ext]]
    set folder [project letter $text]
    lassign [command $folder wiring strongarm_sky130] code output errors
    list $code $output [string map [list $folder/ {}] $errors] [file exists [file join $folder design]]
} -result {1 {} {compsize wiring: build/layout/strongarm_sky130.ext: line 46 is garbled, cap has '412,66' where a number must be
} 0}

test wiring-5.3 {bin/compsize wiring without a cell fails with the usage} -body {
    set folder [project arguments [::compsize::read_file $extraction]]
    lassign [command $folder wiring] code output errors
    list $code [regexp {^compsize wiring: wrong number of arguments; usage: } $errors] [regexp {wiring +CELL } $errors]
} -result {1 1 1}

cleanupTests
