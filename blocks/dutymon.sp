* dutymon: duty-cycle flags from an RC average of clk against a resistor ladder
.subckt dutymon clk ref dc_hi dc_lo ib vdd vss

* ib is not used. The comparators are dynamic and the ladder runs from vdd.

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

* ladders, one for each tap, 50 equal units of 3.3 kohm, tapped 21 and 29 units from vss
* Each tap sees 40 kohm, as the average's networks do, and only its own comparator's kick.
* A shared ladder passed each tap's kick on to the other through its middle units, and
* after start-up held the lower tap 0.3 % away from its average for 300 ns. Units of
* 1.41 x 13 um hold a tap's 3-sigma spread near 0.1 % of vdd.
xu1 vss lb1 vss sky130_fd_pr__res_high_po_1p41 l=13
xu2 lb1 lb2 vss sky130_fd_pr__res_high_po_1p41 l=13
xu3 lb2 lb3 vss sky130_fd_pr__res_high_po_1p41 l=13
xu4 lb3 lb4 vss sky130_fd_pr__res_high_po_1p41 l=13
xu5 lb4 lb5 vss sky130_fd_pr__res_high_po_1p41 l=13
xu6 lb5 lb6 vss sky130_fd_pr__res_high_po_1p41 l=13
xu7 lb6 lb7 vss sky130_fd_pr__res_high_po_1p41 l=13
xu8 lb7 lb8 vss sky130_fd_pr__res_high_po_1p41 l=13
xu9 lb8 lb9 vss sky130_fd_pr__res_high_po_1p41 l=13
xu10 lb9 lb10 vss sky130_fd_pr__res_high_po_1p41 l=13
xu11 lb10 lb11 vss sky130_fd_pr__res_high_po_1p41 l=13
xu12 lb11 lb12 vss sky130_fd_pr__res_high_po_1p41 l=13
xu13 lb12 lb13 vss sky130_fd_pr__res_high_po_1p41 l=13
xu14 lb13 lb14 vss sky130_fd_pr__res_high_po_1p41 l=13
xu15 lb14 lb15 vss sky130_fd_pr__res_high_po_1p41 l=13
xu16 lb15 lb16 vss sky130_fd_pr__res_high_po_1p41 l=13
xu17 lb16 lb17 vss sky130_fd_pr__res_high_po_1p41 l=13
xu18 lb17 lb18 vss sky130_fd_pr__res_high_po_1p41 l=13
xu19 lb18 lb19 vss sky130_fd_pr__res_high_po_1p41 l=13
xu20 lb19 lb20 vss sky130_fd_pr__res_high_po_1p41 l=13
xu21 lb20 tap_lo vss sky130_fd_pr__res_high_po_1p41 l=13
xu22 tap_lo lt1 vss sky130_fd_pr__res_high_po_1p41 l=13
xu23 lt1 lt2 vss sky130_fd_pr__res_high_po_1p41 l=13
xu24 lt2 lt3 vss sky130_fd_pr__res_high_po_1p41 l=13
xu25 lt3 lt4 vss sky130_fd_pr__res_high_po_1p41 l=13
xu26 lt4 lt5 vss sky130_fd_pr__res_high_po_1p41 l=13
xu27 lt5 lt6 vss sky130_fd_pr__res_high_po_1p41 l=13
xu28 lt6 lt7 vss sky130_fd_pr__res_high_po_1p41 l=13
xu29 lt7 lt8 vss sky130_fd_pr__res_high_po_1p41 l=13
xu30 lt8 lt9 vss sky130_fd_pr__res_high_po_1p41 l=13
xu31 lt9 lt10 vss sky130_fd_pr__res_high_po_1p41 l=13
xu32 lt10 lt11 vss sky130_fd_pr__res_high_po_1p41 l=13
xu33 lt11 lt12 vss sky130_fd_pr__res_high_po_1p41 l=13
xu34 lt12 lt13 vss sky130_fd_pr__res_high_po_1p41 l=13
xu35 lt13 lt14 vss sky130_fd_pr__res_high_po_1p41 l=13
xu36 lt14 lt15 vss sky130_fd_pr__res_high_po_1p41 l=13
xu37 lt15 lt16 vss sky130_fd_pr__res_high_po_1p41 l=13
xu38 lt16 lt17 vss sky130_fd_pr__res_high_po_1p41 l=13
xu39 lt17 lt18 vss sky130_fd_pr__res_high_po_1p41 l=13
xu40 lt18 lt19 vss sky130_fd_pr__res_high_po_1p41 l=13
xu41 lt19 lt20 vss sky130_fd_pr__res_high_po_1p41 l=13
xu42 lt20 lt21 vss sky130_fd_pr__res_high_po_1p41 l=13
xu43 lt21 lt22 vss sky130_fd_pr__res_high_po_1p41 l=13
xu44 lt22 lt23 vss sky130_fd_pr__res_high_po_1p41 l=13
xu45 lt23 lt24 vss sky130_fd_pr__res_high_po_1p41 l=13
xu46 lt24 lt25 vss sky130_fd_pr__res_high_po_1p41 l=13
xu47 lt25 lt26 vss sky130_fd_pr__res_high_po_1p41 l=13
xu48 lt26 lt27 vss sky130_fd_pr__res_high_po_1p41 l=13
xu49 lt27 lt28 vss sky130_fd_pr__res_high_po_1p41 l=13
xu50 lt28 vdd vss sky130_fd_pr__res_high_po_1p41 l=13

