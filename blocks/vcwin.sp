* liplcsynth window comparator on vtune
.subckt vcwin vtune ref vc_lo vc_hi ib vdd vss

* vtune is filtered, then divided to upper = 0.8 filtered and lower = 0.8 filtered + 0.2 vdd,
* so that both comparators decide near 0.51 vdd, inside their input range at every supply.
* With the filter resistor in the dividers' Thevenin path the trips are 0.345 vdd and
* 0.683 vdd (0.62 V and vdd - 0.57 V at 1.8 V). The dividers' currents cancel at vdd/2 and
* reach 0.35 uA at the trips, 1 mV of the follower's offset.
* res_xhigh_po throughout, at about 3.15 kohm/um

* input filter
* Each decision kicks about 40 fC into both inputs of a comparator. The shared pole passes
* about 1/25 of what reaches it on to vtune at the ref rate.
xrf vtune filtered vss sky130_fd_pr__res_xhigh_po_0p69 l=68
xcf filtered vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* upper divider, to vss
xru1 filtered upper vss sky130_fd_pr__res_xhigh_po_0p69 l=76
xru2 upper vss vss sky130_fd_pr__res_xhigh_po_0p69 l=304

* lower divider, to vdd
xrl1 vdd lower vss sky130_fd_pr__res_xhigh_po_0p69 l=304
xrl2 lower filtered vss sky130_fd_pr__res_xhigh_po_0p69 l=76

* tap ladders at 0.508 vdd, one for each comparator
* Each tap sees about the resistance and exactly the capacitance of the input it is
* compared with, so the two inputs take the same kick and it cancels.
xrh1 vdd tap_hi vss sky130_fd_pr__res_xhigh_po_0p69 l=150
xrh2 tap_hi vss vss sky130_fd_pr__res_xhigh_po_0p69 l=155
xrm1 vdd tap_lo vss sky130_fd_pr__res_xhigh_po_0p69 l=150
xrm2 tap_lo vss vss sky130_fd_pr__res_xhigh_po_0p69 l=155

* comparator inputs, 0.3 pF each
xcu upper vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xcth tap_hi vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xctl tap_lo vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xcl lower vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* comparators; vc_lo is high while lower is under its tap
* The comparators draw no bias, so ib ends here.
xhi upper tap_hi ref vc_hi ib vdd vss cmp
xlo tap_lo lower ref vc_lo ib vdd vss cmp

* wire, about 60 um from vtune's pin and along ref
cwvtune vtune vss 6f
cwref ref vss 6f
* wire, about 30 um to each comparator input
cwupper upper vss 3f
cwtaphi tap_hi vss 3f
cwtaplo tap_lo vss 3f
cwlower lower vss 3f
.ends vcwin
