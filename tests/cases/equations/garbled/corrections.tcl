# ==============================================================================
# corrections.tcl  a noise correction that is no number
# ==============================================================================

set correction(decision_time)  0.88
set correction(energy)         1.04
set correction(input_noise)    0.6x
