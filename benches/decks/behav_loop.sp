behavioural loop: ideal detector and pump, behavioural oscillator, kit filter
* Run from a folder that holds behav_loop_setup.spice: the corner's models (with .param vdd),
* the cell lpf, the behavioural bvco.sp and bpfdcp.sp, .param tfall (ref's first falling
* edge), period, high (ref's high time), icp, f0, kvco and vlock, and .csparam tstop.
* benches/behav_loop.py writes it.
.include behav_loop_setup.spice

vdd vdd 0 {vdd}
vref refs 0 pulse({vdd} 0 {tfall} 50p 50p {high} {period})
rref refs ref 50
cref ref 0 5f
xpd ref div vctrl vdd 0 bpfdcp icp={icp}
xlpf vctrl 0 lpf
xosc vctrl div vdd 0 bvco f0={f0} kvco={kvco} v0={vlock} cvc=0.08p phi0=0
.ic v(vctrl)={vlock} v(xlpf.zero)={vlock}

.control
set wr_singlescale
set wr_vecnames
tran 10p $&tstop
wrdata loop.dat v(ref) v(div) v(vctrl)
.endc
.end
