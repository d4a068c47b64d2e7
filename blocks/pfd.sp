* pfd: NAND-latch phase-frequency detector, falling-edge
.subckt pfd ref div up upb dn dnb vdd vss

* up latches, unit NAND2 (stack 2x nfet, equal rise and fall at tt)
xmu1p0 gu1 ref vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 nf=1 ad=0.609 as=0.609 pd=4.78 ps=4.78
xmu1p1 gu1 ubar vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 nf=1 ad=0.609 as=0.609 pd=4.78 ps=4.78
xmu1n0 gu1 ref u1_s1 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmu1n1 u1_s1 ubar vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmu2p0 gu2 gu3 vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 nf=1 ad=0.609 as=0.609 pd=4.78 ps=4.78
xmu2p1 gu2 gu1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 nf=1 ad=0.609 as=0.609 pd=4.78 ps=4.78
xmu2n0 gu2 gu3 u2_s1 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmu2n1 u2_s1 gu1 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmu3p0 gu3 rstd vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 nf=1 ad=0.609 as=0.609 pd=4.78 ps=4.78
xmu3p1 gu3 gu2 vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 nf=1 ad=0.609 as=0.609 pd=4.78 ps=4.78
xmu3n0 gu3 rstd u3_s1 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmu3n1 u3_s1 gu2 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* NAND3, 2x pfet: its rise ends the pulse and sets the on-time
xmu4p0 ubar rstd vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 nf=1 ad=1.218 as=1.218 pd=8.98 ps=8.98
xmu4p1 ubar gu2 vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 nf=1 ad=1.218 as=1.218 pd=8.98 ps=8.98
xmu4p2 ubar gu1 vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 nf=1 ad=1.218 as=1.218 pd=8.98 ps=8.98
xmu4n0 ubar rstd u4_s1 vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xmu4n1 u4_s1 gu2 u4_s2 vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xmu4n2 u4_s2 gu1 vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
* taper to 13 fF, so a short pulse is fully formed before reset
xmu5p upi ubar vdd vdd sky130_fd_pr__pfet_01v8 w=3.15 l=0.15 nf=1 ad=0.9135 as=0.9135 pd=6.88 ps=6.88
xmu5n upi ubar vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xmu6p ubar_buf upi vdd vdd sky130_fd_pr__pfet_01v8 w=8.4 l=0.15 nf=1 ad=2.436 as=2.436 pd=17.38 ps=17.38
xmu6n ubar_buf upi vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
* output inverter and an always-on pass gate of the same size for the complement
xmu7p up ubar_buf vdd vdd sky130_fd_pr__pfet_01v8 w=6.3 l=0.15 nf=1 ad=1.827 as=1.827 pd=13.18 ps=13.18
xmu7n up ubar_buf vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xmu8n upb vdd ubar_buf vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xmu8p upb vss ubar_buf vdd sky130_fd_pr__pfet_01v8 w=6.3 l=0.15 nf=1 ad=1.827 as=1.827 pd=13.18 ps=13.18

