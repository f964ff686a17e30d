`timescale 1ns / 1ps

// Wake-up sequencer of the glecor channel. PD high clears everything at once
// (EN and READY low, RSTI high) and stops the flops' clock at a kit clock gate.
// After PD falls, a two-flop synchroniser releases the state, EN rises, we wait
// CNT_BIAS cycles for the bias lines and then CNT_CM cycles with the integrator
// held in reset, and raise READY. From then on RSTI follows the window reset RSTW. QEN is
// sampled on the edge that raises EN, and ENQ then wakes the quadrature path with EN.
module glecor_seq (
    input  logic       CLK,
    input  logic       PD,
    input  logic       RSTW,
    input  logic       QEN,
    input  logic [4:0] CNT_BIAS,
    input  logic [4:0] CNT_CM,
    output logic       EN,
    output logic       ENQ,
    output logic       RSTI,
    output logic       READY
);

    logic       gated_clk;
    logic [1:0] sync;
    logic       common_mode;
    logic [4:0] count;

    // Clock gate
    sky130_fd_sc_hd__dlclkp_1 clock_gate (
        .GCLK(gated_clk),
        .GATE(~PD),
        .CLK (CLK)
    );

    // Reset release
    always_ff @(posedge gated_clk or posedge PD)
        if (PD) sync <= 2'b00;
        else    sync <= {sync[0], 1'b1};

    // Bias and common-mode counts
    // A count of 0 waits one cycle, the same as a count of 1.
    always_ff @(posedge gated_clk or posedge PD)
        if (PD) begin
            EN          <= 1'b0;
            ENQ         <= 1'b0;
            READY       <= 1'b0;
            common_mode <= 1'b0;
            count       <= 5'd0;
        end else if (!EN) begin
            if (sync[1]) begin
                EN    <= 1'b1;
                ENQ   <= QEN;
                count <= CNT_BIAS;
            end
        end else if (!READY) begin
            if (count > 5'd1) begin
                count <= count - 5'd1;
            end else if (!common_mode) begin
                common_mode <= 1'b1;
                count       <= CNT_CM;
            end else begin
                READY <= 1'b1;
            end
        end

    assign RSTI = !READY || RSTW;

endmodule
