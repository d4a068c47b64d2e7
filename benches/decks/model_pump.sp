pump currents of the detector-pump cell with UP or DN held
* Run from a folder that holds model_pump_setup.spice: the corner's models (with .param vdd),
* the cells pfdcp and bias, and .csparam up0 to up3 and dn0 to dn3, the levels each cell's
* vctrl is held at in four runs. liplcsynth/pump.py writes it.
.include model_pump_setup.spice

vdd vdd 0 {vdd}
ven en_s 0 {vdd}
ren en_s en 1k

* UP held: ref falls at 1 and 4 ns, so the second edge sets the latch whatever the
* first found, and div stays high
xbias_up en ib_cp_up ib_op_up ib_cml_up ib_div_up ib_vco_up ib_ob_up ib_mon_up ib_buf_up vdd 0 bias
xddiv0_up ib_div_up ib_div_up 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xddiv1_up ib_div_up ib_div_up 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdvco2_up ib_vco_up ib_vco_up 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdob3_up ib_ob_up ib_ob_up 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdmon4_up ib_mon_up ib_mon_up 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdbuf5_up ib_buf_up ib_buf_up 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpfdcp_up ref_up div_up en vctrl_up ib_cp_up ib_op_up ib_cml_up vdd 0 pfdcp
vref_up ref_up_s 0 pwl(0 {vdd} 1000.0p {vdd} 1050.0p 0 2500.0p 0 2550.0p {vdd} 4000.0p {vdd} 4050.0p 0)
rref_up ref_up_s ref_up 50
vdiv_up div_up 0 {vdd}
vout_up vctrl_up 0 0.9

* DN held, the same with div
xbias_dn en ib_cp_dn ib_op_dn ib_cml_dn ib_div_dn ib_vco_dn ib_ob_dn ib_mon_dn ib_buf_dn vdd 0 bias
xddiv0_dn ib_div_dn ib_div_dn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xddiv1_dn ib_div_dn ib_div_dn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdvco2_dn ib_vco_dn ib_vco_dn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdob3_dn ib_ob_dn ib_ob_dn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdmon4_dn ib_mon_dn ib_mon_dn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdbuf5_dn ib_buf_dn ib_buf_dn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpfdcp_dn ref_dn div_dn en vctrl_dn ib_cp_dn ib_op_dn ib_cml_dn vdd 0 pfdcp
vdiv_dn div_dn_s 0 pwl(0 {vdd} 1000.0p {vdd} 1050.0p 0 2500.0p 0 2550.0p {vdd} 4000.0p {vdd} 4050.0p 0)
rdiv_dn div_dn_s div_dn 50
vref_dn ref_dn 0 {vdd}
vout_dn vctrl_dn 0 0.9

.options method=trap
.control
set wr_singlescale
set wr_vecnames
save i(vout_up) i(vout_dn)
compose ups values $&up0 $&up1 $&up2 $&up3
compose dns values $&dn0 $&dn1 $&dn2 $&dn3
let index = 0
while index < 4
  let level = ups[index]
  alter vout_up dc = $&level
  let level = dns[index]
  alter vout_dn dc = $&level
  tran 5e-12 1e-08 0 5e-11
  set file = held{$&index}.dat
  wrdata $file i(vout_up) i(vout_dn)
  destroy all
  let index = index + 1
end
.endc
.end
