* pfdcp as its schematic: instances of the blocks
.subckt pfdcp ref div en vctrl ib_cp ib_op ib_cml vdd vss
xpfd ref div up upb dn dnb vdd vss pfd
.ends pfdcp
.subckt pfd ref div up upb dn dnb vdd vss
xm0 up ref vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15
xm1 ubar rstd u4_s1 vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15
+ nf=1
xm2 u4_s1 gu2 vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15
cw rstd vss 2f
.ends pfd
