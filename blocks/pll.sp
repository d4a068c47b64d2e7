* pll: analog top of liplcsynth
.subckt pll ref bias_en pre hold cp_en b0 b1 b2 b3 clk_out div divq dc_hi dc_lo vc_lo vc_hi vdd vss
xbias bias_en ib_cp ib_op ib_cml ib_div ib_vco ib_ob ib_mon ib_buf vdd vss bias
xpfdcp ref div cp_en vctrl ib_cp ib_op ib_cml vdd vss pfdcp
xlpf vctrl vss lpf
xhold vctrl hold vdd vss vhold
xbuf vctrl vtune ib_buf vdd vss vbuf
xvco vtune b0 b1 b2 b3 pre outp outn ib_vco vdd vss vco
xcoil outp outn vss coil
xdiv1 outp outn d2p d2n ib_div vdd vss cmldiv2
xdiv2 d2p d2n d4p d4n ib_div vdd vss cmldiv2
xc2c d4p d4n clk8 vdd vss cml2cmos
xtspc clk8 div divq vdd vss tspc8
xob outp outn clk_out ib_ob vdd vss outbuf
xmon clk_out ref dc_hi dc_lo ib_mon vdd vss dutymon
* The window's comparators draw no bias, so its ib has no source in bias.
xwin vtune ref vc_lo vc_hi ib_win vdd vss vcwin
.ends pll
