module pll_ctrl_cut;
  localparam int BIAS_CYCLES     = 96;
  localparam int SETTLE_CYCLES   = 16;
  localparam int WINDOW          = 256;
  localparam int WINDOW          = 128;
endmodule
