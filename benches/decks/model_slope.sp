detector-pump cell's net charge per cycle against the offset of div on ref, vctrl held
* Run from a folder that holds model_slope_setup.spice: the corner's models (with .param vdd),
* the cells pfdcp and bias, .param vctrl (the level vctrl is held at) and .csparam tstop and
* tmax, and model_slope_stimulus.spice: the sources vref and vdiv on refs and divs, whose
* falling edges step the offset group by group. liplcsynth/detector.py writes both.
.include model_slope_setup.spice
.include model_slope_stimulus.spice

vdd vdd 0 {vdd}
ven en_s 0 {vdd}
ren en_s en 1k
xbias en ib_cp ib_op ib_cml ib_div ib_vco ib_ob ib_mon ib_buf vdd 0 bias
xddiv0 ib_div ib_div 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xddiv1 ib_div ib_div 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdvco2 ib_vco ib_vco 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdob3 ib_ob ib_ob 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdmon4 ib_mon ib_mon 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdbuf5 ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpfdcp ref div en vctrl ib_cp ib_op ib_cml vdd 0 pfdcp
vout vctrl 0 {vctrl}

* ref and div through 50 ohm, each loaded as tspc8's output and the logic load div
rref refs ref 50
cref ref 0 10f
rdiv divs div 50
cdiv div 0 10f

.options method=trap
.control
set wr_singlescale
set wr_vecnames
save v(ref) v(div) i(vout)
tran 1p $&tstop 0 $&tmax
wrdata slope.dat v(ref) v(div) i(vout)
.endc
.end
