Noise into vctrl and on vtune at the lock point
* Run from a folder that holds loop_noise_setup.spice: the corner's models (with .param vdd),
* the cells, .param vlock b0 b1 b2 b3 and .csparam fstart fstop points.
* benches/jitter.py writes it.
.include loop_noise_setup.spice

vdd vdd 0 {vdd}
xbias vdd ib_cp ib_op ib_cml ib_div ib_vco ib_ob ib_mon ib_buf vdd 0 bias
* diodes of the blocks not in this deck
xddiv1 ib_div ib_div 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xddiv2 ib_div ib_div 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdob ib_ob ib_ob 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdmon ib_mon ib_mon 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* static inputs through their sources' impedance, whose own noise is left out
vref refs 0 {vdd}
rref refs ref 50 noisy=0
vdiv divs 0 {vdd}
rdiv divs div 50 noisy=0
ven ens 0 {vdd}
ren ens en 1k noisy=0
vhold holds 0 0
rhold holds hold 1k noisy=0

xpfdcp ref div en vctrl ib_cp ib_op ib_cml vdd 0 pfdcp
xlpf vctrl 0 lpf
xhold vctrl hold vdd 0 vhold
xbuf vctrl vtune ib_buf vdd 0 vbuf
xvco vtune b0 b1 b2 b3 0 outp outn ib_vco vdd 0 vco
xcoil outp outn 0 coil
vb0 b0 0 {b0}
vb1 b1 0 {b1}
vb2 b2 0 {b2}
vb3 b3 0 {b3}

* vctrl held at the lock point; hprobe gives the current into it as a voltage
vprobe vctrl 0 {vlock}
hprobe probe 0 vprobe 1

* The detector's outputs are held, so that both of the pump's pairs can be set on as they are
* for the reset pulse in lock; the detector's own noise reaches the pump through its edges.
vup xpfdcp.up 0 0
vupb xpfdcp.upb 0 {vdd}
vdn xpfdcp.dn 0 0
vdnb xpfdcp.dnb 0 {vdd}

* the noise analysis needs an input; this one carries no signal
vnin nin 0 dc 0 ac 1
rnin nin 0 1k noisy=0

.csparam high={vdd}

.control
set wr_singlescale
set wr_vecnames

* pump steered into dump
op
print v(xpfdcp.snkp) v(xpfdcp.snkn) v(xpfdcp.srcp) v(xpfdcp.srcn) i(vprobe)
noise v(probe) vnin dec $&points $&fstart $&fstop 1
setplot previous
wrdata noise_idle.dat all

* the follower's output on the varactor
noise v(vtune) vnin dec $&points $&fstart $&fstop 1
setplot previous
wrdata noise_tune.dat all

* both pairs on into vctrl
alter vup dc = $&high
alter vupb dc = 0
alter vdn dc = $&high
alter vdnb dc = 0
op
print v(xpfdcp.snkp) v(xpfdcp.snkn) v(xpfdcp.srcp) v(xpfdcp.srcn) i(vprobe)
noise v(probe) vnin dec $&points $&fstart $&fstop 1
setplot previous
wrdata noise_on.dat all

* each pair alone, for the pump's currents
alter vdn dc = 0
alter vdnb dc = $&high
op
print i(vprobe)
alter vup dc = 0
alter vupb dc = $&high
alter vdn dc = $&high
alter vdnb dc = 0
op
print i(vprobe)
.endc
.end
