oscillator bias from a vdd ramp, sequenced as the logic does it, with the tank at rest
* Run from a folder that holds startup_setup.spice: the corner's models (with .param vdd),
* the cells bias, vco, vbuf, vhold and lpf, and .param ramp, t_on, t_off and t_stop.
* liplcsynth/startup.py writes it.
.include startup_setup.spice

* supply ramp; the DC values are the settled state that op reports
vsup vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})

* logic outputs
* Each is a kit inverter driven by an edge of 100 ps, so the pins see a real driver.
ven enb 0 dc 0 pwl(0 {vdd} {t_on} {vdd} {t_on + 100p} 0)
vpre preb 0 dc {vdd} pwl(0 {vdd} {t_on} {vdd} {t_on + 100p} 0 {t_off} 0 {t_off + 100p} {vdd})
xenp bias_en enb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xenn bias_en enb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhdp hold enb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhdn hold enb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xprp pre preb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xprn pre preb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* wire, about 300 um from the logic to each pin
cwen bias_en 0 30f
cwhold hold 0 30f
cwpre pre 0 30f

xbias bias_en ib_cp ib_op ib_cml ib_div ib_vco ib_ob ib_mon ib_buf vdd 0 bias
* receiving diodes of the blocks not in this deck
xdcp ib_cp ib_cp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdop ib_op ib_op 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdcml ib_cml ib_cml 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xddiv ib_div ib_div 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdob ib_ob ib_ob 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdmon ib_mon ib_mon 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* control voltage held at vdd/2, filter and follower as in pll.sp
xlpf vctrl 0 lpf
xhold vctrl hold vdd 0 vhold
xbuf vctrl vtune ib_buf vdd 0 vbuf

* oscillator at code 8, the search's first trial
* The coil is replaced by its series resistance, so the core sits at its DC point and the
* run takes long steps. The CML dividers would oscillate on their own with no swing at
* their inputs, so they load the tank in the bench's short oscillating run instead.
xvco vtune 0 0 0 vdd pre outp outn ib_vco vdd 0 vco
rcoil outp outn 3.9

.options method=trap
.csparam t_stop={t_stop}
.control
set wr_singlescale
set wr_vecnames
op
print v(xvco.tgate) v(xvco.gbp) v(xvco.gbn) v(vtune) v(xvco.va) v(xvco.vgb)
save xvco.tgate xvco.gbp xvco.gbn vtune xvco.va xvco.vgb pre bias_en
tran 1n $&t_stop 0 10n
wrdata slow.dat v(xvco.tgate) v(xvco.gbp) v(xvco.gbn) v(vtune) v(xvco.va) v(xvco.vgb) v(pre) v(bias_en)
.endc
.end
