bias pump reference at tt nominal
* Run from a folder that holds bias_ref_setup.spice: the corner's models (with .param vdd)
* of tt at nominal supply and temperature, and the cell bias. benches/bias.py writes it.
.include bias_ref_setup.spice
vsup avdd 0 {vdd}
ven aen 0 {vdd}
xabias aen aib_cp aib_op aib_cml aib_div aib_vco aib_ob aib_mon aib_buf avdd 0 bias
vmacp aib_cp adcp 0
xdacp0 adcp adcp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vmaop aib_op adop 0
xdaop0 adop adop 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vmacml aib_cml adcml 0
xdacml0 adcml adcml 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdacml1 adcml adcml 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vmadiv aib_div addiv 0
xdadiv0 addiv addiv 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdadiv1 addiv addiv 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vmavco aib_vco advco 0
xdavco0 advco advco 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vmaob aib_ob adob 0
xdaob0 adob adob 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vmamon aib_mon admon 0
xdamon0 admon admon 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

vrlpf rlpf 0 1
xrlpf rlpf 0 0 sky130_fd_pr__res_high_po_1p41 l=204.6

.control
op
let icp = i(vmacp)
let ilpf = i(vrlpf)
print icp ilpf
.endc
.end
