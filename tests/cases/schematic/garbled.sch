* A schematic cut off inside an instance record, which xschem cannot read
v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -140 -20 0 0 {name=p1 lab=INP}
C {sky130_fd_pr/nfet_01v8.sym} -120 -20 0 0 {name=Minput_p
W=8
L=0.3
