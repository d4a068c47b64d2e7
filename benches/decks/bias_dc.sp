bias output compliance
* Run from a folder that holds bias_dc_setup.spice: the corner's models (with .param vdd)
* and the cell bias. benches/bias.py writes it.
.include bias_dc_setup.spice
vsup vdd 0 {vdd}
ven en 0 {vdd}
x1 en ib_cp ib_op ib_cml ib_div ib_vco ib_ob ib_mon ib_buf vdd 0 bias
vmcp ib_cp pin 0
vmop ib_op pin 0
vmcml ib_cml pin 0
vmdiv ib_div pin 0
vmvco ib_vco pin 0
vmob ib_ob pin 0
vmmon ib_mon pin 0
* every output into one pin, swept over 0.5 to 1.0 V
vpin pin 0 0.75

.control
set wr_singlescale
set wr_vecnames
dc vpin 0.5 1.0 0.025
wrdata bias_dc.dat i(vmcp) i(vmop) i(vmcml) i(vmdiv) i(vmvco) i(vmob) i(vmmon)
.endc
.end
