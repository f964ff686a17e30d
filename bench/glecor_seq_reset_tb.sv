`timescale 1ns / 1ps

// Reset test of the wake-up sequencer: from an unknown state, no output may be X or Z once PD rises
module glecor_seq_reset_tb;

    localparam real PERIOD = 10.0;
    localparam int SHOWN = 20;

    logic       CLK = 1'b0;
    logic       PD = 1'bx;
    logic       RSTW = 1'bx;
    logic       QEN = 1'bx;
    logic [4:0] CNT_BIAS = 5'bx;
    logic [4:0] CNT_CM = 5'bx;

    logic EN, ENQ, RSTI, READY;
    logic [3:0] outputs;

    int samples = 0;
    int unknown = 0;
    bit sampling = 1'b0;

    glecor_seq dut (
        .CLK, .PD, .RSTW, .QEN, .CNT_BIAS, .CNT_CM,
        .EN, .ENQ, .RSTI, .READY
    );

    always #(PERIOD / 2) CLK = ~CLK;

    assign outputs = {EN, ENQ, RSTI, READY};

    // one sample per nanosecond, half-way between the clock's edges, each output on its own
    initial begin
        #0.5;
        forever begin
            #1.0;
            if (sampling)
                for (int index = 0; index < 4; index++) begin
                    samples++;
                    if ($isunknown(outputs[index])) begin
                        unknown++;
                        if (unknown <= SHOWN)
                            $display("unknown output at %0.1f ns: EN ENQ RSTI READY %b", $realtime, outputs);
                    end
                end
        end
    end

    // QEN goes unknown once EN is up, which must not reach ENQ.
    task automatic wake(input logic [4:0] bias, input logic [4:0] cm, input logic qen);
        CNT_BIAS = bias;
        CNT_CM = cm;
        QEN = qen;
        repeat (3) @(negedge CLK);
        #2 PD = 1'b0;
        repeat (4) @(negedge CLK);
        QEN = 1'bx;
        repeat (3 + 31 + 31) @(negedge CLK);
        repeat (8) @(negedge CLK) RSTW = ~RSTW;
        #2 PD = 1'b1;
    endtask

    initial begin
        // PD rises from X in the middle of a clock phase
        #2.5 PD = 1'b1;
        #0.3 sampling = 1'b1;

        repeat (3) @(negedge CLK);
        RSTW = 1'b0;

        wake(5'd3, 5'd5, 1'b1);
        wake(5'd0, 5'd0, 1'b0);
        wake(5'd31, 5'd31, 1'b1);
        wake(5'd0, 5'd0, 1'b1);

        repeat (3) @(negedge CLK);
        sampling = 1'b0;
        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
