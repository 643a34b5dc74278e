`timescale 1ns/1ps
// ----------------------------------------------------------------------
// mural_register_gatesim_tb.sv   switch-line glitch check, routed register
// ----------------------------------------------------------------------

module mural_register_gatesim_tb;

    localparam realtime HALF        = 50.0;
    localparam realtime IDLE        = 500.0;
    localparam int      OPEN_TICKS  = 2;
    localparam int      WAKE_TICKS  = 32;
    localparam int      SPARE_TICKS = 3;
    localparam int      LINES       = 11;

    logic       sclk  = 1'b0;
    logic       rst_n = 1'b0;
    logic       cs_n  = 1'b1;
    logic       sdi   = 1'b0;
    wire        sdo;
    wire  [7:0] sel;
    wire        en;
    wire        connect;
    wire        force_line;
    wire        mute;

    mural_test_register dut (
        .sclk    (sclk),
        .rst_n   (rst_n),
        .cs_n    (cs_n),
        .sdi     (sdi),
        .sdo     (sdo),
        .sel     (sel),
        .en      (en),
        .connect (connect),
        .force_on (force_line),
        .mute    (mute)
    );

    // Watched switch lines, sel in bits 7 to 0
    wire [LINES-1:0] lines = {mute, force_line, connect, sel};

    function automatic string line_name(int i);
        case (i)
            8:       return "connect";
            9:       return "force";
            10:      return "mute";
            default: return $sformatf("sel[%0d]", i);
        endcase
    endfunction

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

    // After each rising sclk edge, a switch line may change once, and only
    // to the level that the frame schedule gives for that edge. The window
    // closes at the falling edge. Every other event on a watched net counts,
    // whatever its width, including a change to x.
    logic [LINES-1:0] expected = '0;
    logic [LINES-1:0] window   = '0;
    logic [LINES-1:0] moved    = '0;
    bit               armed    = 1'b0;
    int               glitches = 0;
    int               line_glitches [LINES];
    int               misses   = 0;
    int               rises    = 0;
    int               edges    = 0;
    realtime          edge_time = 0.0;
    realtime          delay_max = 0.0;

    initial
        foreach (line_glitches[i])
            line_glitches[i] = 0;

    for (genvar i = 0; i < LINES; i++) begin : detector
        always @(lines[i])
            if (armed) begin
                if (window[i] && !moved[i] && lines[i] === expected[i]) begin
                    moved[i] = 1'b1;
                    if (i < 8 && lines[i] === 1'b1) rises++;
                    if ($realtime - edge_time > delay_max) delay_max = $realtime - edge_time;
                end else begin
                    glitches++;
                    line_glitches[i]++;
                    $display("GLITCH %0.3f ns: %s went to %b after edge %0d", $realtime, line_name(i), lines[i], edges);
                end
            end
    end

    // ------------------------------------------------------------------
    // Tester cycles
    // ------------------------------------------------------------------

    // One sclk cycle from a falling edge, where the tester changes its
    // inputs, with next as the lines that the rising edge must give.
    task automatic cycle(logic chip_select_n, logic data, logic [LINES-1:0] next);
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
        for (int i = 0; i < LINES; i++)
            if (lines[i] !== expected[i]) begin
                misses++;
                $display("MISS %0.3f ns: %s is %b, expected %b after edge %0d", $realtime, line_name(i), lines[i], expected[i], edges);
            end
        window = '0;
    endtask

    // Schedule of the register, kept here for the expected lines
    logic       enabled = 1'b0;
    logic [2:0] held    = '0;
    int         frames  = 0;

    // A frame of length bits, whose last six are {force, connect, enable,
    // channel}. Lengths other than 4 and 6 are ignored by the register.
    task automatic frame(int length, logic force_bit, logic connect_bit, logic enable, logic [2:0] channel);
        logic [7:0]       bits;
        logic             long_frame;
        logic             target_force;
        logic             target_connect;
        logic             keep;
        logic [LINES-1:0] opened;
        logic [LINES-1:0] forced;
        logic [LINES-1:0] closed;
        logic             staged;
        int               open;

        bits           = {2'b11, force_bit, connect_bit, enable, channel};
        long_frame     = (length == 6);
        target_force   = long_frame && force_bit;
        target_connect = !long_frame || connect_bit;
        keep           = long_frame && enabled && expected[7:0] != 0 && channel == held;
        staged         = enable && target_force && !keep;

        for (int b = length - 1; b >= 0; b--)
            cycle(1'b0, bits[b], expected);

        if (length == 4 || length == 6) begin
            if (enable) begin
                opened[7:0] = keep ? expected[7:0] : 8'd0;
                opened[8]   = keep && expected[8] && target_connect;
                opened[9]   = expected[9] && target_force;
                opened[10]  = expected[10] || target_force;
                forced      = {2'b11, opened[8:0]};
                closed      = {target_force, target_force, target_connect, 8'd1 << channel};
            end else begin
                opened = '0;
                closed = '0;
            end
            open = (enable && !enabled) ? WAKE_TICKS : OPEN_TICKS;

            cycle(1'b1, 1'b0, opened);
            repeat (open - 1)
                cycle(1'b1, 1'b0, opened);

            // A force frame that does not keep its channel closes the force
            // switch first and the channel one open interval later
            if (staged) begin
                cycle(1'b1, 1'b0, forced);
                repeat (OPEN_TICKS - 1)
                    cycle(1'b1, 1'b0, forced);
            end
            cycle(1'b1, 1'b0, closed);
            enabled = enable;
            held    = channel;
        end

        repeat (SPARE_TICKS)
            cycle(1'b1, 1'b0, expected);

        frames++;
        #IDLE;
    endtask

    task automatic sense(logic enable, logic [2:0] channel);
        frame(4, 1'b0, 1'b1, enable, channel);
    endtask

    task automatic mode(logic force_bit, logic connect_bit, logic enable, logic [2:0] channel);
        frame(6, force_bit, connect_bit, enable, channel);
    endtask

    // ------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------

    initial begin
        #IDLE;
        if (lines !== '0)
            $fatal(1, "switch lines are %b during reset", lines);
        rst_n = 1'b1;
        #IDLE;
        armed = 1'b1;

        // Leave power-down, then every channel in turn
        for (int c = 0; c < 8; c++)
            sense(1'b1, 3'(c));

        // Codes that differ in every bit, both ways
        sense(1'b1, 3'd0);
        sense(1'b1, 3'd7);
        sense(1'b1, 3'd3);
        sense(1'b1, 3'd4);
        sense(1'b1, 3'd3);
        sense(1'b1, 3'd1);
        sense(1'b1, 3'd6);
        sense(1'b1, 3'd1);
        sense(1'b1, 3'd2);
        sense(1'b1, 3'd5);
        sense(1'b1, 3'd2);

        // The same channel again
        sense(1'b1, 3'd2);

        // Power-down and back
        sense(1'b0, 3'd2);
        sense(1'b1, 3'd4);
        sense(1'b1, 3'd3);
        sense(1'b1, 3'd0);
        sense(1'b1, 3'd7);

        // Quiet selection on channel 7, then its reverse
        mode(1'b1, 1'b0, 1'b1, 3'd7);
        mode(1'b0, 1'b1, 1'b1, 3'd7);
        mode(1'b1, 1'b0, 1'b1, 3'd7);

        // Force on other channels, connect toggled
        mode(1'b1, 1'b1, 1'b1, 3'd0);
        mode(1'b1, 1'b0, 1'b1, 3'd0);
        mode(1'b1, 1'b1, 1'b1, 3'd0);
        mode(1'b1, 1'b1, 1'b1, 3'd0);
        mode(1'b1, 1'b0, 1'b1, 3'd5);

        // Force to sense on another channel, both frame lengths
        mode(1'b0, 1'b1, 1'b1, 3'd2);
        mode(1'b1, 1'b1, 1'b1, 3'd6);
        sense(1'b1, 3'd1);

        // Sense, same channel, connect toggled
        mode(1'b0, 1'b0, 1'b1, 3'd1);
        mode(1'b0, 1'b1, 1'b1, 3'd1);
        mode(1'b0, 1'b1, 1'b1, 3'd1);

        // Ignored frames that carry a code in their last bits
        frame(5, 1'b1, 1'b0, 1'b1, 3'd6);
        frame(7, 1'b1, 1'b1, 1'b1, 3'd6);
        frame(8, 1'b0, 1'b0, 1'b1, 3'd1);

        // Power-down from force, and back into force
        mode(1'b1, 1'b0, 1'b1, 3'd4);
        sense(1'b0, 3'd0);
        mode(1'b1, 1'b1, 1'b1, 3'd3);
        mode(1'b1, 1'b1, 1'b0, 3'd3);
        sense(1'b1, 3'd6);
        sense(1'b0, 3'd0);

        $display("frames = %0d", frames);
        $display("edges = %0d", edges);
        $display("rises = %0d", rises);
        $display("delay_ns = %0.3f", delay_max);
        $display("misses = %0d", misses);
        for (int i = 0; i < LINES; i++)
            if (line_glitches[i] != 0)
                $display("%s glitches: %0d", line_name(i), line_glitches[i]);
        $display("glitches = %0d", glitches);
        $finish;
    end

endmodule
