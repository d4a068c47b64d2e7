* vhold: mid-supply hold for vctrl through a transmission gate
.subckt vhold vctrl hold vdd vss

* divider, 2 x 13 kohm: 6.5 kohm Thevenin, 0.12 mW at tt
xrtop vdd mid vss sky130_fd_pr__res_high_po w=0.69 l=26.45
xrbot mid vss vss sky130_fd_pr__res_high_po w=0.69 l=26.45

* gate drive, minimum inverter
xminvp holdb hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xminvn holdb hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* transmission gate, wide, lvt nfet to conduct at mid-supply at ss and -40 C
* when off both gates lie beyond their terminals, so width costs no leakage (0.04 nA at 125 C)
xmtgn vctrl hold mid vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmtgp vctrl holdb mid vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
.ends vhold
