// Co-simulation top: seq drives phase_gen, and the cycle reference checks
// the phases that come back

`timescale 1ns / 1ps

module seq_cosim (
    input  logic clk,
    input  logic p1p,
    input  logic p1,
    input  logic p2,
    input  logic en1,
    input  logic en2,
    input  logic en3,
    input  logic en4,
    output logic trk,
    output logic sel1,
    output logic sel2,
    output logic sel3,
    output logic sel4,
    // for the deck's timing table
    output logic convert,
    output logic busy
);

    // stimulus, in rising clk edges counted from 1
    // A convert is taken from the 253rd edge after rst_n rises, once the
    // power-up count has run out.
    localparam int RELEASE_EDGE  = 2;
    localparam int FIRST_FRAME   = 260;
    localparam int EARLY_CONVERT = 320;  // 60 cycles into the first frame
    localparam int SECOND_FRAME  = 360;
    localparam int RESET_EDGE    = 375;  // rst_n falls half a cycle later, in slot 2
    localparam int RESET_RELEASE = 378;
    localparam int THIRD_FRAME   = 640;
    localparam int SET_EDGE      = 650;  // taken where the third frame's trk rises
    localparam int FOURTH_FRAME  = 790;  // channels 2 and 3, once ready again
    localparam int PULSE_CYCLES  = 2;
    localparam int CHECK_FROM    = 3;
    localparam int REPORT_EDGE   = 830;
    localparam int REPORT_LIMIT  = 20;

    int         edge_number = 0;
    logic       rst_n       = 1'b0;
    logic       standby     = 1'b0;
    logic [3:0] channels    = 4'b1111;
    logic [3:0] sel, on, first;
    logic       overrun, ready;
    logic       trk_expected, busy_expected, overrun_expected, ready_expected;
    logic [3:0] sel_expected, on_expected, first_expected;
    int         checked     = 0;
    int         failures    = 0;

    function automatic logic convert_high(int number);
        return (number >= FIRST_FRAME   && number < FIRST_FRAME   + PULSE_CYCLES)
            || (number >= EARLY_CONVERT && number < EARLY_CONVERT + PULSE_CYCLES)
            || (number >= SECOND_FRAME  && number < SECOND_FRAME  + PULSE_CYCLES)
            || (number >= THIRD_FRAME   && number < THIRD_FRAME   + PULSE_CYCLES)
            || (number >= FOURTH_FRAME  && number < FOURTH_FRAME  + PULSE_CYCLES);
    endfunction

    initial convert = 1'b0;

    // The run script waits for this file to know that vvp has started.
    initial begin
        int started;
        started = $fopen("cosim_started", "w");
        $fclose(started);
    end

    // convert is set one edge ahead of the edge that samples it, which is
    // cycle 0 of a frame
    always @(posedge clk) begin
        edge_number = edge_number + 1;
        convert <= convert_high(edge_number + 1);
        if (edge_number + 1 == SET_EDGE)
            channels <= 4'b0110;
        if (edge_number == RELEASE_EDGE || edge_number == RESET_RELEASE)
            rst_n <= 1'b1;
        if (edge_number == REPORT_EDGE) begin
            $display("cosim_cycles = %0d", checked);
            $display("cosim_failures = %0d", failures);
        end
    end

    always @(negedge clk)
        if (edge_number == RESET_EDGE)
            rst_n <= 1'b0;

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

    assign {sel4, sel3, sel2, sel1} = sel;

    seq_reference reference (
        .clk      (clk),
        .rst_n    (rst_n),
        .convert  (convert),
        .standby  (standby),
        .channels (channels),
        .trk      (trk_expected),
        .sel      (sel_expected),
        .busy     (busy_expected),
        .overrun  (overrun_expected),
        .on       (on_expected),
        .first    (first_expected),
        .ready    (ready_expected)
    );

    // checks at mid-cycle
    // The phases arrive through bridges that read a level between 10% and
    // 90% of the supply as unknown, so a phase still in transition fails.
    task automatic check(string name, logic actual, logic expected);
        if (actual !== expected) begin
            failures++;
            if (failures <= REPORT_LIMIT)
                $display("cosim mismatch at %0.1f ns, edge %0d: %s is %b, reference %b",
                         $realtime, edge_number, name, actual, expected);
        end
    endtask

    always @(negedge clk) begin
        if (edge_number >= CHECK_FROM && edge_number < REPORT_EDGE) begin
            checked++;
            check("p1p", p1p, trk_expected);
            check("p1", p1, trk_expected);
            check("p2", p2, !trk_expected);
            check("en1", en1, sel_expected[0] && !trk_expected);
            check("en2", en2, sel_expected[1] && !trk_expected);
            check("en3", en3, sel_expected[2] && !trk_expected);
            check("en4", en4, sel_expected[3] && !trk_expected);
            check("trk", trk, trk_expected);
            for (int k = 0; k < 4; k++)
                check($sformatf("sel[%0d]", k), sel[k], sel_expected[k]);
            check("busy", busy, busy_expected);
            check("overrun", overrun, overrun_expected);
            for (int k = 0; k < 4; k++) begin
                check($sformatf("on[%0d]", k), on[k], on_expected[k]);
                check($sformatf("first[%0d]", k), first[k], first_expected[k]);
            end
            check("ready", ready, ready_expected);
        end
    end

endmodule
