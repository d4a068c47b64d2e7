oscillator's gate bias, tank common mode and noise vectors
* Run from a folder that holds isf_names_setup.spice: the corner's models (with .param vdd), the
* cells vco, coil, bias and vbuf, .param b0 to b3 (the band code's bits as levels) and level (the
* followers' input), and .csparam nominal (the tank's nominal frequency). liplcsynth/isf.py
* writes it and reads the noise vectors from the display listing.
* The held copy is that of isf_noise.sp. The tank is held, so the next stages only load the bias
* block, and their diodes do that as well.
.include isf_names_setup.spice

vdd vdd 0 {vdd}
vddosc vddosc 0 {vdd}
vb0 b0 0 {b0}
vb1 b1 0 {b1}
vb2 b2 0 {b2}
vb3 b3 0 {b3}

* the held copy
xbias vdd ib_cp ib_op ib_cml ib_div ib_vco ib_ob ib_mon ib_buf vdd 0 bias
* receiving diodes of the blocks not in this deck
xdcp ib_cp ib_cp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdop ib_op ib_op 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdcml ib_cml ib_cml 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdmon ib_mon ib_mon 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbuf level vtune ib_buf vdd 0 vbuf
vlevel level 0 {level}
xddiv ib_div ib_div 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdob ib_ob ib_ob 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xvco vtune b0 b1 b2 b3 0 outp outn ib_vco vddosc 0 vco
xcoil outp outn 0 coil
* stand-in loads: first cmldiv2 input 30 fF and outbuf input 25 fF a side
cloadp outp 0 55f
cloadn outn 0 55f
* outp, outn and tail held; ip, in and it give the currents into them (1 V per A), w weighs
* them with the gains of hwp, hwn and hwt, and cm is the varactor gates' common mode
vhp outp 0 dc {vdd / 2} ac 1
vhn outn 0 dc {vdd / 2}
vht xvco.tail 0 dc 0.3
hip ip 0 vhp 1
hin in 0 vhn 1
hit it 0 vht 1
hwp w1 0 vhp 1
hwn w2 w1 vhn 1
hwt w w2 vht 1
bcm cm 0 v=(v(xvco.gbp)+v(xvco.gbn))/2
* the default sparse solver, since KLU gives wrong noise
.options sparse

* a free copy, not held, for the tank's common mode
xbias_free vdd ib_cp_free ib_op_free ib_cml_free ib_div_free ib_vco_free ib_ob_free ib_mon_free ib_buf_free vdd 0 bias
* receiving diodes of the blocks not in this deck
xdcp_free ib_cp_free ib_cp_free 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdop_free ib_op_free ib_op_free 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdcml_free ib_cml_free ib_cml_free 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdmon_free ib_mon_free ib_mon_free 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbuf_free level_free vtune_free ib_buf_free vdd 0 vbuf
vlevel_free level_free 0 {level}
xddiv_free ib_div_free ib_div_free 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdob_free ib_ob_free ib_ob_free 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xvco_free vtune_free b0 b1 b2 b3 0 outp_free outn_free ib_vco_free vddosc 0 vco
xcoil_free outp_free outn_free 0 coil
* stand-in loads: first cmldiv2 input 30 fF and outbuf input 25 fF a side
cloadp_free outp_free 0 55f
cloadn_free outn_free 0 55f

.control
op
print v(xvco.vgb) v(outp_free) v(outn_free)
noise v(w) vhp lin 1 $&nominal $&nominal 1
setplot noise1
display
.endc
.end
