`timescale 1ns/1ps
// ----------------------------------------------------------------------
// mural_register_gatesim_tb.sv   sel glitch check on the routed register
// ----------------------------------------------------------------------

module mural_register_gatesim_tb;

    localparam realtime HALF        = 50.0;
    localparam realtime IDLE        = 500.0;
    localparam int      OPEN_TICKS  = 2;
    localparam int      WAKE_TICKS  = 32;
    localparam int      SPARE_TICKS = 3;

    logic       sclk  = 1'b0;
    logic       rst_n = 1'b0;
    logic       cs_n  = 1'b1;
    logic       sdi   = 1'b0;
    wire        sdo;
    wire  [7:0] sel;
    wire        en;

    mural_test_register dut (
        .sclk  (sclk),
        .rst_n (rst_n),
        .cs_n  (cs_n),
        .sdi   (sdi),
        .sdo   (sdo),
        .sel   (sel),
        .en    (en)
    );

    // ------------------------------------------------------------------
    // Corner delays
    // ------------------------------------------------------------------

    string sdf_file;

    initial begin
        if (!$value$plusargs("sdf=%s", sdf_file))
            $fatal(1, "no SDF file given (+sdf=FILE)");
        $sdf_annotate(sdf_file, dut);
    end

    // ------------------------------------------------------------------
    // Glitch detector
    // ------------------------------------------------------------------

    // After each rising sclk edge, a sel bit may change once, and only to
    // the level that the frame schedule gives for that edge. The window
    // closes at the falling edge. Every other event on a sel net counts,
    // whatever its width, including a change to x.
    logic [7:0] expected = '0;
    logic [7:0] window   = '0;
    logic [7:0] moved    = '0;
    bit         armed    = 1'b0;
    int         glitches = 0;
    int         misses   = 0;
    int         rises    = 0;
    int         edges    = 0;
    realtime    edge_time = 0.0;
    realtime    delay_max = 0.0;

    for (genvar i = 0; i < 8; i++) begin : detector
        always @(sel[i])
            if (armed) begin
                if (window[i] && !moved[i] && sel[i] === expected[i]) begin
                    moved[i] = 1'b1;
                    if (sel[i] === 1'b1) rises++;
                    if ($realtime - edge_time > delay_max) delay_max = $realtime - edge_time;
                end else begin
                    glitches++;
                    $display("GLITCH %0.3f ns: sel[%0d] went to %b after edge %0d", $realtime, i, sel[i], edges);
                end
            end
    end

    // ------------------------------------------------------------------
    // Tester cycles
    // ------------------------------------------------------------------

    // One sclk cycle from a falling edge, where the tester changes its
    // inputs, with next as the sel that the rising edge must give.
    task automatic cycle(logic chip_select_n, logic data, logic [7:0] next);
        cs_n = chip_select_n;
        sdi  = data;
        #HALF;

        window = expected ^ next;
        moved  = '0;
        expected = next;
        sclk = 1'b1;
        edges++;
        edge_time = $realtime;
        #HALF;

        // A change made outside its window has been counted as a glitch
        // already, so only a wrong level counts here.
        sclk = 1'b0;
        for (int i = 0; i < 8; i++)
            if (sel[i] !== expected[i]) begin
                misses++;
                $display("MISS %0.3f ns: sel[%0d] is %b, expected %b after edge %0d", $realtime, i, sel[i], expected[i], edges);
            end
        window = '0;
    endtask

    logic enabled = 1'b0;
    int   frames  = 0;

    task automatic frame(logic enable, logic [2:0] channel);
        logic [3:0] bits;
        int         open;

        bits = {enable, channel};
        open = (enable && !enabled) ? WAKE_TICKS : OPEN_TICKS;

        for (int b = 3; b >= 0; b--)
            cycle(1'b0, bits[b], expected);

        cycle(1'b1, 1'b0, '0);
        repeat (open - 1)
            cycle(1'b1, 1'b0, '0);
        cycle(1'b1, 1'b0, enable ? 8'd1 << channel : 8'd0);
        repeat (SPARE_TICKS)
            cycle(1'b1, 1'b0, expected);

        enabled = enable;
        frames++;
        #IDLE;
    endtask

    // ------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------

    initial begin
        #IDLE;
        if (sel !== 8'h00)
            $fatal(1, "sel is %b during reset", sel);
        rst_n = 1'b1;
        #IDLE;
        armed = 1'b1;

        // Leave power-down, then every channel in turn
        for (int c = 0; c < 8; c++)
            frame(1'b1, 3'(c));

        // Codes that differ in every bit, both ways
        frame(1'b1, 3'd0);
        frame(1'b1, 3'd7);
        frame(1'b1, 3'd3);
        frame(1'b1, 3'd4);
        frame(1'b1, 3'd3);
        frame(1'b1, 3'd1);
        frame(1'b1, 3'd6);
        frame(1'b1, 3'd1);
        frame(1'b1, 3'd2);
        frame(1'b1, 3'd5);
        frame(1'b1, 3'd2);

        // The same channel again
        frame(1'b1, 3'd2);

        // Power-down and back
        frame(1'b0, 3'd2);
        frame(1'b1, 3'd4);
        frame(1'b1, 3'd3);
        frame(1'b1, 3'd0);
        frame(1'b1, 3'd7);
        frame(1'b0, 3'd0);

        $display("frames = %0d", frames);
        $display("edges = %0d", edges);
        $display("rises = %0d", rises);
        $display("sel_delay_ns = %0.3f", delay_max);
        $display("misses = %0d", misses);
        $display("glitches = %0d", glitches);
        $finish;
    end

endmodule
