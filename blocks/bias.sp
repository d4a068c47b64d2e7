* constant-gm bias with a vdd/R reference for the pump
.subckt bias en ib_cp ib_op ib_cml ib_div ib_vco ib_ob ib_mon ib_buf vdd vss

* enable inverter, minimum size
xinvp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* constant-gm core, 10 uA a branch
* gm/ID about 14 at 10 uA, L 2 for matching and output resistance
xn1 ngate ngate vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
* four times xn1, so gm is about 1/R
xn2 pgate ngate nsrc vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=8 ad=11.6 as=11.6 pd=84.64 ps=84.64
* 6.3 kohm sets 10 uA at tt
xrs nsrc vss vss sky130_fd_pr__res_high_po_0p69 l=12.5
* 5 uA units at gm/ID about 10, L 2 keeps outputs within 1 % from 0.5 to 1.0 V
xpa ngate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=2 nf=2 ad=5.22 as=5.22 pd=37.16 ps=37.16
xpb pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=2 nf=2 ad=5.22 as=5.22 pd=37.16 ps=37.16
* wire, about 150 um
cwpgate pgate vss 15f
* wire, about 60 um
cwngate ngate vss 6f

* start-up
* The pull-up is long and weak (about 0.5 uA at tt) so that xs2 holds kick low once the core
* passes about a tenth of its current.
xs1 kick enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs2 kick ngate vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
* The kick pulls pgate to vss rather than into ngate: a kick from pgate into ngate clamps
* the two together and holds the core near zero at ss, 1.71 V and -40 C.
xs3 pgate kick vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs4 kick enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* disable, minimum size except the divider switch (Ron under 0.2 % of the divider)
xd1 pgate en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd2 ngate enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd3 cpgate en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd4 divbot en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* mirror outputs, 5 uA a unit
xmop ib_op pgate vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=2 nf=2 ad=5.22 as=5.22 pd=37.16 ps=37.16
xmcml ib_cml pgate vdd vdd sky130_fd_pr__pfet_01v8 w=36 l=2 nf=4 ad=10.44 as=10.44 pd=74.32 ps=74.32
xmdiv ib_div pgate vdd vdd sky130_fd_pr__pfet_01v8 w=72 l=2 nf=8 ad=20.88 as=20.88 pd=148.64 ps=148.64
xmvco ib_vco pgate vdd vdd sky130_fd_pr__pfet_01v8 w=36 l=2 nf=4 ad=10.44 as=10.44 pd=74.32 ps=74.32
xmob ib_ob pgate vdd vdd sky130_fd_pr__pfet_01v8 w=36 l=2 nf=4 ad=10.44 as=10.44 pd=74.32 ps=74.32
xmmon ib_mon pgate vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=2 nf=2 ad=5.22 as=5.22 pd=37.16 ps=37.16
xmbuf ib_buf pgate vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=2 nf=2 ad=5.22 as=5.22 pd=37.16 ps=37.16

* pump reference, vdd/2 across a res_high_po
* vdd/2 from two equal xhigh_po halves, about 9 uA
xrd1 vdd vref vss sky130_fd_pr__res_xhigh_po_0p69 l=32
xrd2 vref divbot vss sky130_fd_pr__res_xhigh_po_0p69 l=32

* error amplifier, 5 uA tail from the core
xat tail ngate vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
* lvt pair, 2.5 uA each, keeps the tail saturated at 0.85 V common mode
xa1 amid rtop tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xa2 cpgate vref tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* load at gm/ID about 9
xa3 amid amid vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xa4 cpgate amid vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* about 1.7 pF on the pass gate, referred to vdd for supply rejection, gives 62 deg margin
xcc vdd cpgate vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=10 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16

* pass device and its copy, 5 uA a unit
xpp rtop cpgate vdd vdd sky130_fd_pr__pfet_01v8 w=45 l=2 nf=5 ad=13.05 as=13.05 pd=92.9 ps=92.9
xmcp ib_cp cpgate vdd vdd sky130_fd_pr__pfet_01v8 w=45 l=2 nf=5 ad=13.05 as=13.05 pd=92.9 ps=92.9
* 36 kohm, the loop filter resistor's width so that Icp*R tracks
xrcp rtop vss vss sky130_fd_pr__res_high_po_1p41 l=155.2
* wire, about 40 um
cwcpgate cpgate vss 4f
.ends bias
