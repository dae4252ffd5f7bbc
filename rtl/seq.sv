// Slot sequencer of samux4. A rising edge on convert starts a hold, and
// from then on one counter, restarted at that edge (cycle 0), sets every
// output: trk is low for cycles 0 to 39 and sel[k] is high for cycles 10k
// to 10k + 8. A convert edge that comes less than 100 cycles after the last
// accepted one is ignored and sets the sticky overrun flag.

`timescale 1ns / 1ps

module seq (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       convert,
    output logic       trk,
    output logic [3:0] sel,
    output logic       busy,
    output logic       overrun
);

    localparam logic [6:0] HOLD_CYCLES  = 7'd40;
    localparam logic [6:0] SLOT_CYCLES  = 7'd10;
    localparam logic [6:0] SLOT_WIDTH   = 7'd9;
    localparam logic [6:0] FRAME_CYCLES = 7'd100;
    localparam logic [6:0] IDLE         = 7'd127;

    // reset synchronizer
    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    // convert edge
    // The previous value resets high, so a convert that is already high at
    // reset release is not taken as an edge.
    logic convert_last;
    logic convert_edge;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) convert_last <= 1'b1;
        else          convert_last <= convert;
    end

    assign convert_edge = convert && !convert_last;

    // cycle counter
    // cycle holds the number of the last edge since cycle 0 and stops at
    // IDLE, which is also its reset value so that the first convert is taken.
    logic [6:0] cycle;
    logic [6:0] cycle_next;
    logic       accept;

    assign accept = convert_edge && (cycle >= FRAME_CYCLES - 7'd1);

    always_comb begin
        if (accept)              cycle_next = '0;
        else if (cycle == IDLE)  cycle_next = cycle;
        else                     cycle_next = cycle + 7'd1;
    end

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) cycle <= IDLE;
        else          cycle <= cycle_next;
    end

    // registered outputs
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            trk     <= 1'b1;
            sel     <= '0;
            busy    <= 1'b0;
            overrun <= 1'b0;
        end else begin
            trk  <= (cycle_next >= HOLD_CYCLES);
            busy <= (cycle_next < 7'd4 * SLOT_CYCLES - 7'd1);
            for (int k = 0; k < 4; k++)
                sel[k] <= (cycle_next >= 7'(k) * SLOT_CYCLES)
                       && (cycle_next <  7'(k) * SLOT_CYCLES + SLOT_WIDTH);
            if (convert_edge && !accept)
                overrun <= 1'b1;
        end
    end

endmodule