* down latches, unit NAND2 (stack 2x nfet, equal rise and fall at tt)
xmd1p0 gd1 div vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 nf=1 ad=0.609 as=0.609 pd=4.78 ps=4.78
xmd1p1 gd1 dbar vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 nf=1 ad=0.609 as=0.609 pd=4.78 ps=4.78
xmd1n0 gd1 div d1_s1 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmd1n1 d1_s1 dbar vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmd2p0 gd2 gd3 vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 nf=1 ad=0.609 as=0.609 pd=4.78 ps=4.78
xmd2p1 gd2 gd1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 nf=1 ad=0.609 as=0.609 pd=4.78 ps=4.78
xmd2n0 gd2 gd3 d2_s1 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmd2n1 d2_s1 gd1 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmd3p0 gd3 rstd vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 nf=1 ad=0.609 as=0.609 pd=4.78 ps=4.78
xmd3p1 gd3 gd2 vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 nf=1 ad=0.609 as=0.609 pd=4.78 ps=4.78
xmd3n0 gd3 rstd d3_s1 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmd3n1 d3_s1 gd2 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* NAND3, 2x pfet: its rise ends the pulse and sets the on-time
xmd4p0 dbar rstd vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 nf=1 ad=1.218 as=1.218 pd=8.98 ps=8.98
xmd4p1 dbar gd2 vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 nf=1 ad=1.218 as=1.218 pd=8.98 ps=8.98
xmd4p2 dbar gd1 vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 nf=1 ad=1.218 as=1.218 pd=8.98 ps=8.98
xmd4n0 dbar rstd d4_s1 vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xmd4n1 d4_s1 gd2 d4_s2 vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xmd4n2 d4_s2 gd1 vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
* taper to 13 fF, so a short pulse is fully formed before reset
xmd5p dni dbar vdd vdd sky130_fd_pr__pfet_01v8 w=3.15 l=0.15 nf=1 ad=0.9135 as=0.9135 pd=6.88 ps=6.88
xmd5n dni dbar vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xmd6p dbar_buf dni vdd vdd sky130_fd_pr__pfet_01v8 w=8.4 l=0.15 nf=1 ad=2.436 as=2.436 pd=17.38 ps=17.38
xmd6n dbar_buf dni vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
* output inverter and an always-on pass gate of the same size for the complement
xmd7p dn dbar_buf vdd vdd sky130_fd_pr__pfet_01v8 w=6.3 l=0.15 nf=1 ad=1.827 as=1.827 pd=13.18 ps=13.18
xmd7n dn dbar_buf vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xmd8n dnb vdd dbar_buf vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xmd8p dnb vss dbar_buf vdd sky130_fd_pr__pfet_01v8 w=6.3 l=0.15 nf=1 ad=1.827 as=1.827 pd=13.18 ps=13.18

* reset
* two mirrored stacks, so neither side arrives at the bottom of the stack
* The stacks and the chain are sized up (nfets 1.5, pfets 2 times the unit), so the drawn
* wiring on rst, rst1 and rstd (about 30 fF) adds 54 ps to the on-time at ss rather than
* 96 ps. With unit stacks the extracted static phase error sat 16 ps over the schematic's.
xmr0p0 rst gu1 vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 nf=1 ad=1.218 as=1.218 pd=8.98 ps=8.98
xmr0p1 rst gu2 vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 nf=1 ad=1.218 as=1.218 pd=8.98 ps=8.98
xmr0p2 rst gd2 vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 nf=1 ad=1.218 as=1.218 pd=8.98 ps=8.98
xmr0p3 rst gd1 vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 nf=1 ad=1.218 as=1.218 pd=8.98 ps=8.98
xmr0n0 rst gu1 r0_s1 vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xmr0n1 r0_s1 gu2 r0_s2 vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xmr0n2 r0_s2 gd2 r0_s3 vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xmr0n3 r0_s3 gd1 vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xmr1n0 rst gd1 r1_s1 vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xmr1n1 r1_s1 gd2 r1_s2 vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xmr1n2 r1_s2 gu2 r1_s3 vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xmr1n3 r1_s3 gu1 vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
* delay chain, its last stage drives the eight reset inputs
* Two stages, not four: the drawn detector's wiring adds about two stages to the reset
* path, and with four the on-time grew from 240 to 356 ps at ss. The extracted cell
* is on for 177 ps at ss and 112 ps at ff, the schematic for 123 and 73 ps.
xmc1p rst1 rst vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 nf=1 ad=1.218 as=1.218 pd=8.98 ps=8.98
xmc1n rst1 rst vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmc4p rstd rst1 vdd vdd sky130_fd_pr__pfet_01v8 w=8.4 l=0.15 nf=1 ad=2.436 as=2.436 pd=17.38 ps=17.38
xmc4n rstd rst1 vss vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 nf=1 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
.ends pfd
