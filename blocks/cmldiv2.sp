* CML master-slave divide-by-2, AC-coupled clock input
.subckt cmldiv2 inp inn outp outn ib vdd vss

* clock coupling, 25 fF seen from the driver
xccp inp clkp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xccn inn clkn sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* clock bias at 0.7 vdd
* The clock pairs sit this high so that the tails keep 0.3 V across them at ss.
xrbt vdd vb vss sky130_fd_pr__res_high_po w=0.35 l=33
xrbb vb vss vss sky130_fd_pr__res_high_po w=0.35 l=80
xcvb vb vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xrgp vb clkp vss sky130_fd_pr__res_high_po w=0.35 l=20
xrgn vb clkn vss sky130_fd_pr__res_high_po w=0.35 l=20

* tail mirror, 20 uA in, 0.7 mA to each latch
* gm/ID 10 at L 1, the same device in both dividers on one bias pin
xmib ib ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* x35, Vdsat about 0.2 V
xmtm tailm ib vss vss sky130_fd_pr__nfet_01v8 w=140 l=1 nf=28 ad=40.6 as=40.6 pd=296.24 ps=296.24
xmts tails ib vss vss sky130_fd_pr__nfet_01v8 w=140 l=1 nf=28 ad=40.6 as=40.6 pd=296.24 ps=296.24

* master latch, tracks while clkn is high
* clock pair, gm/ID 10 when balanced, steered by 0.2 V
xmcm1 trackm clkn tailm vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=4 ad=3.48 as=3.48 pd=26.32 ps=26.32
xmcm2 holdm clkp tailm vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=4 ad=3.48 as=3.48 pd=26.32 ps=26.32
* data pair gm/ID 8 when balanced
xmdm1 mastern outp trackm vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
xmdm2 masterp outn trackm vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
* Hold pair 1.5 times the data pair, because with 8 um it lost its state at ff, 125 C, 1.71 V.
xmrm1 mastern masterp holdm vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=3.48 as=3.48 pd=25.16 ps=25.16
xmrm2 masterp mastern holdm vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=3.48 as=3.48 pd=25.16 ps=25.16
* loads, 640 ohm for 0.45 V swing
xrlm1 vdd masterp vss sky130_fd_pr__res_high_po w=2 l=2.7
xrlm2 vdd mastern vss sky130_fd_pr__res_high_po w=2 l=2.7

* slave latch, tracks while clkp is high, inverting
xmcs1 tracks clkp tails vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=4 ad=3.48 as=3.48 pd=26.32 ps=26.32
xmcs2 holds clkn tails vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=4 ad=3.48 as=3.48 pd=26.32 ps=26.32
xmds1 outp masterp tracks vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
xmds2 outn mastern tracks vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
xmrs1 outn outp holds vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=3.48 as=3.48 pd=25.16 ps=25.16
xmrs2 outp outn holds vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=3.48 as=3.48 pd=25.16 ps=25.16
xrls1 vdd outp vss sky130_fd_pr__res_high_po w=2 l=2.7
xrls2 vdd outn vss sky130_fd_pr__res_high_po w=2 l=2.7

* wire loads
* wire, about 30 um
cwmp masterp vss 3f
* wire, about 30 um
cwmn mastern vss 3f
* wire, about 30 um
cwop outp vss 3f
* wire, about 30 um
cwon outn vss 3f
.ends cmldiv2
