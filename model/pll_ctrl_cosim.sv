// pll_ctrl with its ports packed into one input and one output vector for ngspice's d_cosim

`timescale 1ps / 1ps

module pll_ctrl_cosim (
  input  logic [20:0] in,
  output logic [16:0] out
);

  logic       ref_clk, rst_n, div, divq, dc_hi, dc_lo, vc_lo, vc_hi, we;
  logic [3:0] addr;
  logic [7:0] wdata;
  logic [7:0] rdata;
  logic       bias_en, hold, cp_en, pre, lock;
  logic [3:0] band;

  // d_cosim lists a vector's bits from the most significant down, so the deck's
  // bridges name them in the order of these concatenations
  assign {ref_clk, rst_n, div, divq, dc_hi, dc_lo, vc_lo, vc_hi, addr, wdata, we} = in;
  assign out = {bias_en, hold, cp_en, pre, band, lock, rdata};

  pll_ctrl core (.*);

endmodule
