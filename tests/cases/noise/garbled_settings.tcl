# ==============================================================================
# garbled_settings.tcl  noise bench settings with a word for a number
# ==============================================================================

# Written for the noise tests: the settings of settings.tcl with the level
# count given as a word, which the reader must refuse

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
set levels           nine
set decisions        64
set span             2.5
set probes           11
set runs             4
set jobs             4

# Equations at each corner, in V
set predicted(tt)            0.000567
set latch_threshold(tt)      0.890026
set pmos_threshold(tt)       0.655522
