* liplcsynth window comparator on vtune
* vcwin_net is its filter, dividers and tap ladders; vcwin adds the two comparators.
.subckt vcwin vtune ref vc_lo vc_hi ib vdd vss
xnet vtune upper lower tap_hi tap_lo vdd vss vcwin_net

* comparators; vc_lo is high while lower is under its tap
* The comparators draw no bias, so ib ends here.
xhi upper tap_hi ref vc_hi ib vdd vss cmp
xlo tap_lo lower ref vc_lo ib vdd vss cmp

* wire, about 60 um along ref
cwref ref vss 6f
.ends vcwin

.subckt vcwin_net vtune upper lower tap_hi tap_lo vdd vss

* Both comparators decide near 0.51 vdd, inside their input range at every supply:
* upper is 0.8 of the filtered vtune and lower is 0.8 of it plus 0.2 vdd. With the filter
* resistor in the dividers' path the trips fall at 0.345 vdd and 0.683 vdd (0.62 V and
* vdd - 0.57 V at 1.8 V). The dividers' currents cancel at vdd/2 and reach 0.4 uA at the
* trips, which moves the follower's offset by about 1 mV.
* res_xhigh_po throughout, about 3.15 kohm/um at 0.69 um wide

* input filter
* Each decision kicks 30 to 55 fC into each input of a comparator. The shared pole passes
* about 1/50 of what reaches it on to vtune at the ref rate.
* 215 kohm, which with the dividers sets the window's width
xrf vtune filtered vss sky130_fd_pr__res_xhigh_po_0p69 l=68
xcf filtered vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14

* upper divider to vss, 240 kohm over 960 kohm
xru1 filtered upper vss sky130_fd_pr__res_xhigh_po_0p69 l=76
xru2 upper vss vss sky130_fd_pr__res_xhigh_po_0p69 l=304

* lower divider to vdd, the same
xrl1 vdd lower vss sky130_fd_pr__res_xhigh_po_0p69 l=304
xrl2 lower filtered vss sky130_fd_pr__res_xhigh_po_0p69 l=76

* tap ladders at 0.508 vdd, one for each comparator, 1 MOhm each
* Each tap sees about the resistance and the same capacitance as the input it is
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

* wire, about 60 um from vtune's pin
cwvtune vtune vss 6f
* wire, about 40 um joining the filter to both dividers
cwfiltered filtered vss 4f
* wire, about 30 um to each comparator input
cwupper upper vss 3f
cwtaphi tap_hi vss 3f
cwtaplo tap_lo vss 3f
cwlower lower vss 3f
.ends vcwin_net
