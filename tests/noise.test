# ==============================================================================
# noise.test  netlist rewrite, noise calibration, static checks and bench
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require compsize
source [file join $root intent strongarm.tcl]

# The equations see the cell with the wiring budget as its allowance
set ::compsize::strongarm::wiring [::compsize::strongarm::node_wiring $::compsize::strongarm::wiring_budget]

# ------------------------------------------------------------------------------
# Fixtures
# ------------------------------------------------------------------------------

set cases     [file join $root tests cases noise]
set scratch   [file join $root build tests noise]
file delete -force $scratch
file mkdir $scratch
set kit       [::compsize::kit::load [file join $root kits] sky130]
set schematic [::compsize::read_file [file join $cases schematic.spice]]
set extracted [::compsize::read_file [file join $cases extracted.spice]]
set settings  [::compsize::noise::read_settings [file join $cases settings.tcl]]
set head      [list {*}[::compsize::ngspice::section_lines $kit tt] ".temp 27" ".param vdd=1.8"]
set corner    [dict create name tt temperature 27 supply 1.8]

# Records of the static checks in s. A factor of 2 stands far outside the
# scatter of the short record of a planted fault.
set record    200e-9
set planted   20e-9
set interval  [dict get $settings interval]

# Calibration that gives every device of a cell the same numbers
proc uniform {cell} {
    set result [dict create]
    foreach device [dict get $cell devices] {
        if {![::compsize::netlist::shorted $device]} {
            dict set result [dict get $device name] {0.1 0.001 0.7 1.2}
        }
    }
    return $result
}

proc refused {script} {
    set status [catch {uplevel 1 $script} message options]
    return [list $status [lindex [dict get $options -errorcode] 0] [expr {[string first \n $message] < 0}]]
}

proc message_of {script} {
    catch {uplevel 1 $script} message
    return $message
}

# Names of the devices that carry a noise source in a rewritten text
proc sourced {text} {
    return [lmap {line name} [regexp -all -inline -line {^bnoise_(\S+) } $text] { set name }]
}

# Ratios of each static case, within 15 % or not
proc within {checks} {
    set result {}
    foreach case {evaluation regeneration reset} {
        set ratio [dict get $checks $case ratio]
        lappend result $case [expr {$ratio >= 0.85 && $ratio <= 1.15}]
    }
    return $result
}

# Static checks of a copy of the library with one planted fault, as the
# within verdict of each case. The copy is loaded into an interpreter of its
# own. A planted fault can also stop ngspice, and a check that cannot run
# fails, so every case then counts as failed.
proc planted_checks {patch folder} {
    global root scratch head corner settings kit schematic interval planted
    set copy [file join $scratch [file rootname [file tail $patch]]]
    file delete -force $copy
    file mkdir $copy
    file copy [file join $root lib] [file join $copy lib]
    exec patch -s -p1 -d $copy -i $patch
    set child [interp create]
    try {
        $child eval [list set auto_path [concat [list [file join $copy lib]] \
            [lsearch -all -inline -exact -not $::auto_path [file join $root lib]]]]
        $child eval {package require compsize}
        $child eval [list source [file join $root intent strongarm.tcl]]
        set status [catch {$child eval [list ::compsize::noise::static_checks $head $schematic $kit $settings \
            $corner $interval $planted $folder]} checks]
    } finally {
        interp delete $child
    }
    if {$status != 0} {
        puts "[file tail $patch]: the static checks did not run to the end: [lindex [split $checks \n] 0]"
        return {evaluation 0 regeneration 0 reset 0}
    }
    return [within $checks]
}

# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

test noise-1.1 {the schematic netlist gives every kit MOSFET with its type} -body {
    set cell [::compsize::netlist::read $schematic strongarm_sky130 $kit]
    set types [lmap device [dict get $cell devices] { dict get $device type }]
    list [llength $types] [llength [lsearch -all $types n]] [llength [lsearch -all $types p]] \
        [dict get $cell ports]
} -result {15 7 8 {INP INN CLK OUTP OUTN VDD VSS}}

test noise-1.2 {the extracted form gives every finger and dummy as a device} -body {
    set cell [::compsize::netlist::read $extracted strongarm_sky130 $kit]
    set shorted [lmap device [dict get $cell devices] {
        expr {[::compsize::netlist::shorted $device] ? [dict get $device name] : [continue]}
    }]
    list [llength [dict get $cell devices]] $shorted
} -result {36 {X40 X41}}

