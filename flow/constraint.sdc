# pll_ctrl: ref_clk at the fastest reference, div and divq from the oscillator
current_design pll_ctrl

# clocks
# ref_clk is 102 MHz at most. div reaches about 120 MHz when the search tries code 0 at ff.
# divq is the divider's second stage, at twice div's rate: it rises with each edge of div and
# falls a quarter div period later, where div, low or high, selects whether ref is sampled.
create_clock -name ref_clk -period 9.8 [get_ports ref_clk]
create_clock -name div -period 8.0 [get_ports div]
create_clock -name divq -period 4.0 -waveform {0.0 2.0} [get_ports divq]
set_clock_uncertainty 0.1 [all_clocks]
set_input_transition 0.1 [get_ports {ref_clk div divq}]

# 5 % derate, early and late
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# bus, reset and monitor flags on ref_clk
set inputs [get_ports {rst_n addr* wdata* we dc_hi dc_lo vc_lo vc_hi}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_input_delay -clock ref_clk -max 2.0 $inputs
set_input_delay -clock ref_clk -min 0.5 $inputs

set_load 0.02 [all_outputs]
set_output_delay -clock ref_clk -max 2.0 [all_outputs]
set_output_delay -clock ref_clk -min 0.0 [all_outputs]

# Crossings between ref_clk and the divided clocks go through two-flop synchronisers (the
# Gray count, the phase sample and bias_en as the div side's reset), so they are bounded
# rather than timed on cycles, and have no hold check.
set_max_delay 3.0 -from [get_clocks ref_clk] -to [get_clocks {div divq}]
set_max_delay 3.0 -from [get_clocks {div divq}] -to [get_clocks ref_clk]
set_false_path -hold -from [get_clocks ref_clk] -to [get_clocks {div divq}]
set_false_path -hold -from [get_clocks {div divq}] -to [get_clocks ref_clk]
