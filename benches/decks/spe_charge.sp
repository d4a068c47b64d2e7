detector-pump cell's net charge per cycle at three offsets of div on ref, vctrl held
* Run from a folder that holds spe_charge_setup.spice: the corner's models (with .param vdd),
* the cells pfdcp and bias, and .param vlock, the level vctrl is held at.
* benches/spe_charge.py writes it, and adds the cells' inner nodes to the wrdata line for --probes.
.include spe_charge_setup.spice

vdd vdd 0 {vdd}

* Each copy sees div offset from ref from its second cycle on. The first edges coincide,
* so each detector leaves its power-up state the same way. tspc8's output and the logic
* load div, and ref gets the same load.
* div offset -20 ps
vref0 ref0s 0 pwl(0.00p {vdd} 2000.00p {vdd} 2050.00p 0 7000.00p 0 7050.00p {vdd} 12000.00p {vdd} 12050.00p 0 17000.00p 0 17050.00p {vdd} 22000.00p {vdd} 22050.00p 0 27000.00p 0 27050.00p {vdd} 32000.00p {vdd} 32050.00p 0 37000.00p 0 37050.00p {vdd} 42000.00p {vdd} 42050.00p 0 47000.00p 0 47050.00p {vdd} 52000.00p {vdd} 52050.00p 0 57000.00p 0 57050.00p {vdd} 62000.00p {vdd} 62050.00p 0 67000.00p 0 67050.00p {vdd} 72000.00p {vdd} 72050.00p 0 77000.00p 0 77050.00p {vdd})
rref0 ref0s ref0 50
cref0 ref0 0 10f
vdiv0 div0s 0 pwl(0.00p {vdd} 2000.00p {vdd} 2050.00p 0 7000.00p 0 7050.00p {vdd} 11980.00p {vdd} 12030.00p 0 16980.00p 0 17030.00p {vdd} 21980.00p {vdd} 22030.00p 0 26980.00p 0 27030.00p {vdd} 31980.00p {vdd} 32030.00p 0 36980.00p 0 37030.00p {vdd} 41980.00p {vdd} 42030.00p 0 46980.00p 0 47030.00p {vdd} 51980.00p {vdd} 52030.00p 0 56980.00p 0 57030.00p {vdd} 61980.00p {vdd} 62030.00p 0 66980.00p 0 67030.00p {vdd} 71980.00p {vdd} 72030.00p 0 76980.00p 0 77030.00p {vdd})
rdiv0 div0s div0 50
cdiv0 div0 0 10f
xbias0 en ib_cp0 ib_op0 ib_cml0 ib_div0 ib_vco0 ib_ob0 ib_mon0 ib_buf0 vdd 0 bias
* the other blocks' bias inputs
xddiv08 ib_div0 ib_div0 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xddiv09 ib_div0 ib_div0 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdvco010 ib_vco0 ib_vco0 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdob011 ib_ob0 ib_ob0 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdmon012 ib_mon0 ib_mon0 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdbuf013 ib_buf0 ib_buf0 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpfdcp0 ref0 div0 en vctrl0 ib_cp0 ib_op0 ib_cml0 vdd 0 pfdcp
vhold0 vctrl0 0 {vlock}

