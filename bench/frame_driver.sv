// Bench-only top for the ngspice co-simulation: seq reading all four
// channels, with a convert pulse every 100 counted clock cycles from the
// first edge at which ready is high

`timescale 1ns / 1ns

module frame_driver (
    output logic trk,
    output logic sel1,
    output logic sel2,
    output logic sel3,
    output logic sel4,
    output logic on1,
    output logic on2,
    output logic on3,
    output logic on4,
    output logic first1,
    output logic first2,
    output logic first3,
    output logic first4,
    output logic ready,
    output logic busy,
    output logic overrun,
    output logic convert
);

    logic clk, rst_n;

    bench_clock clock (
        .clk   (clk),
        .rst_n (rst_n)
    );

    localparam int FRAME_CYCLES = 100;
    localparam int PULSE_CYCLES = 2;

    // The first convert is raised on the edge at which ready is first seen
    // high, so seq takes it one edge later, and every later one 100 edges on.
    logic       started;
    int         since_start;
    logic [3:0] sel, on, first;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            started     <= 1'b0;
            since_start <= 0;
            convert     <= 1'b0;
        end else if (!started) begin
            started     <= ready;
            since_start <= 0;
            convert     <= ready;
        end else begin
            since_start <= since_start + 1;
            convert     <= ((since_start + 1) % FRAME_CYCLES) < PULSE_CYCLES;
        end
    end

    seq sequencer (
        .clk      (clk),
        .rst_n    (rst_n),
        .convert  (convert),
        .standby  (1'b0),
        .channels (4'b1111),
        .trk      (trk),
        .sel      (sel),
        .busy     (busy),
        .overrun  (overrun),
        .on       (on),
        .first    (first),
        .ready    (ready)
    );

    assign {sel4, sel3, sel2, sel1}         = sel;
    assign {on4, on3, on2, on1}             = on;
    assign {first4, first3, first2, first1} = first;

endmodule
