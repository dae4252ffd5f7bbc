// Bench-only top for the ngspice co-simulation: seq with a convert pulse
// every 100 counted clock cycles

`timescale 1ns / 1ps

module frame_driver (
    input  logic clk,
    input  logic rst_n,
    output logic trk,
    output logic sel1,
    output logic sel2,
    output logic sel3,
    output logic sel4,
    output logic busy,
    output logic overrun,
    output logic convert
);

    // Counted edge c is the c-th rising clk edge after rst_n rises. The
    // convert pulse rises on counted edges 100 m + 99, so seq samples it on
    // counted edge 100 (m + 1), which is cycle 0 of frame m.
    localparam int FRAME_CYCLES = 100;
    localparam int PULSE_CYCLES = 2;

    int unsigned counted;
    logic [3:0]  sel;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            counted <= 0;
            convert <= 1'b0;
        end else begin
            counted <= counted + 1;
            convert <= ((counted + 1) % FRAME_CYCLES) >= FRAME_CYCLES - 1
                    || ((counted + 1) % FRAME_CYCLES) < PULSE_CYCLES - 1;
        end
    end

    seq sequencer (
        .clk     (clk),
        .rst_n   (rst_n),
        .convert (convert),
        .trk     (trk),
        .sel     (sel),
        .busy    (busy),
        .overrun (overrun)
    );

    assign {sel4, sel3, sel2, sel1} = sel;

endmodule