* div offset 0
vref1 ref1s 0 pwl(0.00p {vdd} 2000.00p {vdd} 2050.00p 0 7000.00p 0 7050.00p {vdd} 12000.00p {vdd} 12050.00p 0 17000.00p 0 17050.00p {vdd} 22000.00p {vdd} 22050.00p 0 27000.00p 0 27050.00p {vdd} 32000.00p {vdd} 32050.00p 0 37000.00p 0 37050.00p {vdd} 42000.00p {vdd} 42050.00p 0 47000.00p 0 47050.00p {vdd} 52000.00p {vdd} 52050.00p 0 57000.00p 0 57050.00p {vdd} 62000.00p {vdd} 62050.00p 0 67000.00p 0 67050.00p {vdd} 72000.00p {vdd} 72050.00p 0 77000.00p 0 77050.00p {vdd})
rref1 ref1s ref1 50
cref1 ref1 0 10f
vdiv1 div1s 0 pwl(0.00p {vdd} 2000.00p {vdd} 2050.00p 0 7000.00p 0 7050.00p {vdd} 12000.00p {vdd} 12050.00p 0 17000.00p 0 17050.00p {vdd} 22000.00p {vdd} 22050.00p 0 27000.00p 0 27050.00p {vdd} 32000.00p {vdd} 32050.00p 0 37000.00p 0 37050.00p {vdd} 42000.00p {vdd} 42050.00p 0 47000.00p 0 47050.00p {vdd} 52000.00p {vdd} 52050.00p 0 57000.00p 0 57050.00p {vdd} 62000.00p {vdd} 62050.00p 0 67000.00p 0 67050.00p {vdd} 72000.00p {vdd} 72050.00p 0 77000.00p 0 77050.00p {vdd})
rdiv1 div1s div1 50
cdiv1 div1 0 10f
xbias1 en ib_cp1 ib_op1 ib_cml1 ib_div1 ib_vco1 ib_ob1 ib_mon1 ib_buf1 vdd 0 bias
* the other blocks' bias inputs
xddiv120 ib_div1 ib_div1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xddiv121 ib_div1 ib_div1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdvco122 ib_vco1 ib_vco1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdob123 ib_ob1 ib_ob1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdmon124 ib_mon1 ib_mon1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdbuf125 ib_buf1 ib_buf1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpfdcp1 ref1 div1 en vctrl1 ib_cp1 ib_op1 ib_cml1 vdd 0 pfdcp
vhold1 vctrl1 0 {vlock}

* div offset +20 ps
vref2 ref2s 0 pwl(0.00p {vdd} 2000.00p {vdd} 2050.00p 0 7000.00p 0 7050.00p {vdd} 12000.00p {vdd} 12050.00p 0 17000.00p 0 17050.00p {vdd} 22000.00p {vdd} 22050.00p 0 27000.00p 0 27050.00p {vdd} 32000.00p {vdd} 32050.00p 0 37000.00p 0 37050.00p {vdd} 42000.00p {vdd} 42050.00p 0 47000.00p 0 47050.00p {vdd} 52000.00p {vdd} 52050.00p 0 57000.00p 0 57050.00p {vdd} 62000.00p {vdd} 62050.00p 0 67000.00p 0 67050.00p {vdd} 72000.00p {vdd} 72050.00p 0 77000.00p 0 77050.00p {vdd})
rref2 ref2s ref2 50
cref2 ref2 0 10f
vdiv2 div2s 0 pwl(0.00p {vdd} 2000.00p {vdd} 2050.00p 0 7000.00p 0 7050.00p {vdd} 12020.00p {vdd} 12070.00p 0 17020.00p 0 17070.00p {vdd} 22020.00p {vdd} 22070.00p 0 27020.00p 0 27070.00p {vdd} 32020.00p {vdd} 32070.00p 0 37020.00p 0 37070.00p {vdd} 42020.00p {vdd} 42070.00p 0 47020.00p 0 47070.00p {vdd} 52020.00p {vdd} 52070.00p 0 57020.00p 0 57070.00p {vdd} 62020.00p {vdd} 62070.00p 0 67020.00p 0 67070.00p {vdd} 72020.00p {vdd} 72070.00p 0 77020.00p 0 77070.00p {vdd})
rdiv2 div2s div2 50
cdiv2 div2 0 10f
xbias2 en ib_cp2 ib_op2 ib_cml2 ib_div2 ib_vco2 ib_ob2 ib_mon2 ib_buf2 vdd 0 bias
* the other blocks' bias inputs
xddiv232 ib_div2 ib_div2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xddiv233 ib_div2 ib_div2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdvco234 ib_vco2 ib_vco2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdob235 ib_ob2 ib_ob2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdmon236 ib_mon2 ib_mon2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdbuf237 ib_buf2 ib_buf2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpfdcp2 ref2 div2 en vctrl2 ib_cp2 ib_op2 ib_cml2 vdd 0 pfdcp
vhold2 vctrl2 0 {vlock}

ven ens 0 {vdd}
ren ens en 1k
.options method=trap
.control
set wr_singlescale
set wr_vecnames
tran 1p 8.2e-08 0 5p
wrdata spe.dat i(vhold0) i(vhold1) i(vhold2)
.endc
.end
