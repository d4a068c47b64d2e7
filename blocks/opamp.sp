* liplcsynth two-stage Miller op amp, the dump buffer
.subckt opamp inp inn out ib vdd vss

* bias, 10 uA at gm/ID 12
xmd ib ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt tail ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input pair, each side a stack of four native devices
* Native devices let the input reach 0.5 V.
* The pair's Vth mismatch sets dump's offset from vctrl, and at the top of the lock
* range each mV of it moves the static phase error by about 1.25 ps at ss. A single
* W 1 / L 0.9 device gave 23 mV rms over the ss samples; four W 8 segments in series
* (28.8 um2 a side) give about 5 mV. L 0.9 is the longest native bin, hence the stack.
* As one W 8 / L 3.6 device at 5 uA it sits near gm/ID 12 (the table's 2.5 uA/um at
* L 0.9). At vdd - 0.45 V, ss and -40 C it keeps 0.11 V across the stack and tracks
* within 3.5 mV as the single device did; a wider stack drops out of saturation there.
xmi1a n2 inp s1a vss sky130_fd_pr__nfet_03v3_nvt w=8 l=0.9 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmi1b s1a inp s1b vss sky130_fd_pr__nfet_03v3_nvt w=8 l=0.9 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmi1c s1b inp s1c vss sky130_fd_pr__nfet_03v3_nvt w=8 l=0.9 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmi1d s1c inp tail vss sky130_fd_pr__nfet_03v3_nvt w=8 l=0.9 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmi2a n1 inn s2a vss sky130_fd_pr__nfet_03v3_nvt w=8 l=0.9 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmi2b s2a inn s2b vss sky130_fd_pr__nfet_03v3_nvt w=8 l=0.9 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmi2c s2b inn s2c vss sky130_fd_pr__nfet_03v3_nvt w=8 l=0.9 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmi2d s2c inn tail vss sky130_fd_pr__nfet_03v3_nvt w=8 l=0.9 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* lvt mirror at gm/ID 14; |Vtp| of pfet_01v8 is near 1 V
xmp1 n1 n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.75 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmp2 n2 n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.75 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* output stage, 80 uA
* sixteen W 16 fingers, each a copy of the mirror's, so the systematic offset cancels
xmp3 out n2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=256 l=0.75 nf=16 ad=74.24 as=74.24 pd=521.28 ps=521.28
* eight W 4 fingers sink the 50 uA that the pump steers into dump with 30 uA to spare
xmn3 out ib vss vss sky130_fd_pr__nfet_01v8 w=32 l=1 nf=8 ad=9.28 as=9.28 pd=68.64 ps=68.64

* Miller compensation, about 14 MHz unity gain at tt
xrz n2 cz vss sky130_fd_pr__res_high_po_0p35 l=1.9
xcc cz out sky130_fd_pr__cap_mim_m3_1 w=17 l=17
.ends opamp
