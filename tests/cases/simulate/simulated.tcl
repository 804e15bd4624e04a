# Simulated figures of a test case
set simulated(delay,tt)                     275.0
set simulated(energy,tt)                    198.0
set simulated(offset,tt)                    -0.02
