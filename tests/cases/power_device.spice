* a device written as the kit writes its fets: parameters, one M line and binned model cards
.subckt  sky130_fd_pr__nfet_01v8  d g s b  mult=1
+
.param  l = 1 w = 1 nf = 1 nrd = {0.14/w}
+ swx_vth = {sw_vth0*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}

Msky130_fd_pr__nfet_01v8  d g s b nshort_model l = {l} w = {w} nf = {nf} nrd = {nrd}
* + mulu0 = 1
+ delvto = {swx_vth*(0.008*8/l+0.992)}

.model nshort_model.1 nmos
+ level = 54 lmin = 1.5E-7 lmax = 1.0E-6 wmin = 4.2E-7 wmax = 1.0E-6
+ rsh = {89.1*nf/w}
* a comment between the cards
.model nshort_model.2 nmos
+ level = 54 lmin = 1.5E-7 lmax = 1.0E-6 wmin = 1.0E-6 wmax = 7E-6
+ toxe = 4.1e-9
.ends sky130_fd_pr__nfet_01v8