test noise-1.3 {a quoted expression stays in one word, and an open quote fails} -body {
    list [::compsize::netlist::words "x1 a b c d m w=1 ad='int((nf+1)/2) * W/nf' l=0.15"] \
        [refused {::compsize::netlist::words "x1 a b c d m ad='int((nf+1)/2) * W/nf"}]
} -result {{x1 a b c d m w=1 {ad='int((nf+1)/2) * W/nf'} l=0.15} {1 COMPSIZE 1}}

test noise-1.4 {a netlist without the cell fails on one line} -body {
    refused {::compsize::netlist::read ".subckt other a b\nr1 a b 1k\n.ends\n" strongarm_sky130 $kit}
} -result {1 COMPSIZE 1}

test noise-1.5 {a cell without a MOSFET of the kit fails} -body {
    refused {::compsize::netlist::read ".subckt strongarm_sky130 a b\nx1 a b a b other_device w=1\n.ends\n" strongarm_sky130 $kit}
} -result {1 COMPSIZE 1}

test noise-1.6 {a MOSFET with three nodes fails} -body {
    refused {::compsize::netlist::read ".subckt strongarm_sky130 a b\nx1 a b a sky130_fd_pr__nfet_01v8 w=1\n.ends\n" strongarm_sky130 $kit}
} -result {1 COMPSIZE 1}

test noise-1.7 {a device that stands twice fails} -body {
    refused {::compsize::netlist::read ".subckt strongarm_sky130 a b\nx1 a b a b sky130_fd_pr__nfet_01v8 w=1\nX1 b a b a sky130_fd_pr__nfet_01v8 w=1\n.ends\n" strongarm_sky130 $kit}
} -result {1 COMPSIZE 1}

test noise-1.8 {a cell without .ends fails} -body {
    refused {::compsize::netlist::read ".subckt strongarm_sky130 a b\nx1 a b a b sky130_fd_pr__nfet_01v8 w=1\n" strongarm_sky130 $kit}
} -result {1 COMPSIZE 1}

# ------------------------------------------------------------------------------
# Rewrite
# ------------------------------------------------------------------------------

test noise-2.1 {every device of the schematic netlist gets a source of its own} -body {
    set cell [::compsize::netlist::read $schematic strongarm_sky130 $kit]
    set text [::compsize::netlist::rewrite $cell [uniform $cell] 27 $interval]
    set names [lmap device [dict get $cell devices] { dict get $device name }]
    list [llength [sourced $text]] [expr {[lsort [sourced $text]] eq [lsort $names]}]
} -result {15 1}

test noise-2.2 {in the extracted form each group of parallel fingers shares a source and the dummies have none} -body {
    set cell [::compsize::netlist::read $extracted strongarm_sky130 $kit]
    set groups [::compsize::netlist::groups $cell [uniform $cell]]
    set members [lsort [concat {*}[lmap group $groups { dict get $group members }]]]
    set text [::compsize::netlist::rewrite $cell [uniform $cell] 27 $interval]
    list [llength $groups] [llength [sourced $text]] [llength $members] \
        [expr {"X40" in $members || "X41" in $members}] [llength [lsort -unique $members]]
} -result {15 15 34 0 34}

test noise-2.3 {a group of parallel fingers carries the sum of their conductances} -body {
    set cell [::compsize::netlist::read $extracted strongarm_sky130 $kit]
    set group [lsearch -inline -index 1 [::compsize::netlist::groups $cell [uniform $cell]] X8]
    list [llength [dict get $group members]] [format %.4f [dict get $group a]] [format %.4f [dict get $group b]] \
        [format %.2f [dict get $group threshold]]
} -result {8 0.8000 0.0080 0.70}

test noise-2.4 {a device with its drain and source on one net refuses a source} -body {
    set cell [::compsize::netlist::read $extracted strongarm_sky130 $kit]
    set sources [uniform $cell]
    dict set sources X40 {0.1 0.001 0.7 1.2}
    refused {::compsize::netlist::rewrite $cell $sources 27 $interval}
} -result {1 COMPSIZE 1}

