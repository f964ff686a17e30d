`timescale 1ns / 1ps

// Self-checking bench of the wake-up sequencer against its cycle model (glecor_seq_ref)
module glecor_seq_tb;

    localparam real PERIOD = 10.0;
    localparam int WAKE_CYCLES = 70;
    localparam int SHOWN = 20;
    localparam int RANDOM_PAIRS = 24;

    logic       CLK = 1'b0;
    logic       PD = 1'b0;
    logic       RSTW = 1'b0;
    logic [4:0] CNT_BIAS = 5'd0;
    logic [4:0] CNT_CM = 5'd0;

    logic EN, RSTI, READY;
    logic ref_en, ref_rsti, ref_ready;

    integer seed = 7;
    int checks = 0;
    int failures = 0;
    int gated_edges = 0;
    bit checking = 1'b0;
    realtime pd_rise = 0;

    glecor_seq dut (
        .CLK, .PD, .RSTW, .CNT_BIAS, .CNT_CM,
        .EN, .RSTI, .READY
    );

    glecor_seq_ref model (
        .CLK, .PD, .RSTW, .CNT_BIAS, .CNT_CM,
        .EN(ref_en), .RSTI(ref_rsti), .READY(ref_ready)
    );

    always #(PERIOD / 2) CLK = ~CLK;

    // reporting
    task automatic fail(input string what);
        failures++;
        if (failures <= SHOWN)
            $display("mismatch at %0.1f ns, CNT_BIAS %0d CNT_CM %0d PD %b RSTW %b: %s",
                     $realtime, CNT_BIAS, CNT_CM, PD, RSTW, what);
    endtask

    task automatic compare;
        checks++;
        if ({EN, RSTI, READY} !== {ref_en, ref_rsti, ref_ready})
            fail($sformatf("EN RSTI READY %b%b%b, model %b%b%b", EN, RSTI, READY, ref_en, ref_rsti, ref_ready));
    endtask

    // strobes, 0.5 ns before each clock edge
    // Inputs move 2.5 or 7 ns after the rising edge, so every strobe sees them settled.
    always @(posedge CLK) begin
        #4.5 if (checking) compare();
        #5.0 if (checking) compare();
    end

    // RSTI must never fall before READY
    always @(negedge RSTI)
        if (checking && !ref_ready)
            fail("RSTI fell before READY");

    // no flop clock while PD is high
    always @(PD)
        if (PD) pd_rise = $realtime;

    always @(posedge dut.gated_clk)
        if (checking && PD === 1'b1 && $realtime - pd_rise > 1.0) begin
            gated_edges++;
            fail("gated clock ran with PD high");
        end

    // stimulus
    function automatic real offset;
        return ($random(seed) & 1) ? 2.5 : 7.0;
    endfunction

    task automatic cycles(input int count);
        repeat (count) begin
            @(posedge CLK);
            #(offset());
            RSTW = $random(seed);
        end
    endtask

    task automatic set_pd(input logic level);
        @(posedge CLK);
        #(offset());
        PD = level;
    endtask

    // Sleep with new counts, wake, and raise PD again after the given number of cycles.
    task automatic wake(input logic [4:0] bias, input logic [4:0] cm, input int awake);
        CNT_BIAS = bias;
        CNT_CM = cm;
        cycles(1 + ($random(seed) & 3));
        set_pd(1'b0);
        cycles(awake);
        set_pd(1'b1);
    endtask

    initial begin
        int bias, cm, awake, pair;
        logic [4:0] pair_bias, pair_cm;

        #1 PD = 1'b1;
        #1 checking = 1'b1;

        // every pair of counts, through READY
        for (bias = 0; bias < 32; bias++)
            for (cm = 0; cm < 32; cm++)
                wake(bias, cm, WAKE_CYCLES);

        // PD at every cycle of the wake, for the extreme counts and for seeded pairs
        for (pair = 0; pair < 6 + RANDOM_PAIRS; pair++) begin
            case (pair)
                0: {pair_bias, pair_cm} = {5'd0, 5'd0};
                1: {pair_bias, pair_cm} = {5'd31, 5'd31};
                2: {pair_bias, pair_cm} = {5'd0, 5'd31};
                3: {pair_bias, pair_cm} = {5'd31, 5'd0};
                4: {pair_bias, pair_cm} = {5'd1, 5'd1};
                5: {pair_bias, pair_cm} = {5'd2, 5'd3};
                default: {pair_bias, pair_cm} = $random(seed);
            endcase
            for (awake = 0; awake <= WAKE_CYCLES; awake++)
                wake(pair_bias, pair_cm, awake);
        end

        cycles(4);
        checking = 1'b0;
        $display("checks = %0d", checks);
        $display("gated_clock_edges = %0d", gated_edges);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
