* liplcsynth behavioural loop on the analog top's pins, its values from the including deck's .param

* The deck that includes this file sets every parameter below but the oscillator's
* start-up settling and slow drift, which the instance sets, and loads the oscillator's
* OSDI (pre_osdi) before the circuit is read.
.subckt pll_model ref bias_en pre hold cp_en b0 b1 b2 b3 div divq vc_lo vc_hi vdd vss
+ params: osc_start_error=0 osc_start_time=0 osc_start_tau=1e-6 osc_drift_error=0 osc_drift_start=0 osc_drift_time=1e-6

* digital views of the clock and control pins
aref [ref] [dref] to_digital
abias [bias_en] [dbias] to_digital
.model to_digital adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=1e-12 fall_delay=1e-12)
aoff dbias dreset inverter
.model inverter d_inverter(rise_delay=1e-12 fall_delay=1e-12)
alow nul low
.model low d_pulldown
ahigh one high
.model high d_pullup

* detector: UP set by ref's fall, DN by div's fall, both cleared once both are set
arefn dref refn inverter
adivn q3 divn inverter
aup one refn nul clear up upb up_latch
adn one divn nul clear dn dnb dn_latch
aclear [up dn] clear both
.model both d_and(rise_delay=1e-12 fall_delay=1e-12)
* each latch turns on its steering pair after the pair's measured delay, and the
* reset delays give each pair its measured on-time when ref and div fall together
.model up_latch d_dff(clk_delay={t_up} set_delay=1e-12 reset_delay={t_up_reset} rise_delay=1e-12 fall_delay=1e-12)
.model dn_latch d_dff(clk_delay={t_dn} set_delay=1e-12 reset_delay={t_dn_reset} rise_delay=1e-12 fall_delay=1e-12)
apulse [up dn] [upa dna] pulse
.model pulse dac_bridge(out_low=0 out_high=1 t_rise=20e-12 t_fall=20e-12)

* one-sided part of each pulse, timed at 1 V a ns on the timer, which empties between pulses
bside side vss v = abs(v(upa) - v(dna))
btimer vss timer i = 1e-3 * v(side) - 1e-2 * (1 - v(side)) * v(timer)
ctimer timer vss 1p
bfirst first vss v = v(side) * 0.5 * (1 - tanh((v(timer) - {t_raise * 1e9}) / 0.002))

* pump: UP sinks and DN sources their measured currents, each moving linearly with vctrl
* and falling to zero near the rail it drives toward, as the held transistor pump's does.
* For the first t_raise of a pulse's one-sided part both are raised by i_raise, since the
* cell's charge grows that much faster than its current near lock.
bpump vctrl vss i = min(max(v(cp_en) / {vdd}, 0), 1) * (1 + {i_raise} * v(first)) *
+ (v(upa) * ({i_up} + {i_up_slope} * (v(vctrl) - {vdd / 2})) * tanh((v(vctrl) - {up_zero}) / {up_width})
+ - v(dna) * ({i_dn} + {i_dn_slope} * (v(vctrl) - {vdd / 2})) * tanh(({dn_zero} - v(vctrl)) / {dn_width}))

* filter, C2 holding everything else on vctrl but the op amp's input pair
rlpf vctrl zero {r_lpf}
c1lpf zero vss {c1_lpf}
c2lpf vctrl vss {c2_lpf}

* op amp's input pair: cb to a copy of vctrl through its loop's pole at fb
ebootin bootin vss vctrl vss 1
rboot bootin bootlag 1k
cboot bootlag vss {1 / (6.2831853 * 1e3 * fb_lpf)}
eboot boot vss bootlag vss 1
cblpf vctrl boot {cb_lpf}

* hold divider: its Thevenin source behind the transmission gate
bhold vctrl vss i = min(max(v(hold) / {vdd}, 0), 1) * (v(vctrl) - {v_hold}) / {r_hold}

* follower: vtune = vdd/2 + offset + gain (vctrl - vdd/2), through its pole
bfollow follow vss v = {vdd / 2 + fol_offset} + {fol_gain} * (v(vctrl) - {vdd / 2})
rfollow follow vtune 1k
cfollow vtune vss {1 / (6.2831853 * 1e3 * fol_pole)}

* oscillator: quadrature states turning at the tank frequency over osc_prescale, with
* the varactor gates' doublet, pre-charged while pre is high, the start-up settling of
* its bias and a slow drift
nosc vtune b0 b1 b2 b3 pre x y band_table
.model band_table vco_model vdd={vdd} v0={osc_v0} code0={osc_code0} prescale={osc_prescale}
+ tstep={osc_tstep} tedge={osc_tedge}
+ a0={osc_a0} a1={osc_a1} a2={osc_a2} a3={osc_a3} a4={osc_a4} a5={osc_a5} a6={osc_a6} a7={osc_a7}
+ a8={osc_a8} a9={osc_a9} a10={osc_a10} a11={osc_a11} a12={osc_a12} a13={osc_a13} a14={osc_a14} a15={osc_a15}
+ c1={osc_c1} c2={osc_c2} c3={osc_c3} e1={osc_e1} e2={osc_e2} e3={osc_e3} dlow={osc_dlow} dhigh={osc_dhigh}
+ share={osc_share} share_slope={osc_share_slope} tau={osc_tau}
+ start_error={osc_start_error} start_time={osc_start_time} start_tau={osc_start_tau}
+ drift_error={osc_drift_error} drift_start={osc_drift_start} drift_time={osc_drift_time}

* dividers: the two CML stages are the states' own quarter rate, so x's rising
* zero crossing is cml2cmos's output after the CML and converter delays
aclk [x] [clk8] quarter_rate
.model quarter_rate adc_bridge(in_low=0 in_high=0 rise_delay={t_cml + t_conv} fall_delay={t_cml + t_conv})
* tspc8: three toggling stages held while the bias is off; div is the third, divq the second
a1 q1b clk8 nul dreset q1 q1b toggle
a2 q2b q1 nul dreset q2 q2b toggle
a3 q3b q2 nul dreset q3 q3b toggle
.model toggle d_dff(clk_delay={t_tspc / 3} set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)
aout [q3 q2] [div divq] to_pin
.model to_pin dac_bridge(out_low=0 out_high={vdd} t_rise=2e-12 t_fall=2e-12)

* vtune window, two comparators clocked by ref
awinlo [vtune] [above_lo] window_lo
.model window_lo adc_bridge(in_low={win_lo} in_high={win_lo} rise_delay=1e-12 fall_delay=1e-12)
awinhi [vtune] [above_hi] window_hi
.model window_hi adc_bridge(in_low={vdd - win_hi} in_high={vdd - win_hi} rise_delay=1e-12 fall_delay=1e-12)
abelow above_lo below_lo inverter
alo below_lo dref nul nul flag_lo flag_lob sampler
ahi above_hi dref nul nul flag_hi flag_hib sampler
.model sampler d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)
aflags [flag_lo flag_hi] [vc_lo vc_hi] to_pin
.ends pll_model
