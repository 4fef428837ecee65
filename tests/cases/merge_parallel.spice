* two fingers of one device, the second written drain for source, a third on another net, a capacitor
.subckt core A B G VDD VSS
X0 A G B VDD sky130_fd_pr__pfet_01v8 ad=0.35 pd=1.7 as=0.36 ps=2.72 w=1 l=20
X1 B G A VDD sky130_fd_pr__pfet_01v8 ad=0.29 pd=1.58 as=0.3 ps=1.6 w=1 l=20
X2 A G C VDD sky130_fd_pr__pfet_01v8 ad=0.35 pd=1.7 as=0.35 ps=1.7 w=1 l=20
X3 A G B VDD sky130_fd_pr__pfet_01v8 ad=0.35 pd=1.7 as=0.35 ps=1.7 w=1 l=10
C0 A VSS 1.5e-15
.ends core
