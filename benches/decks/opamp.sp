opamp follower with the pump's dump node as load
* Run from a folder that holds opamp_setup.spice: the corner's models (with .param vdd),
* the cells opamp, cp, cmlbuf_p and cmlbuf_n, and .csparam vstart and vstop for the sweep.
* benches/opamp.py writes it.
.include opamp_setup.spice

vdd vdd 0 {vdd}

* stand-ins for the bias block: ib_cp copies vdd over a res_high_po (25 uA at tt),
* the constant-gm currents are 10 uA
xrcp vdd rcp 0 sky130_fd_pr__res_high_po_0p35 l=71.4
vrcp rcp 0 0
fcp vdd ib_cp vrcp 1
iop vdd ib_op 10u
icml_p vdd ib_cml_p 10u
icml_n vdd ib_cml_n 10u

* detector outputs held idle
vidle idle 0 0
vbusy busy 0 {vdd}
xbufp idle busy snkp snkn ib_cml_p vdd 0 cmlbuf_p
xbufn idle busy srcp srcn ib_cml_n vdd 0 cmlbuf_n

* the pump in its idle state steers both currents through dump
xcp snkp snkn srcp srcn vctrl dump busy ib_cp vdd 0 cp

* input through the loop filter's series resistor
vin src 0 dc 0.9 ac 0
xrf src vctrl 0 sky130_fd_pr__res_high_po_0p35 l=44
xc2 vctrl 0 sky130_fd_pr__cap_mim_m3_1 w=14 l=14

* follower; vprobe breaks the feedback for the loop-gain run
xop vctrl fb dump ib_op vdd 0 opamp
vprobe fb dump dc 0 ac 1

.control
set wr_singlescale
set wr_vecnames

* tracking
dc vin $&vstart $&vstop 0.005
wrdata track.dat v(vctrl) v(dump)

* loop gain at vin = 0.9 V
ac dec 40 10 1g
let gain = -v(dump)/v(fb)
wrdata loop.dat real(gain) imag(gain)
.endc
.end
