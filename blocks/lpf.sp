* lpf: second-order loop filter, 28.4 kohm with 13.5 pF, 0.13 pF across
.subckt lpf vctrl vss

* series R, two 14.22 kohm strips of 1.41 um: wide for matching, and the width of the
* bias block's pump reference, so Icp R tracks. The detector-pump cell's charge grows
* 1.77 to 2.0 times as fast as its pump current within about 100 ps of lock, so R is
* set on that slope: 28.4 kohm puts the crossover at 1.36 to 2.78 MHz over the corners,
* bands and both reference ends (model bench fit), where 56.9 kohm gave up to 4.85 MHz.
xr1 vctrl r1 vss sky130_fd_pr__res_high_po w=1.41 l=60.54
xr2 r1 zero vss sky130_fd_pr__res_high_po w=1.41 l=60.54

* C1, seven 1.93 pF plates. R C1 stays near the zero of the 56.9 kohm, 7.7 pF filter,
* which keeps at least 60 deg of margin once the crossover has come down.
xc1 zero vss sky130_fd_pr__cap_mim_m3_1 w=30.87 l=30.87 m=7

* C2 drawn 0.13 pF. With the strips, the pump, the op amp, the follower's input and
* wiring the model bench measures about 0.2 to 0.3 pF on vctrl over corners.
xc2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9

* wire, about 60 um from the resistor to C1
cwzero zero vss 6f
* wire, about 30 um from the resistor to C2
cwvctrl vctrl vss 3f
.ends lpf
