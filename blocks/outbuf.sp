* outbuf: tank to CMOS clock at 3.2 GHz, both tank sides used to hold the duty
.subckt outbuf inp inn out ib vdd vss

* bias input
* The buffer needs no reference current. The diode stays so the bias block sees its load.
xmib ib ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 20 uA, same diode as cmldiv2

* inp path
xccp inp gp sky130_fd_pr__cap_mim_m3_1 w=5.0 l=5.0  $ about 50 fF, passes 70 % of the tank swing to the first gate
xrfp gp s1p vss sky130_fd_pr__res_high_po_0p35 l=40  $ about 40 kohm, settles the self-bias in 10 cycles
xi1pn s1p gp vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16  $ P/N 3 balances rise and fall at tt (delay table: 2.4 at ss 125 C, 4.5 at ss -40 C)
xi1pp s1p gp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
xi2pn s2p s1p vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16  $ i1, i2 this wide to pass 0.4 V at 3.6 GHz, ss -40 C
xi2pp s2p s1p vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=0.15 nf=3 ad=1.74 as=1.74 pd=13.16 ps=13.16
xi3pn s3p s2p vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16  $ fanout about 3
xi3pp s3p s2p vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
xi4pn out s3p vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74  $ fanout about 3.5 into 100 fF
xi4pp out s3p vdd vdd sky130_fd_pr__pfet_01v8 w=27 l=0.15 nf=9 ad=4.35 as=4.35 pd=32.9 ps=32.9  $ P/N 2.7 trims the chain's +1.5 % at tt

* inn path
xccn inn gn sky130_fd_pr__cap_mim_m3_1 w=5.0 l=5.0
xrfn gn s1n vss sky130_fd_pr__res_high_po_0p35 l=40
xi1nn s1n gn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xi1np s1n gn vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
xi2nn s2n s1n vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
xi2np s2n s1n vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=0.15 nf=3 ad=1.74 as=1.74 pd=13.16 ps=13.16
xi3nn s3n s2n vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xi3np s3n s2n vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
xi4nn outb s3n vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74
xi4np outb s3n vdd vdd sky130_fd_pr__pfet_01v8 w=27 l=0.15 nf=9 ad=4.35 as=4.35 pd=32.9 ps=32.9

* cross-coupled keepers
* They pull the two paths' edges together, so the output follows the tank's differential
* crossings. Keep them well under the first two stages: against a first stage of half the
* present width they latched at ss -40 C above 3.4 GHz with 0.4 V of swing.
xk2an s2n s2p vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ a third of i2 at s2, half of i3 at s3
xk2ap s2n s2p vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xk2bn s2p s2n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xk2bp s2p s2n vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xk3an s3n s3p vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xk3ap s3n s3p vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xk3bn s3p s3n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xk3bp s3p s3n vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16

* dummy load, the twin of the 100 fF on out
xcd outb vss sky130_fd_pr__cap_mim_m3_1 w=7.0 l=7.0  $ about 100 fF

* wire loads
cw0 inp vss 2f  $ wire, about 20 um
cw1 inn vss 2f  $ wire, about 20 um
cw2 s2p vss 2.5f  $ wire, about 25 um
cw3 s2n vss 2.5f  $ wire, about 25 um
cw4 s3p vss 2.5f  $ wire, about 25 um
cw5 s3n vss 2.5f  $ wire, about 25 um
cw6 out vss 3f  $ wire, about 30 um
cw7 outb vss 3f  $ wire, about 30 um
.ends outbuf
