// Cycle reference of the slot sequencer, written from its specification

`timescale 1ns / 1ps

module seq_reference (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       convert,
    output logic       trk,
    output logic [3:0] sel,
    output logic       busy,
    output logic       overrun
);

    // frame timing, in cycles from the edge that samples convert
    localparam int TRACK_RISE    = 40;
    localparam int SLOT_PITCH    = 10;
    localparam int SLOT_LENGTH   = 9;
    localparam int LAST_SLOT_END = 3 * SLOT_PITCH + SLOT_LENGTH;
    localparam int FRAME_SPACING = 100;

    // The release of rst_n passes a two-stage synchronizer, so the
    // sequencer samples convert from the third edge after rst_n rises.
    // That first sample cannot make an edge: a convert that is already
    // high at release does not start a frame.
    localparam int RELEASE_EDGES = 2;

    int   release_count;
    logic convert_was_low;
    logic framed;          // a convert accepted since reset
    int   cycle;           // of the frame, saturating at FRAME_SPACING

    always @(posedge clk or negedge rst_n) begin : step
        logic rising;
        int   this_cycle;

        if (!rst_n) begin
            release_count   <= 0;
            convert_was_low <= 1'b0;
            framed          <= 1'b0;
            cycle           <= FRAME_SPACING;
            overrun         <= 1'b0;
        end else if (release_count < RELEASE_EDGES) begin
            release_count <= release_count + 1;
        end else begin
            rising          = convert && convert_was_low;
            this_cycle      = framed ? cycle + 1 : FRAME_SPACING;
            convert_was_low <= !convert;

            if (rising && this_cycle < FRAME_SPACING) begin
                overrun <= 1'b1;
                cycle   <= this_cycle;
            end else if (rising) begin
                framed <= 1'b1;
                cycle  <= 0;
            end else begin
                cycle <= (this_cycle < FRAME_SPACING) ? this_cycle : FRAME_SPACING;
            end
        end
    end

    // outputs of the present cycle
    always @* begin
        trk  = !(framed && cycle < TRACK_RISE);
        busy = framed && cycle < LAST_SLOT_END;
        for (int k = 0; k < 4; k++)
            sel[k] = framed && cycle >= SLOT_PITCH * k
                            && cycle <  SLOT_PITCH * k + SLOT_LENGTH;
    end

endmodule
