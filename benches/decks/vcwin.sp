window comparator on vtune, driven by the follower
* Run from a folder that holds vcwin_setup.spice: the corner's models (with .param vdd),
* the cells vcwin, cmp, vbuf and bias, and the stimulus parameters that
* liplcsynth/window.py writes.
.include vcwin_setup.spice

vdd vdd 0 {vdd}
ven en 0 {vdd}
xbias en ib_cp ib_op ib_cml ib_div ib_vco ib_ob ib_mon ib_buf vdd 0 bias

* follower input through the loop filter's resistor, held then ramped
.param vstart={vmid} vstop={vmid}
vin src 0 pwl(0 {vstart} {t_lead} {vstart} {t_lead + t_ramp} {vstop})
xrs src in 0 sky130_fd_pr__res_high_po_0p35 l=44
xbuf in tune ib_buf vdd 0 vbuf

* varactor stand-in, 1.3 pF, on a 100 um route
xcvar tune 0 sky130_fd_pr__cap_mim_m3_1 w=25.4 l=25.4
cwtune tune 0 10f

* reference through 50 ohm with 50 ps edges
vref refs 0 pulse(0 {vdd} {t_ref} 50p 50p {0.5 / fref - 50p} {1 / fref})
rref refs ref 50

* the window on a supply of its own; vsense carries its current from vtune
vwin vddw 0 {vdd}
vsense tune tunew 0
xwin tunew ref vc_lo vc_hi ib_win vddw 0 vcwin

* loads: a logic input and about 300 um of route on each flag
xlop vc_lo_b vc_lo vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xlon vc_lo_b vc_lo 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhip vc_hi_b vc_hi vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xhin vc_hi_b vc_hi 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
cwlo vc_lo 0 30f
cwhi vc_hi 0 30f

.options method=trap
.control
set wr_singlescale
set wr_vecnames

* kickback and power at vdd/2
tran 20p $&t_hold 0 $&t_max
wrdata vcwin_hold.dat v(tune) i(vsense) i(vwin) v(xwin.tap_lo) v(xwin.lower) v(xwin.upper) v(xwin.tap_hi)

* Each ramp starts from its own operating point, so the filters start settled. With the hold's
* operating point it gives the inputs' difference against vtune, which is a straight line.
alterparam vstart=$&lo_start
alterparam vstop=$&lo_stop
reset
tran 20p $&t_run 0 $&t_max
wrdata vcwin_lower.dat v(tune) v(ref) v(vc_lo) v(xwin.tap_lo) v(xwin.lower)

alterparam vstart=$&hi_start
alterparam vstop=$&hi_stop
reset
tran 20p $&t_run 0 $&t_max
wrdata vcwin_upper.dat v(tune) v(ref) v(vc_hi) v(xwin.upper) v(xwin.tap_hi)
.endc
.end
