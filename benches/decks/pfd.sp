detector and CML buffers at five offsets of div on ref
* Run from a folder that holds pfd_setup.spice: the corner's models (with .param vdd),
* and the cells pfd, cmlbuf_p and cmlbuf_n.
* benches/pfd.py writes it.
.include pfd_setup.spice

vdd vdd 0 {vdd}

* Each copy sees div offset from ref from its second cycle on. The first falling edges
* coincide, so every copy leaves its power-up state the same way and an offset of 1 ns
* is not taken for one of 9 ns. Each clock goes through 50 ohm and two kit inverters.
* div offset -1 ns
vr0 sr0 0 pwl(0.0p {vdd} 2000.0p {vdd} 2050.0p 0.0 7000.0p 0.0 7050.0p {vdd} 12000.0p {vdd} 12050.0p 0.0 17000.0p 0.0 17050.0p {vdd} 22000.0p {vdd} 22050.0p 0.0 27000.0p 0.0 27050.0p {vdd})
rr0 sr0 ar0 50
xdr00p br0 ar0 vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
xdr00n br0 ar0 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdr01p ref0 br0 vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98
xdr01n ref0 br0 0 0 sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* tspc8's output and the logic hang on div, so ref gets the same load
clr0 ref0 0 10f
vd0 sd0 0 pwl(0.0p {vdd} 2000.0p {vdd} 2050.0p 0.0 7000.0p 0.0 7050.0p {vdd} 11000.0p {vdd} 11050.0p 0.0 16000.0p 0.0 16050.0p {vdd} 21000.0p {vdd} 21050.0p 0.0 26000.0p 0.0 26050.0p {vdd})
rd0 sd0 ad0 50
xdd00p bd0 ad0 vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
xdd00n bd0 ad0 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdd01p div0 bd0 vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98
xdd01n div0 bd0 0 0 sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
cld0 div0 0 10f
xpfd0 ref0 div0 up0 upb0 dn0 dnb0 vdd 0 pfd
xbufp0 up0 upb0 snkp0 snkn0 ibp0 vdd 0 cmlbuf_p
xbufn0 dn0 dnb0 srcp0 srcn0 ibn0 vdd 0 cmlbuf_n
* stand-in for the bias block, about 10 uA into each buffer's diode
xribp0 vdd ibp0 0 sky130_fd_pr__res_xhigh_po w=0.69 l=38
xribn0 vdd ibn0 0 sky130_fd_pr__res_xhigh_po w=0.69 l=38
* routes inside pfdcp, about 30 um each
cwup0 up0 0 3f
cwupb0 upb0 0 3f
cwdn0 dn0 0 3f
cwdnb0 dnb0 0 3f
cwsnkp0 snkp0 0 3f
cwsnkn0 snkn0 0 3f
cwsrcp0 srcp0 0 3f
cwsrcn0 srcn0 0 3f
* the pump's steering-pair gates, W 5 L 0.15
cgsnkp0 snkp0 0 6f
cgsnkn0 snkn0 0 6f
cgsrcp0 srcp0 0 6f
cgsrcn0 srcn0 0 6f

* div offset -100 ps
vr1 sr1 0 pwl(0.0p {vdd} 2000.0p {vdd} 2050.0p 0.0 7000.0p 0.0 7050.0p {vdd} 12000.0p {vdd} 12050.0p 0.0 17000.0p 0.0 17050.0p {vdd} 22000.0p {vdd} 22050.0p 0.0 27000.0p 0.0 27050.0p {vdd})
rr1 sr1 ar1 50
xdr10p br1 ar1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
xdr10n br1 ar1 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdr11p ref1 br1 vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98
xdr11n ref1 br1 0 0 sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* tspc8's output and the logic hang on div, so ref gets the same load
clr1 ref1 0 10f
vd1 sd1 0 pwl(0.0p {vdd} 2000.0p {vdd} 2050.0p 0.0 7000.0p 0.0 7050.0p {vdd} 11900.0p {vdd} 11950.0p 0.0 16900.0p 0.0 16950.0p {vdd} 21900.0p {vdd} 21950.0p 0.0 26900.0p 0.0 26950.0p {vdd})
rd1 sd1 ad1 50
xdd10p bd1 ad1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
xdd10n bd1 ad1 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdd11p div1 bd1 vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98
xdd11n div1 bd1 0 0 sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
cld1 div1 0 10f
xpfd1 ref1 div1 up1 upb1 dn1 dnb1 vdd 0 pfd
xbufp1 up1 upb1 snkp1 snkn1 ibp1 vdd 0 cmlbuf_p
xbufn1 dn1 dnb1 srcp1 srcn1 ibn1 vdd 0 cmlbuf_n
* stand-in for the bias block, about 10 uA into each buffer's diode
xribp1 vdd ibp1 0 sky130_fd_pr__res_xhigh_po w=0.69 l=38
xribn1 vdd ibn1 0 sky130_fd_pr__res_xhigh_po w=0.69 l=38
* routes inside pfdcp, about 30 um each
cwup1 up1 0 3f
cwupb1 upb1 0 3f
cwdn1 dn1 0 3f
cwdnb1 dnb1 0 3f
cwsnkp1 snkp1 0 3f
cwsnkn1 snkn1 0 3f
cwsrcp1 srcp1 0 3f
cwsrcn1 srcn1 0 3f
* the pump's steering-pair gates, W 5 L 0.15
cgsnkp1 snkp1 0 6f
cgsnkn1 snkn1 0 6f
cgsrcp1 srcp1 0 6f
cgsrcn1 srcn1 0 6f

