# ==============================================================================
# sizes.tcl  fixed device sizes of the bench tests
# ==============================================================================

set cell  strongarm_sky130
set kit   sky130

# Device sizes in um, w being the total width over nf fingers
#   role                    w      l     nf
set size(tail)              {w 4.00  l 0.15  nf 2}
set size(input)             {w 8.00  l 0.30  nf 4}
set size(latch_n)           {w 2.00  l 0.15  nf 2}
set size(latch_p)           {w 2.00  l 0.15  nf 2}
set size(reset_integration) {w 1.00  l 0.15  nf 1}
set size(reset_latch)       {w 1.00  l 0.15  nf 1}
set size(output_n)          {w 0.50  l 0.15  nf 1}
set size(output_p)          {w 1.00  l 0.15  nf 1}
