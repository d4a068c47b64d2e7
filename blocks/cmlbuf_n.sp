* liplcsynth CML buffer, NMOS pair, drives the sourcing pair
.subckt cmlbuf_n inp inn outp outn ib vdd vss

* bias, 10 uA in, 180 uA tail at gm/ID 12
* the tail is 18 fingers of the diode's W 2, one instance so that it gets its own mismatch
xmd ib ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt tail ib vss vss sky130_fd_pr__nfet_01v8 w=36 l=1 nf=18 ad=10.44 as=10.44 pd=82.44 ps=82.44

* pair, switched fully by the detector; W 2 is the smallest that carries 180 uA
* with 0.3 V across it
xmna outp inn tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnb outn inp tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* loads and shared level shift
* High is vdd - I*Rs (vdd - 0.62 V at tt) and low is vdd - I*(Rs + RL) (0.31 V),
* which leaves the sourcing pair's tail 0.4 V under vdd. The off gate stays 0.17 V
* under sp at ss and 125 C, so the off device leaks no more than a few nA into out.
* RL sets the balance with cmlbuf_p: a faster edge here makes the pump source longer.
xrs vdd y vss sky130_fd_pr__res_high_po_0p35 l=2.9
xrla y outp vss sky130_fd_pr__res_high_po_0p35 l=4.5
xrlb y outn vss sky130_fd_pr__res_high_po_0p35 l=4.5
.ends cmlbuf_n
