divider chain from a tank stand-in
* Run from a folder that holds model_divider_setup.spice: the corner's models (with .param vdd),
* the cells cmldiv2, cml2cmos, tspc8 and bias, .param f_tank and .csparam tstep and tstop.
* liplcsynth/divider.py writes it.
.include model_divider_setup.spice

vdd vdd 0 {vdd}

* tank stand-in, a differential sine through 50 ohm a side, at its smallest swing
vtankp tankp 0 sin(0.9 0.4 {f_tank} 0 0 0)
vtankn tankn 0 sin(0.9 0.4 {f_tank} 0 0 180)
rtankp tankp inp 50
rtankn tankn inn 50

xbias vdd ib_cp ib_op ib_cml ib_div ib_vco ib_ob ib_mon ib_buf vdd 0 bias
xdcp0 ib_cp ib_cp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdop1 ib_op ib_op 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdcml2 ib_cml ib_cml 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdvco3 ib_vco ib_vco 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdob4 ib_ob ib_ob 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdmon5 ib_mon ib_mon 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdbuf6 ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

xdiv1 inp inn d2p d2n ib_div vdd 0 cmldiv2
xdiv2 d2p d2n d4p d4n ib_div vdd 0 cmldiv2
xc2c d4p d4n clk8 vdd 0 cml2cmos
xtspc clk8 div divq vdd 0 tspc8

* output buffer's input on the tank, 25 fF a side
cobp inp 0 25f
cobn inn 0 25f
* wire, about 40 um
cwd2p d2p 0 4f
cwd2n d2n 0 4f
* wire, about 20 um
cwd4p d4p 0 2f
cwd4n d4n 0 2f
cwclk8 clk8 0 2f
* detector input, logic and route
cdiv div 0 15f
* logic
cdivq divq 0 10f

* The CML dividers leave their balanced state only when kicked.
.ic v(xdiv1.masterp)={vdd} v(xdiv1.mastern)={vdd - 0.4} v(xdiv2.masterp)={vdd} v(xdiv2.mastern)={vdd - 0.4}
.options method=trap

.control
set wr_singlescale
set wr_vecnames
tran $&tstep $&tstop 0 $&tstep
wrdata chain.dat v(inp) v(inn) v(d4p) v(d4n) v(clk8) v(div) v(divq)
.endc
.end
