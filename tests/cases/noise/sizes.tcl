# ==============================================================================
# sizes.tcl  sizes of the noise tests netlist
# ==============================================================================

# The first sizing of strongarm_sky130, as schematic.spice beside it has it

set   cell  strongarm_sky130
set   kit   sky130

# Device sizes in um, w being the total width over nf fingers
#   role                     w        l      nf
set size(tail)               {w 4.000   l 0.15  nf 2}
set size(input)              {w 16.000  l 0.15  nf 8}
set size(latch_n)            {w 2.000   l 0.15  nf 2}
set size(latch_p)            {w 2.000   l 0.15  nf 2}
set size(reset_integration)  {w 1.000   l 0.15  nf 1}
set size(reset_latch)        {w 0.500   l 0.15  nf 1}
set size(output_n)           {w 0.700   l 0.15  nf 1}
set size(output_p)           {w 1.400   l 0.15  nf 1}
