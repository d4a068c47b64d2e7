`timescale 1ns / 1ps

// Reset test: no output of pll_ctrl is unknown or floating once reset has been asserted
module pll_ctrl_reset_tb;

  logic       ref_clk = 1'b0;
  logic       div     = 1'b0;
  logic       divq    = 1'b0;
  logic       rst_n;
  logic       dc_hi   = 1'b0;
  logic       dc_lo   = 1'b1;
  logic       vc_lo   = 1'b0;
  logic       vc_hi   = 1'b1;
  logic [3:0] addr    = 4'h0;
  logic [7:0] wdata   = 8'h00;
  logic       we      = 1'b0;
  logic [7:0] rdata;
  logic       bias_en, hold, cp_en, pre, lock;
  logic [3:0] band;

  bit clocks   = 0;
  bit dividers = 0;
  int checks   = 0;
  int failures = 0;

  pll_ctrl dut (
    .ref_clk, .rst_n, .div, .divq, .dc_hi, .dc_lo, .vc_lo, .vc_hi,
    .addr, .wdata, .we, .rdata, .bias_en, .hold, .cp_en, .pre, .band, .lock
  );

  // ref at 100 MHz, div slightly slow; divq at twice div's rate, rising with each edge of
  // div and falling a quarter div period later, as the TSPC chain's second stage does
  always #5.0 if (clocks) ref_clk = ~ref_clk;

  initial forever begin
    wait (dividers);
    #5.1 div = 1'b1;
    divq = 1'b1;
    #2.55 divq = 1'b0;
    #2.55 div = 1'b0;
    divq = 1'b1;
    #2.55 divq = 1'b0;
    #2.55;
  end

  wire [18:0] outputs = {rdata, bias_en, hold, cp_en, pre, band, lock};

  function automatic bit unknown;
    return ^outputs === 1'bx;
  endfunction

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL: %s (outputs %b at %.1f ns)", what, outputs, $realtime);
    end
  endtask

  // every output known on each ref cycle of a stretch, with the bus walking every address
  task automatic run_known(input int length, input string what);
    int bad;
    bad = 0;
    for (int i = 0; i < length; i++) begin
      @(negedge ref_clk);
      addr = 4'(i);
      if (unknown()) bad++;
    end
    check(bad == 0, $sformatf("%s: %0d of %0d cycles with an unknown output", what, bad, length));
  endtask

  initial begin
    // power-up: reset asserted before any clock edge
    #1 rst_n = 1'b0;
    #1;
    check(!unknown(), "reset asserted, no clock yet");
    check(outputs == {8'h00, 1'b0, 1'b0, 1'b0, 1'b0, 4'd8, 1'b0}, "reset asserted: every output off");

    clocks = 1;
    run_known(10, "reset held, ref running");

    // released with div idle, as before the bias is up
    @(negedge ref_clk) rst_n = 1'b1;
    run_known(200, "released, div idle");

    dividers = 1;
    run_known(3000, "released, div running");

    // asserted between clock edges: outputs off before the next edge
    #2.5 rst_n = 1'b0;
    #0.5;
    check(!unknown() && !bias_en && !hold && !cp_en && !pre && !lock, "reset asserted between edges");
    run_known(20, "reset held again");
    @(negedge ref_clk) rst_n = 1'b1;
    run_known(2000, "released again");

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
