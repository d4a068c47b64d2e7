* pfdcp as its schematic: instances of the blocks
.subckt pfdcp ref div en vctrl ib_cp ib_op ib_cml vdd vss
xpfd ref div up upb dn dnb vdd vss pfd
.ends pfdcp
.subckt pfd ref div up upb dn dnb vdd vss
xm0 up ref vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15
.ends pfd
