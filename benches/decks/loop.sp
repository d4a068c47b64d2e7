closed loop on transistors
* Run from a folder that holds loop_setup.spice: the corner's models (with .param vdd), the
* cells, pll.sp, .param b0 to b3 (the band code's bits as levels) and .csparam tstep and tstop.
* Beside it, loop_ref.spice holds the reference source, loop_enable.spice the pump's enable and
* loop_presets.spice the .ic lines of the settled oscillator and the lock point.
* liplcsynth/loopdeck.py writes all four and puts the saved vectors in the save and wrdata lines.
* It also writes the tran line's numbers in full, since $& substitution keeps six digits.
.include loop_setup.spice

vdd vdd 0 {vdd}
xpll ref bias_en 0 hold cp_en b0 b1 b2 b3 clk_out div divq dc_hi dc_lo vc_lo vc_hi vdd 0 pll

* reference through 50 ohm with 50 ps edges
.include loop_ref.spice
rref refs ref 50

* controls
ven bias_en_s 0 {vdd}
ren bias_en_s bias_en 1k
vhold hold_s 0 0
rhold hold_s hold 1k
.include loop_enable.spice
rcp cp_s cp_en 1k
vb0 b0s 0 {b0}
rb0 b0s b0 1k
vb1 b1s 0 {b1}
rb1 b1s b1 1k
vb2 b2s 0 {b2}
rb2 b2s b2 1k
vb3 b3s 0 {b3}
rb3 b3s b3 1k

* loads: logic on div and divq, the link's clock input on clk_out
cdiv div 0 10f
cdivq divq 0 10f
cclk clk_out 0 100f
rdchi dc_hi 0 1meg
rdclo dc_lo 0 1meg

* settled oscillator and lock point
.include loop_presets.spice
* Both CML dividers start off their balanced states, which a noiseless run never leaves.
.ic v(xpll.xdiv1.masterp)={vdd} v(xpll.xdiv1.mastern)={vdd - 0.4}
+ v(xpll.xdiv2.masterp)={vdd} v(xpll.xdiv2.mastern)={vdd - 0.4}
.options method=trap
.control
set wr_singlescale
set wr_vecnames
save v(div) v(ref) v(xpll.vctrl)
tran $&tstep $&tstop 0 $&tstep
wrdata loop.dat v(div) v(ref) v(xpll.vctrl)
.endc
.end
