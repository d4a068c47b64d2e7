* liplcsynth behavioural loop: lock from reset release, band search included
* Run from the repository's root after `make model`: ngspice benches/decks/model.sp
* The values below are the typical corner's; benches/model.py measures them at its own.

* supply and reference
.param vdd=1.8 fref=100e6 t_release=100e-9 t_stop=30e-6

* detector and pump: delays from ref and div to the steering pairs, reset delays
* for their on-times, currents at vdd/2 and their slopes in A/V, and where each
* current reaches zero near the rail it drives toward, with the width of its fall, and the
* share and length by which the cell's gain near lock raises a pulse's one-sided part
.param t_up=285e-12 t_dn=288e-12 t_up_reset=181e-12 t_dn_reset=194e-12
.param i_up=50.5e-6 i_dn=50.4e-6 i_up_slope=0.02e-6 i_dn_slope=-0.05e-6
.param up_zero=0.110 up_width=0.105 dn_zero=1.798 dn_width=0.151
.param i_raise=0.79 t_raise=108e-12

* filter with everything on vctrl, the op amp's bootstrapped input, and the hold divider's Thevenin source
.param r_lpf=47.5e3 c1_lpf=7.72e-12 c2_lpf=0.25e-12 v_hold=0.902 r_hold=6.8e3
.param cb_lpf=35e-15 fb_lpf=19e6

* follower
.param fol_offset=0 fol_gain=0.996 fol_pole=33e6

* band table: 1/f^2 in ns^2 a code at vtune = osc_v0, and the varactor's share
.param osc_v0=0.9 osc_code0=8 osc_prescale=4 osc_tstep=40e-12 osc_tedge=0
.param osc_a0=0.075492 osc_a1=0.077969 osc_a2=0.080444 osc_a3=0.082923
.param osc_a4=0.085408 osc_a5=0.087890 osc_a6=0.090370 osc_a7=0.092867
.param osc_a8=0.095363 osc_a9=0.097854 osc_a10=0.100345 osc_a11=0.102859
.param osc_a12=0.105363 osc_a13=0.107871 osc_a14=0.110384 osc_a15=0.112897
.param osc_c1=0.011892 osc_c2=0.003269 osc_c3=-0.008555 osc_e1=0.000167 osc_e2=0.000032 osc_e3=-0.000412
.param osc_dlow=-0.3 osc_dhigh=0.3

* varactor gates' doublet: share of a vtune step on the gates at osc_v0, its slope in vtune, leak time
.param osc_share=0.11 osc_share_slope=0.04 osc_tau=1e-6

* divider delays: the CML pair, cml2cmos, tspc8 (clk8 to div's fall)
.param t_cml=83e-12 t_conv=160e-12 t_tspc=362e-12

* vtune window taps
.param win_lo=0.62 win_hi=0.57

.include model/loop.sp

vdd vdd 0 {vdd}

* reference through 50 ohm, 50 ps edges
vref refs 0 pulse({vdd} 0 {0.5 / fref} 50e-12 50e-12 {0.5 / fref - 50e-12} {1 / fref})
rref refs ref 50

* reset, released at t_release
vrst rst_s 0 pwl(0 0 {t_release} 0 {t_release + 50e-12} {vdd})
rrst rst_s rst_n 1k

* the logic through Icarus: one input and one output vector, most significant bit first
aclocks [ref rst_n div divq vc_lo vc_hi] [dref drst ddiv ddivq dvclo dvchi] logic_in
.model logic_in adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=1e-12 fall_delay=1e-12)
alow low logic_low
.model logic_low d_pulldown
alogic [dref drst ddiv ddivq low low dvclo dvchi low low low low low low low low low low low low low]
+ [dbias dhold dcp dpre db3 db2 db1 db0 dlock r7 r6 r5 r4 r3 r2 r1 r0] pll_ctrl
.model pll_ctrl d_cosim simulation="ivlng" sim_args=["build/model/pll_ctrl.vvp"] delay=1e-12
aout [dbias dhold dcp dpre db3 db2 db1 db0 dlock] [bias_en hold cp_en pre b3 b2 b1 b0 lock] logic_out
.model logic_out dac_bridge(out_low=0 out_high={vdd} t_rise=100e-12 t_fall=100e-12)

xpll ref bias_en pre hold cp_en b0 b1 b2 b3 div divq vc_lo vc_hi vdd 0 pll_model

* the oscillator's states start on the unit circle
.ic v(xpll.x)=1 v(xpll.y)=0

.tran {osc_tstep} {t_stop} 0 {osc_tstep}

.control
pre_osdi build/model/vco.osdi
save v(lock) v(b0) v(b1) v(b2) v(b3) v(hold) v(cp_en) v(xpll.vctrl)
* the run stops at lock, within one step of lock's rising edge
stop when v(lock) > 0.9
run
let last = length(time) - 1
print time[last] v(lock)[last] v(b0)[last] v(b1)[last] v(b2)[last] v(b3)[last] v(xpll.vctrl)[last]
* vctrl's extremes once the pump is on
let pumping = v(cp_en) gt 0.9
let vctrl_least = vecmin(v(xpll.vctrl) + 10 * (1 - pumping))
let vctrl_most = vecmax(v(xpll.vctrl) - 10 * (1 - pumping))
print vctrl_least vctrl_most
.endc
.end
