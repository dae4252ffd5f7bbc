// Bench-only top for the modes bench: a four-channel frame, standby with
// channels 2 and 3 written during it, the wake-up, the judged frame at the
// first ready edge and one reference frame 100 cycles later

`timescale 1ns / 1ns

module modes_driver (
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

    // schedule, in cycles from the four-channel frame's convert
    localparam int STANDBY_RAISE  = 45;
    localparam int CHANNELS_WRITE = 95;
    localparam int STANDBY_DROP   = 145;
    localparam int FRAME_CYCLES   = 100;

    typedef enum logic [2:0] {
        POWER_UP, FULL_FRAME, WAKE, JUDGED_FRAME, REFERENCE_FRAME
    } step_type;

    step_type   step;
    int         count;
    logic       standby;
    logic [3:0] channels;
    logic [3:0] sel, on, first;

    // Each convert is raised for one edge and taken by seq at the next.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            step     <= POWER_UP;
            count    <= 0;
            convert  <= 1'b0;
            standby  <= 1'b0;
            channels <= 4'b1111;
        end else begin
            count   <= count + 1;
            convert <= 1'b0;
            case (step)
                POWER_UP:
                    if (ready) begin
                        convert <= 1'b1;
                        count   <= 0;
                        step    <= FULL_FRAME;
                    end
                FULL_FRAME: begin
                    if (count == STANDBY_RAISE)  standby  <= 1'b1;
                    if (count == CHANNELS_WRITE) channels <= 4'b0110;
                    if (count == STANDBY_DROP) begin
                        standby <= 1'b0;
                        step    <= WAKE;
                    end
                end
                WAKE:
                    if (ready) begin
                        convert <= 1'b1;
                        count   <= 0;
                        step    <= JUDGED_FRAME;
                    end
                JUDGED_FRAME:
                    if (count == FRAME_CYCLES - 1) begin
                        convert <= 1'b1;
                        step    <= REFERENCE_FRAME;
                    end
                default: ;
            endcase
        end
    end

    seq sequencer (
        .clk      (clk),
        .rst_n    (rst_n),
        .convert  (convert),
        .standby  (standby),
        .channels (channels),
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
