# ==============================================================================
# wiring.tcl  made-up extracted wiring of the allowance tests
# ==============================================================================

# Wiring in fF of each net to every other net, its devices left out
set wiring(integration_p)  1.100
set wiring(integration_n)  1.200
set wiring(latch_p)        1.400
set wiring(latch_n)        1.300
set wiring(tail)           1.800
set wiring(CLK)            2.600
set wiring(OUTP)           0.700
set wiring(OUTN)           0.600
