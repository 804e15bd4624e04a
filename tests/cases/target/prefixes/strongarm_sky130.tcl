# ==============================================================================
# strongarm_sky130.tcl  valid target with other prefixes and exponents
# ==============================================================================

# Cell
set cell               strongarm_sky130
set topology           strongarm
set kit                sky130

# Operating conditions
set supply             1800mV
set input_cm           .9V
set clock              0.25GHz
set clock_edge         0.05ns
set load               5e-3pF

# Specification rows aimed at
set input_noise        600uV
set offset_sigma       6e-3V
set decision_time      6e2ps
set energy             0.25pJ
set supply_trip_shift  1mV
set kickback           +5000uV
