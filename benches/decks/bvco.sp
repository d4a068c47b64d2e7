* behavioural oscillator with divide-by-32 for benches
* Phase in cycles of div integrates (f0 + kvco (vtune - v0)) / n; div is high over
* the first half of each cycle, with tanh edges of about 40 ps. cvc is the
* oscillator's measured capacitance on vtune. The phase stands still from tpause
* to tresume. A vtune step first moves the varactor gates by share of itself, which
* leaks off with tau, so the frequency follows vtune less share of its recent change.
* The phase is kept on a capacitor rather than in XSPICE's int model: any XSPICE
* device cuts trtol to 1 for the whole deck, and the decks set their own. div's edges
* then need small steps from the deck (step marks and trtol), or they fall between
* steps and the detector's offset moves by 5 to 14 ps.
.subckt bvco vtune div vdd vss f0=3.2e9 kvco=-170e6 v0=0.9 n=32 cvc=1p phi0=0.25 tpause=1 tresume=2
+ share=0 tau=1e-6
cvc vtune vss {cvc}
vrun run vss pwl(0 1 {tpause} 1 {tpause + 10p} 0 {tresume} 0 {tresume + 10p} 1)
* varactor gates' doublet
bgate follow vss v=v(vtune)
rgate follow gate 1meg
cgate gate vss {tau / 1meg}
bfreq fdiv vss v={v(run) * (f0 + kvco * (v(vtune) - share * (v(vtune) - v(gate)) - v0)) / n}
* phase, 1 V a cycle
cphase phi vss 1n
bphase vss phi i={1n * v(fdiv)}
.ic v(phi)=0
bdiv div vss v={0.5 * v(vdd, vss) * (1 + tanh(100 * sin(6.283185307 * (v(phi) + phi0))))}
.ends bvco
