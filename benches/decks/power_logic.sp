routed pll_ctrl on kit cells
* Run from a folder that holds power_logic_setup.spice (the corner's models with .param vdd,
* the logic's kit cells with one model per size, and .csparam tstop) and
* power_logic_circuit.spice (the routed netlist's cells, its nets' capacitance and the pins'
* sources). benches/power.py writes both.
.include power_logic_setup.spice

* supply ramp from every node at 0 V
vlogic vdl 0 pwl(0 0 1.0000e-09 {vdd})
.include power_logic_circuit.spice

* Checked on a 12 ns run from reset: reltol=5e-3 moves the mean power by 0.8 % against 1e-3.
* Most of the logic's devices sit still in a given step, so their evaluation is bypassed
* while their terminals hold. With the looser absolute tolerances this takes a fifth off
* the run and lowers the logic's power by 0.5 %.
.options method=trap klu reltol=0.005 bypass=1 abstol=1e-9 vntol=1e-4

.control
set wr_singlescale
set wr_vecnames
save i(vlogic)
tran 5e-10 $&tstop 0 5e-10 uic
wrdata logic.dat i(vlogic)
.endc
.end
