# ==============================================================================
# quantities.tcl  made-up kit quantities with closed-form figures
# ==============================================================================

# Every table is linear, so that each figure of the equations tests has a
# closed form. Currents, transconductances and capacitances are per um of
# width. The temperature of 26.85 C puts kT at 300 K. The gate charge of a
# full swing is set above the small-signal cgg of on_n and on_p, so that a
# node summed from cgg shows.

# ------------------------------------------------------------------------------
# Input device at L = 0.15 um
# ------------------------------------------------------------------------------

# Rows of tail voltage, drain current, transconductance and threshold. The
# current is 8 uA - 16 uA/V x V_tail, g_m is 200 uS - 400 uS/V x V_tail and
# the threshold is 0.5 V + 0.25 x V_tail.
#               V_tail  I_D      g_m      V_T
set input_015 {
                0.0     8.0e-6   200e-6   0.500
                0.1     6.4e-6   160e-6   0.525
                0.2     4.8e-6   120e-6   0.550
                0.3     3.2e-6    80e-6   0.575
                0.4     1.6e-6    40e-6   0.600
}

# Tail in triode, 160 uA/V x V_tail
#               V_DS    I_D
set tail {
                0.0     0.0
                0.1     16e-6
                0.2     32e-6
                0.3     48e-6
                0.4     64e-6
}

# ------------------------------------------------------------------------------
# Latch devices
# ------------------------------------------------------------------------------

# NMOS threshold 0.55 V + 0.25 x V_SB, g_m 60 uS - 20 uS/V x V_SB
#               V_SB    V_T      g_m
set threshold_n {
                0.0     0.55     60e-6
                0.6     0.70     48e-6
                1.2     0.85     36e-6
}

# PMOS threshold 0.6 V - 0.2 x drop, g_m 60 uS/V x (drop - 0.2 V)
#               drop    V_T      g_m
set threshold_p {
                0.2     0.56      0.0
                0.7     0.46     30e-6
                1.2     0.36     60e-6
}

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

set tt [dict create \
    vdd          1.80 \
    temp         26.85 \
    input_cm     0.90 \
    input        [dict create 0.15 $input_015] \
    input_gate   {0.15 1.0e-15} \
    overlap_n    0.2e-15 \
    overlap_p    0.1e-15 \
    tail         $tail \
    threshold_n  $threshold_n \
    threshold_p  $threshold_p \
    middle_n     {id  20e-6  gm  30e-6  cgg 1.0e-15} \
    middle_p     {id  10e-6  gm  30e-6  cgg 2.0e-15} \
    on_n         {id 500e-6  gm 600e-6  cgg 0.7e-15} \
    on_p         {id 200e-6  gm 250e-6  cgg 1.4e-15} \
    gate_swing_n 1.0e-15 \
    gate_swing_p 2.0e-15 \
    drain_n_1    0.8e-15 \
    drain_n_2    0.5e-15 \
    drain_p_1    1.0e-15 \
    drain_p_2    0.6e-15 \
    swing_n_1    0.8e-15 \
    swing_n_2    0.5e-15 \
    swing_p_1    1.0e-15 \
    swing_p_2    0.6e-15 \
    gamma        1.0]

# The extreme corners differ in supply, temperature, drive and gamma only
set ss_cold [dict replace $tt vdd 1.62 temp -40 gamma 0.9 \
    on_n {id 300e-6 gm 400e-6 cgg 0.7e-15} on_p {id 120e-6 gm 150e-6 cgg 1.4e-15}]
set ff_hot  [dict replace $tt vdd 1.98 temp 125 gamma 1.5 \
    on_n {id 700e-6 gm 800e-6 cgg 0.7e-15} on_p {id 280e-6 gm 350e-6 cgg 1.4e-15}]

# Pelgrom coefficients in V um, rows of finger width, length and
# coefficient, the same at every geometry so that the hand sums stay short
set mismatch {
    avt_n {0.42 0.15 5e-3  0.42 0.30 5e-3  10.0 0.15 5e-3  10.0 0.30 5e-3}
    avt_p {0.42 0.15 6e-3  0.42 0.30 6e-3  10.0 0.15 6e-3  10.0 0.30 6e-3}
}

set quantities [dict create tt $tt ss_cold $ss_cold ff_hot $ff_hot mismatch $mismatch]
