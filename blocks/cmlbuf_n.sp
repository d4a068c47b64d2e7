* liplcsynth CML buffer, NMOS pair, drives the sourcing pair
.subckt cmlbuf_n inp inn outp outn ib vdd vss

* bias, 10 uA in, 360 uA tail at gm/ID 12
* The tail is one instance of 18 W 4 fingers. 360 uA into half the load of a 180 uA design
* keeps the sourcing edges fast against the drawn wiring on srcp and srcn. At 180 uA each fF
* there moved the extracted static phase error by about 5 ps at tt and ff.
xmd ib ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt tail ib vss vss sky130_fd_pr__nfet_01v8 w=72 l=1 nf=18 ad=20.88 as=20.88 pd=164.88 ps=164.88

* pair, switched fully by the detector; W 4 is the smallest that carries 360 uA
* with 0.3 V across it
xmna outp inn tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnb outn inp tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* loads and shared level shift
* High is vdd - I*Rs (vdd - 0.62 V at tt) and low is vdd - I*(Rs + RL) (0.31 V),
* which leaves the sourcing pair's tail 0.4 V under vdd. The off gate stays 0.17 V
* under sp at ss and 125 C, so the off device leaks no more than a few nA into out.
* RL sets the balance with cmlbuf_p: a faster edge here makes the pump source longer.
xrs vdd y vss sky130_fd_pr__res_high_po_0p35 l=0.97
xrla y outp vss sky130_fd_pr__res_high_po_0p35 l=1.77
xrlb y outn vss sky130_fd_pr__res_high_po_0p35 l=1.77
.ends cmlbuf_n
