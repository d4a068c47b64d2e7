* lpf: second-order loop filter, 47.4 kohm with 7.7 pF, 0.19 pF across
.subckt lpf vctrl vss

* series R, four 11.85 kohm strips of 1.41 um: wide for matching, length set by 47.4 kohm
xr1 vctrl r1 vss sky130_fd_pr__res_high_po w=1.41 l=50.33
xr2 r1 r2 vss sky130_fd_pr__res_high_po w=1.41 l=50.33
xr3 r2 r3 vss sky130_fd_pr__res_high_po w=1.41 l=50.33
xr4 r3 zero vss sky130_fd_pr__res_high_po w=1.41 l=50.33

* C1, four 1.93 pF plates
xc1 zero vss sky130_fd_pr__cap_mim_m3_1 w=30.87 l=30.87 m=4

* C2 drawn 0.19 pF. With the strips, the pump, the op amp, the follower's input and
* wiring the model bench measures 0.22 to 0.28 pF on vctrl over corners. The follower's
* pole costs margin, so C2 is lower than the 0.43 pF the loop had with the varactor fed directly.
xc2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6

* wire, about 40 um from the resistor to C1
cwzero zero vss 4f
* wire, about 30 um from the resistor to C2
cwvctrl vctrl vss 3f
.ends lpf
