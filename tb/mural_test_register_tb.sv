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
    logic       connect;
    logic       force_line;
    logic       mute;

    int failures        = 0;
    int unknown_outputs = 0;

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

    // ------------------------------------------------------------------
    // Reference model
    // ------------------------------------------------------------------

    int         model_sync;
    int         model_bits;
    logic [7:0] model_word;
    logic       model_en;
    logic [2:0] model_channel;
    int         model_wait;
    logic       model_staged;
    int         model_awake;
    logic [7:0] model_sel;
    logic       model_connect;
    logic       model_force;
    logic       model_mute;
    logic       model_target_force;
    logic       model_target_connect;
    logic [5:0] model_readback;

    task automatic model_reset();
        model_sync           = 0;
        model_bits           = 0;
        model_word           = '0;
        model_en             = 1'b0;
        model_channel        = '0;
        model_wait           = 0;
        model_staged         = 1'b0;
        model_awake          = 0;
        model_sel            = '0;
        model_connect        = 1'b0;
        model_force          = 1'b0;
        model_mute           = 1'b0;
        model_target_force   = 1'b0;
        model_target_connect = 1'b0;
        model_readback       = '0;
    endtask

    task automatic model_edge();
        bit frame_done;
        bit long_frame;
        bit frame_force;
        bit frame_connect;
        bit keep;
        bit ready;
        bit warm;

        frame_done    = cs_n && (model_bits == 4 || model_bits == 6);
        long_frame    = (model_bits == 6);
        frame_force   = long_frame && model_word[5];
        frame_connect = !long_frame || model_word[4];

        if (model_sync >= 2) begin
            warm = (model_awake == WAKE_TICKS - 1);
            if (frame_done && !model_word[3]) begin
                model_en             = 1'b0;
                model_channel        = model_word[2:0];
                model_wait           = 0;
                model_staged         = 1'b0;
                model_awake          = 0;
                model_sel            = '0;
                model_connect        = 1'b0;
                model_force          = 1'b0;
                model_mute           = 1'b0;
                model_target_force   = 1'b0;
                model_target_connect = 1'b0;
            end else if (frame_done) begin
                keep = long_frame && model_en && model_sel != 0 && model_word[2:0] == model_channel;
                if (!model_en)
                    model_awake = 0;
                else if (!warm)
                    model_awake++;
                model_en             = 1'b1;
                model_channel        = model_word[2:0];
                model_wait           = 2;
                model_staged         = frame_force && !keep;
                model_target_force   = frame_force;
                model_target_connect = frame_connect;
                if (!keep)
                    model_sel = '0;
                model_connect = keep && model_connect && frame_connect;
                if (frame_force) model_mute  = 1'b1;
                else             model_force = 1'b0;
            end else begin
                if (model_en && !warm)
                    model_awake++;
                if (model_wait > 1) begin
                    model_wait--;
                end else if (model_wait == 1 && warm && model_staged) begin
                    model_wait   = 2;
                    model_staged = 1'b0;
                    model_force  = 1'b1;
                end else if (model_wait == 1 && warm) begin
                    model_wait    = 0;
                    model_sel     = 8'(1) << model_channel;
                    model_connect = model_target_connect;
                    model_force   = model_target_force;
                    model_mute    = model_target_force;
                end
            end
            ready = model_en && model_wait == 0;
            if (cs_n) model_readback = {ready, model_channel, model_force, model_connect};
            else      model_readback = model_readback << 1;
        end

        if (model_sync < 2)
            model_sync++;

        if (cs_n) begin
            model_bits = 0;
        end else begin
            model_word = {model_word[6:0], sdi};
            if (model_bits < 7)
                model_bits++;
        end
    endtask

    // ------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------

    int      edge_count            = 0;
    int      last_clear_edge       = -100;
    int      last_select_edge      = -100;
    int      last_wake_edge        = -100;
    int      last_mute_rise_edge   = -100;
    int      last_force_rise_edge  = -100;
    int      last_force_fall_edge  = -100;
    realtime last_clear_time       = -1.0e9;
    realtime last_select_time      = -1.0e9;
    realtime last_wake_time        = -1.0e9;
    realtime last_mute_rise_time   = -1.0e9;
    realtime last_force_rise_time  = -1.0e9;
    realtime last_force_fall_time  = -1.0e9;
    logic    was_selected          = 1'b0;
    logic    was_enabled           = 1'b0;
    logic    was_connected         = 1'b0;
    logic    was_forced            = 1'b0;
    logic    was_muted             = 1'b0;
    int      mode_changes          = 0;

    task automatic fail(string message);
        failures++;
        $display("FAIL %0.1f ns: %s (sel=%b en=%b connect=%b force=%b mute=%b sdo=%b)",
                 $realtime, message, sel, en, connect, force_line, mute, sdo);
    endtask

    task automatic count_unknown(string where);
        int unknown;

        unknown = 0;
        if ($isunknown(sdo))        unknown++;
        if ($isunknown(en))         unknown++;
        if ($isunknown(connect))    unknown++;
        if ($isunknown(force_line)) unknown++;
        if ($isunknown(mute))       unknown++;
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
        if (connect !== model_connect)
            fail($sformatf("%s: connect, expected %b", where, model_connect));
        if (force_line !== model_force)
            fail($sformatf("%s: force, expected %b", where, model_force));
        if (mute !== model_mute)
            fail($sformatf("%s: mute, expected %b", where, model_mute));
        if (sdo !== model_readback[5])
            fail($sformatf("%s: sdo, expected %b", where, model_readback[5]));
    endtask

    // A line that closes at the end of an open interval must wait two cycles
    // after the select edge, and the wake interval after leaving power-down
    task automatic check_completion(string line);
        if (edge_count - last_select_edge < 2 || $realtime - last_select_time < 2 * PERIOD - 1.0)
            fail($sformatf("%s less than two cycles after the select edge", line));
        if (edge_count - last_wake_edge < WAKE_TICKS || $realtime - last_wake_time < WAKE_TICKS * PERIOD - 1.0)
            fail($sformatf("%s less than the wake interval after leaving power-down", line));
    endtask

    // Break-before-make, the wake interval and the mode changes are measured
    // on the outputs alone, in edges and in time
    task automatic check_open_interval();
        bit selected;

        if ($countones(sel) > 1)
            fail("two sel bits set");
        if (connect === 1'b1 && sel == 0)
            fail("connect high with no channel selected");
        if ((force_line === 1'b1 || mute === 1'b1) && en !== 1'b1)
            fail("force or mute high in power-down");
        if (force_line === 1'b1 && mute !== 1'b1)
            fail("force switch and output stage on together");

        if (!was_enabled && en === 1'b1) begin
            last_wake_edge = edge_count;
            last_wake_time = $realtime;
        end

        selected = (sel != 0);
        if (was_selected && !selected) begin
            last_clear_edge = edge_count;
            last_clear_time = $realtime;
        end
        if (!was_selected && selected) begin
            if (edge_count - last_clear_edge < 2 || $realtime - last_clear_time < 2 * PERIOD - 1.0)
                fail("channel set less than two cycles after the last clear");
            check_completion("channel set");
        end
        if (!was_connected && connect === 1'b1)
            check_completion("connect raised");

        // Sense to force
        if (!was_muted && mute === 1'b1) begin
            last_mute_rise_edge = edge_count;
            last_mute_rise_time = $realtime;
        end
        if (!was_forced && force_line === 1'b1) begin
            mode_changes++;
            last_force_rise_edge = edge_count;
            last_force_rise_time = $realtime;
            if (edge_count - last_mute_rise_edge < 2 || $realtime - last_mute_rise_time < 2 * PERIOD - 1.0)
                fail("force switch closed less than two cycles after the output stage turned off");
            check_completion("force switch closed");
        end

        // Only a force frame that does not keep its channel sets a channel
        // with the force switch closed, one open interval after the switch
        if (!was_selected && selected && force_line === 1'b1) begin
            if (edge_count - last_force_rise_edge < 2 || $realtime - last_force_rise_time < 2 * PERIOD - 1.0)
                fail("channel set less than two cycles after the force switch closed");
            if (edge_count - last_select_edge < 4 || $realtime - last_select_time < 4 * PERIOD - 1.0)
                fail("channel set behind the force switch less than four cycles after the select edge");
            if (edge_count - last_wake_edge < WAKE_TICKS + 2 || $realtime - last_wake_time < (WAKE_TICKS + 2) * PERIOD - 1.0)
                fail("channel set behind the force switch less than two cycles after the wake interval");
        end

        // Force to sense
        if (was_forced && force_line !== 1'b1) begin
            last_force_fall_edge = edge_count;
            last_force_fall_time = $realtime;
        end
        if (was_muted && mute !== 1'b1 && en === 1'b1) begin
            mode_changes++;
            if (edge_count - last_force_fall_edge < 2 || $realtime - last_force_fall_time < 2 * PERIOD - 1.0)
                fail("output stage on less than two cycles after the force switch opened");
            check_completion("output stage on");
        end

        was_enabled   = (en === 1'b1);
        was_selected  = selected;
        was_connected = (connect === 1'b1);
        was_forced    = (force_line === 1'b1);
        was_muted     = (mute === 1'b1);
    endtask

    // ------------------------------------------------------------------
    // Stimulus primitives
    // ------------------------------------------------------------------

    int frame_length = 0;

    task automatic tick();
        // Inputs settle half a period ahead of the edge
        #HALF;

        if (cs_n && (frame_length == 4 || frame_length == 6) && rst_n) begin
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
        if (sel !== 8'h00 || en !== 1'b0 || connect !== 1'b0 || force_line !== 1'b0 || mute !== 1'b0 || sdo !== 1'b0)
            fail("outputs not cleared by reset");
        #10;
        rst_n = 1'b1;
        #10;
    endtask

    // A five-bit frame is ignored, so it reads back the first four bits
    // without side effects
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

    // A frame of seven or more bits is ignored too, and reads all six bits
    task automatic read_back_all(int length, output logic [5:0] word);
        cs_n = 1'b0;
        for (int i = 5; i >= 0; i--) begin
            word[i] = sdo;
            tick();
        end
        for (int i = 6; i < length; i++)
            tick();
        cs_n = 1'b1;
        ticks(3);
    endtask

    // The tester runs sclk until the readback says ready
    task automatic finish_selection();
        ticks(3);
        while (model_en && model_wait > 0)
            tick();
    endtask

    task automatic select_channel(logic enable, logic [2:0] channel);
        shift_frame(4, {4'b0, enable, channel});
        finish_selection();
    endtask

    task automatic select_mode(logic force_bit, logic connect_bit, logic enable, logic [2:0] channel);
        shift_frame(6, {2'b0, force_bit, connect_bit, enable, channel});
        finish_selection();
    endtask

    task automatic expect_state(string where, logic [7:0] want_sel, logic want_en);
        if (sel !== want_sel || en !== want_en)
            fail($sformatf("%s: expected sel=%b en=%b", where, want_sel, want_en));
    endtask

    task automatic expect_lines(string where, logic [7:0] want_sel, logic want_en,
                                logic want_connect, logic want_force, logic want_mute);
        if (sel !== want_sel || en !== want_en || connect !== want_connect
                || force_line !== want_force || mute !== want_mute)
            fail($sformatf("%s: expected sel=%b en=%b connect=%b force=%b mute=%b",
                           where, want_sel, want_en, want_connect, want_force, want_mute));
    endtask

    task automatic expect_readback(string where, logic [3:0] want);
        logic [3:0] word;

        read_back(word);
        if (word !== want)
            fail($sformatf("%s: readback %b, expected %b", where, word, want));
    endtask

    task automatic expect_readback_all(string where, int length, logic [5:0] want);
        logic [5:0] word;

        read_back_all(length, word);
        if (word !== want)
            fail($sformatf("%s: readback %b, expected %b", where, word, want));
    endtask

    // One mode frame, then the lines at its select edge, one edge later and
    // at the end of its open interval
    task automatic change_mode(string where, logic [5:0] bits,
                               logic [7:0] select_sel, logic select_connect, logic select_force, logic select_mute,
                               logic [7:0] final_sel, logic final_connect, logic final_force, logic final_mute);
        shift_frame(6, {2'b0, bits});
        tick();
        expect_lines({where, ", select edge"}, select_sel, 1'b1, select_connect, select_force, select_mute);
        tick();
        expect_lines({where, ", one edge later"}, select_sel, 1'b1, select_connect, select_force, select_mute);
        tick();
        expect_lines({where, ", end of the open interval"}, final_sel, 1'b1, final_connect, final_force, final_mute);
        ticks(2);
        expect_readback_all({where, ", readback"}, 7, {1'b1, bits[2:0], final_force, final_connect});
    endtask

    // A force frame for another channel, then the lines at its select edge,
    // at the end of its open interval and two cycles later
    task automatic force_new_channel(string where, logic [5:0] bits, logic select_force);
        shift_frame(6, {2'b0, bits});
        tick();
        expect_lines({where, ", select edge"}, 8'h00, 1'b1, 1'b0, select_force, 1'b1);
        tick();
        expect_lines({where, ", one edge later"}, 8'h00, 1'b1, 1'b0, select_force, 1'b1);
        tick();
        expect_lines({where, ", end of the open interval"}, 8'h00, 1'b1, 1'b0, 1'b1, 1'b1);
        tick();
        expect_lines({where, ", one edge after the force switch"}, 8'h00, 1'b1, 1'b0, 1'b1, 1'b1);
        tick();
        expect_lines({where, ", channel closed"}, 8'(1) << bits[2:0], 1'b1, bits[4], 1'b1, 1'b1);
        ticks(2);
        expect_readback_all({where, ", readback"}, 7, {1'b1, bits[2:0], 1'b1, bits[4]});
    endtask

    // ------------------------------------------------------------------
    // Sequences
    // ------------------------------------------------------------------

    logic [7:0] saved_sel;
    logic       saved_en;
    logic       saved_connect;
    logic       saved_force;
    logic       saved_mute;
    logic [3:0] word;
    logic [5:0] long_word;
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
        expect_lines("power-up", 8'h00, 1'b0, 1'b0, 1'b0, 1'b0);

        // Frame straight after reset release with sclk stopped
        #20;
        rst_n = 1'b1;
        #(3 * PERIOD);
        select_channel(1'b1, 3'd3);
        expect_lines("first frame after release", 8'h08, 1'b1, 1'b1, 1'b0, 1'b0);

        // Two idle edges between release and the first frame
        reset_pulse();
        #(3 * PERIOD);
        ticks(2);
        select_channel(1'b1, 3'd5);
        expect_state("frame after two idle edges", 8'h20, 1'b1);
        expect_readback("readback of channel 5", 4'b1101);
        expect_readback_all("six-bit readback of channel 5", 7, 6'b1101_01);

        // Every channel in turn
        for (int channel = 0; channel < 8; channel++) begin
            select_channel(1'b1, 3'(channel));
            expect_lines($sformatf("channel %0d", channel), 8'(1) << channel, 1'b1, 1'b1, 1'b0, 1'b0);
            expect_readback($sformatf("readback of channel %0d", channel), {1'b1, 3'(channel)});
        end

        // Leaving power-down, every channel stays open for the wake interval
        select_channel(1'b0, 3'd0);
        shift_frame(4, 8'b1011);
        wake_edge = edge_count + 1;
        while (edge_count < wake_edge + WAKE_TICKS - 1) begin
            tick();
            if (sel !== 8'h00 || en !== 1'b1 || connect !== 1'b0)
                fail($sformatf("wake interval, edge %0d: expected sel=00000000 en=1 connect=0", edge_count - wake_edge));
        end
        tick();
        expect_lines("end of wake interval", 8'h08, 1'b1, 1'b1, 1'b0, 1'b0);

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
        expect_lines("power-down", 8'h00, 1'b0, 1'b0, 1'b0, 1'b0);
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

        // --------------------------------------------------------------
        // Mode changes
        // --------------------------------------------------------------

        // Sense on channel 3, then force on the same channel keeps its sel bit
        select_channel(1'b1, 3'd3);
        expect_readback_all("sense, channel 3", 7, 6'b1011_01);
        change_mode("sense to force, same channel", 6'b10_1011,
                    8'h08, 1'b0, 1'b0, 1'b1, 8'h08, 1'b0, 1'b1, 1'b1);

        // Force to sense on the same channel, where only connect closes
        change_mode("force to sense, same channel", 6'b01_1011,
                    8'h08, 1'b0, 1'b0, 1'b1, 8'h08, 1'b1, 1'b0, 1'b0);

        // Sense to force on another channel, the channel two cycles behind the switch
        force_new_channel("sense to force, new channel", 6'b11_1101, 1'b0);

        // Force to force on another channel, with the force switch left closed
        force_new_channel("force to force, new channel", 6'b10_1110, 1'b1);

        // Force, same channel, connect toggled
        change_mode("force, connect raised", 6'b11_1110,
                    8'h40, 1'b0, 1'b1, 1'b1, 8'h40, 1'b1, 1'b1, 1'b1);
        change_mode("force, connect held", 6'b11_1110,
                    8'h40, 1'b1, 1'b1, 1'b1, 8'h40, 1'b1, 1'b1, 1'b1);
        change_mode("force, connect dropped", 6'b10_1110,
                    8'h40, 1'b0, 1'b1, 1'b1, 8'h40, 1'b0, 1'b1, 1'b1);

        // Force to sense on another channel with a four-bit frame
        shift_frame(4, 8'b1010);
        tick();
        expect_lines("force to sense by four bits, select edge", 8'h00, 1'b1, 1'b0, 1'b0, 1'b1);
        tick();
        expect_lines("force to sense by four bits, one edge later", 8'h00, 1'b1, 1'b0, 1'b0, 1'b1);
        tick();
        expect_lines("force to sense by four bits, end", 8'h04, 1'b1, 1'b1, 1'b0, 1'b0);
        ticks(2);
        expect_readback("four-bit readback after force", 4'b1010);

        // Sense, same channel, connect toggled
        change_mode("sense, connect dropped", 6'b00_1010,
                    8'h04, 1'b0, 1'b0, 1'b0, 8'h04, 1'b0, 1'b0, 1'b0);
        change_mode("sense, connect raised", 6'b01_1010,
                    8'h04, 1'b0, 1'b0, 1'b0, 8'h04, 1'b1, 1'b0, 1'b0);
        change_mode("sense, connect held", 6'b01_1010,
                    8'h04, 1'b1, 1'b0, 1'b0, 8'h04, 1'b1, 1'b0, 1'b0);

        // A four-bit frame for the selected channel opens it as it always has
        shift_frame(4, 8'b1010);
        tick();
        expect_lines("four-bit frame, same channel, select edge", 8'h00, 1'b1, 1'b0, 1'b0, 1'b0);
        ticks(2);
        expect_lines("four-bit frame, same channel, end", 8'h04, 1'b1, 1'b1, 1'b0, 1'b0);

        // Frames within the wake interval find no completed selection
        select_channel(1'b0, 3'd0);
        shift_frame(4, 8'b1001);
        tick();
        shift_frame(6, 8'b10_1001);
        tick();
        expect_lines("force frame in the wake interval, select edge", 8'h00, 1'b1, 1'b0, 1'b0, 1'b1);
        shift_frame(6, 8'b01_1001);
        tick();
        expect_lines("sense frame in the wake interval, select edge", 8'h00, 1'b1, 1'b0, 1'b0, 1'b1);
        finish_selection();
        expect_lines("end of the wake interval after force and sense frames", 8'h02, 1'b1, 1'b1, 1'b0, 1'b0);

        // Power-down from force, all lines at once
        select_mode(1'b1, 1'b1, 1'b1, 3'd7);
        expect_lines("force, channel 7", 8'h80, 1'b1, 1'b1, 1'b1, 1'b1);
        shift_frame(4, 8'b0111);
        tick();
        expect_lines("power-down from force", 8'h00, 1'b0, 1'b0, 1'b0, 1'b0);
        ticks(2);
        expect_readback_all("readback in power-down", 8, 6'b0111_00);

        // Leaving power-down into force
        shift_frame(6, 8'b10_1100);
        wake_edge = edge_count + 1;
        tick();
        expect_lines("wake into force, select edge", 8'h00, 1'b1, 1'b0, 1'b0, 1'b1);
        while (edge_count < wake_edge + WAKE_TICKS - 1) begin
            tick();
            if (sel !== 8'h00 || force_line !== 1'b0 || mute !== 1'b1)
                fail($sformatf("wake into force, edge %0d: expected sel=00000000 force=0 mute=1", edge_count - wake_edge));
        end
        tick();
        expect_lines("wake into force, end of the wake interval", 8'h00, 1'b1, 1'b0, 1'b1, 1'b1);
        tick();
        expect_lines("wake into force, one edge after the force switch", 8'h00, 1'b1, 1'b0, 1'b1, 1'b1);
        tick();
        expect_lines("wake into force, end", 8'h10, 1'b1, 1'b0, 1'b1, 1'b1);

        // A six-bit frame with enable clear is power-down, force and connect ignored
        shift_frame(6, 8'b11_0101);
        tick();
        expect_lines("six-bit power-down", 8'h00, 1'b0, 1'b0, 1'b0, 1'b0);
        ticks(WAKE_TICKS + 2);
        expect_lines("after six-bit power-down", 8'h00, 1'b0, 1'b0, 1'b0, 1'b0);
        expect_readback_all("readback after six-bit power-down", 7, 6'b0101_00);

        // --------------------------------------------------------------
        // Channel behind the force switch
        // --------------------------------------------------------------

        // The readback is not ready while the force switch is closed alone
        select_channel(1'b1, 3'd2);
        shift_frame(6, 8'b11_1101);
        ticks(3);
        expect_lines("force switch closed alone", 8'h00, 1'b1, 1'b0, 1'b1, 1'b1);
        expect_readback_all("readback with the force switch closed alone", 7, 6'b0101_10);
        expect_lines("channel closed during the readback", 8'h20, 1'b1, 1'b1, 1'b1, 1'b1);
        expect_readback_all("readback once the channel is closed", 7, 6'b1101_11);

        // Select edges one cycle after the force switch has closed at the end of
        // the wake interval. Only the wake interval is long enough for a frame
        // to end there.
        for (int code = 0; code < 3; code++) begin
            select_channel(1'b0, 3'd0);
            shift_frame(6, 8'b11_1011);
            wake_edge = edge_count + 1;
            while (edge_count < wake_edge + WAKE_TICKS - (code == 2 ? 6 : 4))
                tick();
            case (code)
                0: shift_frame(4, 8'b1110);
                1: shift_frame(4, 8'b0110);
                2: shift_frame(6, 8'b10_1110);
            endcase
            expect_lines($sformatf("frame %0d behind the force switch, last bit", code),
                         8'h00, 1'b1, 1'b0, 1'b1, 1'b1);
            tick();
            ticks(2);
            case (code)
                0: expect_lines("sense frame behind the force switch", 8'h40, 1'b1, 1'b1, 1'b0, 1'b0);
                1: expect_lines("power-down behind the force switch", 8'h00, 1'b0, 1'b0, 1'b0, 1'b0);
                2: expect_lines("force frame behind the force switch, end of its open interval",
                                8'h00, 1'b1, 1'b0, 1'b1, 1'b1);
            endcase
            ticks(2);
            case (code)
                0: expect_readback_all("readback after sense behind the force switch", 7, 6'b1110_01);
                1: expect_readback_all("readback after power-down behind the force switch", 7, 6'b0110_00);
                2: begin
                    expect_lines("force frame behind the force switch, end", 8'h40, 1'b1, 1'b0, 1'b1, 1'b1);
                    expect_readback_all("readback after force behind the force switch", 7, 6'b1110_10);
                end
            endcase
        end

        // Reset with the force switch closed alone, one and two edges after it
        // closed, from sense and from force
        for (int trial = 0; trial < 4; trial++) begin
            select_mode(1'(trial), 1'b1, 1'b1, 3'd1);
            shift_frame(6, 8'b11_1110);
            ticks(3 + trial / 2);
            expect_lines($sformatf("force switch closed alone before reset %0d", trial),
                         8'h00, 1'b1, 1'b0, 1'b1, 1'b1);
            reset_pulse();
            ticks(4);
            expect_lines($sformatf("reset %0d with the force switch closed alone", trial),
                         8'h00, 1'b0, 1'b0, 1'b0, 1'b0);
            expect_readback_all($sformatf("readback after reset %0d with the force switch closed alone", trial),
                                7, 6'b0);
            select_mode(1'b1, 1'b1, 1'b1, 3'd6);
            expect_lines($sformatf("force after reset %0d with the force switch closed alone", trial),
                         8'h40, 1'b1, 1'b1, 1'b1, 1'b1);
        end

        // Seven- and eight-bit frames keep the state in each mode
        for (int mode = 0; mode < 4; mode++) begin
            select_mode(1'(mode >> 1), 1'(mode), 1'b1, 3'(mode + 2));
            saved_sel     = sel;
            saved_connect = connect;
            saved_force   = force_line;
            saved_mute    = mute;
            for (int length = 7; length <= 8; length++) begin
                shift_frame(length, 8'($urandom(seed)) | 8'h08);
                seed = seed + 7919;
                ticks(3);
                expect_lines($sformatf("%0d-bit frame in mode %0d", length, mode),
                             saved_sel, 1'b1, saved_connect, saved_force, saved_mute);
                shift_frame(length, {1'(length == 8), 1'b0, 3'b111, 3'(mode + 3)});
                ticks(3);
                expect_lines($sformatf("%0d-bit frame with a six-bit code in mode %0d", length, mode),
                             saved_sel, 1'b1, saved_connect, saved_force, saved_mute);
            end
            expect_readback_all($sformatf("readback after long frames in mode %0d", mode), 8,
                                {1'b1, 3'(mode + 2), saved_force, saved_connect});
            expect_readback($sformatf("four-bit readback in mode %0d", mode), {1'b1, 3'(mode + 2)});
        end

        // --------------------------------------------------------------
        // Resets in each mode
        // --------------------------------------------------------------

        for (int mode = 0; mode < 4; mode++) begin
            select_mode(1'(mode >> 1), 1'(mode), 1'b1, 3'(7 - mode));
            reset_pulse();
            ticks(3);
            expect_lines($sformatf("reset in mode %0d", mode), 8'h00, 1'b0, 1'b0, 1'b0, 1'b0);
            expect_readback_all($sformatf("readback after reset in mode %0d", mode), 7, 6'b0);
            select_channel(1'b1, 3'd1);
            expect_lines($sformatf("sense after reset in mode %0d", mode), 8'h02, 1'b1, 1'b1, 1'b0, 1'b0);
        end

        // Reset in the open interval of each change between modes
        for (int change = 0; change < 4; change++) begin
            select_mode(1'(change >> 1), 1'b1, 1'b1, 3'd5);
            shift_frame(6, {2'b0, !1'(change >> 1), 1'b1, 1'b1, 3'(change == 0 ? 5 : 6)});
            ticks(1 + change % 2);
            reset_pulse();
            ticks(4);
            expect_lines($sformatf("reset in mode change %0d", change), 8'h00, 1'b0, 1'b0, 1'b0, 1'b0);
        end

        // Reset after each bit of a six-bit frame, then the rest of the frame,
        // which acts only where four bits remain
        for (int bit_count = 1; bit_count <= 6; bit_count++) begin
            reset_pulse();
            select_mode(1'b1, 1'b0, 1'b1, 3'd4);
            cs_n = 1'b0;
            for (int i = 5; i >= 6 - bit_count; i--) begin
                sdi = 1'(6'b10_1011 >> i);
                tick();
            end
            reset_pulse();
            expect_lines($sformatf("reset after bit %0d of six", bit_count), 8'h00, 1'b0, 1'b0, 1'b0, 1'b0);
            cs_n = 1'b0;
            for (int i = 5 - bit_count; i >= 0; i--) begin
                sdi = 1'(6'b10_1011 >> i);
                tick();
            end
            cs_n = 1'b1;
            ticks(WAKE_TICKS + 3);
            if (bit_count == 2)
                expect_lines("rest of frame after reset at bit 2", 8'h08, 1'b1, 1'b1, 1'b0, 1'b0);
            else
                expect_lines($sformatf("rest of frame after reset at bit %0d", bit_count), 8'h00, 1'b0, 1'b0, 1'b0, 1'b0);
        end

        // --------------------------------------------------------------
        // Random frames and resets against the model
        // --------------------------------------------------------------

        reset_pulse();
        for (int step = 0; step < 1500; step++) begin
            int         length;
            int         idle;
            logic [7:0] bits;

            length = 1 + ($urandom(seed) % 8);
            seed   = seed + 7919;
            if (($urandom(seed) % 2) == 0)
                length = 4 + 2 * ($urandom(seed) % 2);
            seed   = seed + 7919;
            bits   = 8'($urandom(seed));
            seed   = seed + 7919;

            // Half the long frames name the channel already held, to reach keep
            if (length == 6 && ($urandom(seed) % 2) == 0)
                bits[2:0] = model_channel;
            seed   = seed + 7919;
            if (length >= 4 && ($urandom(seed) % 4) != 0)
                bits[3] = 1'b1;
            seed   = seed + 7919;
            shift_frame(length, bits);

            idle = $urandom(seed) % 5;
            seed = seed + 7919;
            if (($urandom(seed) % 8) == 0)
                idle = WAKE_TICKS + 3;
            seed = seed + 7919;
            ticks(idle);
            if (($urandom(seed) % 41) == 0)
                reset_pulse();
            seed = seed + 7919;
        end

        count_unknown("end");
        $display("edges = %0d", edge_count);
        $display("mode_changes = %0d", mode_changes);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
