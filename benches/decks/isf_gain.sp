oscillator gain at the kicked point
* Run from a folder that holds isf_gain_setup.spice: the corner's models (with .param vdd), the
* cells vco, coil, bias, vbuf, cmldiv2 and outbuf, .param b0 to b3 (the band code's bits as
* levels), level_lo and level_hi (the followers' inputs either side of vtune), outp_ic and
* outn_ic (the tanks' start) and gates_ic (the varactor gates' start), and .csparam tstep, tstart
* and tstop. liplcsynth/isf.py writes it.
* The copies start as those of isf_kicks.sp do.
.include isf_gain_setup.spice

vdd vdd 0 {vdd}
vddosc vddosc 0 {vdd}
vb0 b0 0 {b0}
vb1 b1 0 {b1}
vb2 b2 0 {b2}
vb3 b3 0 {b3}

* copy below vtune
xbias_lo vdd ib_cp_lo ib_op_lo ib_cml_lo ib_div_lo ib_vco_lo ib_ob_lo ib_mon_lo ib_buf_lo vdd 0 bias
* receiving diodes of the blocks not in this deck
xdcp_lo ib_cp_lo ib_cp_lo 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdop_lo ib_op_lo ib_op_lo 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdcml_lo ib_cml_lo ib_cml_lo 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdmon_lo ib_mon_lo ib_mon_lo 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbuf_lo level_lo vtune_lo ib_buf_lo vdd 0 vbuf
vlevel_lo level_lo 0 {level_lo}
xddiv_lo ib_div_lo ib_div_lo 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xvco_lo vtune_lo b0 b1 b2 b3 0 outp_lo outn_lo ib_vco_lo vddosc 0 vco
xcoil_lo outp_lo outn_lo 0 coil
* next stages as in pll.sp
xdiv1_lo outp_lo outn_lo d2p_lo d2n_lo ib_div_lo vdd 0 cmldiv2
xob_lo outp_lo outn_lo clk_out_lo ib_ob_lo vdd 0 outbuf
* wire, about 40 um
cwd2p_lo d2p_lo 0 4f
cwd2n_lo d2n_lo 0 4f
* the link's clock input
cclk_lo clk_out_lo 0 100f
* stand-in for the second cmldiv2's input, its 25 fF clock coupling
cind2p_lo d2p_lo 0 25f
cind2n_lo d2n_lo 0 25f
.ic v(xdiv1_lo.masterp)={vdd} v(xdiv1_lo.mastern)={vdd - 0.4}
.ic v(outp_lo)={outp_ic} v(outn_lo)={outn_ic}
.ic v(xvco_lo.gbp)={gates_ic} v(xvco_lo.gbn)={gates_ic} v(xvco_lo.vgb)={gates_ic}

* copy above vtune
xbias_hi vdd ib_cp_hi ib_op_hi ib_cml_hi ib_div_hi ib_vco_hi ib_ob_hi ib_mon_hi ib_buf_hi vdd 0 bias
* receiving diodes of the blocks not in this deck
xdcp_hi ib_cp_hi ib_cp_hi 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdop_hi ib_op_hi ib_op_hi 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdcml_hi ib_cml_hi ib_cml_hi 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdmon_hi ib_mon_hi ib_mon_hi 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbuf_hi level_hi vtune_hi ib_buf_hi vdd 0 vbuf
vlevel_hi level_hi 0 {level_hi}
xddiv_hi ib_div_hi ib_div_hi 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xvco_hi vtune_hi b0 b1 b2 b3 0 outp_hi outn_hi ib_vco_hi vddosc 0 vco
xcoil_hi outp_hi outn_hi 0 coil
* next stages as in pll.sp
xdiv1_hi outp_hi outn_hi d2p_hi d2n_hi ib_div_hi vdd 0 cmldiv2
xob_hi outp_hi outn_hi clk_out_hi ib_ob_hi vdd 0 outbuf
* wire, about 40 um
cwd2p_hi d2p_hi 0 4f
cwd2n_hi d2n_hi 0 4f
* the link's clock input
cclk_hi clk_out_hi 0 100f
* stand-in for the second cmldiv2's input, its 25 fF clock coupling
cind2p_hi d2p_hi 0 25f
cind2n_hi d2n_hi 0 25f
.ic v(xdiv1_hi.masterp)={vdd} v(xdiv1_hi.mastern)={vdd - 0.4}
.ic v(outp_hi)={outp_ic} v(outn_hi)={outn_ic}
.ic v(xvco_hi.gbp)={gates_ic} v(xvco_hi.gbn)={gates_ic} v(xvco_hi.vgb)={gates_ic}

.options method=trap
.control
set wr_singlescale
set wr_vecnames
save outp_lo outn_lo outp_hi outn_hi
tran $&tstep $&tstop $&tstart $&tstep
wrdata isf_gain.dat v(outp_lo) v(outn_lo) v(outp_hi) v(outn_hi)
.endc
.end
