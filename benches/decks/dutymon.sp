Duty-cycle monitor on a 3.2 GHz clock whose duty is servoed onto each trip point
* Run from a folder that holds dutymon_setup.spice: the corner's models (with .param vdd),
* the cells dutymon and cmp, and the stimulus parameters. benches/dutymon.py writes it.
.include dutymon_setup.spice

vsup vdd 0 {vdd}

* reference from a logic driver
vrefs refs 0 pulse(0 {vdd} {ref_start} 100p 100p {0.5 / fref - 100p} {1 / fref})
rref refs ref 200

* servo
* vphase selects the trip: 0 for the lower, 1 for the upper. Once the first flag is out,
* the duty moves by a step per reference cycle toward the trip, and the step shrinks by
* decay every cycle down to step_min. The duty runs ahead of its integral by advance times its rate,
* which makes up for most of the filters' lag, so that it turns at the trip rather than
* far past it.
vphase phase 0 0
brate rate 0 v = u(time - {servo_start}) * max({step} * pow({decay}, (time - {servo_start}) * {fref}), {step_min})
+ * ((1 - v(phase)) * tanh((v(dc_lo) - {vdd / 2}) / 0.1) - v(phase) * tanh((v(dc_hi) - {vdd / 2}) / 0.1))
bstep 0 integ i = {1e-12 * fref} * v(rate)
cinteg integ 0 1p
rinteg integ 0 1e12
bduty duty 0 v = (1 - v(phase)) * {start_lo} + v(phase) * {start_hi} + v(integ) + {advance * fref} * v(rate)

* clock source
* Held at the duty's average for the operating point, so that the filters start settled.
* Odd-symmetric edges into the output buffer's resistance and load, about 40 ps 10-90 %.
bclk src 0 v = time <= 0 ? {vdd} * v(duty) : {vdd / 2} * (tanh(((time * {fclk} - floor(time * {fclk})) - 0.2) / {edge})
+ - tanh(((time * {fclk} - floor(time * {fclk})) - 0.2 - v(duty)) / {edge}))
rsrc src clk 100
cload clk 0 100f

xdut clk ref dc_hi dc_lo ib vdd 0 dutymon
* ib is not connected inside the monitor
rib ib 0 1g

* the logic's synchronisers
cflo dc_lo 0 5f
cfhi dc_hi 0 5f

* Most devices sit still between reference edges, so their evaluation is bypassed. A loose
* trtol takes a third off the rejected steps on the clock's edges. The trip is read on the
* filters' outputs, so what coarse steps add to the clock's average does not enter it.
.options method=trap bypass=1 vntol=1e-4 abstol=1e-9 trtol=10

.control
set wr_singlescale
set wr_vecnames
save v(ref) v(dc_lo) v(dc_hi) v(xdut.avglo) v(xdut.avghi) v(xdut.reflo) v(xdut.refhi) i(vsup)
tran 10p $&tstop 0 $&tmax
wrdata dutymon_lo.dat v(ref) v(dc_lo) v(xdut.avglo) v(xdut.reflo) i(vsup)
alter vphase dc = 1
tran 10p $&tstop 0 $&tmax
wrdata dutymon_hi.dat v(ref) v(dc_hi) v(xdut.avghi) v(xdut.refhi) i(vsup)
.endc
.end
