// Self-checking bench of the slot sequencer against its cycle reference

`timescale 1ns / 1ps

module seq_tb;

    localparam real PERIOD        = 10.0;
    localparam int  RANDOM_CYCLES = 40000;
    localparam int  CONVERT_SEED  = 1;
    localparam int  RESET_SEED    = 2;
    localparam int  REPORT_LIMIT  = 20;

    logic       clk     = 1'b0;
    logic       rst_n   = 1'b1;
    logic       convert = 1'b0;
    logic       trk, busy, overrun;
    logic [3:0] sel;
    logic       trk_expected, busy_expected, overrun_expected;
    logic [3:0] sel_expected;

    always #(PERIOD / 2) clk = !clk;

    seq dut (
        .clk     (clk),
        .rst_n   (rst_n),
        .convert (convert),
        .trk     (trk),
        .sel     (sel),
        .busy    (busy),
        .overrun (overrun)
    );

    seq_reference reference (
        .clk     (clk),
        .rst_n   (rst_n),
        .convert (convert),
        .trk     (trk_expected),
        .sel     (sel_expected),
        .busy    (busy_expected),
        .overrun (overrun_expected)
    );

    // checks at mid-cycle
    // Outputs are counted from the first assertion of rst_n on, because seq
    // has no defined state before it.
    int   cycles          = 0;
    int   failures        = 0;
    int   unknown_outputs = 0;
    logic reset_seen      = 1'b0;

    always @(negedge rst_n) reset_seen = 1'b1;

    task automatic check(string name, logic actual, logic expected);
        if (actual !== 1'b0 && actual !== 1'b1)
            unknown_outputs++;
        if (actual !== expected) begin
            failures++;
            if (failures <= REPORT_LIMIT)
                $display("mismatch at %0.1f ns, edge %0d: %s is %b, reference %b",
                         $realtime, present_edge(), name, actual, expected);
        end
    endtask

    always @(negedge clk) begin
        if (reset_seen) begin
            cycles++;
            check("trk", trk, trk_expected);
            for (int k = 0; k < 4; k++)
                check($sformatf("sel[%0d]", k), sel[k], sel_expected[k]);
            check("busy", busy, busy_expected);
            check("overrun", overrun, overrun_expected);
        end
    end

    // stimulus
    // Edge n is the n-th rising edge of clk. convert changes on an edge, so
    // it is first sampled at the next one. rst_n is asserted between edges.
    int last_convert = 0;

    function automatic int present_edge();
        return int'($floor(($realtime + PERIOD / 2) / PERIOD));
    endfunction

    task automatic wait_for_edge(int number);
        if (number < present_edge())
            $fatal(1, "edge %0d asked for after edge %0d", number, present_edge());
        while (present_edge() < number)
            @(posedge clk);
    endtask

    task automatic wait_edges(int count);
        wait_for_edge(present_edge() + count);
    endtask

    // convert is sampled high from edge `at` on, for `width` cycles
    task automatic send_convert(int at, int width);
        wait_for_edge(at - 1);
        convert <= 1'b1;
        wait_for_edge(at - 1 + width);
        convert <= 1'b0;
        last_convert = at;
    endtask

    // rst_n falls `delay` ns after the present edge and rises on the edge
    // `length` cycles later
    task automatic reset_pulse(real delay, int length);
        int release_edge;
        release_edge = present_edge() + length;
        #(delay) rst_n = 1'b0;
        wait_for_edge(release_edge);
        rst_n <= 1'b1;
    endtask

    task automatic directed;
        int frame_start;
        int release_edge;

        // power-up reset with the outputs still unknown
        wait_edges(3);
        reset_pulse(2.0, 3);

        // back-to-back frames, then converts 100 and 99 cycles after an
        // accepted one, and one just after the ignored one
        send_convert(present_edge() + 5, 2);
        for (int frame = 0; frame < 3; frame++)
            send_convert(last_convert + 100, 2);
        send_convert(last_convert + 100, 1);
        frame_start = last_convert;
        send_convert(frame_start + 99, 1);
        send_convert(frame_start + 101, 1);
        wait_edges(150);

        // an ignored convert does not restart the frame count
        reset_pulse(3.0, 2);
        send_convert(present_edge() + 4, 1);
        frame_start = last_convert;
        send_convert(frame_start + 98, 1);
        send_convert(frame_start + 100, 3);
        wait_edges(150);

        // a convert while busy
        reset_pulse(7.0, 2);
        send_convert(present_edge() + 4, 1);
        send_convert(last_convert + 20, 1);
        wait_edges(150);

        // convert held high for three frames
        reset_pulse(1.0, 2);
        send_convert(present_edge() + 4, 300);
        send_convert(last_convert + 320, 2);
        wait_edges(150);

        // converts during reset
        #(PERIOD / 4) rst_n = 1'b0;
        send_convert(present_edge() + 2, 2);
        send_convert(last_convert + 4, 1);
        wait_edges(3);
        rst_n <= 1'b1;
        wait_edges(150);

        // a convert rising around the release of reset, from three edges
        // before the release edge to five after
        for (int offset = -3; offset <= 5; offset++) begin
            release_edge = present_edge() + 6;
            #(PERIOD / 4) rst_n = 1'b0;
            fork
                begin
                    wait_for_edge(release_edge);
                    rst_n <= 1'b1;
                end
                send_convert(release_edge + offset, 4);
            join
            wait_edges(150);
        end

        // a reset at every cycle of a frame, each followed by a convert at
        // the first edge that can take one
        for (int cycle = 0; cycle < 100; cycle++) begin
            send_convert(present_edge() + 2, 1);
            wait_for_edge(last_convert + cycle);
            reset_pulse(PERIOD / 4 + cycle % 7, 1 + cycle % 3);
            send_convert(present_edge() + 4, 1);
            wait_edges(45);
            send_convert(last_convert + 99 + cycle % 2, 1);
            wait_edges(110);
        end
    endtask

    // seeded random converts and resets
    int convert_seed = CONVERT_SEED;
    int reset_seed   = RESET_SEED;
    int random_end;

    function automatic int draw_convert(int low, int high);
        return low + $unsigned($random(convert_seed)) % (high - low + 1);
    endfunction

    function automatic int draw_reset(int low, int high);
        return low + $unsigned($random(reset_seed)) % (high - low + 1);
    endfunction

    task automatic random_converts;
        int spacing, width;
        while (present_edge() < random_end) begin
            // spacings cluster around the shortest accepted one
            if (draw_convert(0, 1))
                spacing = draw_convert(95, 105);
            else
                spacing = draw_convert(2, 160);
            if (draw_convert(0, 40) == 0)
                width = draw_convert(100, 300);
            else
                width = draw_convert(1, 4);
            if (width >= spacing)
                spacing = width + 1;
            wait_edges(spacing - width);
            convert <= 1'b1;
            wait_edges(width);
            convert <= 1'b0;
        end
    endtask

    // rst_n falls between edges, away from the check, and rises between
    // edges or on one
    task automatic random_resets;
        real offsets[8];
        offsets = '{1.0, 2.0, 3.0, 4.0, 6.0, 7.0, 8.0, 9.0};
        wait_edges(draw_reset(200, 1500));
        while (present_edge() < random_end) begin
            #(offsets[draw_reset(0, 7)]) rst_n = 1'b0;
            wait_edges(draw_reset(1, 4));
            if (draw_reset(0, 1))
                #(offsets[draw_reset(0, 7)]) rst_n = 1'b1;
            else
                rst_n <= 1'b1;
            wait_edges(draw_reset(200, 1500));
        end
    endtask

    initial begin
        directed;
        $display("directed_cycles = %0d", cycles);
        random_end = present_edge() + RANDOM_CYCLES;
        fork
            random_converts;
            random_resets;
        join
        wait_edges(150);

        $display("cycles = %0d", cycles);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
