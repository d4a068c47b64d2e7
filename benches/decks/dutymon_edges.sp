Duty-cycle monitor on the output buffer's own edges: the average of clk against its duty
* Run from a folder that holds dutymon_edges_setup.spice: the corner's models (with .param vdd),
* the cells dutymon and cmp, and .param fclk, edge, duty_lo and duty_hi (also as .csparam
* with tstop and step). benches/dutymon.py writes it.
.include dutymon_edges_setup.spice

vsup vdd 0 {vdd}
vduty duty 0 {duty_lo}

* Odd-symmetric edges drive the output buffer's last two stages, which give clk the
* buffer's own edges, output resistance and 100 fF load.
bclk src 0 v = time <= 0 ? {vdd} * v(duty) : {vdd / 2} * (tanh(((time * {fclk} - floor(time * {fclk})) - 0.2) / {edge})
+ - tanh(((time * {fclk} - floor(time * {fclk})) - 0.2 - v(duty)) / {edge}))
xd3n mid src 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xd3p mid src vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
xd4n clk mid 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74
xd4p clk mid vdd vdd sky130_fd_pr__pfet_01v8 w=27 l=0.15 nf=9 ad=4.35 as=4.35 pd=32.9 ps=32.9
cload clk 0 100f

* monitor, its reference held low
xdut clk 0 dc_hi dc_lo ib vdd 0 dutymon
rib ib 0 1g

.options method=trap
.control
set wr_singlescale
set wr_vecnames
save v(clk)
tran $&step $&tstop 0 $&step
wrdata dutymon_edges_lo.dat v(clk)
alter vduty dc = $&duty_hi
tran $&step $&tstop 0 $&step
wrdata dutymon_edges_hi.dat v(clk)
.endc
.end
