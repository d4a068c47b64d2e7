* behavioural oscillator with divide-by-32 for benches
* Phase in cycles of div integrates (f0 + kvco (vtune - v0)) / n; div is high over
* the first half of each cycle, with tanh edges of about 40 ps. cvc is the
* oscillator's measured capacitance on vtune. The phase stands still from tpause
* to tresume. A vtune step first moves the varactor gates by share of itself, which
* leaks off with tau, so the frequency follows vtune less share of its recent change.
* XSPICE's int model is kept for the phase because its step control resolves div's
* edges. A capacitor integrator takes fewer steps, but div's edges then fall between
* them and the detector's offset moves by 5 to 10 ps.
.subckt bvco vtune div vdd vss f0=3.2e9 kvco=-170e6 v0=0.9 n=32 cvc=1p phi0=0.25 tpause=1 tresume=2
+ share=0 tau=1e-6
cvc vtune vss {cvc}
vrun run vss pwl(0 1 {tpause} 1 {tpause + 10p} 0 {tresume} 0 {tresume + 10p} 1)
* varactor gates' doublet
bgate follow vss v=v(vtune)
rgate follow gate 1meg
cgate gate vss {tau / 1meg}
bfreq fdiv vss v={v(run) * (f0 + kvco * (v(vtune) - share * (v(vtune) - v(gate)) - v0)) / n}
aphase fdiv phi phase_int
.model phase_int int(in_offset=0 gain=1 out_lower_limit=-1e12 out_upper_limit=1e12 limit_range=1e-6 out_ic=0)
bdiv div vss v={0.5 * v(vdd, vss) * (1 + tanh(100 * sin(6.283185307 * (v(phi) + phi0))))}
.ends bvco
