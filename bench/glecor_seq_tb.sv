`timescale 1ns / 1ps

// Self-checking bench of the wake-up sequencer against its cycle model (glecor_seq_ref)
module glecor_seq_tb;

    localparam real PERIOD = 10.0;
    localparam int WAKE_CYCLES = 70;
    localparam int SHOWN = 20;
    localparam int RANDOM_PAIRS = 24;
    localparam int EN_EDGE = 3;

    logic       CLK = 1'b0;
    logic       PD = 1'b0;
    logic       RSTW = 1'b0;
    logic       QEN = 1'b0;
    logic [4:0] CNT_BIAS = 5'd0;
    logic [4:0] CNT_CM = 5'd0;

    logic EN, ENQ, RSTI, READY;
    logic ref_en, ref_enq, ref_rsti, ref_ready;

    integer seed = 7;
    int checks = 0;
    int failures = 0;
    int gated_edges = 0;
    int wakes_i = 0;
    int wakes_iq = 0;
    bit checking = 1'b0;
    realtime pd_rise = 0;

    glecor_seq dut (
        .CLK, .PD, .RSTW, .QEN, .CNT_BIAS, .CNT_CM,
        .EN, .ENQ, .RSTI, .READY
    );

    glecor_seq_ref model (
        .CLK, .PD, .RSTW, .QEN, .CNT_BIAS, .CNT_CM,
        .EN(ref_en), .ENQ(ref_enq), .RSTI(ref_rsti), .READY(ref_ready)
    );

    always #(PERIOD / 2) CLK = ~CLK;

    // reporting
    task automatic fail(input string what);
        failures++;
        if (failures <= SHOWN)
            $display("mismatch at %0.1f ns, CNT_BIAS %0d CNT_CM %0d PD %b RSTW %b QEN %b: %s",
                     $realtime, CNT_BIAS, CNT_CM, PD, RSTW, QEN, what);
    endtask

    task automatic compare;
        checks++;
        if ({EN, ENQ, RSTI, READY} !== {ref_en, ref_enq, ref_rsti, ref_ready})
            fail($sformatf("EN ENQ RSTI READY %b%b%b%b, model %b%b%b%b",
                           EN, ENQ, RSTI, READY, ref_en, ref_enq, ref_rsti, ref_ready));
    endtask

    task automatic check_enq;
        checks++;
        if (ENQ !== 1'b0 && (PD !== 1'b0 || EN !== 1'b1))
            fail($sformatf("ENQ %b with PD %b and EN %b", ENQ, PD, EN));
    endtask

    // strobes, 0.5 ns before each clock edge
    // Inputs move 2.5 or 7 ns after the rising edge, so every strobe sees them settled.
    always @(posedge CLK) begin
        #4.5 if (checking) begin compare(); check_enq(); end
        #5.0 if (checking) begin compare(); check_enq(); end
    end

    // ENQ only with EN up and PD down, also between the strobes
    // We look 0.1 ns after each change, once the flops have settled in that time step.
    always @(PD or EN or ENQ)
        if (checking) #0.1 check_enq();

    // wakes in each mode
    always @(posedge ref_en)
        if (checking) begin
            #0.1;
            if (ref_enq) wakes_iq++;
            else         wakes_i++;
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

    // QEN moves at random from cycle qen_from on, the first edge after PD falls being cycle 1 (0 keeps it).
    task automatic cycles(input int count, input int qen_from = 0);
        for (int cycle = 1; cycle <= count; cycle++) begin
            @(posedge CLK);
            #(offset());
            RSTW = $random(seed);
            if (qen_from > 0 && cycle >= qen_from)
                QEN = $random(seed);
        end
    endtask

    task automatic set_pd(input logic level);
        @(posedge CLK);
        #(offset());
        PD = level;
    endtask

    // Sleep with new counts and mode, wake, and raise PD again after the given number of cycles.
    task automatic wake(input logic [4:0] bias, input logic [4:0] cm, input logic qen, input int awake,
                        input int qen_from);
        CNT_BIAS = bias;
        CNT_CM = cm;
        QEN = qen;
        cycles(1 + ($random(seed) & 3));
        set_pd(1'b0);
        cycles(awake, qen_from);
        set_pd(1'b1);
    endtask

    initial begin
        int bias, cm, awake, pair, mode;
        logic [4:0] pair_bias, pair_cm;

        #1 PD = 1'b1;
        #1 checking = 1'b1;

        // every pair of counts in each mode, through READY
        // QEN moves just after the edge that raises EN, and must not reach ENQ.
        for (mode = 0; mode < 2; mode++)
            for (bias = 0; bias < 32; bias++)
                for (cm = 0; cm < 32; cm++)
                    wake(bias, cm, mode, WAKE_CYCLES, EN_EDGE);

        // PD at every cycle of the wake, for the extreme counts and for seeded pairs
        // QEN moves on every cycle here, so ENQ must take the value it had at the edge that raises EN.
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
                wake(pair_bias, pair_cm, $random(seed), awake, 1);
        end

        cycles(4);
        checking = 1'b0;
        $display("checks = %0d", checks);
        $display("gated_clock_edges = %0d", gated_edges);
        $display("wakes_i = %0d", wakes_i);
        $display("wakes_iq = %0d", wakes_iq);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
