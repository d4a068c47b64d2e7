vctrl follower driving a stand-in for the varactor node
* Run from a folder that holds vbuf_setup.spice: the corner's models (with .param vdd),
* the cells vbuf and bias, and .param vlow, vhigh and side. benches/vbuf.py writes it.
.include vbuf_setup.spice

vdd vdd 0 {vdd}
ven en 0 {vdd}
xbias en ib_cp ib_op ib_cml ib_div ib_vco ib_ob ib_mon ib_buf vdd 0 bias

* source through the loop filter's resistor; vsense carries the input current
vin src 0 dc {vdd / 2} ac 1
xrs src sense 0 sky130_fd_pr__res_high_po_0p35 l=44
vsense sense in dc 0

xbuf in tune ib_buf vdd 0 vbuf

* varactor stand-in on a 100 um route
xcvar tune 0 sky130_fd_pr__cap_mim_m3_1 w={side} l={side}
cwtune tune 0 10f

.csparam vstop={vdd - 0.05}
.csparam vlow={vlow}
.csparam vmid={vdd / 2}
.csparam vhigh={vhigh}

.control
set wr_singlescale
set wr_vecnames

* tracking
dc vin 0.1 $&vstop 0.005
wrdata track.dat v(in) v(tune)

* bandwidth and input capacitance at both ends of the range and at mid-supply
alter vin dc = $&vlow
ac dec 50 1e4 1e9
let gain = mag(v(tune) / v(in))
let cin = imag(i(vsense) / v(in)) / (2 * pi * real(frequency))
wrdata ac_low.dat gain cin
alter vin dc = $&vmid
ac dec 50 1e4 1e9
let gain = mag(v(tune) / v(in))
let cin = imag(i(vsense) / v(in)) / (2 * pi * real(frequency))
wrdata ac_mid.dat gain cin
alter vin dc = $&vhigh
ac dec 50 1e4 1e9
let gain = mag(v(tune) / v(in))
let cin = imag(i(vsense) / v(in)) / (2 * pi * real(frequency))
wrdata ac_high.dat gain cin

* noise at mid-supply, every source written so that the follower's own share can be summed
* The spectra are the plot before the integrated one, whatever their number.
alter vin dc = $&vmid
noise v(tune) vin dec 20 1e4 1e8 1
setplot previous
wrdata noise.dat all
.endc
.end
