module other (a);
 input a;
endmodule
module pll_ctrl (ref_clk,
    rst_n,
    band,
    lock);
 input ref_clk;
 input rst_n;
 output [1:0] band;
 output lock;

 wire \edge_counter.gray[0] ;
 wire _01_;
 wire net7;

 sky130_fd_sc_hd__dfrtp_1 \edge_counter.gray[0]$_DFF_NN0_  (.CLK(ref_clk),
    .D(_01_),
    .RESET_B(rst_n),
    .Q(\edge_counter.gray[0] ));
 sky130_fd_sc_hd__inv_1 _02_ (.A(\edge_counter.gray[0] ),
    .Y(_01_));
 sky130_fd_sc_hd__buf_2 output3 (.A(\edge_counter.gray[0] ),
    .X(band[1]));
 sky130_fd_sc_hd__conb_1 _03_ (.HI(),
    .LO(net7));
 assign band[0] = net7;
 assign lock = net7;
endmodule
