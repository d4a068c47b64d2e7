rtl/pll_ctrl_sync.sv
rtl/pll_ctrl_edge_counter.sv
rtl/pll_ctrl_regs.sv
rtl/pll_ctrl.sv
