Noise columns of one kit transistor, two kit resistors and an ideal resistor
* Makes noise_columns.dat beside it when run with the tt corner header (liplcsynth.spice.corner_header) as header.spice.
.include header.spice
vdd vdd 0 1.8
vg g 0 0.9
xm d g 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrl vdd d 0 sky130_fd_pr__res_high_po_0p35 l=10
xrx d 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=20
rload d 0 20k
vnin nin 0 dc 0 ac 1
rnin nin 0 1k noisy=0
.control
set wr_singlescale
set wr_vecnames
noise v(d) vnin dec 1 1e3 1e8 1
setplot previous
wrdata noise_columns.dat all
.endc
.end
