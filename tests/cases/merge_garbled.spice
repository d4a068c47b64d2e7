* a finger whose drain area is not a number
.subckt one a b g vss
X0 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=2 ps=6 w=4 l=0.5
X1 b g a vss sky130_fd_pr__nfet_01v8 ad=0.5.1 pd=3 as=1.5 ps=5 w=4 l=0.5
.ends