test noise-2.5 {a calibration with a negative, missing or word value fails} -body {
    set cell [::compsize::netlist::read $schematic strongarm_sky130 $kit]
    set name [dict get [lindex [dict get $cell devices] 0] name]
    set results {}
    foreach calibration {{-0.1 0.001 0.7 1.2} {0.1 0.001 0.7} {0.1 many 0.7 1.2}} {
        set sources [uniform $cell]
        dict set sources $name $calibration
        lappend results [refused {::compsize::netlist::rewrite $cell $sources 27 $interval}]
    }
    set results
} -result {{1 COMPSIZE 1} {1 COMPSIZE 1} {1 COMPSIZE 1}}

test noise-2.6 {the rewritten netlist keeps every line of the cell and adds only sources} -body {
    set cell [::compsize::netlist::read $extracted strongarm_sky130 $kit]
    set text [::compsize::netlist::rewrite $cell [uniform $cell] 27 $interval]
    set body [lsearch -all -inline -not -regexp [::compsize::netlist::lines $text] {^(vnoise_|bnoise_|boverdrive_|\.subckt|\.ends)}]
    expr {$body eq [dict get $cell body]}
} -result 1

test noise-2.7 {the conduction term reads drain and source alike in either orientation} -body {
    set results {}
    foreach type {n p} bias {{1.6 0.9 0.1 0.0} {0.2 0.9 1.7 1.8}} {
        lassign $bias drain gate source body
        lappend results [expr {[::compsize::noise::overdrives $type $bias 0.7 1.2 0.0259]
            eq [::compsize::noise::overdrives $type [list $source $gate $drain $body] 0.7 1.2 0.0259]}]
    }
    set results
} -result {1 1}

test noise-2.8 {a saturated device has no drain overdrive and a switch at zero V_DS has equal ones} -body {
    lassign [::compsize::noise::overdrives n {1.6 1.2 0.1 0.0} 0.7 1.2 0.0259] forward reverse
    lassign [::compsize::noise::overdrives p {1.8 0.0 1.8 1.8} 0.7 1.2 0.0259] switch_forward switch_reverse
    list [expr {$forward > 0.2}] [expr {$reverse < 1e-9}] [expr {abs($switch_forward - $switch_reverse) < 1e-12}] \
        [format %.4f $switch_forward]
} -result {1 1 1 0.9167}

test noise-2.9 {the median of unequal values does not depend on their order} -body {
    list [::compsize::noise::median {3.0 1.0 2.0}] [::compsize::noise::median {1.0 2.0 3.0}] \
        [::compsize::noise::median {4.0 1.0 3.0 2.0}] [::compsize::noise::median {1.0 2.0 3.0 4.0}]
} -result {2.0 2.0 2.5 2.5}

# ------------------------------------------------------------------------------
# Calibration and coverage
# ------------------------------------------------------------------------------

set context [dict create vdd 1.8 input_cm 0.9 load 5e-15 latch_threshold [dict get $settings latch_threshold tt] \
    pmos_threshold [dict get $settings pmos_threshold tt] bridge 1e5]
set static [::compsize::strongarm::noise_cases $context]

test noise-3.1 {the extracted form calibrates, the pair and latch by their noise and the switches by their conductance} -body {
    set cell [::compsize::netlist::read $extracted strongarm_sky130 $kit]
    set calibration [::compsize::noise::calibration $head $cell $static VSS 27 [file join $scratch extracted]]
    set sources [dict get $calibration sources]
    list [dict size $sources] \
        [expr {[lindex [dict get $sources X8] 0] > 0}] [expr {[lindex [dict get $sources X24] 0] > 0}] \
        [expr {[lindex [dict get $sources X32] 1] > 0}] [expr {[lindex [dict get $sources X34] 1] > 0}] \
        [dict get $calibration starts]
} -result {34 1 1 1 1 2}

test noise-3.2 {a conducting device that the rewrite does not know fails the calibration} -body {
    set cell [::compsize::netlist::read [::compsize::read_file [file join $cases wrapped.spice]] strongarm_sky130 $kit]
    list [refused {::compsize::noise::calibration $head $cell $static VSS 27 [file join $scratch wrapped]}] \
        [regexp {m\.xcase_reset\.xwrap\.x0\.\S+ conducts .* has no noise source} \
            [message_of {::compsize::noise::calibration $head $cell $static VSS 27 [file join $scratch wrapped]}]]
} -result {{1 COMPSIZE 1} 1}

