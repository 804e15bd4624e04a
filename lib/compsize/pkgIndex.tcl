# ==============================================================================
# pkgIndex.tcl  compsize package index
# ==============================================================================

package ifneeded compsize 0.1 [list apply {{folder} {
    foreach part {util target kit sizes ngspice measure size schematic benches simulate report costs netlist noise probit wiring} {
        uplevel #0 [list source [file join $folder $part.tcl]]
    }
    package provide compsize 0.1
}} $dir]
