divider chain from a tank stand-in, one supply a block
* Run from a folder that holds divider_setup.spice: the corner's models (with .param vdd),
* the cells cmldiv2, cml2cmos, tspc8 and bias, .param f_in (the tank's frequency) and
* .csparam tstep and tstop. benches/divider.py writes it.
.include divider_setup.spice
.option method=trap

* one supply a block, for the power split
vdiv1 vdd1 0 {vdd}
vdiv2 vdd2 0 {vdd}
vconv vdd3 0 {vdd}
vtspc vdd4 0 {vdd}
vbias vbias 0 {vdd}

* tank stand-in at its smallest swing, a differential sinusoid through 50 ohm a side
vtankp tankp 0 sin(0.9 0.4 {f_in} 0 0 0)
vtankn tankn 0 sin(0.9 0.4 {f_in} 0 0 180)
rtankp tankp inp 50
rtankn tankn inn 50

* bias block on a supply of its own, so p_div leaves out its 40 uA; unused outputs to ground
xbias vbias 0 0 0 ib 0 0 0 0 vbias 0 bias

xdiv1 inp inn d1p d1n ib vdd1 0 cmldiv2
xdiv2 d1p d1n d2p d2n ib vdd2 0 cmldiv2
xconv d2p d2n clk vdd3 0 cml2cmos
xtspc clk div divq vdd4 0 tspc8
cdivq divq 0 10f

* wire, about 40 um
cwd1p d1p 0 4f
cwd1n d1n 0 4f
* wire, about 20 um
cwd2p d2p 0 2f
cwd2n d2n 0 2f
cwclk clk 0 2f
* detector input, logic and route
cload div 0 15f

* Start both CML dividers off their balanced state, which a noiseless run never leaves.
.ic v(xdiv1.masterp)={vdd} v(xdiv1.mastern)={vdd - 0.4} v(xdiv2.masterp)={vdd} v(xdiv2.mastern)={vdd - 0.4}

.control
set wr_singlescale
set wr_vecnames
tran $&tstep $&tstop 0 $&tstep
wrdata chain.dat v(inp) v(inn) v(d1p) v(d1n) v(d2p) v(d2n) v(clk) v(div) i(vdiv1) i(vdiv2) i(vconv) i(vtspc)
.endc
.end
