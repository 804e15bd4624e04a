# ==============================================================================
# unknown_net.tcl  wiring file with a net that has no budget
# ==============================================================================

# Wiring in fF of each net to every other net, its devices left out
set wiring(integration_p)  1.337
set wiring(integration_n)  1.353
set wiring(latch_p)        1.501
set wiring(latch_n)        1.499
set wiring(tail)           1.876
set wiring(CLK)            2.943
set wiring(OUTP)           0.913
set wiring(OUTN)           0.922
set wiring(clock_internal) 1.200
