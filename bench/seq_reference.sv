// Cycle reference of the slot sequencer, written from its specification

`timescale 1ns / 1ps

module seq_reference (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       convert,
    input  logic       standby,
    input  logic [3:0] channels,
    output logic       trk,
    output logic [3:0] sel,
    output logic       busy,
    output logic       overrun,
    output logic [3:0] on,
    output logic [3:0] first,
    output logic       ready
);

    // frame timing, in cycles from the edge that samples convert
    localparam int SLOT_PITCH    = 10;
    localparam int SLOT_LENGTH   = 9;
    localparam int FRAME_SPACING = 100;

    // waits of ready, in edges
    localparam int POWER_UP_EDGES = 250;
    localparam int WAKE_EDGES     = 100;

    // The release of rst_n passes a two-stage synchronizer, so the
    // sequencer samples convert from the third edge after rst_n rises.
    // That first sample cannot make an edge: a convert that is already
    // high at release does not start a frame.
    localparam int RELEASE_EDGES = 2;

    int              release_count;
    logic            convert_was_low;
    logic            framed;         // a convert accepted since reset
    int              cycle;          // of the frame, saturating at FRAME_SPACING
    int              slots;          // in the present frame
    logic [3:0][1:0] slot_channel;   // channel read in each slot
    int              powered_edges;  // since the synchronizer let go, saturating
    int              settled_edges;  // since on or first last moved, saturating

    function automatic logic [3:0] lowest_channel(logic [3:0] set);
        for (int k = 0; k < 4; k++)
            if (set[k])
                return 4'b0001 << k;
        return 4'b0000;
    endfunction

    always @(posedge clk or negedge rst_n) begin : step
        logic       rising;
        logic       accepted;
        logic [3:0] wanted_on;
        logic [3:0] wanted_first;
        logic [3:0] next_on;
        logic [3:0] next_first;
        int         this_cycle;
        int         count;

        if (!rst_n) begin
            release_count   <= 0;
            convert_was_low <= 1'b0;
            framed          <= 1'b0;
            cycle           <= FRAME_SPACING;
            slots           <= 0;
            overrun         <= 1'b0;
            on              <= 4'b0000;
            first           <= 4'b0000;
            powered_edges   <= 0;
            settled_edges   <= 0;
        end else if (release_count < RELEASE_EDGES) begin
            release_count <= release_count + 1;
        end else begin
            rising          = convert && convert_was_low;
            this_cycle      = framed ? cycle + 1 : FRAME_SPACING;
            accepted        = rising && ready && this_cycle >= FRAME_SPACING;
            convert_was_low <= !convert;

            // convert
            if (accepted) begin
                framed <= 1'b1;
                cycle  <= 0;
                count  = 0;
                for (int k = 0; k < 4; k++)
                    if (on[k]) begin
                        slot_channel[count] <= 2'(k);
                        count++;
                    end
                slots <= count;
            end else begin
                cycle <= (this_cycle < FRAME_SPACING) ? this_cycle : FRAME_SPACING;
                if (rising)
                    overrun <= 1'b1;
            end

            // mode inputs, taken when nothing runs
            if (standby || channels == 4'b0000)
                wanted_on = 4'b0000;
            else
                wanted_on = channels;
            next_on = (!busy && !accepted) ? wanted_on : on;

            // The boost moves from one channel to another through a cycle
            // with no first channel at all.
            wanted_first = lowest_channel(next_on);
            if (first == wanted_first || first == 4'b0000 || wanted_first == 4'b0000)
                next_first = wanted_first;
            else
                next_first = 4'b0000;

            on    <= next_on;
            first <= next_first;
            if (next_on != on || next_first != first)
                settled_edges <= 0;
            else if (settled_edges < WAKE_EDGES)
                settled_edges <= settled_edges + 1;
            if (powered_edges < POWER_UP_EDGES)
                powered_edges <= powered_edges + 1;
        end
    end

    // outputs of the present cycle
    always @* begin
        trk   = !(framed && cycle < SLOT_PITCH * slots);
        busy  = framed && cycle < SLOT_PITCH * (slots - 1) + SLOT_LENGTH;
        sel   = 4'b0000;
        for (int slot = 0; slot < 4; slot++)
            if (framed && slot < slots
                    && cycle >= SLOT_PITCH * slot
                    && cycle <  SLOT_PITCH * slot + SLOT_LENGTH)
                sel[slot_channel[slot]] = 1'b1;
        ready = powered_edges >= POWER_UP_EDGES && settled_edges >= WAKE_EDGES && on != 4'b0000;
    end

endmodule
