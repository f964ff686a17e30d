// A small gate netlist in the form of the flow's 6_final.v, written by hand for the converter's tests
module glecor_seq (CLK,
    EN,
    ENQ,
    PD,
    QEN,
    READY,
    RSTI,
    RSTW,
    CNT_BIAS,
    CNT_CM);
 input CLK;
 output EN;
 output ENQ;
 input PD;
 input QEN;
 output READY;
 output RSTI;
 input RSTW;
 input [4:0] CNT_BIAS;
 input [4:0] CNT_CM;

 wire gated_clk;
 wire \sync[0] ;
 wire net1;
 wire _07_;
 wire one;
 wire clknet_0_CLK;

 sky130_fd_sc_hd__clkbuf_1 clkbuf_0_CLK (.A(CLK),
    .X(clknet_0_CLK));
 sky130_fd_sc_hd__clkinv_1 _05_ (.A(PD),
    .Y(_07_));
 sky130_fd_sc_hd__dlclkp_1 clock_gate (.GCLK(gated_clk),
    .GATE(_07_),
    .CLK(clknet_0_CLK));
 sky130_fd_sc_hd__dfrtp_1 \sync[0]$_DFF_PN0_  (.Q(\sync[0] ),
    .RESET_B(_07_),
    .D(one),
    .CLK(gated_clk));
 sky130_fd_sc_hd__conb_1 _06_ (.HI(one));
 sky130_fd_sc_hd__a21oi_1 _08_ (.A1(CNT_BIAS[3]),
    .A2(CNT_CM[0]),
    .B1(\sync[0] ),
    .Y(net1));
 sky130_fd_sc_hd__or2_1 _09_ (.A(RSTW),
    .B(1'b0),
    .X(RSTI));
 sky130_fd_sc_hd__and2_1 _10_ (.A(QEN),
    .B(\sync[0] ),
    .X(ENQ));
 sky130_fd_sc_hd__buf_1 output1 (.A(net1),
    .X(READY));
 sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_TAPCELL_ROW_0_0 ();
 sky130_fd_sc_hd__fill_1 FILLER_0_0 ();
 sky130_fd_sc_hd__decap_4 FILLER_0_1 ();
 assign EN = \sync[0] ;
endmodule
