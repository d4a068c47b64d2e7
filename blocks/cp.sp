* liplcsynth current-steering charge pump
.subckt cp snkp snkn srcp srcn out dump en ib vdd vss

* reference diode
* gm/ID 11 at 25 uA, L 0.75 (five times minimum) for matching
xmin bn bn vss vss sky130_fd_pr__nfet_01v8 w=5.6 l=0.75 nf=1 ad=1.624 as=1.624 pd=11.78 ps=11.78
* The pin sits 0.26 V above the diode and gives the cascode gates. It is the bias
* resistor's poly, so ib*R, and with it the mirrors' headroom, holds over corners.
xrn ib bn vss sky130_fd_pr__res_high_po_0p35 l=9.4

* sinking tail, 50 uA
* Matched devices are one instance of the summed w with nf fingers, never m= copies,
* because the kit draws one mismatch value per instance and scales it by w and l, not by m.
* Two W 6 fingers, each against 5.6 in the diode, make up for the diode's larger Vds.
xm1 tn bn vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.75 nf=2 ad=3.48 as=3.48 pd=25.16 ps=25.16
* two W 8 fingers at gm/ID 15, leave about 0.2 V across m1
xm1c sn ib tn vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16

* sink for the sourcing reference, 25 uA
xm2 t2 bn vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.75 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm2c ap ib t2 vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* sourcing reference, self-biased wide-swing cascode
* gm/ID 11 at 25 uA, L 0.75 for matching
xm6 tp6 bp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.75 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
xm6c bp ap tp6 vdd sky130_fd_pr__pfet_01v8 w=24 l=0.5 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
xrp bp ap vss sky130_fd_pr__res_high_po_0p35 l=9.4

* sourcing tail, 50 uA, two W 24 fingers
xm7 tp7 bp vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=0.75 nf=2 ad=13.92 as=13.92 pd=97.16 ps=97.16
xm7c sp ap tp7 vdd sky130_fd_pr__pfet_01v8 w=48 l=0.5 nf=2 ad=13.92 as=13.92 pd=97.16 ps=97.16

* sinking pair, snkp above snkn takes the tail from out
* gm/ID 15 at 50 uA, so a 1.29 V gate leaves sn near 0.48 V
xmsn1 out snkp sn vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmsn2 dump snkn sn vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* sourcing pair, srcp above srcn pushes the tail into out
* W 5, 10 uA/um: wider devices load cmlbuf_n and slow the sourcing edges.
* Kept at L 0.15: at 0.18 um and above |Vth| rises by 0.1 to 0.2 V and the gate
* would have to sit near vss.
xmsp1 out srcn sp vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmsp2 dump srcp sp vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* sourcing tail reservoir, about 150 fF
* Both tails dip at every switching edge and refill from dump afterwards, which
* costs out the charge of the dip. sn alone would lose about 1 fC a cycle (20 ps);
* this capacitor makes sp lose as much, so the two cancel at both ends of the lock range.
xcsp sp vdd sky130_fd_pr__cap_mim_m3_1 w=8.7 l=8.7

* disable
xminvn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xminvp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmoffn bn enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmoffp bp en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* low clamp on out
* A 5 uA replica puts the clamp's gate one Vgs above 0.15 V. The clamp is twice the
* replica, so it sources about 10 uA with out at 0.15 V and a few nA at 0.55 V.
xmcs vcl bp vdd vdd sky130_fd_pr__pfet_01v8 w=4.8 l=0.75 nf=1 ad=1.392 as=1.392 pd=10.18 ps=10.18
xmcr vcl vcl scl vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrc scl vss vss sky130_fd_pr__res_high_po_0p35 l=30
xmcl vdd vcl out vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* dump reservoir, about 0.2 pF
xcdump dump vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends cp
