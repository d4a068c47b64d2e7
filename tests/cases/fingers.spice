* three fingers of one device (one with drain and source swapped), a dummy, and a capacitor
.subckt two a b g vdd vss
X0 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=2 ps=6 w=4 l=0.5
X1 b g a vss sky130_fd_pr__nfet_01v8 ad=2 pd=6 as=1 ps=4 w=4 l=0.5
X2 a g b vss
+ sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=2 ps=6 w=4 l=0.5
X3 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=2 ps=6 w=2 l=0.5
X4 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=0 ps=0 w=4 l=0.5
X5 a vdd vss sky130_fd_pr__res_high_po_0p35 l=2
C0 a b 1.5e-15
.ends