test noise-3.3 {an unknown device that never conducts passes the calibration} -body {
    set cell [::compsize::netlist::read [::compsize::read_file [file join $cases idle.spice]] strongarm_sky130 $kit]
    dict get [::compsize::noise::calibration $head $cell $static VSS 27 [file join $scratch idle]] starts
} -result 3

# ------------------------------------------------------------------------------
# Static checks
# ------------------------------------------------------------------------------

set checks [::compsize::noise::static_checks $head $schematic $kit $settings $corner $interval $record \
    [file join $scratch static]]
foreach case {evaluation regeneration reset} {
    puts [format "static check %-12s transient %.4g V^2, .noise %.4g V^2, ratio %.3f" $case \
        [dict get $checks $case transient] [dict get $checks $case integrated] [dict get $checks $case ratio]]
}
puts [format "static check reset        kT/C %.4g V^2 from %.3g F" [dict get $checks reset thermal] \
    [dict get $checks reset capacitance]]

test noise-4.1 {the start of evaluation agrees with .noise within 15 %} -body {
    dict get [within $checks] evaluation
} -result 1

test noise-4.2 {the onset of regeneration agrees with .noise within 15 %} -body {
    dict get [within $checks] regeneration
} -result 1

test noise-4.3 {the reset switch leaves kT/C on the integration node within 15 %} -body {
    dict get [within $checks] reset
} -result 1

test noise-4.4 {a planted density of 8 k T G fails every static check} -body {
    planted_checks [file join $root tests faults noise_density_doubled.patch] [file join $scratch doubled]
} -result {evaluation 0 regeneration 0 reset 0}

test noise-4.5 {a planted source without its square root fails every static check} -body {
    planted_checks [file join $root tests faults noise_root_left_out.patch] [file join $scratch root]
} -result {evaluation 0 regeneration 0 reset 0}

test noise-4.6 {a planted two-sided density fails every static check} -body {
    planted_checks [file join $root tests faults noise_two_sided.patch] [file join $scratch sided]
} -result {evaluation 0 regeneration 0 reset 0}

# ------------------------------------------------------------------------------
# Latch and reset alone
# ------------------------------------------------------------------------------

# The model's latch term: the reset noise of both integration nodes and
# the latch noise, divided by the integration gain, on the schematic,
# whose nodes carry no wiring
set quantities [::compsize::measure::corner $kit tt [file join $scratch quantities]]
set sizes      [::compsize::sizes::read [file join $cases sizes.tcl]]
set drawn      $::compsize::strongarm::wiring
set ::compsize::strongarm::wiring [dict map {node capacitance} \
    [::compsize::strongarm::node_wiring $::compsize::strongarm::wiring_budget] { expr {0.0} }]
set terms      [dict get [::compsize::strongarm::noise $quantities [dict get $sizes size] 5e-15] terms]
set ::compsize::strongarm::wiring $drawn
set model      [expr {hypot([dict get $terms reset], [dict get $terms latch])}]
set alone      [::compsize::noise::measure $head $schematic $kit $settings $corner [file join $scratch alone] \
    {latch reset} $model]
puts [format "latch and reset alone: %.4f mV +- %.4f mV, model latch term %.4f mV" \
    [dict get $alone noise_sigma_mv] [dict get $alone noise_sigma_error_mv] [expr {1e3 * $model}]]

test noise-5.1 {the latch and reset sources alone give noise} -body {
    list [expr {[dict get $alone noise_sigma_mv] > 0}] [expr {[dict get $alone noise_inner_levels] >= 3}]
} -result {1 1}

test noise-5.2 {the latch and reset sources alone agree with the model's latch term within 25 %} -body {
    set ratio [expr {[dict get $alone noise_sigma_mv] / (1e3 * $model)}]
    expr {$ratio >= 0.75 && $ratio <= 1.25}
} -result 1

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

test noise-6.1 {the settings give the method and the values of each corner} -body {
    list [dict get $settings levels] [dict get $settings decisions] [dict get $settings interval] \
        [dict get $settings latch_threshold tt]
} -result {9 64 7.142857e-12 0.890026}

test noise-6.2 {settings with a word for a number fail} -body {
    refused {::compsize::noise::read_settings [file join $cases garbled_settings.tcl]}
} -result {1 COMPSIZE 1}