xu51 vss hb1 vss sky130_fd_pr__res_high_po_1p41 l=13
xu52 hb1 hb2 vss sky130_fd_pr__res_high_po_1p41 l=13
xu53 hb2 hb3 vss sky130_fd_pr__res_high_po_1p41 l=13
xu54 hb3 hb4 vss sky130_fd_pr__res_high_po_1p41 l=13
xu55 hb4 hb5 vss sky130_fd_pr__res_high_po_1p41 l=13
xu56 hb5 hb6 vss sky130_fd_pr__res_high_po_1p41 l=13
xu57 hb6 hb7 vss sky130_fd_pr__res_high_po_1p41 l=13
xu58 hb7 hb8 vss sky130_fd_pr__res_high_po_1p41 l=13
xu59 hb8 hb9 vss sky130_fd_pr__res_high_po_1p41 l=13
xu60 hb9 hb10 vss sky130_fd_pr__res_high_po_1p41 l=13
xu61 hb10 hb11 vss sky130_fd_pr__res_high_po_1p41 l=13
xu62 hb11 hb12 vss sky130_fd_pr__res_high_po_1p41 l=13
xu63 hb12 hb13 vss sky130_fd_pr__res_high_po_1p41 l=13
xu64 hb13 hb14 vss sky130_fd_pr__res_high_po_1p41 l=13
xu65 hb14 hb15 vss sky130_fd_pr__res_high_po_1p41 l=13
xu66 hb15 hb16 vss sky130_fd_pr__res_high_po_1p41 l=13
xu67 hb16 hb17 vss sky130_fd_pr__res_high_po_1p41 l=13
xu68 hb17 hb18 vss sky130_fd_pr__res_high_po_1p41 l=13
xu69 hb18 hb19 vss sky130_fd_pr__res_high_po_1p41 l=13
xu70 hb19 hb20 vss sky130_fd_pr__res_high_po_1p41 l=13
xu71 hb20 hb21 vss sky130_fd_pr__res_high_po_1p41 l=13
xu72 hb21 hb22 vss sky130_fd_pr__res_high_po_1p41 l=13
xu73 hb22 hb23 vss sky130_fd_pr__res_high_po_1p41 l=13
xu74 hb23 hb24 vss sky130_fd_pr__res_high_po_1p41 l=13
xu75 hb24 hb25 vss sky130_fd_pr__res_high_po_1p41 l=13
xu76 hb25 hb26 vss sky130_fd_pr__res_high_po_1p41 l=13
xu77 hb26 hb27 vss sky130_fd_pr__res_high_po_1p41 l=13
xu78 hb27 hb28 vss sky130_fd_pr__res_high_po_1p41 l=13
xu79 hb28 tap_hi vss sky130_fd_pr__res_high_po_1p41 l=13
xu80 tap_hi ht1 vss sky130_fd_pr__res_high_po_1p41 l=13
xu81 ht1 ht2 vss sky130_fd_pr__res_high_po_1p41 l=13
xu82 ht2 ht3 vss sky130_fd_pr__res_high_po_1p41 l=13
xu83 ht3 ht4 vss sky130_fd_pr__res_high_po_1p41 l=13
xu84 ht4 ht5 vss sky130_fd_pr__res_high_po_1p41 l=13
xu85 ht5 ht6 vss sky130_fd_pr__res_high_po_1p41 l=13
xu86 ht6 ht7 vss sky130_fd_pr__res_high_po_1p41 l=13
xu87 ht7 ht8 vss sky130_fd_pr__res_high_po_1p41 l=13
xu88 ht8 ht9 vss sky130_fd_pr__res_high_po_1p41 l=13
xu89 ht9 ht10 vss sky130_fd_pr__res_high_po_1p41 l=13
xu90 ht10 ht11 vss sky130_fd_pr__res_high_po_1p41 l=13
xu91 ht11 ht12 vss sky130_fd_pr__res_high_po_1p41 l=13
xu92 ht12 ht13 vss sky130_fd_pr__res_high_po_1p41 l=13
xu93 ht13 ht14 vss sky130_fd_pr__res_high_po_1p41 l=13
xu94 ht14 ht15 vss sky130_fd_pr__res_high_po_1p41 l=13
xu95 ht15 ht16 vss sky130_fd_pr__res_high_po_1p41 l=13
xu96 ht16 ht17 vss sky130_fd_pr__res_high_po_1p41 l=13
xu97 ht17 ht18 vss sky130_fd_pr__res_high_po_1p41 l=13
xu98 ht18 ht19 vss sky130_fd_pr__res_high_po_1p41 l=13
xu99 ht19 ht20 vss sky130_fd_pr__res_high_po_1p41 l=13
xu100 ht20 vdd vss sky130_fd_pr__res_high_po_1p41 l=13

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
