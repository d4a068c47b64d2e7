* liplcsynth vctrl follower, folded-cascode OTA in unity gain
.subckt vbuf inp out ib vdd vss

* bias, 10 uA in
xmd ib ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 60 uA tail
xmt tail ib vss vss sky130_fd_pr__nfet_01v8 w=24 l=1 nf=6 ad=6.96 as=6.96 pd=51.48 ps=51.48
* 5 uA each into the source and cascode gate diodes
xmb1 vbp ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmb2 vcp ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpb vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* Narrow, so that vcp sits about 0.3 V below where the cascodes alone would put it.
* The sources then keep 0.3 V at ss, and the cascodes 0.15 V with the output at vdd - 0.45 V.
xpc vcp vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.7 l=0.5 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98

* input pair
* Native devices reach down to 0.5 V with the tail saturated. 18 um2 each for flicker,
* and gm/ID about 12 at ss gives about 40 MHz into 1.3 pF and 9.5 nV/rtHz a device.
xmi1 f1 inp tail vss sky130_fd_pr__nfet_03v3_nvt w=20 l=0.9 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xmi2 f2 out tail vss sky130_fd_pr__nfet_03v3_nvt w=20 l=0.9 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

* folding sources, 40 uA
* gm/ID about 7 at L 2 keeps their noise power under half the pair's
xmp1 f1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=8 ad=11.6 as=11.6 pd=84.64 ps=84.64
xmp2 f2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=8 ad=11.6 as=11.6 pd=84.64 ps=84.64

* cascodes, 10 uA in weak inversion
* Wide, because at 10 um the folding node's pole cost a fifth of the bandwidth at ss.
xmc1 o1 vcp f1 vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmc2 out vcp f2 vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* output mirror
* Not cascoded, since a loop gain of about 250 is enough and the output must reach 0.5 V.
* Kept small: at w 2, L 4 its pole let common-mode bias noise through to the output,
* 22 nV/rtHz near 30 MHz at ss against 16 now.
xmn1 o1 o1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn2 out o1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire, about 30 um each
cwf1 f1 vss 3f
cwf2 f2 vss 3f
cwout out vss 3f
cwib ib vss 3f
* wire, about 40 um across the sources
cwvbp vbp vss 4f
cwvcp vcp vss 4f
.ends vbuf
