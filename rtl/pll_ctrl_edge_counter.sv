`timescale 1ns / 1ps

// Count of div's falling edges, passed to ref_clk in Gray code
module pll_ctrl_edge_counter #(
  parameter int WIDTH = 10
) (
  input  logic             div,
  input  logic             div_rst_n,  // asynchronous, released on div here
  input  logic             ref_clk,
  input  logic             ref_rst_n,  // released on ref_clk
  output logic [WIDTH-1:0] edges
);

  // div-domain reset release
  logic [1:0] div_reset;

  always_ff @(negedge div or negedge div_rst_n)
    if (!div_rst_n) div_reset <= '0;
    else            div_reset <= {div_reset[0], 1'b1};

  // counter and its Gray copy, both on div's falling edge
  logic [WIDTH-1:0] binary, binary_next, gray;

  assign binary_next = binary + 1'b1;

  always_ff @(negedge div or negedge div_reset[1])
    if (!div_reset[1]) begin
      binary <= '0;
      gray   <= '0;
    end else begin
      binary <= binary_next;
      gray   <= binary_next ^ (binary_next >> 1);
    end

  // into ref_clk
  logic [WIDTH-1:0] gray_ref;

  pll_ctrl_sync #(.WIDTH(WIDTH)) gray_sync (
    .clk  (ref_clk),
    .rst_n(ref_rst_n),
    .d    (gray),
    .q    (gray_ref)
  );

  function automatic logic [WIDTH-1:0] to_binary(input logic [WIDTH-1:0] value);
    to_binary[WIDTH-1] = value[WIDTH-1];
    for (int i = WIDTH - 2; i >= 0; i--)
      to_binary[i] = to_binary[i+1] ^ value[i];
  endfunction

  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) edges <= '0;
    else            edges <= to_binary(gray_ref);

endmodule