* div offset 0
vr2 sr2 0 pwl(0.0p {vdd} 2000.0p {vdd} 2050.0p 0.0 7000.0p 0.0 7050.0p {vdd} 12000.0p {vdd} 12050.0p 0.0 17000.0p 0.0 17050.0p {vdd} 22000.0p {vdd} 22050.0p 0.0 27000.0p 0.0 27050.0p {vdd})
rr2 sr2 ar2 50
xdr20p br2 ar2 vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
xdr20n br2 ar2 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdr21p ref2 br2 vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98
xdr21n ref2 br2 0 0 sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* tspc8's output and the logic hang on div, so ref gets the same load
clr2 ref2 0 10f
vd2 sd2 0 pwl(0.0p {vdd} 2000.0p {vdd} 2050.0p 0.0 7000.0p 0.0 7050.0p {vdd} 12000.0p {vdd} 12050.0p 0.0 17000.0p 0.0 17050.0p {vdd} 22000.0p {vdd} 22050.0p 0.0 27000.0p 0.0 27050.0p {vdd})
rd2 sd2 ad2 50
xdd20p bd2 ad2 vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
xdd20n bd2 ad2 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdd21p div2 bd2 vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98
xdd21n div2 bd2 0 0 sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
cld2 div2 0 10f
xpfd2 ref2 div2 up2 upb2 dn2 dnb2 vdd 0 pfd
xbufp2 up2 upb2 snkp2 snkn2 ibp2 vdd 0 cmlbuf_p
xbufn2 dn2 dnb2 srcp2 srcn2 ibn2 vdd 0 cmlbuf_n
* stand-in for the bias block, about 10 uA into each buffer's diode
xribp2 vdd ibp2 0 sky130_fd_pr__res_xhigh_po w=0.69 l=38
xribn2 vdd ibn2 0 sky130_fd_pr__res_xhigh_po w=0.69 l=38
* routes inside pfdcp, about 30 um each
cwup2 up2 0 3f
cwupb2 upb2 0 3f
cwdn2 dn2 0 3f
cwdnb2 dnb2 0 3f
cwsnkp2 snkp2 0 3f
cwsnkn2 snkn2 0 3f
cwsrcp2 srcp2 0 3f
cwsrcn2 srcn2 0 3f
* the pump's steering-pair gates, W 5 L 0.15
cgsnkp2 snkp2 0 6f
cgsnkn2 snkn2 0 6f
cgsrcp2 srcp2 0 6f
cgsrcn2 srcn2 0 6f

