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
xtref tref tref vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
* tail gate filter
* Without it the reference's flicker, copied 150 times, set the phase noise near
* 1 MHz. 1.5 Mohm and 3.2 pF plus the tail's gate put the pole near 25 kHz, far
* under the loop's 2 MHz. The resistor sets its own noise above the pole, about
* that of xtail; a shorter one costs jitter, a longer one start-up time.
xrtgate tref tgate vss sky130_fd_pr__res_high_po_0p35 l=1500
xctgate tgate vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40
* 300 um, about 3.3 mA with the tail near 0.3 V
xtail tail tgate vss vss sky130_fd_pr__nfet_01v8 w=300 l=0.5 nf=60 ad=87 as=87 pd=634.8 ps=634.8
* wire, about 60 um
cwtref tref vss 6f
* wire, about 60 um
cwtail tail vss 6f

* cross-coupled pairs
* lvt NMOS leave the tail 0.3 V, lvt PMOS set the tank common mode near 0.95 V
* gm/ID 12, 1.65 mA, 20 mS each
xn1 outp outn tail vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 nf=16 ad=23.2 as=23.2 pd=169.28 ps=169.28
xn2 outn outp tail vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 nf=16 ad=23.2 as=23.2 pd=169.28 ps=169.28
* gm/ID 4, 1.65 mA, 6.4 mS each, L 0.35 is the lvt minimum
xp1 outp outn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 nf=16 ad=23.2 as=23.2 pd=169.28 ps=169.28
xp2 outn outp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 nf=16 ad=23.2 as=23.2 pd=169.28 ps=169.28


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
xcva vacap vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40
* Opens while pre is high, so va settles in nanoseconds while the va buffer charges
* xcva. lvt and 4 um for under 4 kohm at mid-supply at ss, which puts its zero with
* xcva above 10 MHz.
xsva va preb vacap vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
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
* Each side is four instances of 31, 31, 30 and 30 fingers, since the kit gives every
* instance a fixed 50 ohm body network in series with its well. Against single fingers
* one instance a side raised the tank by 0.9 % and cut the amplitude by 6 % at code 0
* and vtune 0.55 V, and four instances leave 0.18 % and 1.6 %.
xccb1 outp gbp sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xccb2 outn gbn sky130_fd_pr__cap_mim_m3_1 w=50 l=50
* 150 kohm into each side's 5.8 pF puts the gates' pole near 180 kHz, which takes
* the bias noise at 1 MHz down about 10 dB. A longer one filters more but the
* gates then take over 10 us to settle after bias_en at ss.
xrgb1 gbp vgbg vss sky130_fd_pr__res_high_po_0p35 l=150
xrgb2 gbn vgbg vss sky130_fd_pr__res_high_po_0p35 l=150
xvb1 vtune gbp vtune vtune sky130_fd_pr__pfet_01v8 w=155 l=0.15 nf=31 ad=44.95 as=44.95 pd=327.98 ps=327.98
xvb2 vtune gbp vtune vtune sky130_fd_pr__pfet_01v8 w=155 l=0.15 nf=31 ad=44.95 as=44.95 pd=327.98 ps=327.98
xvb3 vtune gbp vtune vtune sky130_fd_pr__pfet_01v8 w=150 l=0.15 nf=30 ad=43.5 as=43.5 pd=317.4 ps=317.4
xvb4 vtune gbp vtune vtune sky130_fd_pr__pfet_01v8 w=150 l=0.15 nf=30 ad=43.5 as=43.5 pd=317.4 ps=317.4
xvb5 vtune gbn vtune vtune sky130_fd_pr__pfet_01v8 w=155 l=0.15 nf=31 ad=44.95 as=44.95 pd=327.98 ps=327.98
xvb6 vtune gbn vtune vtune sky130_fd_pr__pfet_01v8 w=155 l=0.15 nf=31 ad=44.95 as=44.95 pd=327.98 ps=327.98
xvb7 vtune gbn vtune vtune sky130_fd_pr__pfet_01v8 w=150 l=0.15 nf=30 ad=43.5 as=43.5 pd=317.4 ps=317.4
xvb8 vtune gbn vtune vtune sky130_fd_pr__pfet_01v8 w=150 l=0.15 nf=30 ad=43.5 as=43.5 pd=317.4 ps=317.4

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
xs0 a0 b0 c0 vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32
xr0p a0 b0n vss sky130_fd_pr__res_high_po_0p35 l=40
xr0n c0 b0n vss sky130_fd_pr__res_high_po_0p35 l=40

xinv1p b1n b1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv1n b1n b1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xc1p outp a1 sky130_fd_pr__cap_mim_m3_1 w=6 l=6 m=2
xc1n outn c1 sky130_fd_pr__cap_mim_m3_1 w=6 l=6 m=2
xs1 a1 b1 c1 vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=9.28 as=9.28 pd=68.64 ps=68.64
xr1p a1 b1n vss sky130_fd_pr__res_high_po_0p35 l=40
xr1n c1 b1n vss sky130_fd_pr__res_high_po_0p35 l=40

