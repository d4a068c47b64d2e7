* behavioural detector and pump for the behavioural loop
* Falling-edge NAND-latch behaviour: a falling edge of ref sets up, one of
* div sets dn, and both high resets both after the reset delay. up sinks
* icp from vctrl because the oscillator's gain is negative.
.subckt bpfdcp ref div vctrl vdd vss icp=50u treset=150p
aref [ref div] [refd divd] pfd_in
.model pfd_in adc_bridge(in_low={0.5 * 1.8} in_high={0.5 * 1.8} rise_delay=1p fall_delay=1p)
arefn refd refn pfd_inv
adivn divd divn pfd_inv
.model pfd_inv d_inverter(rise_delay=1p fall_delay=1p)
aone one pfd_one
.model pfd_one d_pullup
aup one refn nul rst up upn pfd_ff
adn one divn nul rst dn dnn pfd_ff
.model pfd_ff d_dff(clk_delay=20p set_delay=20p reset_delay=20p rise_delay=1p fall_delay=1p)
azero nul pfd_zero
.model pfd_zero d_pulldown
aand [up dn] rst pfd_and
.model pfd_and d_and(rise_delay={treset} fall_delay=20p)
adac [up dn] [upa dna] pfd_out
.model pfd_out dac_bridge(out_low=0 out_high=1 t_rise=30p t_fall=30p)
bcp vctrl vss i={icp} * (v(upa) - v(dna))
.ends bpfdcp
