follower into the running oscillator, stepped against a copy held still
* Run from a folder that holds model_follower_setup.spice: the corner's models (with .param vdd),
* the cells, and .param b0 b1 b2 b3 (the band code's bits in volts), vctrl and vstep (vctrl
* before and after the step), outp_ic and outn_ic (the tank's start on its orbit), gate_p and
* gate_n (the varactor gates' start).
* liplcsynth/follower.py writes it.
.include model_follower_setup.spice

vdd vdd 0 {vdd}
vb0 b0 0 {b0}
vb1 b1 0 {b1}
vb2 b2 0 {b2}
vb3 b3 0 {b3}

* vctrl of the first copy steps at 4 ns, through 1 kohm
vin vin 0 pwl(0 {vctrl} 4e-09 {vctrl} 4.05e-09 {vstep})
rin vin vctrl 1k
vin_flat vin_flat 0 {vctrl}
rin_flat vin_flat vctrl_flat 1k

* bias, follower and oscillator with its first divider and output buffer, as in pll.sp
xbias vdd ib_cp ib_op ib_cml ib_div ib_vco ib_ob ib_mon ib_buf vdd 0 bias
xdcp0 ib_cp ib_cp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdop1 ib_op ib_op 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdcml2 ib_cml ib_cml 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdmon3 ib_mon ib_mon 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xddiv4 ib_div ib_div 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbuf vctrl vtune ib_buf vdd 0 vbuf
xvco vtune b0 b1 b2 b3 0 outp outn ib_vco vdd 0 vco
xcoil outp outn 0 coil
xdiv1 outp outn d2p d2n ib_div vdd 0 cmldiv2
xob outp outn clk_out ib_ob vdd 0 outbuf
* wire, about 40 um
cwd2p d2p 0 4f
cwd2n d2n 0 4f
* second cmldiv2's clock inputs
cind2p d2p 0 25f
cind2n d2n 0 25f
* the link's clock input
cclk clk_out 0 100f
* wire, about 100 um from the follower to the varactor
cwtune vtune 0 10f
* kicks: the CML divider off its balanced state, the tank at a zero crossing on its orbit
.ic v(xdiv1.masterp)={vdd} v(xdiv1.mastern)={vdd - 0.4}
.ic v(outp)={outp_ic} v(outn)={outn_ic}
.ic v(xvco.gbp)={gate_p} v(xvco.gbn)={gate_n}

* the copy held still
xbias_flat vdd ib_cp_flat ib_op_flat ib_cml_flat ib_div_flat ib_vco_flat ib_ob_flat ib_mon_flat ib_buf_flat vdd 0 bias
xdcp0_flat ib_cp_flat ib_cp_flat 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdop1_flat ib_op_flat ib_op_flat 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdcml2_flat ib_cml_flat ib_cml_flat 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdmon3_flat ib_mon_flat ib_mon_flat 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xddiv4_flat ib_div_flat ib_div_flat 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbuf_flat vctrl_flat vtune_flat ib_buf_flat vdd 0 vbuf
xvco_flat vtune_flat b0 b1 b2 b3 0 outp_flat outn_flat ib_vco_flat vdd 0 vco
xcoil_flat outp_flat outn_flat 0 coil
xdiv1_flat outp_flat outn_flat d2p_flat d2n_flat ib_div_flat vdd 0 cmldiv2
xob_flat outp_flat outn_flat clk_out_flat ib_ob_flat vdd 0 outbuf
* wire, about 40 um
cwd2p_flat d2p_flat 0 4f
cwd2n_flat d2n_flat 0 4f
* second cmldiv2's clock inputs
cind2p_flat d2p_flat 0 25f
cind2n_flat d2n_flat 0 25f
* the link's clock input
cclk_flat clk_out_flat 0 100f
* wire, about 100 um from the follower to the varactor
cwtune_flat vtune_flat 0 10f
* kicks: the CML divider off its balanced state, the tank at a zero crossing on its orbit
.ic v(xdiv1_flat.masterp)={vdd} v(xdiv1_flat.mastern)={vdd - 0.4}
.ic v(outp_flat)={outp_ic} v(outn_flat)={outn_ic}
.ic v(xvco_flat.gbp)={gate_p} v(xvco_flat.gbn)={gate_n}

.options method=trap
.csparam vctrl={vctrl}
.csparam vstep={vstep}
.control
set wr_singlescale
set wr_vecnames

* the follower's DC gain on the held copy
op
print v(vtune_flat)
alter vin_flat dc = $&vstep
op
print v(vtune_flat)
alter vin_flat dc = $&vctrl

* step response
save v(vtune) v(vtune_flat) v(outp) v(outn) v(outp_flat) v(outn_flat)
tran 2e-11 1.8e-08 0 2e-11
wrdata follower.dat v(vtune) v(vtune_flat) v(outp) v(outn) v(outp_flat) v(outn_flat)
.endc
.end