test noise-6.3 {settings without a key fail} -body {
    set path [file join $scratch missing.tcl]
    ::compsize::write_file $path [regsub -line {^set levels .*$} [::compsize::read_file [file join $cases settings.tcl]] ""]
    refused {::compsize::noise::read_settings $path}
} -result {1 COMPSIZE 1}

test noise-6.4 {the settings writer gives a file that the reader takes back} -body {
    set quantities_case [::compsize::size::read_quantities [file join $root tests cases equations quantities.tcl]]
    set sizes_case [::compsize::sizes::read [file join $root tests cases equations sizes.tcl]]
    set target_case [::compsize::target::read [file join $root tests cases benches strongarm_sky130.tcl] [file join $root kits]]
    set path [file join $scratch written.tcl]
    ::compsize::write_file $path [::compsize::noise::settings_text targets/strongarm_sky130.tcl \
        design/strongarm_sky130/sizes.tcl $target_case $sizes_case $quantities_case]
    set read [::compsize::noise::read_settings $path]
    list [lsort [dict keys [dict get $read predicted]]] [dict get $read levels] [dict get $read topology]
} -result {{ff_hot ss_cold tt} 9 strongarm}

test noise-6.5 {a settings file without a corner's values fails the measure at that corner} -body {
    refused {::compsize::noise::measure $head $schematic $kit $settings \
        [dict create name ff_hot temperature 125 supply 1.98] [file join $scratch corner]}
} -result {1 COMPSIZE 1}

# ------------------------------------------------------------------------------
# Decisions
# ------------------------------------------------------------------------------

test noise-7.1 {each level takes its turn as often as the others, never twice in a row} -body {
    set order [::compsize::noise::schedule 9 64]
    set counts [lmap level {0 1 2 3 4 5 6 7 8} { llength [lsearch -all $order $level] }]
    set repeats 0
    foreach previous [lrange $order 0 end-1] next [lrange $order 1 end] {
        incr repeats [expr {$previous == $next}]
    }
    list [lsort -unique $counts] $repeats [llength $order]
} -result {64 0 576}

test noise-7.2 {decisions read by the sign of the output difference} -body {
    ::compsize::noise::decisions "decision_0 = 1.79\ndecision_1 = -1.8\ndecision_2 = 1.8\n" 3 1.8
} -result {{1 0 1} 0}

test noise-7.3 {a run that gave fewer decisions than cycles fails} -body {
    refused {::compsize::noise::decisions "decision_0 = 1.79\ndecision_1 = -1.8\n" 3 1.8}
} -result {1 COMPSIZE 1}

test noise-7.4 {a slow cycle counts by its sign, just under half the supply either way} -body {
    ::compsize::noise::decisions "decision_0 = 0.899\ndecision_1 = -0.899\ndecision_2 = 0.901\n" 3 1.8
} -result {{1 0 1} 2}

test noise-7.5 {a cycle whose outputs stand equal fails} -body {
    refused {::compsize::noise::decisions "decision_0 = 1.79\ndecision_1 = 0\n" 2 1.8}
} -result {1 COMPSIZE 1}

test noise-7.6 {every corner of the clock and the inputs falls midway between trnoise samples} -body {
    set context [dict create cell strongarm_sky130 supply 1.8 input_cm 0.9 load 5e-15 step $interval \
        timing [dict create period 4e-9 edge 50e-12]]
    set times [lmap {time value} [string range [::compsize::noise::input_wave $context {1e-3 -1e-3 2e-3}] 4 end-1] { set time }]
    regexp {pulse\(([^)]*)\)} [::compsize::benches::sources $context] -> pulse
    lassign $pulse low high delay rise fall width
    lappend times $delay [expr {$delay + $rise}] [expr {$delay + $rise + $width}] [expr {$delay + $rise + $width + $fall}]
    lsort -unique [lmap time [lrange $times 2 end] {
        format %.3f [expr {fmod($time / $interval, 1.0)}]
    }]
} -result 0.500

test noise-7.7 {the bench without a sign-off folder fails} -body {
    set status [catch {exec env -u SIGNOFF_DIR -u SIGNOFF_NETLIST [info nameofexecutable] \
        [file join $root bin compsize] noise-bench [file join $cases settings.tcl]} message]
    list $status [regexp {SIGNOFF_\w+ is not set} $message]
} -result {1 1}

cleanupTests
