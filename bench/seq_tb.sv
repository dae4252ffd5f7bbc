// Self-checking bench of the slot sequencer against its cycle reference

`timescale 1ns / 1ps

module seq_tb;

    localparam real PERIOD        = 10.0;
    localparam int  RANDOM_CYCLES = 40000;
    localparam int  CONVERT_SEED  = 1;
    localparam int  RESET_SEED    = 2;
    localparam int  MODE_SEED     = 3;
    localparam int  REPORT_LIMIT  = 20;

    // The cases aim at the first edge that can take a convert: 253 edges
    // after the edge that releases rst_n (two in the synchronizer, 250 of
    // power-up, one to raise ready), and 101 after on or first last moved.
    localparam int  POWER_UP_WAIT = 253;
    localparam int  WAKE_WAIT     = 101;

    logic       clk      = 1'b0;
    logic       rst_n    = 1'b1;
    logic       convert  = 1'b0;
    logic       standby  = 1'b0;
    logic [3:0] channels = 4'b1111;
    logic       trk, busy, overrun, ready;
    logic [3:0] sel, on, first;
    logic       trk_expected, busy_expected, overrun_expected, ready_expected;
    logic [3:0] sel_expected, on_expected, first_expected;

    always #(PERIOD / 2) clk = !clk;

    seq dut (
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
    // Outputs are counted from the first assertion of rst_n on, because seq
    // has no defined state before it.
    int         cycles          = 0;
    int         failures        = 0;
    int         unknown_outputs = 0;
    int         frames          = 0;
    logic       reset_seen      = 1'b0;
    logic       busy_before     = 1'b0;
    logic [3:0] first_before    = 4'b0000;

    always @(negedge rst_n) reset_seen = 1'b1;

    task automatic fail(string message);
        failures++;
        if (failures <= REPORT_LIMIT)
            $display("mismatch at %0.1f ns, edge %0d: %s", $realtime, present_edge(), message);
    endtask

    task automatic check(string name, logic actual, logic expected);
        if (actual !== 1'b0 && actual !== 1'b1)
            unknown_outputs++;
        if (actual !== expected)
            fail($sformatf("%s is %b, reference %b", name, actual, expected));
    endtask

    always @(negedge clk) begin
        if (reset_seen) begin
            cycles++;
            check("trk", trk, trk_expected);
            for (int k = 0; k < 4; k++)
                check($sformatf("sel[%0d]", k), sel[k], sel_expected[k]);
            check("busy", busy, busy_expected);
            check("overrun", overrun, overrun_expected);
            for (int k = 0; k < 4; k++)
                check($sformatf("on[%0d]", k), on[k], on_expected[k]);
            for (int k = 0; k < 4; k++)
                check($sformatf("first[%0d]", k), first[k], first_expected[k]);
            check("ready", ready, ready_expected);

            // boost, apart from the reference
            if ($countones(first) > 1)
                fail($sformatf("first is %b, two channels boosted", first));
            if (first_before != 4'b0000 && first != 4'b0000 && first != first_before)
                fail($sformatf("first moved from %b to %b without a break", first_before, first));
            first_before = first;

            if (busy_expected && !busy_before)
                frames++;
            busy_before = busy_expected;
        end
    end

    // stimulus
    // Edge n is the n-th rising edge of clk. convert, standby and channels
    // change on an edge, so they are first sampled at the next one. rst_n is
    // asserted between edges.
    int last_convert = 0;
    int last_release = 0;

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

    // the mode inputs are sampled at their new value from edge `at` on
    task automatic set_channels(int at, logic [3:0] set);
        wait_for_edge(at - 1);
        channels <= set;
    endtask

    task automatic set_standby(int at, logic value);
        wait_for_edge(at - 1);
        standby <= value;
    endtask

    // rst_n falls `delay` ns after the present edge and rises on the edge
    // `length` cycles later
    task automatic reset_pulse(real delay, int length);
        int release_edge;
        release_edge = present_edge() + length;
        #(delay) rst_n = 1'b0;
        wait_for_edge(release_edge);
        rst_n <= 1'b1;
        last_release = release_edge;
    endtask

    // up to the edge before the first one that can take a convert
    task automatic wait_power_up;
        wait_for_edge(last_release + POWER_UP_WAIT - 1);
    endtask

    task automatic fresh_start(logic [3:0] set);
        standby  <= 1'b0;
        channels <= set;
        reset_pulse(3.0, 2);
        wait_power_up;
    endtask

    task automatic directed;
        int frame_start;
        int release_edge;

        // power-up reset with the outputs still unknown
        wait_edges(3);
        reset_pulse(2.0, 3);
        wait_power_up;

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
        wait_power_up;
        send_convert(present_edge() + 4, 1);
        frame_start = last_convert;
        send_convert(frame_start + 98, 1);
        send_convert(frame_start + 100, 3);
        wait_edges(150);

        // a convert while busy
        reset_pulse(7.0, 2);
        wait_power_up;
        send_convert(present_edge() + 4, 1);
        send_convert(last_convert + 20, 1);
        wait_edges(150);

        // convert held high for three frames
        reset_pulse(1.0, 2);
        wait_power_up;
        send_convert(present_edge() + 4, 300);
        send_convert(last_convert + 320, 2);
        wait_edges(150);

        // converts during reset
        #(PERIOD / 4) rst_n = 1'b0;
        send_convert(present_edge() + 2, 2);
        send_convert(last_convert + 4, 1);
        wait_edges(3);
        rst_n <= 1'b1;
        last_release = present_edge();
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
            last_release = release_edge;
            wait_edges(150);
        end
        wait_power_up;

        // a reset at every cycle of a frame, each followed by a convert at
        // the first edge that can take one
        for (int cycle = 0; cycle < 100; cycle++) begin
            send_convert(present_edge() + 2, 1);
            wait_for_edge(last_convert + cycle);
            reset_pulse(PERIOD / 4 + cycle % 7, 1 + cycle % 3);
            wait_power_up;
            send_convert(present_edge() + 1, 1);
            wait_edges(45);
            send_convert(last_convert + 99 + cycle % 2, 1);
            wait_edges(110);
        end
    endtask

    task automatic modes;
        int frame_start;
        int offsets[3];

        // converts inside the power-up count, the last one refused and the
        // first one taken, each after its own reset
        offsets = '{-150, -1, 0};
        foreach (offsets[index]) begin
            standby  <= 1'b0;
            channels <= 4'b1111;
            reset_pulse(3.0, 2);
            send_convert(last_release + POWER_UP_WAIT + offsets[index], 1);
            wait_edges(150);
        end

        // converts while the bias wakes after a new set, the same way
        offsets = '{-50, -1, 0};
        foreach (offsets[index]) begin
            fresh_start(4'b1111);
            set_channels(present_edge() + 10, 4'b0111);
            send_convert(present_edge() + 1 + WAKE_WAIT + offsets[index], 1);
            wait_edges(150);
        end

        // 0000 followed by a new set without a reset, and a convert refused
        // in between
        fresh_start(4'b1111);
        set_channels(present_edge() + 10, 4'b0000);
        send_convert(present_edge() + 150, 1);
        set_channels(present_edge() + 50, 4'b0101);
        wait_edges(WAKE_WAIT);
        send_convert(present_edge() + 1, 1);
        wait_edges(150);

        // a set written during standby, then a frame once it ends
        fresh_start(4'b1111);
        set_standby(present_edge() + 10, 1'b1);
        set_channels(present_edge() + 30, 4'b0110);
        set_channels(present_edge() + 30, 4'b1100);
        send_convert(present_edge() + 30, 1);
        set_standby(present_edge() + 100, 1'b0);
        wait_edges(WAKE_WAIT);
        send_convert(present_edge() + 1, 1);
        wait_edges(150);

        // a channel added one cycle before a convert, then at the convert
        // edge, where the frame keeps the old set
        fresh_start(4'b0100);
        frame_start = present_edge() + 20;
        set_channels(frame_start - 1, 4'b0110);
        send_convert(frame_start, 1);
        wait_edges(WAKE_WAIT + 10);
        send_convert(present_edge() + 1, 1);
        wait_edges(150);
        frame_start = present_edge() + 1;
        set_channels(frame_start, 4'b0111);
        send_convert(frame_start, 1);
        wait_edges(WAKE_WAIT + 150);
        send_convert(present_edge() + 1, 1);
        wait_edges(150);

        // standby, and then 0000, on the same edge as a convert
        fresh_start(4'b1111);
        frame_start = present_edge() + 10;
        set_standby(frame_start, 1'b1);
        send_convert(frame_start, 2);
        send_convert(frame_start + 100, 1);
        set_standby(present_edge() + 20, 1'b0);
        wait_edges(WAKE_WAIT + 10);
        frame_start = present_edge() + 1;
        set_channels(frame_start, 4'b0000);
        send_convert(frame_start, 2);
        set_channels(present_edge() + 60, 4'b1111);
        wait_edges(WAKE_WAIT + 10);
        send_convert(present_edge() + 1, 1);
        wait_edges(150);

        // standby raised in mid-frame, taken where trk rises
        fresh_start(4'b1011);
        send_convert(present_edge() + 5, 1);
        set_standby(last_convert + 15, 1'b1);
        set_standby(last_convert + 150, 1'b0);
        wait_edges(WAKE_WAIT + 10);

        // a standby pulse inside a frame, and a set held for the last busy
        // edge only, are never taken; a set held for the first idle edge is
        send_convert(present_edge() + 1, 1);
        frame_start = last_convert;
        set_standby(frame_start + 5, 1'b1);
        set_standby(frame_start + 25, 1'b0);
        set_channels(frame_start + 29, 4'b0001);
        set_channels(frame_start + 30, 4'b1011);
        wait_edges(WAKE_WAIT + 10);
        send_convert(present_edge() + 1, 1);
        frame_start = last_convert;
        set_channels(frame_start + 30, 4'b0010);
        set_channels(frame_start + 31, 4'b1011);
        wait_edges(WAKE_WAIT + 10);
        send_convert(present_edge() + 1, 1);
        set_channels(last_convert + 12, 4'b0110);
        wait_edges(WAKE_WAIT + 30);
        send_convert(present_edge() + 1, 1);
        wait_edges(150);

        // the boost moved up twice and down twice, then kept while a higher
        // channel is added
        fresh_start(4'b0011);
        set_channels(present_edge() + 10, 4'b0110);
        wait_edges(WAKE_WAIT + 1);
        send_convert(present_edge() + 1, 1);
        set_channels(last_convert + 30, 4'b1000);
        wait_edges(WAKE_WAIT + 1);
        send_convert(present_edge() + 1, 1);
        set_channels(last_convert + 30, 4'b1100);
        wait_edges(WAKE_WAIT + 1);
        send_convert(present_edge() + 1, 1);
        set_channels(last_convert + 30, 4'b1101);
        wait_edges(WAKE_WAIT + 1);
        send_convert(present_edge() + 1, 1);
        set_channels(last_convert + 50, 4'b1111);
        wait_edges(WAKE_WAIT);
        send_convert(present_edge() + 1, 1);
        wait_edges(150);

        // the boost moved again in its break cycle, moved back in it, and
        // moved through one edge of 0000
        frame_start = present_edge() + 1;
        set_channels(frame_start, 4'b0010);
        set_channels(frame_start + 1, 4'b0100);
        frame_start = present_edge() + 20;
        set_channels(frame_start, 4'b1000);
        set_channels(frame_start + 1, 4'b0100);
        frame_start = present_edge() + 20;
        set_channels(frame_start, 4'b0000);
        set_channels(frame_start + 1, 4'b0001);
        wait_edges(WAKE_WAIT + 1);
        send_convert(present_edge() + 1, 1);
        wait_edges(150);

        // every non-empty set, each with a frame
        for (int set = 1; set < 16; set++) begin
            set_channels(present_edge() + 1, 4'(set));
            wait_edges(WAKE_WAIT + 1);
            send_convert(present_edge() + 1, 1);
            wait_edges(100);
        end
        wait_edges(50);
    endtask

    // seeded random converts, resets and modes
    int convert_seed = CONVERT_SEED;
    int reset_seed   = RESET_SEED;
    int mode_seed    = MODE_SEED;
    int random_end;

    function automatic int draw_convert(int low, int high);
        return low + $unsigned($random(convert_seed)) % (high - low + 1);
    endfunction

    function automatic int draw_reset(int low, int high);
        return low + $unsigned($random(reset_seed)) % (high - low + 1);
    endfunction

    function automatic int draw_mode(int low, int high);
        return low + $unsigned($random(mode_seed)) % (high - low + 1);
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

    // Most changes come long apart, so that frames run in between, and one
    // in four comes within three edges of the last, inside the boost's break.
    task automatic random_modes;
        int choice;
        while (present_edge() < random_end) begin
            if (draw_mode(0, 3) == 0)
                wait_edges(draw_mode(1, 3));
            else
                wait_edges(draw_mode(100, 2500));
            choice = draw_mode(0, 7);
            if (choice == 0) begin
                standby <= 1'b1;
                wait_edges(draw_mode(1, 500));
                standby <= 1'b0;
            end else if (choice == 1) begin
                channels <= 4'b0000;
            end else begin
                channels <= 4'(draw_mode(1, 15));
            end
        end
    endtask

    initial begin
        directed;
        modes;
        $display("directed_cycles = %0d", cycles);
        $display("directed_frames = %0d", frames);
        random_end = present_edge() + RANDOM_CYCLES;
        fork
            random_converts;
            random_resets;
            random_modes;
        join
        wait_edges(150);

        $display("frames = %0d", frames);
        $display("cycles = %0d", cycles);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
