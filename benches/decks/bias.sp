bias start-up and currents
* Run from a folder that holds bias_setup.spice: the corner's models (with .param vdd)
* and the cell bias. benches/bias.py writes it.
.include bias_setup.spice

* supply ramps over 10 us with en low, then en steps up at 12 us and down at 22 us
vsupa avdd 0 pwl(0 0 1e-05 {vdd})
ven aen_src 0 pwl(0 0 1.2e-05 0 1.200004e-05 {vdd} 2.2e-05 {vdd} 2.200004e-05 0)
rena aen_src aen 50
* each output into its receiving block's diodes; cp, op, vco, ob and mon are estimates until those blocks fix theirs
xabias aen aib_cp aib_op aib_cml aib_div aib_vco aib_ob aib_mon aib_buf avdd 0 bias
vmacp aib_cp adcp 0
* wire, about 500 um
cwacp aib_cp 0 50f
xdacp0 adcp adcp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vmaop aib_op adop 0
* wire, about 500 um
cwaop aib_op 0 50f
xdaop0 adop adop 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vmacml aib_cml adcml 0
* wire, about 500 um
cwacml aib_cml 0 50f
xdacml0 adcml adcml 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdacml1 adcml adcml 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vmadiv aib_div addiv 0
* wire, about 500 um
cwadiv aib_div 0 50f
xdadiv0 addiv addiv 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdadiv1 addiv addiv 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vmavco aib_vco advco 0
* wire, about 500 um
cwavco aib_vco 0 50f
xdavco0 advco advco 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vmaob aib_ob adob 0
* wire, about 500 um
cwaob aib_ob 0 50f
xdaob0 adob adob 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vmamon aib_mon admon 0
* wire, about 500 um
cwamon aib_mon 0 50f
xdamon0 admon admon 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* slow power-up with en tied high
vsupb bvdd 0 pwl(0 0 2e-05 {vdd})
renb bvdd ben 50
xbbias ben bib_cp bib_op bib_cml bib_div bib_vco bib_ob bib_mon bib_buf bvdd 0 bias
vmbcp bib_cp bdcp 0
* wire, about 500 um
cwbcp bib_cp 0 50f
xdbcp0 bdcp bdcp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vmbop bib_op bdop 0
* wire, about 500 um
cwbop bib_op 0 50f
xdbop0 bdop bdop 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vmbcml bib_cml bdcml 0
* wire, about 500 um
cwbcml bib_cml 0 50f
xdbcml0 bdcml bdcml 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdbcml1 bdcml bdcml 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vmbdiv bib_div bddiv 0
* wire, about 500 um
cwbdiv bib_div 0 50f
xdbdiv0 bddiv bddiv 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdbdiv1 bddiv bddiv 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vmbvco bib_vco bdvco 0
* wire, about 500 um
cwbvco bib_vco 0 50f
xdbvco0 bdvco bdvco 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vmbob bib_ob bdob 0
* wire, about 500 um
cwbob bib_ob 0 50f
xdbob0 bdob bdob 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vmbmon bib_mon bdmon 0
* wire, about 500 um
cwbmon bib_mon 0 50f
xdbmon0 bdmon bdmon 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* a resistor of the loop filter's kind, 47.4 kohm of res_high_po_1p41 at tt, for the Icp R ratio
vrlpf rlpf 0 1
xrlpf rlpf 0 0 sky130_fd_pr__res_high_po_1p41 l=204.6

.control
set wr_singlescale
set wr_vecnames
option method=trap
tran 2n 2.4e-05 0 10n
wrdata bias_tran.dat i(vsupa) i(vmacp) i(vmbcp) i(vmaop) i(vmbop) i(vmacml) i(vmbcml) i(vmadiv) i(vmbdiv) i(vmavco) i(vmbvco) i(vmaob) i(vmbob) i(vmamon) i(vmbmon) i(vrlpf)
.endc
.end