xinv2p b2n b2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv2n b2n b2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xc2p outp a2 sky130_fd_pr__cap_mim_m3_1 w=6 l=6 m=4
xc2n outn c2 sky130_fd_pr__cap_mim_m3_1 w=6 l=6 m=4
xs2 a2 b2 c2 vss sky130_fd_pr__nfet_01v8 w=64 l=0.15 nf=16 ad=18.56 as=18.56 pd=137.28 ps=137.28
xr2p a2 b2n vss sky130_fd_pr__res_high_po_0p35 l=40
xr2n c2 b2n vss sky130_fd_pr__res_high_po_0p35 l=40

xinv3p b3n b3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv3n b3n b3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xc3p outp a3 sky130_fd_pr__cap_mim_m3_1 w=6 l=6 m=8
xc3n outn c3 sky130_fd_pr__cap_mim_m3_1 w=6 l=6 m=8
xs3 a3 b3 c3 vss sky130_fd_pr__nfet_01v8 w=128 l=0.15 nf=32 ad=37.12 as=37.12 pd=274.56 ps=274.56
xr3p a3 b3n vss sky130_fd_pr__res_high_po_0p35 l=40
xr3n c3 b3n vss sky130_fd_pr__res_high_po_0p35 l=40

* wire loads
* wire, about 150 um
cwp outp vss 15f
* wire, about 150 um
cwn outn vss 15f
* wire, about 80 um from the follower
cwv vtune vss 8f

* pre-charge
* pre is high during the logic's BIAS state. It ties the tail gate to tref, charges
* xcva from a buffer copy of va and drives the varactor gates from a buffer copy of vgb,
* so that the slow nodes sit at their settled values when the band search starts.
* With pre low the buffers draw nothing, xsva is closed and the other switches are
* open, each with both terminals at one DC level.
xpinvp preb pre vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpinvn preb pre vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* 6 kohm at tt and 12 at ss, which charges the tail gate within 0.3 us and leaves
* it under 0.2 mV low when it opens
xstail tgate pre tref vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* gate resistors' common end
* While pre is high it leaves vgb and is driven from the buffer, so the gates don't
* load the replica that the buffer copies. Left on vgb, the gates pulled vgb along, the
* buffer followed, and the pre-charge took twice as long with its offset doubled.
* In normal operation it adds 0.8 kohm (1.6 at ss) to the gate resistors' 75 kohm.
xsvg vgbg preb vgb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsvd vgbg pre gdrive vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* gate taps
* A switch on the gate itself rectifies the tank's swing (0.7 V at the gates) and
* left them 90 to 130 mV high when it opened. Each switch therefore sits behind
* 20 kohm with 0.2 pF, which leaves about 1/80 of the swing at the switch. The tap
* costs the tank 0.2 % of its amplitude; 10 kohm cost 0.5 % and moved it 1.5 MHz.
xrgtp gbp gtapp vss sky130_fd_pr__res_high_po_0p35 l=20
xrgtn gbn gtapn vss sky130_fd_pr__res_high_po_0p35 l=20
xcgtp gtapp vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcgtn gtapn vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* L 0.5 for leakage, under 6 kohm on
xsgtp gtapp pre gdrive vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsgtn gtapn pre gdrive vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* buffer bias, 10 uA from ib while pre is high
xpbn pbias_src ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpbs pbias pre pbias_src vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpbp pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* gate buffer
* Two stages, since vgb lies 0.1 to 0.32 V above vss: pfet_01v8 inputs stay saturated
* with their drains at the mirror, and the second stage reaches down to 0.1 V with
* under 0.5 mV of systematic offset. 20 uA a stage.
xgt gtail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 32 um2 a side with the mirror at 64 um2 for 1.5 mV sigma of offset at ss. The wells
* sit on gtail, which floats with pre low, so vgb gains no coupling to vdd.
xg1 gmid gdrive gtail gtail sky130_fd_pr__pfet_01v8 w=16 l=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xg2 gout1 vgb gtail gtail sky130_fd_pr__pfet_01v8 w=16 l=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xg3 gmid gmid vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xg4 gout1 gmid vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xg5 gdrive gout1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xg6 gdrive pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* about 1 pF, the load behind the taps is resistive above 1 MHz
xgcc gout1 gdrive sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* va buffer
* One stage into xcva, 20 uA from ib while pre is high. Its offset (within 2.1 mV over
* corners, 1.7 mV sigma at ss) steps va when xsva closes. va recovers in some 0.3 us,
* faster than the gates can follow.
xat atail ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xas asrc pre atail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xa1 amid va asrc vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xa2 vacap vacap asrc vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* lvt, so that amid sits near va and the offset stays small
xa3 amid amid vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xa4 vacap amid vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* wire, about 40 um from the buffer to the taps
cwgdrive gdrive vss 4f
* wire, about 120 um from the pin to the switches and buffers
cwpre pre vss 12f
.ends vco
