# ==============================================================================
# corrections.tcl  a correction under a name that no equation has
# ==============================================================================

set correction(decision_time)  0.88
set correction(energy)         1.04
set correction(noise)          0.58
