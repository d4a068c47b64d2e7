* a flat pfdcp in the form of an extraction: kit devices only, inner nets named by path
.subckt pfdcp ref div en vctrl ib_cp ib_op ib_cml vdd vss
X0 xpfd_gu1 ref vdd vdd sky130_fd_pr__pfet_01v8 ad=0.61 pd=4.78 as=0.61 ps=4.78 w=2.1 l=0.15
X1 xpfd_ubar xpfd_gu2 vss vss
+ sky130_fd_pr__nfet_01v8 ad=0.49 pd=3.94 as=0.49 ps=3.94 w=1.68 l=0.15
X2 xpfd_ubar xpfd_rstd xpfd_u4_s1 vss sky130_fd_pr__nfet_01v8 ad=0.73 pd=5.62 as=0.73 ps=5.62 w=2.52 l=0.15
X3 xcp_sp vctrl vdd vdd sky130_fd_pr__pfet_01v8 ad=0.73 pd=5.62 as=0.73 ps=5.62 w=2.52 l=0.15
C0 xpfd_ubar vss 1.2f
.ends
