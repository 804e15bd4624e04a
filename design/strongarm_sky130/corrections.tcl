# ==============================================================================
# corrections.tcl  strongarm_sky130 ratios of simulated to predicted figures
# ==============================================================================

# Each ratio is the figure that signoff run measured on the extracted cell
# of commit 554b4e2 (input pair 12 um by 0.25 um, tail 3.5 um, latch 2 um)
# over the equations' prediction for the same sizes and extracted wiring,
# rounded to two significant digits: 585.92 ps against 632.8 ps at ss_cold,
# 220.14 fJ against 226.54 fJ at tt, and 0.5852 mV against 0.8886 mV at
# ff_hot from one noise run of 576 decisions
set correction(decision_time)  0.93
set correction(energy)         0.97
set correction(input_noise)    0.66
