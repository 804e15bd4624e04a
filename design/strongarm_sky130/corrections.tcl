# ==============================================================================
# corrections.tcl  strongarm_sky130 ratios of simulated to predicted figures
# ==============================================================================

# Provisional ratios from the schematic of a 16 um pair, 3 um tail and 2 um
# latch with the wiring budget as grounded capacitors, run by hand with the
# project's delay bench at ss_cold, energy bench at tt and noise bench at
# ff_hot: 477.4 ps, 222.6 fJ and 0.459 mV against 541.3 ps, 214.2 fJ and
# 0.751 mV predicted
set correction(decision_time)  0.88
set correction(energy)         1.04
set correction(input_noise)    0.61
