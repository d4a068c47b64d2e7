pump currents over the control window
* Run from a folder that holds cp_dc_setup.spice: the corner's models (with .param vdd),
* the cells cmlbuf_p, cmlbuf_n, cp and opamp, .param vup, vupb, vdn and vdnb (the detector's
* outputs, held) and .csparam vstop (the sweep's end). benches/cp_dc.py writes it.
.include cp_dc_setup.spice

vdd vdd 0 {vdd}
* stand-ins for the bias block: ib_cp copies vdd over a res_high_po (25 uA at tt),
* the constant-gm currents are 10 uA
xrcp vdd rcp 0 sky130_fd_pr__res_high_po_0p35 l=71.4
vrcp rcp 0 0
fcp vdd ib_cp vrcp 1
iop vdd ib_op 10u
icml_p vdd ib_cml_p 10u
icml_n vdd ib_cml_n 10u

ven en 0 {vdd}
vup up 0 {vup}
vupb upb 0 {vupb}
vdn dn 0 {vdn}
vdnb dnb 0 {vdnb}
xbufp up upb snkp snkn ib_cml_p vdd 0 cmlbuf_p
xbufn dn dnb srcp srcn ib_cml_n vdd 0 cmlbuf_n
xcp snkp snkn srcp srcn out dump en ib_cp vdd 0 cp
xop vctrl dump dump ib_op vdd 0 opamp
* wire, about 30 um each
cw_snkp snkp 0 3f
cw_snkn snkn 0 3f
cw_srcp srcp 0 3f
cw_srcn srcn 0 3f
* wire, about 60 um
cw_dump dump 0 6f
cw_out out 0 6f
* ammeter between the pump and the held control voltage
vmeter out vctrl 0

vctrl vctrl 0 0.9
.control
set wr_singlescale
set wr_vecnames
dc vctrl 0.3 $&vstop 0.01
let iout = i(vmeter)
wrdata dc.dat iout v(dump)
.endc
.end
