impedance of the filter node with everything on it
* Run from a folder that holds model_filter_setup.spice: the corner's models (with .param vdd),
* the cells, and .param b0 b1 b2 b3, the band code's bits in volts.
* liplcsynth/loopfilter.py writes it.
.include model_filter_setup.spice

vdd vdd 0 {vdd}
xbias vdd ib_cp ib_op ib_cml ib_div ib_vco ib_ob ib_mon ib_buf vdd 0 bias
xddiv0 ib_div ib_div 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xddiv1 ib_div ib_div 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdob3 ib_ob ib_ob 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdmon4 ib_mon ib_mon 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pfdcp idle with its pump enabled, vhold off
vref refs 0 {vdd}
rref refs ref 50
vdiv divs 0 {vdd}
rdiv divs div 50
ven ens 0 {vdd}
ren ens en 1k
vhold holds 0 0
rhold holds hold 1k
xpfdcp ref div en vctrl ib_cp ib_op ib_cml vdd 0 pfdcp
xlpf vctrl 0 lpf
xhold vctrl hold vdd 0 vhold
xbuf vctrl vtune ib_buf vdd 0 vbuf
xvco vtune b0 b1 b2 b3 0 outp outn ib_vco vdd 0 vco
xcoil outp outn 0 coil

* the probe: a unit current, and 1 Gohm to mid-supply for the operating point
iprobe 0 vctrl dc 0 ac 1
vmid mid 0 {vdd / 2}
rmid mid vctrl 1e9
vb0 b0 0 {b0}
vb1 b1 0 {b1}
vb2 b2 0 {b2}
vb3 b3 0 {b3}

.control
set wr_singlescale
set wr_vecnames
* Above 10 MHz the resistor strips act as a distributed line, so the sweep stops there,
* well above the crossover.
ac dec 10 10k 10meg
let zr = real(v(vctrl))
let zi = imag(v(vctrl))
wrdata filter.dat zr zi
.endc
.end
