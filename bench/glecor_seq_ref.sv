`timescale 1ns / 1ps

// Cycle model of the wake-up sequencer, written from its datasheet rather than the RTL. We count
// the clock edges since PD fell and read EN and READY off that count.
module glecor_seq_ref (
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

    // two synchroniser edges, then the edge that raises EN
    localparam int EN_EDGE = 3;
    localparam int LAST_EDGE = 1000;

    int   edges = 0;
    logic quadrature = 1'b0;

    function automatic int cycles(input logic [4:0] count);
        return (count == 0) ? 1 : count;
    endfunction

    always @(posedge CLK or posedge PD)
        if (PD) begin
            edges      <= 0;
            quadrature <= 1'b0;
        end else begin
            if (edges == EN_EDGE - 1)
                quadrature <= QEN;
            if (edges < LAST_EDGE)
                edges <= edges + 1;
        end

    always_comb begin
        EN    = !PD && edges >= EN_EDGE;
        ENQ   = EN && quadrature;
        READY = !PD && edges >= EN_EDGE + cycles(CNT_BIAS) + cycles(CNT_CM);
        RSTI  = !READY || RSTW;
    end

endmodule
