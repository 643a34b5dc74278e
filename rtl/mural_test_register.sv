`timescale 1ns/1ps
// ----------------------------------------------------------------------
// mural_test_register.sv   serial channel select with break-before-make
// ----------------------------------------------------------------------

module mural_test_register (
    input  logic       sclk,
    input  logic       rst_n,
    input  logic       cs_n,
    input  logic       sdi,
    output logic       sdo,
    output logic [7:0] sel,
    output logic       en
);

    localparam int FRAME_BITS = 4;
    localparam int OPEN_TICKS = 2;
    localparam int WAKE_TICKS = 32;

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
    logic       ready;

    always_ff @(posedge sclk or negedge rst_n)
        if (!rst_n) sync <= '0;
        else        sync <= {sync[0], 1'b1};

    assign ready = sync[1];

    // ------------------------------------------------------------------
    // Frame stage
    // ------------------------------------------------------------------

    logic [2:0] count;
    logic [3:0] shift;
    logic       select;

    always_ff @(posedge sclk or negedge rst_n)
        if (!rst_n) begin
            count <= '0;
            shift <= '0;
        end else if (cs_n) begin
            count <= '0;
        end else begin
            shift <= {shift[2:0], sdi};
            if (count <= 3'(FRAME_BITS))
                count <= count + 3'd1;
        end

    assign select = cs_n && (count == 3'(FRAME_BITS));

    // ------------------------------------------------------------------
    // Select stage
    // ------------------------------------------------------------------

    logic [2:0] channel;
    logic [1:0] pending;
    logic [4:0] awake;
    logic       warm;
    logic [3:0] readback;
    logic [2:0] channel_next;
    logic       connected_next;
    logic [7:0] onehot;

    // Decoder feeds only the D inputs of sel, to avoid glitches on a switch
    assign onehot = 8'd1 << channel;

    // A channel closes no earlier than WAKE_TICKS edges after the frame that left
    // power-down, because the bias starts in up to 1.1 us and the buffer must then
    // slew its output down from vdd. A channel closed earlier is kicked by that slew.
    assign warm = (awake == 5'(WAKE_TICKS - 1));

    assign channel_next   = select ? shift[2:0] : channel;
    assign connected_next = !select && (((pending == 2'd1) && warm) || (sel != '0));

    always_ff @(posedge sclk or negedge ready)
        if (!ready) begin
            en      <= 1'b0;
            channel <= '0;
            pending <= '0;
            awake   <= '0;
            sel     <= '0;
        end else if (select) begin
            en      <= shift[3];
            channel <= shift[2:0];
            pending <= shift[3] ? 2'(OPEN_TICKS) : 2'd0;
            sel     <= '0;
            if (!shift[3] || !en)
                awake <= '0;
            else if (!warm)
                awake <= awake + 5'd1;
        end else begin
            if (en && !warm)
                awake <= awake + 5'd1;
            if (pending > 2'd1)
                pending <= pending - 2'd1;
            else if (pending == 2'd1 && warm) begin
                pending <= 2'd0;
                sel     <= onehot;
            end
        end

    // ------------------------------------------------------------------
    // Readback
    // ------------------------------------------------------------------

    // Loaded from the next state, so that the edge which opens every
    // channel already reads back as not connected.
    always_ff @(posedge sclk or negedge ready)
        if (!ready)     readback <= '0;
        else if (cs_n)  readback <= {connected_next, channel_next};
        else            readback <= {readback[2:0], 1'b0};

    assign sdo = readback[3];

endmodule
