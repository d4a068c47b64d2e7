* dutymon: duty-cycle flags from RC averages of clk against resistor ladders
.subckt dutymon clk ref dc_hi dc_lo ib vdd vss

* ib is not used. The comparators are dynamic and the ladders run from vdd.

* Every comparator input sits behind the same two-pole network: 40 kohm from a stiff
* source into 250 fF, then 10 kohm into 500 fF. Each comparator pulls about 40 fC into
* its input gates as it starts to decide and gives it back at reset, which moves its
* inputs by tens of mV. Equal networks move both inputs alike, so the kick cancels.

* average of clk, one network per comparator
* The two 40 kohm resistors load clk_out with 20 kohm and a few fF of resistor body.
* Poles of 10 and 5 ns leave about 0.2 mV of 3.2 GHz ripple.
xr1h clk halfhi vss sky130_fd_pr__res_high_po_0p35 l=42.3
xc1h halfhi vss sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
xr2h halfhi avghi vss sky130_fd_pr__res_high_po_0p35 l=10
xc2h avghi vss sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xr1l clk halflo vss sky130_fd_pr__res_high_po_0p35 l=42.3
xc1l halflo vss sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
xr2l halflo avglo vss sky130_fd_pr__res_high_po_0p35 l=10
xc2l avglo vss sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8

* ladders, one for each tap
* The output buffer's edges put the average of clk_out below its duty times vdd, by 0.65
* to 0.88 % at 42 % duty and 0.35 to 0.67 % at 58 % (outbuf's last stages at ss, tt and
* ff), so the taps sit that much lower: 14 of 34 units of 4.86 kohm (0.4118 vdd) and 23
* of 40 units of 4.09 kohm (0.575 vdd). Revisit them when the buffer's edges change.
* Each tap sees 40 kohm, as the average's networks do, and only its own comparator's kick.
* A shared ladder passed each tap's kick on to the other through its middle units, and
* after start-up held the lower tap 0.3 % away from its average for 300 ns. The units
* hold a tap's 3-sigma spread near 0.1 % of vdd.
xu1 vss lb1 vss sky130_fd_pr__res_high_po_1p41 l=20.2
xu2 lb1 lb2 vss sky130_fd_pr__res_high_po_1p41 l=20.2
xu3 lb2 lb3 vss sky130_fd_pr__res_high_po_1p41 l=20.2
xu4 lb3 lb4 vss sky130_fd_pr__res_high_po_1p41 l=20.2
xu5 lb4 lb5 vss sky130_fd_pr__res_high_po_1p41 l=20.2
xu6 lb5 lb6 vss sky130_fd_pr__res_high_po_1p41 l=20.2
xu7 lb6 lb7 vss sky130_fd_pr__res_high_po_1p41 l=20.2
xu8 lb7 lb8 vss sky130_fd_pr__res_high_po_1p41 l=20.2
xu9 lb8 lb9 vss sky130_fd_pr__res_high_po_1p41 l=20.2
xu10 lb9 lb10 vss sky130_fd_pr__res_high_po_1p41 l=20.2
xu11 lb10 lb11 vss sky130_fd_pr__res_high_po_1p41 l=20.2
xu12 lb11 lb12 vss sky130_fd_pr__res_high_po_1p41 l=20.2
xu13 lb12 lb13 vss sky130_fd_pr__res_high_po_1p41 l=20.2
xu14 lb13 tap_lo vss sky130_fd_pr__res_high_po_1p41 l=20.2
xu15 tap_lo lt1 vss sky130_fd_pr__res_high_po_1p41 l=20.2
xu16 lt1 lt2 vss sky130_fd_pr__res_high_po_1p41 l=20.2
xu17 lt2 lt3 vss sky130_fd_pr__res_high_po_1p41 l=20.2
xu18 lt3 lt4 vss sky130_fd_pr__res_high_po_1p41 l=20.2
xu19 lt4 lt5 vss sky130_fd_pr__res_high_po_1p41 l=20.2
xu20 lt5 lt6 vss sky130_fd_pr__res_high_po_1p41 l=20.2
xu21 lt6 lt7 vss sky130_fd_pr__res_high_po_1p41 l=20.2
xu22 lt7 lt8 vss sky130_fd_pr__res_high_po_1p41 l=20.2
xu23 lt8 lt9 vss sky130_fd_pr__res_high_po_1p41 l=20.2
xu24 lt9 lt10 vss sky130_fd_pr__res_high_po_1p41 l=20.2
xu25 lt10 lt11 vss sky130_fd_pr__res_high_po_1p41 l=20.2
xu26 lt11 lt12 vss sky130_fd_pr__res_high_po_1p41 l=20.2
xu27 lt12 lt13 vss sky130_fd_pr__res_high_po_1p41 l=20.2
xu28 lt13 lt14 vss sky130_fd_pr__res_high_po_1p41 l=20.2
xu29 lt14 lt15 vss sky130_fd_pr__res_high_po_1p41 l=20.2
xu30 lt15 lt16 vss sky130_fd_pr__res_high_po_1p41 l=20.2
xu31 lt16 lt17 vss sky130_fd_pr__res_high_po_1p41 l=20.2
xu32 lt17 lt18 vss sky130_fd_pr__res_high_po_1p41 l=20.2
xu33 lt18 lt19 vss sky130_fd_pr__res_high_po_1p41 l=20.2
xu34 lt19 vdd vss sky130_fd_pr__res_high_po_1p41 l=20.2

