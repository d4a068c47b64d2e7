* liplcsynth CML buffer, PMOS pair, drives the sinking pair
.subckt cmlbuf_p inp inn outp outn ib vdd vss

* bias, 10 uA in, 360 uA tail
xmd ib ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn1 pb ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpd pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* 36 fingers of the diode's W 5, one instance so that the tail gets its own mismatch
xmpt tail pb vdd vdd sky130_fd_pr__pfet_01v8 w=180 l=0.5 nf=36 ad=52.2 as=52.2 pd=380.88 ps=380.88

* pair, switched fully by the detector; W 4 puts about 7 fF on each detector output
xmpa outp inn tail vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpb outn inp tail vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* loads and shared level shift
* Low is I*Rs (0.85 V at tt) and high is I*(Rs + RL) (1.29 V), which leaves the
* sinking pair's tail near 0.48 V. The swing is kept small and RL (about 1.2 kohm)
* low for a 20 ps time constant: a slower or wider swing makes the sinking pair's
* tail dip for the whole pulse, and the pump then sinks up to 3 fC short a cycle.
xrla outp x vss sky130_fd_pr__res_high_po_0p35 l=0.52
xrlb outn x vss sky130_fd_pr__res_high_po_0p35 l=0.52
xrs x vss vss sky130_fd_pr__res_high_po_0p35 l=1.97
.ends cmlbuf_p
