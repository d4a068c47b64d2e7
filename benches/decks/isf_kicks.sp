impulse sensitivity of the oscillator
* Run from a folder that holds isf_kicks_setup.spice: the corner's models (with .param vdd), the
* cells vco, coil, bias, vbuf, cmldiv2 and outbuf, .param b0 to b3 (the band code's bits as
* levels), level (the follower's input), outp_ic and outn_ic (the tanks' start) and gates_ic
* (the varactor gates' start), and .csparam tstep and tstop. Beside it, isf_kicks_sources.spice
* holds the kicks' current pulses. liplcsynth/isf.py writes both, and writes the tran line's
* numbers in full, since $& substitution keeps six digits.
* Three copies of the oscillator as the loop sees it run on one time grid. Each tank starts on its
* orbit with its varactor gates where an oscillating tank leaves them, and the CML divider starts
* off its balanced state, which a noiseless run never leaves.
.include isf_kicks_setup.spice

vdd vdd 0 {vdd}
vddosc vddosc 0 {vdd}
vb0 b0 0 {b0}
vb1 b1 0 {b1}
vb2 b2 0 {b2}
vb3 b3 0 {b3}

* reference copy
xbias vdd ib_cp ib_op ib_cml ib_div ib_vco ib_ob ib_mon ib_buf vdd 0 bias
* receiving diodes of the blocks not in this deck
xdcp ib_cp ib_cp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdop ib_op ib_op 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdcml ib_cml ib_cml 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdmon ib_mon ib_mon 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbuf level vtune ib_buf vdd 0 vbuf
vlevel level 0 {level}
xddiv ib_div ib_div 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xvco vtune b0 b1 b2 b3 0 outp outn ib_vco vddosc 0 vco
xcoil outp outn 0 coil
* next stages as in pll.sp
xdiv1 outp outn d2p d2n ib_div vdd 0 cmldiv2
xob outp outn clk_out ib_ob vdd 0 outbuf
* wire, about 40 um
cwd2p d2p 0 4f
cwd2n d2n 0 4f
* the link's clock input
cclk clk_out 0 100f
* stand-in for the second cmldiv2's input, its 25 fF clock coupling
cind2p d2p 0 25f
cind2n d2n 0 25f
.ic v(xdiv1.masterp)={vdd} v(xdiv1.mastern)={vdd - 0.4}
.ic v(outp)={outp_ic} v(outn)={outn_ic}
.ic v(xvco.gbp)={gates_ic} v(xvco.gbn)={gates_ic} v(xvco.vgb)={gates_ic}

* copy kicked on outp
xbias_p vdd ib_cp_p ib_op_p ib_cml_p ib_div_p ib_vco_p ib_ob_p ib_mon_p ib_buf_p vdd 0 bias
* receiving diodes of the blocks not in this deck
xdcp_p ib_cp_p ib_cp_p 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdop_p ib_op_p ib_op_p 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdcml_p ib_cml_p ib_cml_p 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdmon_p ib_mon_p ib_mon_p 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbuf_p level_p vtune_p ib_buf_p vdd 0 vbuf
vlevel_p level_p 0 {level}
xddiv_p ib_div_p ib_div_p 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xvco_p vtune_p b0 b1 b2 b3 0 outp_p outn_p ib_vco_p vddosc 0 vco
xcoil_p outp_p outn_p 0 coil
* next stages as in pll.sp
xdiv1_p outp_p outn_p d2p_p d2n_p ib_div_p vdd 0 cmldiv2
xob_p outp_p outn_p clk_out_p ib_ob_p vdd 0 outbuf
* wire, about 40 um
cwd2p_p d2p_p 0 4f
cwd2n_p d2n_p 0 4f
* the link's clock input
cclk_p clk_out_p 0 100f
* stand-in for the second cmldiv2's input, its 25 fF clock coupling
cind2p_p d2p_p 0 25f
cind2n_p d2n_p 0 25f
.ic v(xdiv1_p.masterp)={vdd} v(xdiv1_p.mastern)={vdd - 0.4}
.ic v(outp_p)={outp_ic} v(outn_p)={outn_ic}
.ic v(xvco_p.gbp)={gates_ic} v(xvco_p.gbn)={gates_ic} v(xvco_p.vgb)={gates_ic}

* copy kicked on its tail node
xbias_t vdd ib_cp_t ib_op_t ib_cml_t ib_div_t ib_vco_t ib_ob_t ib_mon_t ib_buf_t vdd 0 bias
* receiving diodes of the blocks not in this deck
xdcp_t ib_cp_t ib_cp_t 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdop_t ib_op_t ib_op_t 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdcml_t ib_cml_t ib_cml_t 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdmon_t ib_mon_t ib_mon_t 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbuf_t level_t vtune_t ib_buf_t vdd 0 vbuf
vlevel_t level_t 0 {level}
xddiv_t ib_div_t ib_div_t 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xvco_t vtune_t b0 b1 b2 b3 0 outp_t outn_t ib_vco_t vddosc 0 vco
xcoil_t outp_t outn_t 0 coil
* next stages as in pll.sp
xdiv1_t outp_t outn_t d2p_t d2n_t ib_div_t vdd 0 cmldiv2
xob_t outp_t outn_t clk_out_t ib_ob_t vdd 0 outbuf
* wire, about 40 um
cwd2p_t d2p_t 0 4f
cwd2n_t d2n_t 0 4f
* the link's clock input
cclk_t clk_out_t 0 100f
* stand-in for the second cmldiv2's input, its 25 fF clock coupling
cind2p_t d2p_t 0 25f
cind2n_t d2n_t 0 25f
.ic v(xdiv1_t.masterp)={vdd} v(xdiv1_t.mastern)={vdd - 0.4}
.ic v(outp_t)={outp_ic} v(outn_t)={outn_ic}
.ic v(xvco_t.gbp)={gates_ic} v(xvco_t.gbn)={gates_ic} v(xvco_t.vgb)={gates_ic}

.include isf_kicks_sources.spice
.options method=trap
.control
set wr_singlescale
set wr_vecnames
save outp outn xvco.tail outp_p outn_p outp_t outn_t
tran $&tstep $&tstop 0 $&tstep
wrdata isf_kicks.dat v(outp) v(outn) v(xvco.tail) v(outp_p) v(outn_p) v(outp_t) v(outn_t)
.endc
.end
