# ==============================================================================
# corrections.tcl  made-up corrections of the allowance tests
# ==============================================================================

set correction(decision_time)  0.88
set correction(energy)         1.04
set correction(input_noise)    0.69
