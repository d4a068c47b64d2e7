oscillator settling at the lock point
* Run from a folder that holds loop_settle_setup.spice: the corner's models (with .param vdd),
* the cells, .param vctrl (held), b0 to b3 (the band code's bits as levels), outp_ic and
* outn_ic (the tank's start) and gates_ic (the varactor gates' start), and .csparam tstep and
* tstop. liplcsynth/loopdeck.py writes it.
.include loop_settle_setup.spice

vdd vdd 0 {vdd}
vctrl vctrl 0 {vctrl}
vb0 b0 0 {b0}
vb1 b1 0 {b1}
vb2 b2 0 {b2}
vb3 b3 0 {b3}

* oscillator of pll.sp with its follower, bias and every next stage
xbias vdd ib_cp ib_op ib_cml ib_div ib_vco ib_ob ib_mon ib_buf vdd 0 bias
* receiving diodes of the blocks not in this deck
xdcp ib_cp ib_cp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdop ib_op ib_op 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdcml ib_cml ib_cml 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdmon ib_mon ib_mon 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbuf vctrl vtune ib_buf vdd 0 vbuf
xvco vtune b0 b1 b2 b3 0 outp outn ib_vco vdd 0 vco
xcoil outp outn 0 coil
xdiv1 outp outn d2p d2n ib_div vdd 0 cmldiv2
xdiv2 d2p d2n d4p d4n ib_div vdd 0 cmldiv2
xc2c d4p d4n clk8 vdd 0 cml2cmos
xtspc clk8 div divq vdd 0 tspc8
xob outp outn clk_out ib_ob vdd 0 outbuf
cdiv div 0 10f
cdivq divq 0 10f
cclk clk_out 0 100f

* The tank starts on its orbit, its varactor gates where an oscillating tank leaves them, and
* both CML dividers off their balanced states.
.ic v(outp)={outp_ic} v(outn)={outn_ic}
.ic v(xvco.gbp)={gates_ic} v(xvco.gbn)={gates_ic} v(xvco.vgb)={gates_ic}
.ic v(xdiv1.masterp)={vdd} v(xdiv1.mastern)={vdd - 0.4}
.ic v(xdiv2.masterp)={vdd} v(xdiv2.mastern)={vdd - 0.4}
.options method=trap
.options gminsteps=0
.control
set wr_singlescale
set wr_vecnames
save outp outn vtune xvco.gbp xvco.gbn xvco.vgb
tran $&tstep $&tstop 0 $&tstep
wrdata settle.dat v(outp) v(outn) v(vtune) v(xvco.gbp) v(xvco.gbn) v(xvco.vgb)
.endc
.end
