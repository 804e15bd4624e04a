* ==============================================================================
* strongarm_sky130.spice  cell netlist of the bench tests
* ==============================================================================

* Same devices and nets as the cell, at the sizes of sizes.tcl beside it
.subckt strongarm_sky130 INP INN CLK OUTP OUTN VDD VSS
XMtail tail CLK VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2 m=1
XMinput_p integration_p INP tail VSS sky130_fd_pr__nfet_01v8 L=0.3 W=8 nf=4 m=1
XMinput_n integration_n INN tail VSS sky130_fd_pr__nfet_01v8 L=0.3 W=8 nf=4 m=1
XMlatch_n_p latch_p latch_n integration_p VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=2 m=1
XMlatch_n_n latch_n latch_p integration_n VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=2 m=1
XMlatch_p_p latch_p latch_n VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=2 m=1
XMlatch_p_n latch_n latch_p VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=2 m=1
XMreset_integration_p integration_p CLK VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
XMreset_integration_n integration_n CLK VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
XMreset_latch_p latch_p CLK VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
XMreset_latch_n latch_n CLK VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
XMoutput_n_p OUTP latch_p VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 m=1
XMoutput_p_p OUTP latch_p VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
XMoutput_n_n OUTN latch_n VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 m=1
XMoutput_p_n OUTN latch_n VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
.ends
