# ==============================================================================
# corrections.tcl  strongarm_sky130 ratios of simulated to predicted figures
# ==============================================================================

# Noise: three runs of the noise bench at ff_hot on the extracted cell of
# commit 554b4e2 (input pair 12 um by 0.25 um, tail 3.5 um, latch 2 um), one in
# its signoff run and two on that run's netlist, read 0.5852, 0.4278 and
# 0.5265 mV, 0.5132 mV in the mean of 1728 decisions, against 0.8886 mV
# predicted for the same sizes and extracted wiring.
#
# Decision time and energy: the schematic of a 16 um pair, 3 um tail and
# 2 um latch with the wiring budget as grounded capacitors, run by hand with
# the project's delay bench at ss_cold and energy bench at tt, read 477.4 ps
# and 222.6 fJ against 541.3 ps and 214.2 fJ predicted. The extracted cell
# of commit 554b4e2 gives 0.93 and 0.97, which move the search to a 16 um pair
# at 0.18 um whose extracted noise read 0.6532 mV at ff_hot.
set correction(decision_time)  0.88
set correction(energy)         1.04
set correction(input_noise)    0.58
