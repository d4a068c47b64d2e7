pump switching charge
* Run from a folder that holds cp_dc_tran_setup.spice: the corner's models (with .param vdd),
* the cells cmlbuf_p, cmlbuf_n, cp and opamp, and .param vctrl, the level vctrl is held at.
* benches/cp_dc.py writes it.
.include cp_dc_tran_setup.spice

vdd vdd 0 {vdd}
* stand-ins for the bias block: ib_cp copies vdd over a res_high_po (25 uA at tt),
* the constant-gm currents are 10 uA
xrcp vdd rcp 0 sky130_fd_pr__res_high_po_0p35 l=71.4
vrcp rcp 0 0
fcp vdd ib_cp vrcp 1
iop vdd ib_op 10u
icml_p vdd ib_cml_p 10u
icml_n vdd ib_cml_n 10u

* detector outputs through 50 ohm with 40 ps edges: UP alone for 1 ns at 1 ns, DN alone
* at 11 ns, then both for 200 ps at 21 ns as at lock
ven en 0 {vdd}
vup up_src 0 pwl(0 0 1e-09 0 1.04e-09 {vdd} 2e-09 {vdd} 2.04e-09 0 2.1e-08 0 2.104e-08 {vdd} 2.12e-08 {vdd} 2.124e-08 0)
rup up_src up 50
vupb upb_src 0 pwl(0 {vdd} 1e-09 {vdd} 1.04e-09 0 2e-09 0 2.04e-09 {vdd} 2.1e-08 {vdd} 2.104e-08 0 2.12e-08 0 2.124e-08 {vdd})
rupb upb_src upb 50
vdn dn_src 0 pwl(0 0 1.1e-08 0 1.104e-08 {vdd} 1.2e-08 {vdd} 1.204e-08 0 2.1e-08 0 2.104e-08 {vdd} 2.12e-08 {vdd} 2.124e-08 0)
rdn dn_src dn 50
vdnb dnb_src 0 pwl(0 {vdd} 1.1e-08 {vdd} 1.104e-08 0 1.2e-08 0 1.204e-08 {vdd} 2.1e-08 {vdd} 2.104e-08 0 2.12e-08 0 2.124e-08 {vdd})
rdnb dnb_src dnb 50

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

vctrl vctrl 0 {vctrl}
.options method=trap
.control
set wr_singlescale
set wr_vecnames
tran 2p 30n 0 5p
let iout = i(vmeter)
wrdata tran.dat iout v(dump) v(snkp) v(snkn) v(srcp) v(srcn) v(xcp.sn) v(xcp.sp)
.endc
.end
