`timescale 1ns/1ps
// ----------------------------------------------------------------------
// mural_test_register.sv   serial channel and mode select, break-before-make
// ----------------------------------------------------------------------

module mural_test_register (
    input  logic       sclk,
    input  logic       rst_n,
    input  logic       cs_n,
    input  logic       sdi,
    output logic       sdo,
    output logic [7:0] sel,
    output logic       en,
    output logic       connect,
    output logic       force_on,
    output logic       mute
);

    localparam int SHORT_FRAME = 4;
    localparam int LONG_FRAME  = 6;
    localparam int OPEN_TICKS  = 2;
    localparam int WAKE_TICKS  = 32;

    // ------------------------------------------------------------------
    // Reset synchroniser
    // ------------------------------------------------------------------

    // The register is ready for the first frame without extra sclk edges.
    // Only the select stage waits for the two synchroniser flops, and a
    // four-bit frame has completed them by its second bit. The frame stage
    // is released by rst_n itself, which is safe while cs_n is high or sclk
    // is low at the release, because with cs_n high its next state equals
    // its reset state. Releasing rst_n with cs_n low and sclk running is
    // outside this rule, because bits of that frame can then be missed.
    logic [1:0] sync;
    logic       released;

    always_ff @(posedge sclk or negedge rst_n)
        if (!rst_n) sync <= '0;
        else        sync <= {sync[0], 1'b1};

    assign released = sync[1];

    // ------------------------------------------------------------------
    // Frame stage
    // ------------------------------------------------------------------

    // count stops at 7, which stands for seven bits or more
    logic [2:0] count;
    logic [5:0] shift;
    logic       long_frame;
    logic       select;

    always_ff @(posedge sclk or negedge rst_n)
        if (!rst_n) begin
            count <= '0;
            shift <= '0;
        end else if (cs_n) begin
            count <= '0;
        end else begin
            shift <= {shift[4:0], sdi};
            if (count != 3'd7)
                count <= count + 3'd1;
        end

    assign long_frame = cs_n && (count == 3'(LONG_FRAME));
    assign select     = long_frame || (cs_n && (count == 3'(SHORT_FRAME)));

    // Frame fields
    logic       frame_enable;
    logic [2:0] frame_channel;
    logic       frame_force;
    logic       frame_connect;

    assign frame_enable  = shift[3];
    assign frame_channel = shift[2:0];
    assign frame_force   = long_frame && shift[5];
    assign frame_connect = !long_frame || shift[4];

    // ------------------------------------------------------------------
    // Select stage
    // ------------------------------------------------------------------

    logic [2:0] channel,        channel_next;
    logic [1:0] pending,        pending_next;
    logic       staged,         staged_next;
    logic [4:0] awake,          awake_next;
    logic       target_force,   target_force_next;
    logic       target_connect, target_connect_next;
    logic       en_next;
    logic [7:0] sel_next;
    logic       connect_next;
    logic       force_next;
    logic       mute_next;
    logic       ready_next;
    logic       warm;
    logic       keep;
    logic [7:0] onehot;
    logic [5:0] readback;

    // Every switch line is a flop, and the decoders feed only D inputs, to
    // avoid glitches on a switch
    assign onehot = 8'd1 << channel;

    // A channel closes no earlier than WAKE_TICKS edges after the frame that left
    // power-down, because the bias starts in up to 1.1 us and the buffer must then
    // slew its output down from vdd. A channel closed earlier is kicked by that slew.
    assign warm = (awake == 5'(WAKE_TICKS - 1));

    // A six-bit frame for the channel already selected leaves its mux-side
    // gate and shunt alone, so that only the node-side gate can switch
    assign keep = long_frame && en && (sel != '0) && (frame_channel == channel);

    // The output stage (mute low) and the force switch are never on
    // together. Entering force raises mute at the select edge and closes the
    // switch at the end of the open interval, and leaving force does the reverse.
    // A force frame that does not keep its channel (staged) closes the switch
    // first and raises sel and connect one open interval later, so that the
    // tester can pull the mux node away from the last node's level. A mux-side
    // gate that closes with the mux node 0.6 V above its node lets the middle
    // p-well forward-bias into the node.
    always_comb begin
        en_next             = en;
        channel_next        = channel;
        pending_next        = pending;
        staged_next         = staged;
        awake_next          = awake;
        target_force_next   = target_force;
        target_connect_next = target_connect;
        sel_next            = sel;
        connect_next        = connect;
        force_next          = force_on;
        mute_next           = mute;

        if (select && !frame_enable) begin
            // Power-down
            en_next             = 1'b0;
            channel_next        = frame_channel;
            pending_next        = '0;
            staged_next         = 1'b0;
            awake_next          = '0;
            target_force_next   = 1'b0;
            target_connect_next = 1'b0;
            sel_next            = '0;
            connect_next        = 1'b0;
            force_next          = 1'b0;
            mute_next           = 1'b0;
        end else if (select) begin
            // New selection
            en_next             = 1'b1;
            channel_next        = frame_channel;
            pending_next        = 2'(OPEN_TICKS);
            staged_next         = frame_force && !keep;
            target_force_next   = frame_force;
            target_connect_next = frame_connect;
            if (!en)
                awake_next = '0;
            else if (!warm)
                awake_next = awake + 5'd1;
            if (!keep)
                sel_next = '0;
            connect_next = keep && connect && frame_connect;
            if (frame_force)
                mute_next = 1'b1;
            else
                force_next = 1'b0;
        end else begin
            // Open interval
            if (en && !warm)
                awake_next = awake + 5'd1;
            if (pending > 2'd1) begin
                pending_next = pending - 2'd1;
            end else if (pending == 2'd1 && warm && staged) begin
                pending_next = 2'(OPEN_TICKS);
                staged_next  = 1'b0;
                force_next   = 1'b1;
            end else if (pending == 2'd1 && warm) begin
                pending_next = '0;
                sel_next     = onehot;
                connect_next = target_connect;
                force_next   = target_force;
                mute_next    = target_force;
            end
        end
    end

    assign ready_next = en_next && (pending_next == '0);

    always_ff @(posedge sclk or negedge released)
        if (!released) begin
            en             <= 1'b0;
            channel        <= '0;
            pending        <= '0;
            staged         <= 1'b0;
            awake          <= '0;
            target_force   <= 1'b0;
            target_connect <= 1'b0;
            sel            <= '0;
            connect        <= 1'b0;
            force_on       <= 1'b0;
            mute           <= 1'b0;
        end else begin
            en             <= en_next;
            channel        <= channel_next;
            pending        <= pending_next;
            staged         <= staged_next;
            awake          <= awake_next;
            target_force   <= target_force_next;
            target_connect <= target_connect_next;
            sel            <= sel_next;
            connect        <= connect_next;
            force_on       <= force_next;
            mute           <= mute_next;
        end

    // ------------------------------------------------------------------
    // Readback
    // ------------------------------------------------------------------

    // Loaded from the next state, so that the edge which opens every
    // channel already reads back as not ready.
    always_ff @(posedge sclk or negedge released)
        if (!released)  readback <= '0;
        else if (cs_n)  readback <= {ready_next, channel_next, force_next, connect_next};
        else            readback <= {readback[4:0], 1'b0};

    assign sdo = readback[5];

endmodule
