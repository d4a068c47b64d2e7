* LC oscillator, complementary cross-coupled core with varactor and 4-bit bank
.subckt vco vtune b0 b1 b2 b3 pre outp outn ib vdd vss

* tail mirror
* The tail's reference is vdd across a resistor rather than ib. A constant-gm tail
* current rises 1.5 times from -40 to 125 C and on its own pulled the tank down by
* about 1 %, while this one moves by 3 %.
* The reference is two equal units, each a resistor and a diode at 22 uA, so the
* tail current stays exactly that of one unit while the flicker halves. A single
* diode of larger area sits at another Vgs and moved the tail by up to 30 %.
xrtail vdd tref vss sky130_fd_pr__res_high_po_0p35 l=46
xrtail2 vdd tref vss sky130_fd_pr__res_high_po_0p35 l=46
* gm/ID 10 at 22 uA a unit, L 0.5 so the 150x mirror tracks
xtref tref tref vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* tail gate filter
* Without it the reference's flicker, copied 150 times, set the phase noise near
* 1 MHz. 1.5 Mohm and 3.2 pF plus the tail's gate put the pole near 25 kHz, far
* under the loop's 2 MHz. The resistor sets its own noise above the pole, about
* that of xtail; a shorter one costs jitter, a longer one start-up time.
xrtgate tref tgate vss sky130_fd_pr__res_high_po_0p35 l=1500
xctgate tgate vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40
* 300 um, about 3.3 mA with the tail near 0.3 V
xtail tail tgate vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 m=60 ad=1.45 as=1.45 pd=10.58 ps=10.58
* wire, about 60 um
cwtref tref vss 6f
* wire, about 60 um
cwtail tail vss 6f

* cross-coupled pairs
* lvt NMOS leave the tail 0.3 V, lvt PMOS set the tank common mode near 0.95 V
* gm/ID 12, 1.65 mA, 20 mS each
xn1 outp outn tail vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 nf=1 m=16 ad=1.45 as=1.45 pd=10.58 ps=10.58
xn2 outn outp tail vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 nf=1 m=16 ad=1.45 as=1.45 pd=10.58 ps=10.58
* gm/ID 4, 1.65 mA, 6.4 mS each, L 0.35 is the lvt minimum
xp1 outp outn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 nf=1 m=16 ad=1.45 as=1.45 pd=10.58 ps=10.58
xp2 outn outp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 nf=1 m=16 ad=1.45 as=1.45 pd=10.58 ps=10.58


* varactor gate bias
* The gates sit at vgb = va - Vsg of a replica finger, which rises about 2.4 mV/K.
* About 2 mV/K of it keeps the varactor's C-V step where the lock range is, as |Vtp|
* and the tank's swing change with temperature. The rest takes the varactor a little
* out of inversion as the core's own capacitance grows with temperature, so a frozen
* band holds its frequency at fixed vctrl within about 1 %.
* Drift budget at 1.71 V: the search leaves vctrl up to 0.22 V from vdd/2 (S/2 + q at
* 160 MHz/V), and -40 to 125 C with the code frozen moves it up to 0.15 V more (ss).
* Both at their worst come to 0.37 V against the 0.30 V from vdd/2 to the window's
* lower edge, while the searched codes keep 0.24 V.
* sinks ib, 20 uA
xbias ib ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 10 uA copy of ib into va
xbn pm ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbp1 pm pm vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbp2 va pm vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* about 1 V at tt
xra va vss vss sky130_fd_pr__res_high_po_0p35 l=115
* Takes the mirrors' noise current off va above about 0.6 MHz. Each pF here also
* slows the gates' start-up after bias_en, so it stays small.
xcva va vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40
* weak inversion at about 1 uA, same finger length as the varactor
xrep va vgb vgb va sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 150 kohm keeps the replica in weak inversion, where its Vsg falls fastest
xry vgb vss vss sky130_fd_pr__res_high_po_0p35 l=150
xcdec vgb vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* wire, about 60 um
cwvgb vgb vss 6f

* varactor
* Gates swing with the tank through 5 pF, which spreads the C-V step over the lock
* range. 122 fingers a side set Kvco between -135 and -235 MHz/V over corners.
xccb1 outp gbp sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xccb2 outn gbn sky130_fd_pr__cap_mim_m3_1 w=50 l=50
* 150 kohm into each side's 5.8 pF puts the gates' pole near 180 kHz, which takes
* the bias noise at 1 MHz down about 10 dB. A longer one filters more but the
* gates then take over 10 us to settle after bias_en at ss.
xrgb1 gbp vgb vss sky130_fd_pr__res_high_po_0p35 l=150
xrgb2 gbn vgb vss sky130_fd_pr__res_high_po_0p35 l=150
xvb1 vtune gbp vtune vtune sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 m=122 ad=1.45 as=1.45 pd=10.58 ps=10.58
xvb2 vtune gbn vtune vtune sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 m=122 ad=1.45 as=1.45 pd=10.58 ps=10.58

* fixed tank capacitance
* placed across the tank, so it counts twice on each side
xcfix outp outn sky130_fd_pr__cap_mim_m3_1 w=12.3 l=12.3

* band bank
* Bit k puts 2^k units of about 75 fF a side across the tank. Switches are 16 um
* a unit because 4 um ones cost half the amplitude at code 15 at ss. Off nodes are
* pulled to vdd through 41 kohm to shrink the junction capacitance left behind.
xinv0p b0n b0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv0n b0n b0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xc0p outp a0 sky130_fd_pr__cap_mim_m3_1 w=6 l=6 m=1
xc0n outn c0 sky130_fd_pr__cap_mim_m3_1 w=6 l=6 m=1
xs0 a0 b0 c0 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xr0p a0 b0n vss sky130_fd_pr__res_high_po_0p35 l=40
xr0n c0 b0n vss sky130_fd_pr__res_high_po_0p35 l=40

xinv1p b1n b1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv1n b1n b1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xc1p outp a1 sky130_fd_pr__cap_mim_m3_1 w=6 l=6 m=2
xc1n outn c1 sky130_fd_pr__cap_mim_m3_1 w=6 l=6 m=2
xs1 a1 b1 c1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 m=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xr1p a1 b1n vss sky130_fd_pr__res_high_po_0p35 l=40
xr1n c1 b1n vss sky130_fd_pr__res_high_po_0p35 l=40

xinv2p b2n b2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv2n b2n b2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xc2p outp a2 sky130_fd_pr__cap_mim_m3_1 w=6 l=6 m=4
xc2n outn c2 sky130_fd_pr__cap_mim_m3_1 w=6 l=6 m=4
xs2 a2 b2 c2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 m=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
xr2p a2 b2n vss sky130_fd_pr__res_high_po_0p35 l=40
xr2n c2 b2n vss sky130_fd_pr__res_high_po_0p35 l=40

xinv3p b3n b3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv3n b3n b3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xc3p outp a3 sky130_fd_pr__cap_mim_m3_1 w=6 l=6 m=8
xc3n outn c3 sky130_fd_pr__cap_mim_m3_1 w=6 l=6 m=8
xs3 a3 b3 c3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 m=32 ad=1.16 as=1.16 pd=8.58 ps=8.58
xr3p a3 b3n vss sky130_fd_pr__res_high_po_0p35 l=40
xr3n c3 b3n vss sky130_fd_pr__res_high_po_0p35 l=40

* wire loads
* wire, about 150 um
cwp outp vss 15f
* wire, about 150 um
cwn outn vss 15f
* wire, about 80 um from the follower
cwv vtune vss 8f
.ends vco
