* behavioural oscillator with divide-by-32 for benches
* Phase in cycles of div integrates (f0 + kvco (vctrl - v0)) / n; div is
* high over the first half of each cycle, with tanh edges of about 40 ps.
* cvc is what the oscillator puts on vctrl, behind its varactor feed rfeed.
.subckt bvco vctrl div vdd vss f0=3.2e9 kvco=-170e6 v0=0.9 n=32 cvc=0.2p rfeed=1 phi0=0
rfeed vctrl vc {rfeed}
cvc vc vss {cvc}
bfreq fdiv vss v={(f0 + kvco * (v(vc) - v0)) / n}
aphase fdiv phi phase_int
.model phase_int int(in_offset=0 gain=1 out_lower_limit=-1e12 out_upper_limit=1e12 limit_range=1e-6 out_ic=0)
bdiv div vss v={0.5 * v(vdd, vss) * (1 + tanh(100 * sin(6.283185307 * (v(phi) + phi0))))}
.ends bvco
