module pll_ctrl_cut;
  // localparam int WINDOW = 100;
  localparam int BIAS_CYCLES     = 96;
  localparam int SETTLE_CYCLES   = 16;
  localparam int WINDOW          = 256;
  localparam int ACQUIRE_TIMEOUT = 768;
endmodule
