# ==============================================================================
# layout.test  layout check on the clean cell and planted cases
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases layout]
set scratch [file join $root build tests layout]
set python python3
if {[info exists ::env(PYTHON_EXE)] && $::env(PYTHON_EXE) ne ""} {
    set python $::env(PYTHON_EXE)
}
set rcfile [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

# Runs a command and returns its exit status and output.
proc run {args} {
    set status [catch {exec {*}$args 2>@1} output options]
    if {$status != 0 && [lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
        return [list -1 $output]
    }
    if {$status != 0} {
        return [list [lindex [dict get $options -errorcode] 2] $output]
    }
    return [list 0 $output]
}

proc extract {gds ext} {
    global root rcfile
    set ::env(GDS) $gds
    set ::env(CELL) strongarm_sky130
    set ::env(EXT) $ext
    lassign [run magic -dnull -noconsole -rcfile $rcfile [file join $root checks extract.tcl] </dev/null] status output
    if {$status != 0} {
        error "extraction of $gds failed: $output"
    }
}

proc check {gds ext {kit sky130} {cell strongarm_sky130}} {
    global root python
    run $python [file join $root checks layout_check.py] --kit $kit --cell $cell $gds $ext
}

# Verdict of one named line of the check's report: pass, FAIL or missing
proc verdict {output name} {
    foreach line [split $output \n] {
        if {[regexp {^(pass|FAIL)\s+(.+?)\s{2,}} $line -> word found] && $found eq $name} {
            return $word
        }
    }
    return missing
}

# A planted layout from a case script, extracted and checked
proc planted {name script args} {
    global scratch cases python
    set gds [file join $scratch $name.gds]
    set ext [file join $scratch $name.ext]
    lassign [run $python [file join $cases $script] \
        [file join $scratch clean.gds] [file join $scratch clean.ext] $gds {*}$args] status output
    if {$status != 0} {
        error "$script did not build: $output"
    }
    extract $gds $ext
    check $gds $ext
}

# The clean layout with an edited extraction
proc edited {name mode {value {}}} {
    global scratch cases python
    set ext [file join $scratch $name.ext]
    set arguments [list [file join $scratch clean.gds] [file join $scratch clean.ext] $ext $mode]
    if {$value ne ""} {
        lappend arguments $value
    }
    lassign [run $python [file join $cases edit_extraction.py] {*}$arguments] status output
    if {$status != 0} {
        error "edit_extraction.py $mode did not run: $output"
    }
    check [file join $scratch clean.gds] $ext
}

proc refused {result} {
    lassign $result status output
    list $status [regexp -line {^error: } $output] [regexp -line {^LAYOUT CHECK FAIL$} $output]
}

# ------------------------------------------------------------------------------
# Clean cell
# ------------------------------------------------------------------------------

# The clean cell is drawn from the committed sizes, as make layout draws it.
file delete -force $scratch
file mkdir $scratch
set ::env(SIZES) [file join $root design strongarm_sky130 sizes.tcl]
set ::env(OUT) [file join $scratch clean.gds]
set drawn [run magic -dnull -noconsole -rcfile $rcfile [file join $root layout sky130 strongarm.tcl] </dev/null]
extract [file join $scratch clean.gds] [file join $scratch clean.ext]
set clean [check [file join $scratch clean.gds] [file join $scratch clean.ext]]

test layout-1.1 {the clean strongarm_sky130 passes every line of the check} -body {
    lassign $clean status output
    list $status [regexp -line {^LAYOUT CHECK PASS$} $output] [regexp -all -line {^FAIL } $output]
} -result {0 1 0}

test layout-1.2 {the clean cell has every device in a role and one line per check} -body {
    lassign $clean status output
    lmap name {roles {common centroid} segments {p-tap ring} {n-tap ring} {balance integration}
               {balance latch} {clock coupling integration} {clock coupling latch}
               {clock coupling input} {clock coupling output}} {
        expr {[verdict $output $name] ne "missing"}
    }
} -result {1 1 1 1 1 1 1 1 1 1 1}

# ------------------------------------------------------------------------------
# Planted layouts
# ------------------------------------------------------------------------------

test layout-2.1 {a p-tap ring with one gap fails the ring} -body {
    lassign [planted ring_gap ring_gap.py] status output
    list $status [verdict $output {p-tap ring}]
} -result {1 FAIL}

test layout-2.2 {INN beside INP in the lower row alone fails centroid and segments} -body {
    lassign [planted side_by_side_lower side_by_side.py] status output
    list $status [verdict $output {common centroid}] [verdict $output segments]
} -result {1 FAIL FAIL}

test layout-2.3 {INP beside INN in the upper row alone fails centroid and segments} -body {
    lassign [planted side_by_side_upper side_by_side.py lower] status output
    list $status [verdict $output {common centroid}] [verdict $output segments]
} -result {1 FAIL FAIL}

test layout-2.4 {centroids 0.1 um apart with INP below fail} -body {
    lassign [planted centroid_inp_far centroid.py INP 0.2] status output
    list $status [verdict $output {common centroid}] [regexp {y -0\.1000 um} $output]
} -result {1 FAIL 1}

test layout-2.5 {centroids 0.1 um apart with INN below fail} -body {
    lassign [planted centroid_inn_far centroid.py INN 0.2] status output
    list $status [verdict $output {common centroid}] [regexp {y \+0\.1000 um} $output]
} -result {1 FAIL 1}

test layout-2.6 {centroids 0.04 um apart pass the centroid} -body {
    lassign [planted centroid_near centroid.py INP 0.08] status output
    list [verdict $output {common centroid}] [verdict $output segments] [regexp {y -0\.0400 um} $output]
} -result {pass pass 1}

test layout-2.7 {extra diffusion on integration_p fails the balance} -body {
    lassign [planted extra_strip extra_strip.py p] status output
    list $status [verdict $output {balance integration}]
} -result {1 FAIL}

test layout-2.8 {wire on integration_p just past 0.3 % fails the balance} -body {
    lassign [planted wire_p_past wire.py p 0.31] status output
    list $status [verdict $output {balance integration}]
} -result {1 FAIL}

test layout-2.9 {wire on integration_n just past 0.3 % fails the balance} -body {
    lassign [planted wire_n_past wire.py n 0.31] status output
    list $status [verdict $output {balance integration}]
} -result {1 FAIL}

test layout-2.10 {wire on integration_p just inside 0.3 % passes the balance} -body {
    lassign [planted wire_p_inside wire.py p 0.29] status output
    verdict $output {balance integration}
} -result pass

# ------------------------------------------------------------------------------
# Bounds on an edited extraction
# ------------------------------------------------------------------------------

test layout-3.1 {latch_p 1.02 % over latch_n fails} -body {
    lassign [edited latch_over latch 1.02] status output
    list $status [verdict $output {balance latch}]
} -result {1 FAIL}

test layout-3.2 {latch_n 1.02 % over latch_p fails} -body {
    lassign [edited latch_under latch -1.02] status output
    list $status [verdict $output {balance latch}]
} -result {1 FAIL}

test layout-3.3 {latch outputs 0.98 % apart pass} -body {
    lassign [edited latch_inside latch 0.98] status output
    verdict $output {balance latch}
} -result pass

test layout-3.4 {clock to integration_p 1.02 % over integration_n fails} -body {
    lassign [edited clock_integration_over clock_integration 1.02] status output
    list $status [verdict $output {clock coupling integration}]
} -result {1 FAIL}

test layout-3.5 {clock to integration_n 1.02 % over integration_p fails} -body {
    lassign [edited clock_integration_under clock_integration -1.02] status output
    list $status [verdict $output {clock coupling integration}]
} -result {1 FAIL}

test layout-3.6 {clock couplings of the integration nodes 0.98 % apart pass} -body {
    lassign [edited clock_integration_inside clock_integration 0.98] status output
    verdict $output {clock coupling integration}
} -result pass

test layout-3.7 {clock to latch_p 1.02 % over latch_n fails} -body {
    lassign [edited clock_latch_over clock_latch 1.02] status output
    list $status [verdict $output {clock coupling latch}]
} -result {1 FAIL}

test layout-3.8 {clock to latch_n 1.02 % over latch_p fails} -body {
    lassign [edited clock_latch_under clock_latch -1.02] status output
    list $status [verdict $output {clock coupling latch}]
} -result {1 FAIL}

test layout-3.9 {clock couplings of the latch outputs 0.98 % apart pass} -body {
    lassign [edited clock_latch_inside clock_latch -0.98] status output
    verdict $output {clock coupling latch}
} -result pass

test layout-3.10 {clock to INP 1.02 % over INN fails} -body {
    lassign [edited clock_input_over clock_input 1.02] status output
    list $status [verdict $output {clock coupling input}]
} -result {1 FAIL}

test layout-3.11 {clock to INN 1.02 % over INP fails} -body {
    lassign [edited clock_input_under clock_input -1.02] status output
    list $status [verdict $output {clock coupling input}]
} -result {1 FAIL}

test layout-3.12 {clock couplings of the inputs 0.98 % apart pass} -body {
    lassign [edited clock_input_inside clock_input 0.98] status output
    verdict $output {clock coupling input}
} -result pass

test layout-3.13 {clock to OUTP 1.02 % over OUTN fails} -body {
    lassign [edited clock_output_over clock_output 1.02] status output
    list $status [verdict $output {clock coupling output}]
} -result {1 FAIL}

test layout-3.14 {clock to OUTN 1.02 % over OUTP fails} -body {
    lassign [edited clock_output_under clock_output -1.02] status output
    list $status [verdict $output {clock coupling output}]
} -result {1 FAIL}

test layout-3.15 {clock couplings of the outputs 0.98 % apart pass} -body {
    lassign [edited clock_output_inside clock_output -0.98] status output
    verdict $output {clock coupling output}
} -result pass

# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

test layout-4.1 {a missing layout fails} -body {
    refused [check [file join $scratch none.gds] [file join $scratch clean.ext]]
} -result {1 1 1}

test layout-4.2 {a missing extraction fails} -body {
    refused [check [file join $scratch clean.gds] [file join $scratch none.ext]]
} -result {1 1 1}

test layout-4.3 {the kit nokit fails} -body {
    refused [check [file join $scratch clean.gds] [file join $scratch clean.ext] nokit]
} -result {1 1 1}

test layout-4.4 {a cell that the layout does not hold fails} -body {
    refused [check [file join $scratch clean.gds] [file join $scratch clean.ext] sky130 nocell]
} -result {1 1 1}

test layout-4.5 {an extraction cut off in a device line fails} -body {
    lassign [edited truncated truncated] status output
    list {*}[refused [list $status $output]] [regexp {is not parsed} $output]
} -result {1 1 1 1}

test layout-4.6 {an extraction line of no known kind fails} -body {
    lassign [edited unknown unknown] status output
    list {*}[refused [list $status $output]] [regexp {is not parsed} $output]
} -result {1 1 1 1}

test layout-4.7 {a device that no role fits fails} -body {
    lassign [edited unassigned unassigned] status output
    list {*}[refused [list $status $output]] [regexp {cannot be assigned a role} $output]
} -result {1 1 1 1}

test layout-4.8 {a device away from every gate of the layout fails} -body {
    lassign [edited displaced displaced] status output
    list {*}[refused [list $status $output]] [regexp {lies on 0 gates} $output]
} -result {1 1 1 1}

test layout-4.9 {the extraction script fails on a missing layout} -body {
    set ::env(GDS) [file join $scratch none.gds]
    set ::env(EXT) [file join $scratch none.ext]
    lassign [run magic -dnull -noconsole -rcfile $rcfile [file join $root checks extract.tcl] </dev/null] status output
    list [expr {$status != 0}] [file exists [file join $scratch none.ext]]
} -result {1 0}

# ------------------------------------------------------------------------------
# Figures against a hand sum and a fresh simulation
# ------------------------------------------------------------------------------

# integration_p summed by hand from the extraction's own lines: the node's
# capacitance to substrate, every coupling capacitor that names it, and the
# area and perimeter of every device terminal on it times the junction
# coefficients, which layout-5.2 holds to the models.
test layout-5.1 {the integration_p figure equals a hand sum of the extraction} -body {
    lassign $clean status output
    regexp {integration_p (\S+) ([0-9.]+) aF} $output -> node figure
    set stream [open [file join $scratch clean.ext] r]
    set lines [split [read $stream] \n]
    close $stream
    set junction {nfet {1.347 0.0367} pfet {0.738 0.0991}}
    set sum 0.0
    foreach line $lines {
        if {[regexp {^scale \S+ \S+ (\S+)$} $line -> scale]} {
            set unit [expr {$scale * 1e-8}]
        } elseif {[string first "node \"$node\" " $line] == 0} {
            set sum [expr {$sum + [lindex [split $line] 3]}]
        } elseif {[regexp {^cap "([^"]+)" "([^"]+)" (\S+)$} $line -> first second value]
                  && ($first eq $node || $second eq $node)} {
            set sum [expr {$sum + $value}]
        } elseif {[regexp {^device \S+ \S+(nfet|pfet)\S*} $line -> kind]} {
            lassign [dict get $junction $kind] area_coefficient perimeter_coefficient
            foreach {net length geometry} [lrange $line end-5 end] {
                if {$net eq $node && $geometry ne "0"} {
                    lassign [split $geometry ,] area perimeter
                    set sum [expr {$sum + 1000.0 * ($area_coefficient * $area * $unit * $unit
                                                     + $perimeter_coefficient * $perimeter * $unit)}]
                }
            }
        }
    }
    expr {abs($figure - $sum) / $sum < 0.002}
} -result 1

# The check's junction coefficients against capbd of the kit's models at
# zero bias. The models take the perimeter with the gate edge in it, so the
# reference device has PD = W and a second one PD = W + 100 um.
test layout-5.2 {the junction coefficients match the kit's models within 2 %} -body {
    global python
    lassign [run $python -c "import sys; sys.path.insert(0, '[file join $root checks]'); import layout_check; print(layout_check.KITS\['sky130'\]\['junction'\])"] status text
    regexp {'n': \(([0-9.]+), ([0-9.]+)\), 'p': \(([0-9.]+), ([0-9.]+)\)} $text -> n_area n_perimeter p_area p_perimeter
    set folder [file join $scratch junction]
    file mkdir $folder
    set deck [file join $folder junction.sp]
    set stream [open $deck w]
    puts $stream "* junction coefficients at zero bias"
    puts $stream ".lib [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice] tt"
    foreach {name model body} {n nfet_01v8 0 p pfet_01v8 0} {
        puts $stream "x${name}0 d${name}0 0 0 $body sky130_fd_pr__$model w=2 l=0.15 ad=0 pd=2 as=0 ps=0"
        puts $stream "x${name}a d${name}a 0 0 $body sky130_fd_pr__$model w=2 l=0.15 ad=10 pd=2 as=0 ps=0"
        puts $stream "x${name}p d${name}p 0 0 $body sky130_fd_pr__$model w=2 l=0.15 ad=0 pd=102 as=0 ps=0"
        foreach suffix {0 a p} {
            puts $stream "v${name}$suffix d${name}$suffix 0 0"
        }
    }
    puts $stream ".control\nset num_threads=1\nop"
    foreach {name model} {n nfet_01v8 p pfet_01v8} {
        foreach suffix {0 a p} {
            puts $stream "print @m.x${name}$suffix.msky130_fd_pr__$model\[capbd\]"
        }
    }
    puts $stream ".endc\n.end"
    close $stream
    lassign [run ngspice -b $deck] status output
    foreach {name model} {n nfet_01v8 p pfet_01v8} {
        foreach suffix {0 a p} {
            regexp "x${name}$suffix\\.msky130_fd_pr__$model\\\[capbd\\\] = (\\S+)" $output -> capbd($name$suffix)
        }
    }
    set ratios {}
    foreach {name area perimeter} [list n $n_area $n_perimeter p $p_area $p_perimeter] {
        set measured_area [expr {($capbd(${name}a) - $capbd(${name}0)) / 10.0 * 1e15}]
        set measured_perimeter [expr {($capbd(${name}p) - $capbd(${name}0)) / 100.0 * 1e15}]
        lappend ratios [expr {abs($area / $measured_area - 1) < 0.02}] \
            [expr {abs($perimeter / $measured_perimeter - 1) < 0.02}]
    }
    set ratios
} -result {1 1 1 1}

cleanupTests
