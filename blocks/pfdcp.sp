* pfdcp: detector, CML buffers, pump and op amp (the drawn cell)
.subckt pfdcp ref div en vctrl ib_cp ib_op ib_cml vdd vss
xpfd ref div up upb dn dnb vdd vss pfd
* UP sinks from vctrl: Kvco is negative
xbufp up upb snkp snkn ib_cml vdd vss cmlbuf_p
xbufn dn dnb srcp srcn ib_cml vdd vss cmlbuf_n
xcp snkp snkn srcp srcn vctrl dump en ib_cp vdd vss cp
xop vctrl dump dump ib_op vdd vss opamp
.ends pfdcp
