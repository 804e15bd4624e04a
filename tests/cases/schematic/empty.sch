* A schematic whose only device is left out of the netlist, so that xschem writes an empty subckt
v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=Munused
W=1
L=0.15
nf=1
mult=1
spice_ignore=true
}
