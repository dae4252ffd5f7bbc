// Bench clock and reset of the co-simulation drivers, set from plusargs

// Every module in the co-simulation keeps a 1 ns precision. The Icarus
// shim reports an error when ngspice backs up by more than one tick behind
// the logic, which it does after an output moves in a busy step, and every
// edge here lies on whole nanoseconds.
`timescale 1ns / 1ns

module bench_clock (
    output logic clk,
    output logic rst_n
);

    localparam real PERIOD      = 10.0;
    localparam real STOP_LENGTH = 400.0;

    // Edge n rises at 5 + 10 (n - 1) ns, later by 400 ns for every stop
    // before it. rst_n rises 1 ns after the falling edge that follows edge
    // +reset_edge, and +stopK=E holds the clock low for 400 ns after edge E.
    int reset_edge = 2;
    int stop1 = 0, stop2 = 0, stop3 = 0, stop4 = 0;

    initial begin
        void'($value$plusargs("reset_edge=%d", reset_edge));
        void'($value$plusargs("stop1=%d", stop1));
        void'($value$plusargs("stop2=%d", stop2));
        void'($value$plusargs("stop3=%d", stop3));
        void'($value$plusargs("stop4=%d", stop4));

        clk   = 1'b0;
        rst_n = 1'b0;
        #(PERIOD / 2);
        for (int n = 1; ; n++) begin
            clk = 1'b1;
            #(PERIOD / 2) clk = 1'b0;
            if (n == reset_edge)
                rst_n <= #(PERIOD / 10) 1'b1;
            #(PERIOD / 2);
            if (n == stop1 || n == stop2 || n == stop3 || n == stop4)
                #(STOP_LENGTH);
        end
    end

endmodule
