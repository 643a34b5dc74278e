`timescale 1ns/1ps
// ----------------------------------------------------------------------
// mural_test_register_tb.sv   self-checking bench of the test register
// ----------------------------------------------------------------------

module mural_test_register_tb;

    localparam realtime PERIOD     = 100.0;
    localparam realtime HALF       = PERIOD / 2;
    localparam int      WAKE_TICKS = 32;

    logic       sclk  = 1'b0;
    logic       rst_n;
    logic       cs_n  = 1'b1;
    logic       sdi   = 1'b0;
    logic       sdo;
    logic [7:0] sel;
    logic       en;

    int failures        = 0;
    int unknown_outputs = 0;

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
    // Reference model
    // ------------------------------------------------------------------

    int         model_sync;
    int         model_bits;
    logic [3:0] model_word;
    logic       model_en;
    logic [2:0] model_channel;
    int         model_wait;
    int         model_awake;
    logic [7:0] model_sel;
    logic [3:0] model_readback;

    task automatic model_reset();
        model_sync     = 0;
        model_bits     = 0;
        model_word     = '0;
        model_en       = 1'b0;
        model_channel  = '0;
        model_wait     = 0;
        model_awake    = 0;
        model_sel      = '0;
        model_readback = '0;
    endtask

    task automatic model_edge();
        bit frame_done;
        bit connected;
        bit warm;

        frame_done = cs_n && (model_bits == 4);

        if (model_sync >= 2) begin
            warm = (model_awake == WAKE_TICKS - 1);
            if (frame_done) begin
                if (!model_word[3] || !model_en)
                    model_awake = 0;
                else if (!warm)
                    model_awake++;
                model_en      = model_word[3];
                model_channel = model_word[2:0];
                model_wait    = model_word[3] ? 2 : 0;
                model_sel     = '0;
            end else begin
                if (model_en && !warm)
                    model_awake++;
                if (model_wait > 1) begin
                    model_wait--;
                end else if (model_wait == 1 && warm) begin
                    model_wait = 0;
                    model_sel  = 8'(1) << model_channel;
                end
            end
            connected = (model_sel != 0);
            if (cs_n) model_readback = {connected, model_channel};
            else      model_readback = model_readback << 1;
        end

        if (model_sync < 2)
            model_sync++;

        if (cs_n) begin
            model_bits = 0;
        end else begin
            model_word = {model_word[2:0], sdi};
            if (model_bits < 5)
                model_bits++;
        end
    endtask

    // ------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------

    int      edge_count       = 0;
    int      last_clear_edge  = -100;
    int      last_select_edge = -100;
    realtime last_clear_time  = -1.0e9;
    realtime last_select_time = -1.0e9;
    int      last_wake_edge   = -100;
    realtime last_wake_time   = -1.0e9;
    logic    was_selected     = 1'b0;
    logic    was_enabled      = 1'b0;

    task automatic fail(string message);
        failures++;
        $display("FAIL %0.1f ns: %s (sel=%b en=%b sdo=%b)", $realtime, message, sel, en, sdo);
    endtask

    task automatic count_unknown(string where);
        int unknown;

        unknown = 0;
        if ($isunknown(sdo)) unknown++;
        if ($isunknown(en))  unknown++;
        for (int i = 0; i < 8; i++)
            if ($isunknown(sel[i])) unknown++;
        if (unknown != 0) begin
            unknown_outputs += unknown;
            $display("UNKNOWN %0.1f ns: %0d outputs at %s", $realtime, unknown, where);
        end
    endtask

    task automatic compare_model(string where);
        if (sel !== model_sel)
            fail($sformatf("%s: sel, expected %b", where, model_sel));
        if (en !== model_en)
            fail($sformatf("%s: en, expected %b", where, model_en));
        if (sdo !== model_readback[3])
            fail($sformatf("%s: sdo, expected %b", where, model_readback[3]));
    endtask

    // Break-before-make and the wake interval are measured on the outputs alone, in edges and in time
    task automatic check_open_interval();
        bit selected;

        if ($countones(sel) > 1)
            fail("two sel bits set");

        if (!was_enabled && en === 1'b1) begin
            last_wake_edge = edge_count;
            last_wake_time = $realtime;
        end
        was_enabled = (en === 1'b1);

        selected = (sel != 0);
        if (was_selected && !selected) begin
            last_clear_edge = edge_count;
            last_clear_time = $realtime;
        end
        if (!was_selected && selected) begin
            if (edge_count - last_clear_edge < 2 || $realtime - last_clear_time < 2 * PERIOD - 1.0)
                fail("channel set less than two cycles after the last clear");
            if (edge_count - last_select_edge < 2 || $realtime - last_select_time < 2 * PERIOD - 1.0)
                fail("channel set less than two cycles after the select edge");
            if (edge_count - last_wake_edge < WAKE_TICKS || $realtime - last_wake_time < WAKE_TICKS * PERIOD - 1.0)
                fail("channel set less than the wake interval after leaving power-down");
        end
        was_selected = selected;
    endtask

    // ------------------------------------------------------------------
    // Stimulus primitives
    // ------------------------------------------------------------------

    int frame_length = 0;

    task automatic tick();
        // Inputs settle half a period ahead of the edge
        #HALF;

        if (cs_n && frame_length == 4 && rst_n) begin
            last_select_edge = edge_count + 1;
            last_select_time = $realtime;
        end
        if (cs_n) frame_length = 0;
        else      frame_length++;

        model_edge();
        sclk = 1'b1;
        edge_count++;
        #1;
        compare_model("edge");
        check_open_interval();
        count_unknown("edge");
        #(HALF - 1);
        sclk = 1'b0;
    endtask

    task automatic ticks(int count);
        for (int i = 0; i < count; i++)
            tick();
    endtask

    task automatic shift_frame(int length, logic [7:0] bits);
        cs_n = 1'b0;
        for (int i = length - 1; i >= 0; i--) begin
            sdi = bits[i];
            tick();
        end
        cs_n = 1'b1;
        sdi  = 1'b0;
    endtask

    task automatic reset_pulse();
        rst_n = 1'b0;
        #10;
        model_reset();
        frame_length = 0;
        check_open_interval();
        compare_model("reset asserted");
        count_unknown("reset asserted");
        if (sel !== 8'h00 || en !== 1'b0 || sdo !== 1'b0)
            fail("outputs not cleared by reset");
        #10;
        rst_n = 1'b1;
        #10;
    endtask

    // A five-bit frame is ignored, so it reads back without side effects
    task automatic read_back(output logic [3:0] word);
        cs_n = 1'b0;
        for (int i = 3; i >= 0; i--) begin
            word[i] = sdo;
            tick();
        end
        tick();
        cs_n = 1'b1;
        ticks(3);
    endtask

    // The tester runs sclk until the readback says connected
    task automatic select_channel(logic enable, logic [2:0] channel);
        shift_frame(4, {4'b0, enable, channel});
        ticks(3);
        while (enable && model_en && model_sel == 0 && model_wait > 0)
            tick();
    endtask

    task automatic expect_state(string where, logic [7:0] want_sel, logic want_en);
        if (sel !== want_sel || en !== want_en)
            fail($sformatf("%s: expected sel=%b en=%b", where, want_sel, want_en));
    endtask

    task automatic expect_readback(string where, logic [3:0] want);
        logic [3:0] word;

        read_back(word);
        if (word !== want)
            fail($sformatf("%s: readback %b, expected %b", where, word, want));
    endtask

    // ------------------------------------------------------------------
    // Sequences
    // ------------------------------------------------------------------

    logic [7:0] saved_sel;
    logic       saved_en;
    logic [3:0] word;
    int         wake_edge;
    int         seed = 20261;

    initial begin
        model_reset();

        // Power-up with no clock at all
        #1;
        rst_n = 1'b0;
        #20;
        compare_model("power-up");
        count_unknown("power-up");
        expect_state("power-up", 8'h00, 1'b0);

        // Frame straight after reset release with sclk stopped
        #20;
        rst_n = 1'b1;
        #(3 * PERIOD);
        select_channel(1'b1, 3'd3);
        expect_state("first frame after release", 8'h08, 1'b1);

        // Two idle edges between release and the first frame
        reset_pulse();
        #(3 * PERIOD);
        ticks(2);
        select_channel(1'b1, 3'd5);
        expect_state("frame after two idle edges", 8'h20, 1'b1);
        expect_readback("readback of channel 5", 4'b1101);

        // Every channel in turn
        for (int channel = 0; channel < 8; channel++) begin
            select_channel(1'b1, 3'(channel));
            expect_state($sformatf("channel %0d", channel), 8'(1) << channel, 1'b1);
            expect_readback($sformatf("readback of channel %0d", channel), {1'b1, 3'(channel)});
        end

        // Leaving power-down, every channel stays open for the wake interval
        select_channel(1'b0, 3'd0);
        shift_frame(4, 8'b1011);
        wake_edge = edge_count + 1;
        while (edge_count < wake_edge + WAKE_TICKS - 1) begin
            tick();
            if (sel !== 8'h00 || en !== 1'b1)
                fail($sformatf("wake interval, edge %0d: expected sel=00000000 en=1", edge_count - wake_edge));
        end
        tick();
        expect_state("end of wake interval", 8'h08, 1'b1);

        // A change after the wake interval keeps two cycles
        shift_frame(4, 8'b1100);
        ticks(2);
        expect_state("change after wake, one edge after select", 8'h00, 1'b1);
        tick();
        expect_state("change after wake, two edges after select", 8'h10, 1'b1);
        ticks(2);

        // A frame within the wake interval waits for its end
        select_channel(1'b0, 3'd0);
        shift_frame(4, 8'b1010);
        wake_edge = edge_count + 1;
        ticks(10);
        shift_frame(4, 8'b1110);
        ticks(3);
        expect_state("new frame within the wake interval", 8'h00, 1'b1);
        expect_readback("readback within the wake interval", 4'b0110);
        while (edge_count < wake_edge + WAKE_TICKS - 1)
            tick();
        expect_state("last edge of the wake interval", 8'h00, 1'b1);
        tick();
        expect_state("end of wake interval after a new frame", 8'h40, 1'b1);
        expect_readback("readback after the wake interval", 4'b1110);

        // Malformed frames
        select_channel(1'b1, 3'd6);
        saved_sel = sel;
        saved_en  = en;
        shift_frame(3, 8'b101);
        ticks(3);
        expect_state("three-bit frame", saved_sel, saved_en);
        shift_frame(5, 8'b10010);
        ticks(3);
        expect_state("five-bit frame", saved_sel, saved_en);
        expect_readback("readback after malformed frames", 4'b1110);

        // Power-down
        select_channel(1'b0, 3'd2);
        expect_state("power-down", 8'h00, 1'b0);
        expect_readback("readback in power-down", 4'b0010);

        // Reset after bit 1, 2 and 3 of a frame
        for (int bit_count = 1; bit_count <= 3; bit_count++) begin
            reset_pulse();
            select_channel(1'b1, 3'd4);
            cs_n = 1'b0;
            for (int i = 3; i >= 4 - bit_count; i--) begin
                sdi = 1'(4'b1011 >> i);
                tick();
            end
            reset_pulse();
            expect_state($sformatf("reset after bit %0d", bit_count), 8'h00, 1'b0);
            cs_n = 1'b0;
            for (int i = 3 - bit_count; i >= 0; i--) begin
                sdi = 1'(4'b1011 >> i);
                tick();
            end
            cs_n = 1'b1;
            ticks(4);
            expect_state($sformatf("rest of frame after reset at bit %0d", bit_count), 8'h00, 1'b0);
        end

        // Reset during the open interval
        select_channel(1'b1, 3'd1);
        shift_frame(4, 8'b1110);
        tick();
        reset_pulse();
        ticks(4);
        expect_state("reset in open interval", 8'h00, 1'b0);
        expect_readback("readback after reset in open interval", 4'b0000);

        // One trailing edge, then the clock stops
        select_channel(1'b1, 3'd2);
        shift_frame(4, 8'b1111);
        tick();
        #(10 * PERIOD);
        expect_state("stalled selection", 8'h00, 1'b1);
        read_back(word);
        if (word !== 4'b0111)
            fail($sformatf("stalled selection: readback %b, expected 0111", word));
        expect_state("after stalled selection", 8'h80, 1'b1);

        // No trailing edge at all
        select_channel(1'b0, 3'd0);
        shift_frame(4, 8'b1001);
        #(10 * PERIOD);
        expect_readback("frame without trailing edges", 4'b0000);
        expect_state("frame without trailing edges", 8'h00, 1'b0);

        // Back-to-back frames with one idle edge between them
        select_channel(1'b1, 3'd2);
        shift_frame(4, 8'b1101);
        tick();
        shift_frame(4, 8'b1011);
        tick();
        expect_state("second of two back-to-back frames, select edge", 8'h00, 1'b1);
        ticks(2);
        expect_state("second of two back-to-back frames", 8'h08, 1'b1);
        expect_readback("readback after back-to-back frames", 4'b1011);

        // Frames with no idle edge run together into one malformed frame
        shift_frame(4, 8'b1110);
        shift_frame(4, 8'b1001);
        ticks(3);
        expect_state("frames with no idle edge", 8'h08, 1'b1);

        // Select edges during the open cycles of the wake interval
        select_channel(1'b0, 3'd0);
        shift_frame(4, 8'b1100);
        tick();
        shift_frame(4, 8'b1111);
        tick();
        expect_state("select edge in the open cycles", 8'h00, 1'b1);
        shift_frame(4, 8'b0111);
        tick();
        expect_state("power-down in the open cycles", 8'h00, 1'b0);
        ticks(WAKE_TICKS + 2);
        expect_state("after power-down in the open cycles", 8'h00, 1'b0);
        expect_readback("readback after power-down in the open cycles", 4'b0111);

        // Random frames and resets against the model
        for (int step = 0; step < 400; step++) begin
            int length;
            int idle;

            length = 2 + ($urandom(seed) % 5);
            seed   = seed + 7919;
            shift_frame(length, 8'($urandom(seed)));
            seed   = seed + 7919;
            idle   = $urandom(seed) % 5;
            seed   = seed + 7919;
            ticks(idle);
            if (($urandom(seed) % 23) == 0)
                reset_pulse();
            seed = seed + 7919;
        end

        count_unknown("end");
        $display("edges = %0d", edge_count);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
