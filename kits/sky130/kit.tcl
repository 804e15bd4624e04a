# ==============================================================================
# kit.tcl  SKY130 devices, model sections, corners and grid
# ==============================================================================

set kit(name)            sky130
set kit(pdk)             sky130A
set kit(nmos)            sky130_fd_pr__nfet_01v8
set kit(pmos)            sky130_fd_pr__pfet_01v8
set kit(xschem_nmos)     sky130_fd_pr/nfet_01v8.sym
set kit(xschem_pmos)     sky130_fd_pr/pfet_01v8.sym
set kit(vdd_nominal)     1.80
set kit(input_cm)        0.90

# Model library
# The combined library loads several times faster than the ngspice one.
set kit(model_library)   sky130A/libs.tech/combined/sky130.lib.spice

# Corners of the specification
#                name      section  mismatch  vdd   temp  passives
set kit(corners) {
    tt       {section tt  mismatch tt_mm  vdd 1.80  temp  27  passives typical}
    ss_cold  {section ss  mismatch ss_mm  vdd 1.62  temp -40  passives high}
    ff_hot   {section ff  mismatch ff_mm  vdd 1.98  temp 125  passives low}
}

# Grid and minimum sizes in um
# The layout draws each finger centred on its gate, so a finger width must
# be an even number of 5 nm grid steps.
set kit(grid)            0.005
set kit(finger_grid)     0.01
set kit(min_length)      0.15
set kit(min_width)       0.42
set kit(min_finger)      0.42
set kit(max_finger)      5.00
