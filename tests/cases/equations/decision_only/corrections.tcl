# ==============================================================================
# corrections.tcl  corrections of the decision time alone
# ==============================================================================

set correction(decision_time)  0.9
