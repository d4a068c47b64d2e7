* pfdcp: detector, CML buffers, pump and op amp (the drawn cell)
.subckt pfdcp ref div en vctrl ib_cp ib_op ib_cml vdd vss
xpfd ref div up upb dn dnb vdd vss pfd
* UP sinks from vctrl: Kvco is negative
xbufp up upb snkp snkn ib_cml vdd vss cmlbuf_p
xbufn dn dnb srcp srcn ib_cml vdd vss cmlbuf_n
xcp snkp snkn srcp srcn vctrl dump en ib_cp vdd vss cp
xop vctrl dump dump ib_op vdd vss opamp

* wire, about 30 um each, until the cell is drawn and extracted
cw_up up vss 3f
cw_upb upb vss 3f
cw_dn dn vss 3f
cw_dnb dnb vss 3f
cw_snkp snkp vss 3f
cw_snkn snkn vss 3f
cw_srcp srcp vss 3f
cw_srcn srcn vss 3f
* wire, about 60 um
cw_dump dump vss 6f
cw_vctrl vctrl vss 6f
.ends pfdcp
