# Predicted figures of a test case
set predicted(decision_time,tt)             300.000
set predicted_schematic(decision_time,tt)   250.000
set predicted(energy,tt)                    200.000
set predicted_schematic(energy,tt)          180.000
