// Slot sequencer of samux4. A rising edge on convert starts a hold, in which
// each enabled channel gets a 9-cycle slot, 10 cycles apart in ascending
// order, before trk rises again. Between frames, standby and the channel set
// are taken at every edge and drive the bias bank's switches (on, first), and
// ready stays low after reset and for a while after every change of them. A
// convert edge while busy, within 100 cycles of the last accepted one or
// while not ready is ignored and sets the sticky overrun.

// 1 ns precision, as the co-simulation benches need
`timescale 1ns / 1ns

module seq (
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

    localparam logic [6:0] SLOT_CYCLES  = 7'd10;
    localparam logic [6:0] SLOT_WIDTH   = 7'd9;
    localparam logic [6:0] FRAME_CYCLES = 7'd100;
    localparam logic [6:0] IDLE         = 7'd127;

    // POWER_UP_CYCLES is set from the bias bank's start at the slowest
    // corner, 1.37 us at ss_hot from a 200 ns supply ramp in the bank bench.
    // WAKE_CYCLES covers the bank and the OTAs after a switch moves.
    localparam logic [7:0] POWER_UP_CYCLES = 8'd250;
    localparam logic [7:0] WAKE_CYCLES     = 8'd100;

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

    assign accept = convert_edge && ready && (cycle >= FRAME_CYCLES - 7'd1);

    always_comb begin
        if (accept)              cycle_next = '0;
        else if (cycle == IDLE)  cycle_next = cycle;
        else                     cycle_next = cycle + 7'd1;
    end

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) cycle <= IDLE;
        else          cycle <= cycle_next;
    end

    // channel set of the running frame
    // The set is kept from the accepted convert on, because on may already
    // change at the edge where trk rises.
    logic [3:0] frame_set;
    logic [3:0] frame_set_next;

    assign frame_set_next = accept ? on : frame_set;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) frame_set <= '0;
        else          frame_set <= frame_set_next;
    end

    // slot starts
    logic [6:0] slot_start [4];
    logic [7:0] hold_cycles;

    always_comb begin
        logic [6:0] start;
        start = '0;
        for (int k = 0; k < 4; k++) begin
            slot_start[k] = start;
            if (frame_set_next[k])
                start = start + SLOT_CYCLES;
        end
        hold_cycles = {1'b0, start};
    end

    // bias switches
    // on follows the inputs only at idle edges. When first moves to another
    // channel, the old bit falls one cycle before the new one rises, so that
    // the bank's boost group never joins two outputs.
    logic       idle;
    logic [3:0] on_next;
    logic [3:0] first_wanted;
    logic [3:0] first_next;

    assign idle    = !busy && !accept;
    assign on_next = !idle   ? on
                   : standby ? 4'b0000
                   :           channels;

    // lowest enabled channel
    assign first_wanted = on_next & (~on_next + 4'd1);

    assign first_next = (first != '0 && first_wanted != '0 && first_wanted != first)
                      ? 4'b0000 : first_wanted;

    // wait count for ready
    // One count serves both waits, and a change of the bias never shortens
    // the power-up wait that is still running.
    logic [7:0] wait_count;
    logic [7:0] wait_left;
    logic [7:0] wait_next;
    logic       bias_changed;

    assign bias_changed = (on_next != on) || (first_next != first);
    assign wait_left    = (wait_count == '0) ? '0 : wait_count - 8'd1;
    assign wait_next    = (bias_changed && wait_left < WAKE_CYCLES) ? WAKE_CYCLES : wait_left;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            on         <= '0;
            first      <= '0;
            wait_count <= POWER_UP_CYCLES;
            ready      <= 1'b0;
        end else begin
            on         <= on_next;
            first      <= first_next;
            wait_count <= wait_next;
            ready      <= (wait_next == '0) && (on_next != '0);
        end
    end

    // registered outputs
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            trk     <= 1'b1;
            sel     <= '0;
            busy    <= 1'b0;
            overrun <= 1'b0;
        end else begin
            // The sum is 8 bits wide, so that IDLE + 1 does not wrap to 0.
            trk  <= (cycle_next >= hold_cycles);
            busy <= (cycle_next + 8'd1 < hold_cycles);
            for (int k = 0; k < 4; k++)
                sel[k] <= frame_set_next[k]
                       && (cycle_next >= slot_start[k])
                       && (cycle_next <  slot_start[k] + SLOT_WIDTH);
            if (convert_edge && !accept)
                overrun <= 1'b1;
        end
    end

endmodule
