* CML to CMOS converter, AC-coupled self-biased inverters
.subckt cml2cmos inp inn out vdd vss

* coupling, about 100 fF
xccp inp ap sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xccn inn an sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* self-biased input inverters
* The inp side only loads the divider as the inn side does, to keep its outputs balanced.
* P/N 2.5 from the delay table for a mid-rail trip, about 40 uA each at tt
xmn1 bn an vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp1 bn an vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xrfn bn an vss sky130_fd_pr__res_xhigh_po w=0.35 l=20
xmn1d bp ap vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp1d bp ap vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xrfp bp ap vss sky130_fd_pr__res_xhigh_po w=0.35 l=20

* gain and output stages, fan-out about 2, tr and tf near 50 ps at tt
xmn2 mid bn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp2 mid bn vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmn3 out mid vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp3 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
.ends cml2cmos
