`timescale 1ns / 1ps

// Register block of pll_ctrl on its synchronous bus
module pll_ctrl_regs (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [3:0] addr,
  input  logic [7:0] wdata,
  input  logic       we,
  output logic [7:0] rdata,

  output logic       enable,
  output logic       auto_restart,
  output logic       retrim_en,
  output logic       manual,
  output logic [3:0] manual_band,
  output logic       restart,

  input  logic       lock,
  input  logic       search_done,
  input  logic       lol_event,
  input  logic       search_fail_event,
  input  logic       acq_fail_event,
  input  logic       retrim_event,
  input  logic [3:0] flags,
  input  logic [3:0] band,
  input  logic [2:0] state,
  input  logic [9:0] count
);

  localparam logic [3:0] CTRL    = 4'h0;
  localparam logic [3:0] MANUAL  = 4'h1;
  localparam logic [3:0] STATUS  = 4'h2;
  localparam logic [3:0] MONITOR = 4'h3;
  localparam logic [3:0] BAND    = 4'h4;
  localparam logic [3:0] COUNT_L = 4'h5;
  localparam logic [3:0] COUNT_H = 4'h6;
  localparam logic [3:0] RETRIMS = 4'h7;

  wire write_ctrl   = we && addr == CTRL;
  wire write_manual = we && addr == MANUAL;
  wire write_status = we && addr == STATUS;

  // control
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      enable       <= 1'b1;
      auto_restart <= 1'b1;
      retrim_en    <= 1'b1;
      manual       <= 1'b0;
      manual_band  <= 4'd8;
      restart      <= 1'b0;
    end else begin
      restart <= write_ctrl && wdata[4];
      if (write_ctrl) begin
        enable       <= wdata[0];
        auto_restart <= wdata[1];
        retrim_en    <= wdata[2];
        manual       <= wdata[3];
      end
      if (write_manual)
        manual_band <= wdata[3:0];
    end

  // sticky flags, cleared by writing 1; a new event wins over the clear
  logic lol, search_fail, acq_fail, retrimmed;
  logic [7:0] retrims;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      lol         <= 1'b0;
      search_fail <= 1'b0;
      acq_fail    <= 1'b0;
      retrimmed   <= 1'b0;
      retrims     <= '0;
    end else begin
      lol         <= lol_event         || (lol         && !(write_status && wdata[1]));
      search_fail <= search_fail_event || (search_fail && !(write_status && wdata[3]));
      acq_fail    <= acq_fail_event    || (acq_fail    && !(write_status && wdata[4]));
      retrimmed   <= retrim_event      || (retrimmed   && !(write_status && wdata[5]));
      if (retrim_event && retrims != 8'hff)
        retrims <= retrims + 1'b1;
    end

  // read-back
  logic [7:0] selected, count_low;
  logic [1:0] count_high;

  assign count_low  = count[7:0];
  assign count_high = count[9:8];

  always_comb
    case (addr)
      CTRL:    selected = {4'b0, manual, retrim_en, auto_restart, enable};
      MANUAL:  selected = {4'b0, manual_band};
      STATUS:  selected = {2'b0, retrimmed, acq_fail, search_fail, search_done, lol, lock};
      MONITOR: selected = {4'b0, flags};
      BAND:    selected = {1'b0, state, band};
      COUNT_L: selected = count_low;
      COUNT_H: selected = {6'b0, count_high};
      RETRIMS: selected = retrims;
      default: selected = 8'h00;
    endcase

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) rdata <= '0;
    else        rdata <= selected;

endmodule