* div offset +100 ps
vr3 sr3 0 pwl(0.0p {vdd} 2000.0p {vdd} 2050.0p 0.0 7000.0p 0.0 7050.0p {vdd} 12000.0p {vdd} 12050.0p 0.0 17000.0p 0.0 17050.0p {vdd} 22000.0p {vdd} 22050.0p 0.0 27000.0p 0.0 27050.0p {vdd})
rr3 sr3 ar3 50
xdr30p br3 ar3 vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
xdr30n br3 ar3 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdr31p ref3 br3 vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98
xdr31n ref3 br3 0 0 sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* tspc8's output and the logic hang on div, so ref gets the same load
clr3 ref3 0 10f
vd3 sd3 0 pwl(0.0p {vdd} 2000.0p {vdd} 2050.0p 0.0 7000.0p 0.0 7050.0p {vdd} 12100.0p {vdd} 12150.0p 0.0 17100.0p 0.0 17150.0p {vdd} 22100.0p {vdd} 22150.0p 0.0 27100.0p 0.0 27150.0p {vdd})
rd3 sd3 ad3 50
xdd30p bd3 ad3 vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
xdd30n bd3 ad3 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdd31p div3 bd3 vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98
xdd31n div3 bd3 0 0 sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
cld3 div3 0 10f
xpfd3 ref3 div3 up3 upb3 dn3 dnb3 vdd 0 pfd
xbufp3 up3 upb3 snkp3 snkn3 ibp3 vdd 0 cmlbuf_p
xbufn3 dn3 dnb3 srcp3 srcn3 ibn3 vdd 0 cmlbuf_n
* stand-in for the bias block, about 10 uA into each buffer's diode
xribp3 vdd ibp3 0 sky130_fd_pr__res_xhigh_po w=0.69 l=38
xribn3 vdd ibn3 0 sky130_fd_pr__res_xhigh_po w=0.69 l=38
* routes inside pfdcp, about 30 um each
cwup3 up3 0 3f
cwupb3 upb3 0 3f
cwdn3 dn3 0 3f
cwdnb3 dnb3 0 3f
cwsnkp3 snkp3 0 3f
cwsnkn3 snkn3 0 3f
cwsrcp3 srcp3 0 3f
cwsrcn3 srcn3 0 3f
* the pump's steering-pair gates, W 5 L 0.15
cgsnkp3 snkp3 0 6f
cgsnkn3 snkn3 0 6f
cgsrcp3 srcp3 0 6f
cgsrcn3 srcn3 0 6f

* div offset +1 ns
vr4 sr4 0 pwl(0.0p {vdd} 2000.0p {vdd} 2050.0p 0.0 7000.0p 0.0 7050.0p {vdd} 12000.0p {vdd} 12050.0p 0.0 17000.0p 0.0 17050.0p {vdd} 22000.0p {vdd} 22050.0p 0.0 27000.0p 0.0 27050.0p {vdd})
rr4 sr4 ar4 50
xdr40p br4 ar4 vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
xdr40n br4 ar4 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdr41p ref4 br4 vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98
xdr41n ref4 br4 0 0 sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* tspc8's output and the logic hang on div, so ref gets the same load
clr4 ref4 0 10f
vd4 sd4 0 pwl(0.0p {vdd} 2000.0p {vdd} 2050.0p 0.0 7000.0p 0.0 7050.0p {vdd} 13000.0p {vdd} 13050.0p 0.0 18000.0p 0.0 18050.0p {vdd} 23000.0p {vdd} 23050.0p 0.0 28000.0p 0.0 28050.0p {vdd})
rd4 sd4 ad4 50
xdd40p bd4 ad4 vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
xdd40n bd4 ad4 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdd41p div4 bd4 vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98
xdd41n div4 bd4 0 0 sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
cld4 div4 0 10f
xpfd4 ref4 div4 up4 upb4 dn4 dnb4 vdd 0 pfd
xbufp4 up4 upb4 snkp4 snkn4 ibp4 vdd 0 cmlbuf_p
xbufn4 dn4 dnb4 srcp4 srcn4 ibn4 vdd 0 cmlbuf_n
* stand-in for the bias block, about 10 uA into each buffer's diode
xribp4 vdd ibp4 0 sky130_fd_pr__res_xhigh_po w=0.69 l=38
xribn4 vdd ibn4 0 sky130_fd_pr__res_xhigh_po w=0.69 l=38
* routes inside pfdcp, about 30 um each
cwup4 up4 0 3f
cwupb4 upb4 0 3f
cwdn4 dn4 0 3f
cwdnb4 dnb4 0 3f
cwsnkp4 snkp4 0 3f
cwsnkn4 snkn4 0 3f
cwsrcp4 srcp4 0 3f
cwsrcn4 srcn4 0 3f
* the pump's steering-pair gates, W 5 L 0.15
cgsnkp4 snkp4 0 6f
cgsnkn4 snkn4 0 6f
cgsrcp4 srcp4 0 6f
cgsrcn4 srcn4 0 6f

.option method=trap
.control
set wr_singlescale
set wr_vecnames
tran 1p 2.7e-08 0 2p
wrdata pfd.dat ref0 div0 up0 upb0 dn0 dnb0 snkp0 snkn0 srcp0 srcn0 ref1 div1 up1 upb1 dn1 dnb1 snkp1 snkn1 srcp1 srcn1 ref2 div2 up2 upb2 dn2 dnb2 snkp2 snkn2 srcp2 srcn2 ref3 div3 up3 upb3 dn3 dnb3 snkp3 snkn3 srcp3 srcn3 ref4 div4 up4 upb4 dn4 dnb4 snkp4 snkn4 srcp4 srcn4
.endc
.end
