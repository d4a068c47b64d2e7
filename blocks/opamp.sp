* liplcsynth two-stage Miller op amp, the dump buffer
.subckt opamp inp inn out ib vdd vss

* bias, 10 uA at gm/ID 12
xmd ib ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt tail ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input pair
* Native devices let the input reach 0.5 V. At 5 uA/um the source sits about
* 0.2 V under the gate at ff, which keeps the pair saturated up to vdd - 0.45 V.
* L 0.9 is the longest native bin.
xmi1 n2 inp tail vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.9 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmi2 n1 inn tail vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.9 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* lvt mirror at gm/ID 14; |Vtp| of pfet_01v8 is near 1 V
xmp1 n1 n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.75 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmp2 n2 n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.75 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* output stage, 80 uA
* sixteen mirror units, so the systematic offset cancels
xmp3 out n2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.75 nf=1 m=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
* sinks the 50 uA that the pump steers into dump, with 30 uA to spare
xmn3 out ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 m=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Miller compensation, about 11 MHz unity gain at tt
xrz n2 cz vss sky130_fd_pr__res_high_po_0p35 l=1.9
xcc cz out sky130_fd_pr__cap_mim_m3_1 w=17 l=17

* wire, about 40 um along the output stage
cw_n2 n2 vss 4f
* wire, about 30 um
cw_ib ib vss 3f
.ends opamp