xu35 vss hb1 vss sky130_fd_pr__res_high_po_1p41 l=16.8
xu36 hb1 hb2 vss sky130_fd_pr__res_high_po_1p41 l=16.8
xu37 hb2 hb3 vss sky130_fd_pr__res_high_po_1p41 l=16.8
xu38 hb3 hb4 vss sky130_fd_pr__res_high_po_1p41 l=16.8
xu39 hb4 hb5 vss sky130_fd_pr__res_high_po_1p41 l=16.8
xu40 hb5 hb6 vss sky130_fd_pr__res_high_po_1p41 l=16.8
xu41 hb6 hb7 vss sky130_fd_pr__res_high_po_1p41 l=16.8
xu42 hb7 hb8 vss sky130_fd_pr__res_high_po_1p41 l=16.8
xu43 hb8 hb9 vss sky130_fd_pr__res_high_po_1p41 l=16.8
xu44 hb9 hb10 vss sky130_fd_pr__res_high_po_1p41 l=16.8
xu45 hb10 hb11 vss sky130_fd_pr__res_high_po_1p41 l=16.8
xu46 hb11 hb12 vss sky130_fd_pr__res_high_po_1p41 l=16.8
xu47 hb12 hb13 vss sky130_fd_pr__res_high_po_1p41 l=16.8
xu48 hb13 hb14 vss sky130_fd_pr__res_high_po_1p41 l=16.8
xu49 hb14 hb15 vss sky130_fd_pr__res_high_po_1p41 l=16.8
xu50 hb15 hb16 vss sky130_fd_pr__res_high_po_1p41 l=16.8
xu51 hb16 hb17 vss sky130_fd_pr__res_high_po_1p41 l=16.8
xu52 hb17 hb18 vss sky130_fd_pr__res_high_po_1p41 l=16.8
xu53 hb18 hb19 vss sky130_fd_pr__res_high_po_1p41 l=16.8
xu54 hb19 hb20 vss sky130_fd_pr__res_high_po_1p41 l=16.8
xu55 hb20 hb21 vss sky130_fd_pr__res_high_po_1p41 l=16.8
xu56 hb21 hb22 vss sky130_fd_pr__res_high_po_1p41 l=16.8
xu57 hb22 tap_hi vss sky130_fd_pr__res_high_po_1p41 l=16.8
xu58 tap_hi ht1 vss sky130_fd_pr__res_high_po_1p41 l=16.8
xu59 ht1 ht2 vss sky130_fd_pr__res_high_po_1p41 l=16.8
xu60 ht2 ht3 vss sky130_fd_pr__res_high_po_1p41 l=16.8
xu61 ht3 ht4 vss sky130_fd_pr__res_high_po_1p41 l=16.8
xu62 ht4 ht5 vss sky130_fd_pr__res_high_po_1p41 l=16.8
xu63 ht5 ht6 vss sky130_fd_pr__res_high_po_1p41 l=16.8
xu64 ht6 ht7 vss sky130_fd_pr__res_high_po_1p41 l=16.8
xu65 ht7 ht8 vss sky130_fd_pr__res_high_po_1p41 l=16.8
xu66 ht8 ht9 vss sky130_fd_pr__res_high_po_1p41 l=16.8
xu67 ht9 ht10 vss sky130_fd_pr__res_high_po_1p41 l=16.8
xu68 ht10 ht11 vss sky130_fd_pr__res_high_po_1p41 l=16.8
xu69 ht11 ht12 vss sky130_fd_pr__res_high_po_1p41 l=16.8
xu70 ht12 ht13 vss sky130_fd_pr__res_high_po_1p41 l=16.8
xu71 ht13 ht14 vss sky130_fd_pr__res_high_po_1p41 l=16.8
xu72 ht14 ht15 vss sky130_fd_pr__res_high_po_1p41 l=16.8
xu73 ht15 ht16 vss sky130_fd_pr__res_high_po_1p41 l=16.8
xu74 ht16 vdd vss sky130_fd_pr__res_high_po_1p41 l=16.8

* tap networks, as the average's
xc3h tap_hi vss sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
xr3h tap_hi refhi vss sky130_fd_pr__res_high_po_0p35 l=10
xc4h refhi vss sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xc3l tap_lo vss sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
xr3l tap_lo reflo vss sky130_fd_pr__res_high_po_0p35 l=10
xc4l reflo vss sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8

* comparators, sampled on the rising edge of ref
xhi avghi refhi ref dc_hi ib vdd vss cmp
xlo reflo avglo ref dc_lo ib vdd vss cmp

* wire loads
cwclk clk vss 4f  $ wire, about 40 um to both averages
cwah avghi vss 3f  $ wire, about 30 um
cwal avglo vss 3f  $ wire, about 30 um
cwrh refhi vss 3f  $ wire, about 30 um
cwrl reflo vss 3f  $ wire, about 30 um
cwref ref vss 6f  $ wire, about 60 um to both comparators
.ends dutymon
