* three fingers of one device (the second with drain and source swapped), a narrower finger
* on the same nets, two pfet fingers, a dummy, a resistor and a capacitor
.subckt two a b g g2 vdd vss
X0 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=2 ps=6 w=4 l=0.5
X1 b g a vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=1.5 ps=5 w=4 l=0.5
X2 a g b vss
+ sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=2 ps=6 w=4 l=0.5
X3 a g b vss sky130_fd_pr__nfet_01v8 ad=0.6 pd=3.2 as=0.6 ps=3.2 w=2 l=0.5
X4 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=0 ps=0 w=4 l=0.5
X5 a vdd vss sky130_fd_pr__res_high_po_0p35 l=2
X6 b g2 vdd vdd sky130_fd_pr__pfet_01v8 ad=0.9 pd=6.6 as=0.45 ps=3.3 w=3 l=0.15
X7 vdd g2 b vdd sky130_fd_pr__pfet_01v8 ad=0.45 pd=3.3 as=0.9 ps=6.6 w=3 l=0.15
C0 a b 1.5e-15
.ends
