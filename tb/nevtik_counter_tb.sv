// Counter testbench
`timescale 1ns/1ps

module nevtik_counter_tb;

    localparam int HOLD_OFF = 12000;
    localparam int FULL = (1 << 18) - 1;
    localparam int TIME_OUT = 1 << 18;
    localparam longint HALF_PS = 5000;
    localparam longint GUARD_PS = 500;
    localparam int MAX_EDGES = 200000;

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic start = 1'b0;
    logic speed = 1'b0;
    logic osc = 1'b0;
    logic sel_fine, done;
    logic [17:0] count_high, count_low;

    // The hold-off keeps its default, so the real value is timed
    nevtik_counter dut (
        .clk(clk), .rst_n(rst_n), .start(start), .speed(speed), .osc(osc),
        .sel_fine(sel_fine), .count_high(count_high), .count_low(count_low), .done(done)
    );

    int failures = 0;
    int seed = 20261223;
    bit watch_unknown = 1'b0;
    bit model_fine = 1'b0;
    bit time_out_expected = 1'b0;

    // Rising clock edge c lies at 10c - 5 ns, and half-clock sample n at 5n ns
    always #5 clk = ~clk;

    function automatic longint now_ps();
        return longint'($realtime * 1000.0 + 0.5);
    endfunction

    function automatic int now_cycle();
        return int'((now_ps() + 5000) / 10000);
    endfunction

    function automatic int random_range(input int low, input int high);
        return low + int'({1'b0, $random(seed)} % (high - low + 1));
    endfunction

    task automatic fail(input string message);
        failures++;
        $display("FAIL at cycle %0d: %s", now_cycle(), message);
    endtask

    // Check every output for X or Z on both clock edges once reset has been asserted.
    // Each output gets its own $isunknown, because Icarus 13 reports a concatenation as unknown.
    always @(clk) begin
        #1;
        if (watch_unknown && ($isunknown(sel_fine) || $isunknown(count_high)
                              || $isunknown(count_low) || $isunknown(done)))
            fail($sformatf("output X or Z: sel_fine %b done %b high %h low %h",
                           sel_fine, done, count_high, count_low));
    end

    // Wait until just after the next rising edge
    task automatic next_cycle();
        @(posedge clk);
        #1;
    endtask

    // Drive osc from a list of edge times
    longint osc_edge [0:MAX_EDGES-1];
    int osc_count = 0;
    int osc_next = 0;
    longint osc_tail = 0;

    always begin
        wait (osc_next < osc_count);
        #((osc_edge[osc_next] - now_ps()) / 1000.0);
        osc = ~osc;
        osc_next++;
    end

    // Append one edge, kept clear of every clock edge so each sample is exact
    task automatic add_edge(input longint time_ps);
        longint residue;
        residue = time_ps % HALF_PS;
        if (residue < GUARD_PS || residue > HALF_PS - GUARD_PS)
            $fatal(1, "osc edge at %0d ps lies within the guard of a clock edge", time_ps);
        if (time_ps <= now_ps() || (osc_count > 0 && time_ps <= osc_edge[osc_count - 1]))
            $fatal(1, "osc edge at %0d ps is out of order", time_ps);
        if (osc_count == MAX_EDGES)
            $fatal(1, "osc edge list is full");
        osc_edge[osc_count] = time_ps;
        osc_count++;
    endtask

    // Let the last segment run out, then pick a grid slot with a seeded phase
    task automatic segment_start(output longint time_ps);
        while (now_ps() < osc_tail) next_cycle();
        time_ps = ((now_ps() + 20000) / HALF_PS + 1) * HALF_PS + GUARD_PS + random_range(0, 3999);
    endtask

    // Append whole periods with phases in half clocks
    task automatic add_periods(input int high_half, input int low_half, input int periods);
        longint time_ps;
        segment_start(time_ps);
        for (int i = 0; i < 2 * periods; i++) begin
            add_edge(time_ps);
            time_ps += (osc_count % 2 == 1 ? high_half : low_half) * HALF_PS;
        end
        osc_tail = time_ps;
    endtask

    // Append edges at seeded intervals that are not whole half clocks
    task automatic add_random_edges(input int low_ps, input int high_ps, input int count);
        longint time_ps, residue;
        segment_start(time_ps);
        for (int i = 0; i < count; i++) begin
            add_edge(time_ps);
            time_ps += random_range(low_ps, high_ps);
            residue = time_ps % HALF_PS;
            if (residue < GUARD_PS) time_ps += GUARD_PS - residue;
            if (residue > HALF_PS - GUARD_PS) time_ps += HALF_PS - residue + GUARD_PS;
        end
        osc_tail = time_ps;
    endtask

    // Read the osc level at half-clock sample n from the edge list
    int probe = 0;

    function automatic bit level_at(input int n);
        longint time_ps;
        time_ps = longint'(n) * HALF_PS;
        while (probe > 0 && osc_edge[probe - 1] > time_ps) probe--;
        while (probe < osc_count && osc_edge[probe] < time_ps) probe++;
        return probe % 2 == 1;
    endfunction

    // Predict a conversion from the osc edges and the clock.
    // At rising edge c the logic takes the samples 2c-6 and 2c-5, two synchroniser stages late,
    // so the first pair after a request served at edge s is the one taken at edge s+1.
    task automatic predict(input int serve_cycle, input bit fine, input bit skip,
                           output int done_cycle, output int high, output int low);
        int edges, first, last;
        bit level, previous, ended;
        first = skip ? 2 : 1;
        last = first + (fine ? 32 : 8);
        edges = 0;
        high = 0;
        low = 0;
        ended = 1'b0;
        previous = level_at(2 * serve_cycle - 5);
        for (int cycle = serve_cycle + 1; ; cycle++) begin
            for (int n = 2 * cycle - 6; n <= 2 * cycle - 5; n++) begin
                if (!ended) begin
                    level = level_at(n);
                    if (level != previous) edges++;
                    previous = level;
                    if (edges == last) ended = 1'b1;
                    else if (edges >= first) begin
                        if (level) high++;
                        else low++;
                    end
                end
            end
            if (cycle - serve_cycle == TIME_OUT || high > FULL || low > FULL) begin
                done_cycle = cycle;
                high = FULL;
                low = FULL;
                return;
            end
            if (ended) begin
                done_cycle = cycle;
                return;
            end
        end
    endtask

    // Raise start for one clock and return the edge that samples it
    task automatic pulse_start(input bit fine, output int sample_cycle);
        start = 1'b1;
        speed = fine;
        sample_cycle = now_cycle() + 1;
        next_cycle();
        start = 1'b0;
    endtask

    // Follow a served conversion to its end and compare every cycle.
    // With until_cycle set, stop before that edge and check only that done stayed low.
    task automatic expect_conversion(input string name, input int serve_cycle, input bit fine,
                                     input int until_cycle, input bit toggle_speed);
        int done_cycle, high, low;
        bit skip;
        skip = fine != model_fine;
        model_fine = fine;
        predict(serve_cycle, fine, skip, done_cycle, high, low);
        if (done_cycle - serve_cycle == TIME_OUT && !time_out_expected)
            $fatal(1, "%s: the osc segment is too short for the conversion", name);
        while (now_cycle() < serve_cycle) next_cycle();
        if (count_high != 0 || count_low != 0 || done || sel_fine != fine)
            fail($sformatf("%s: not cleared when served (sel_fine %b done %b high %0d low %0d)",
                           name, sel_fine, done, count_high, count_low));
        while (now_cycle() < done_cycle && (until_cycle == 0 || now_cycle() + 1 < until_cycle)) begin
            if (toggle_speed) speed = random_range(0, 1);
            next_cycle();
            if (sel_fine != fine) fail($sformatf("%s: sel_fine moved during the conversion", name));
            if (now_cycle() < done_cycle && done) fail($sformatf("%s: done early", name));
        end
        if (until_cycle != 0 && now_cycle() < done_cycle) begin
            $display("case %s: aborted at cycle %0d, %0d cycles before its end", name,
                     now_cycle() + 1, done_cycle - now_cycle() - 1);
            return;
        end
        if (!done || count_high != high || count_low != low)
            fail($sformatf("%s: at cycle %0d done %b high %0d low %0d, expected done 1 high %0d low %0d",
                           name, done_cycle, done, count_high, count_low, high, low));
        $display("case %s: %s mode%s, served at cycle %0d, done after %0d cycles, high %0d low %0d",
                 name, fine ? "fine" : "fast", skip ? " after a change" : " unchanged",
                 serve_cycle, done_cycle - serve_cycle, high, low);
    endtask

    // Check that done, the counts and sel_fine hold while no start is served
    task automatic expect_hold(input string name, input int cycles, input bit toggle_speed);
        logic [37:0] held;
        held = {sel_fine, done, count_high, count_low};
        for (int i = 0; i < cycles; i++) begin
            if (toggle_speed) speed = random_range(0, 1);
            next_cycle();
            if ({sel_fine, done, count_high, count_low} !== held) begin
                fail($sformatf("%s: outputs moved after done", name));
                return;
            end
        end
    endtask

    // Assert reset between clock edges and check that every output clears at once
    task automatic assert_reset(input string name);
        #3;
        rst_n = 1'b0;
        watch_unknown = 1'b1;
        #0.1;
        if ({sel_fine, done, count_high, count_low} !== 38'b0)
            fail($sformatf("%s: outputs not cleared by reset (sel_fine %b done %b high %h low %h)",
                           name, sel_fine, done, count_high, count_low));
        model_fine = 1'b0;
    endtask

    // Release reset between clock edges and return the first edge that sees it high
    task automatic release_reset(output int first_cycle);
        @(negedge clk);
        #2;
        rst_n = 1'b1;
        first_cycle = now_cycle() + 1;
    endtask

    // Check that nothing is served during the hold-off while speed moves, ending opposite to the request
    task automatic check_hold_off(input string name, input int first_cycle, input bit fine);
        while (now_cycle() < first_cycle + HOLD_OFF + 1) begin
            speed = now_cycle() + 1 < first_cycle + HOLD_OFF + 1 ? random_range(0, 1) : !fine;
            next_cycle();
            if ((fine && sel_fine) || done) begin
                fail($sformatf("%s: served during the hold-off", name));
                return;
            end
        end
    endtask

    int serve_cycle, first_cycle, abort_cycle, done_cycle, high, low;

    initial begin
        if ($value$plusargs("seed=%d", seed)) $display("seed %0d from the command line", seed);

        // Reset with the clock running, start raised during the hold-off
        $display("case reset: assert reset after power-up");
        #20;
        assert_reset("reset");
        repeat (4) next_cycle();
        release_reset(first_cycle);
        add_periods(61, 47, 260);
        repeat (100) next_cycle();
        pulse_start(1'b1, serve_cycle);
        check_hold_off("hold-off", first_cycle, 1'b1);
        serve_cycle = first_cycle + HOLD_OFF + 2;
        $display("case hold-off: start kept over %0d cycles of hold-off, served at cycle %0d",
                 HOLD_OFF, serve_cycle);
        expect_conversion("hold-off fine", serve_cycle, 1'b1, 0, 1'b0);
        expect_hold("hold-off fine", 50, 1'b0);

        // Each mode with the high and the low phase longer, and a change of mode
        add_periods(37, 23, 6);
        pulse_start(1'b0, serve_cycle);
        expect_conversion("fast high longer", serve_cycle, 1'b0, 0, 1'b0);
        add_periods(19, 44, 6);
        pulse_start(1'b0, serve_cycle);
        expect_conversion("fast low longer", serve_cycle, 1'b0, 0, 1'b0);
        add_periods(53, 29, 20);
        pulse_start(1'b1, serve_cycle);
        expect_conversion("fine high longer", serve_cycle, 1'b1, 0, 1'b0);
        add_periods(31, 58, 20);
        pulse_start(1'b1, serve_cycle);
        expect_conversion("fine low longer", serve_cycle, 1'b1, 0, 1'b0);
        add_periods(26, 41, 8);
        pulse_start(1'b0, serve_cycle);
        expect_conversion("fast after fine", serve_cycle, 1'b0, 0, 1'b0);
        expect_hold("fast after fine", 40, 1'b0);

        // Restart by a start during a conversion, with and without a change of mode
        add_periods(45, 38, 40);
        pulse_start(1'b0, serve_cycle);
        predict(serve_cycle, 1'b0, 1'b0, done_cycle, high, low);
        abort_cycle = serve_cycle + (done_cycle - serve_cycle) * 3 / 5;
        expect_conversion("restart first", serve_cycle, 1'b0, abort_cycle, 1'b0);
        pulse_start(1'b1, serve_cycle);
        if (serve_cycle != abort_cycle) $fatal(1, "restart served at the wrong cycle");
        predict(serve_cycle, 1'b1, 1'b1, done_cycle, high, low);
        abort_cycle = serve_cycle + (done_cycle - serve_cycle) / 2;
        expect_conversion("restart to fine", serve_cycle, 1'b1, abort_cycle, 1'b0);
        pulse_start(1'b1, serve_cycle);
        expect_conversion("restart same mode", serve_cycle, 1'b1, 0, 1'b0);

        // Start held high asks for one conversion
        add_periods(33, 27, 8);
        start = 1'b1;
        speed = 1'b0;
        serve_cycle = now_cycle() + 1;
        expect_conversion("start held", serve_cycle, 1'b0, 0, 1'b0);
        expect_hold("start held", 300, 1'b0);
        start = 1'b0;
        expect_hold("start held", 10, 1'b0);

        // Speed moves without a start
        add_periods(29, 35, 8);
        pulse_start(1'b0, serve_cycle);
        expect_conversion("speed without start", serve_cycle, 1'b0, 0, 1'b1);
        expect_hold("speed without start", 200, 1'b1);

        // Seeded phases in whole half clocks, then edges off the half-clock grid
        for (int i = 0; i < 12; i++) begin
            bit fine;
            fine = random_range(0, 1);
            add_periods(random_range(12, 150), random_range(12, 150), fine ? 22 : 10);
            repeat (random_range(1, 40)) next_cycle();
            pulse_start(fine, serve_cycle);
            expect_conversion($sformatf("seeded phases %0d", i), serve_cycle, fine, 0, 1'b0);
        end
        for (int i = 0; i < 8; i++) begin
            bit fine;
            fine = random_range(0, 1);
            add_random_edges(60000, 900000, fine ? 50 : 24);
            repeat (random_range(1, 40)) next_cycle();
            pulse_start(fine, serve_cycle);
            expect_conversion($sformatf("off-grid edges %0d", i), serve_cycle, fine, 0, 1'b0);
        end

        // A slow oscillator in fine mode saturates the high count
        add_periods(17000, 9000, 17);
        pulse_start(1'b1, serve_cycle);
        predict(serve_cycle, 1'b1, model_fine != 1'b1, done_cycle, high, low);
        if (high != FULL || done_cycle - serve_cycle >= TIME_OUT)
            $fatal(1, "the saturating case does not saturate its count");
        expect_conversion("count saturates", serve_cycle, 1'b1, 0, 1'b0);
        expect_hold("count saturates", 20, 1'b0);

        // A stalled oscillator times out
        while (now_ps() < osc_tail + 20000) next_cycle();
        time_out_expected = 1'b1;
        pulse_start(1'b0, serve_cycle);
        expect_conversion("stalled osc", serve_cycle, 1'b0, 0, 1'b0);
        if (now_cycle() - serve_cycle != TIME_OUT) fail("stalled osc: time-out at the wrong cycle");
        expect_hold("stalled osc", 20, 1'b0);
        time_out_expected = 1'b0;

        // Reset during a conversion, then a fast start in the new hold-off
        add_periods(40, 52, 30);
        pulse_start(1'b1, serve_cycle);
        repeat (300) next_cycle();
        $display("case reset: assert reset during a conversion");
        assert_reset("reset during a conversion");
        repeat (3) next_cycle();
        release_reset(first_cycle);
        add_periods(43, 36, 320);
        next_cycle();
        pulse_start(1'b0, serve_cycle);
        check_hold_off("second hold-off", first_cycle, 1'b0);
        serve_cycle = first_cycle + HOLD_OFF + 2;
        $display("case second hold-off: start kept over %0d cycles of hold-off, due at cycle %0d",
                 HOLD_OFF, serve_cycle);
        expect_conversion("after second hold-off", serve_cycle, 1'b0, 0, 1'b0);
        expect_hold("after second hold-off", 20, 1'b0);

        $display("failures = %0d", failures);
        $finish;
    end

    // Stop a bench that hangs
    initial begin
        #20ms;
        $display("FAIL: the bench did not finish");
        $display("failures = %0d", failures + 1);
        $finish;
    end

endmodule
