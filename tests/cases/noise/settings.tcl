# ==============================================================================
# settings.tcl  noise bench settings of the netlist tests
# ==============================================================================

# Written for the noise tests in the form that noise-settings writes, with
# the thresholds and prediction of the kit's quantities at tt for the cell
# of schematic.spice beside it

# Cell
set cell             strongarm_sky130
set kit              sky130
set topology         strongarm

# Conditions
set input_cm         0.9
set clock            2.5e+08
set clock_edge       5e-11
set load             5e-15

# Method
set interval         7.142857e-12
set step             5e-12
set levels           9
set decisions        64
set span             2.5
set probes           11
set runs             4
set jobs             4

# Equations at each corner, in V
set predicted(tt)            0.000567
set latch_threshold(tt)      0.890026
set pmos_threshold(tt)       0.655522
