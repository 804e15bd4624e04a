# ==============================================================================
# strongarm_sky130.tcl  target that sources another file
# ==============================================================================

# Cell
set cell               strongarm_sky130
set topology           strongarm
set kit                sky130

# Operating conditions
set supply             1.80V
set input_cm           0.90V
set clock              250MHz
set clock_edge         50ps
set load               5fF

# Specification rows aimed at
set input_noise        0.6mV
set offset_sigma       6mV
set decision_time      600ps
set energy             250fJ
set supply_trip_shift  1mV
set kickback           5mV

# Not a set command
source ../valid/strongarm_sky130.tcl
