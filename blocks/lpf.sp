* lpf: second-order loop filter, 56.9 kohm with 7.7 pF, 0.19 pF across
.subckt lpf vctrl vss

* series R, four 14.22 kohm strips of 1.41 um: wide for matching, and the width of the
* bias block's pump reference, so Icp R tracks. 56.9 kohm holds the least bandwidth
* at 1.29 MHz (ff, 98 MHz) once the varactor gates' doublet lowers the gain near the
* crossover by 10 to 15 %; 47.4 kohm gave 1.14 MHz.
xr1 vctrl r1 vss sky130_fd_pr__res_high_po w=1.41 l=60.54
xr2 r1 r2 vss sky130_fd_pr__res_high_po w=1.41 l=60.54
xr3 r2 r3 vss sky130_fd_pr__res_high_po w=1.41 l=60.54
xr4 r3 zero vss sky130_fd_pr__res_high_po w=1.41 l=60.54

* C1, four 1.93 pF plates
xc1 zero vss sky130_fd_pr__cap_mim_m3_1 w=30.87 l=30.87 m=4

* C2 drawn 0.13 pF. With the strips, the pump, the op amp, the follower's input and
* wiring the model bench measures about 0.24 to 0.28 pF on vctrl over corners. The
* follower's pole and R C2 cost margin at the highest Kvco, so C2 came down from 0.19 pF
* as R went up, which kept 55 deg at ss.
xc2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9

* wire, about 40 um from the resistor to C1
cwzero zero vss 4f
* wire, about 30 um from the resistor to C2
cwvctrl vctrl vss 3f
.ends lpf
