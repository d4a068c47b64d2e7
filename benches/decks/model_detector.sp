detector-pump cell with ref and div falling together twice
* Run from a folder that holds model_detector_setup.spice: the corner's models (with .param vdd),
* the cells pfdcp and bias, .param vctrl (the level vctrl is held at), fall1, rise and fall2
* (the clocks' edges), and .csparam tstep, tstop and tmax for the run.
* liplcsynth/detector.py and liplcsynth/noise.py write it, and add nodes to the save and
* wrdata lines.
.include model_detector_setup.spice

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

* clocks through 50 ohm with 50 ps edges
* The noise runs hold ref and div with sources of their own and take the circuit above.
vref ref_s 0 pwl(0 {vdd} {fall1} {vdd} {fall1 + 50p} 0 {rise} 0 {rise + 50p} {vdd} {fall2} {vdd} {fall2 + 50p} 0)
rref ref_s ref 50
vdiv div_s 0 pwl(0 {vdd} {fall1} {vdd} {fall1 + 50p} 0 {rise} 0 {rise + 50p} {vdd} {fall2} {vdd} {fall2 + 50p} 0)
rdiv div_s div 50

.options method=trap
.control
set wr_singlescale
set wr_vecnames
save v(ref) v(div) i(vout)
tran $&tstep $&tstop 0 $&tmax
wrdata edges.dat v(ref) v(div) i(vout)
.endc
.end
