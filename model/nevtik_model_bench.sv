`timescale 1ns/1ps
// Nevtik model testbench

module nevtik_model_bench #(
    parameter int POINTS = 32,
    parameter int HOLD_OFF_CYCLES = 12000
);

    localparam real CLOCK_PERIOD = 10.0;

    logic clk;
    real  i_ptat[POINTS];
    real  i_ref[POINTS];
    int   conversions;
    int   seed;
    real  idle_ns;
    real  limit_ns;
    real  edges_from_ns;
    real  edges_until_ns;
    real  sel_rise_ns;
    logic edges_only;
    int   finished = 0;

    initial begin
        clk = 1'b0;
        forever #(CLOCK_PERIOD / 2) clk = !clk;
    end

    // Read the run settings and the generator currents
    initial begin
        string currents;
        int file;
        int count;
        if (!$value$plusargs("currents=%s", currents)) $fatal(1, "plusarg +currents is missing");
        if (!$value$plusargs("conversions=%d", conversions)) $fatal(1, "plusarg +conversions is missing");
        if (!$value$plusargs("seed=%d", seed)) $fatal(1, "plusarg +seed is missing");
        if (!$value$plusargs("idle_ns=%f", idle_ns)) $fatal(1, "plusarg +idle_ns is missing");
        if (!$value$plusargs("limit_ns=%f", limit_ns)) $fatal(1, "plusarg +limit_ns is missing");
        edges_only = $test$plusargs("edges_from_ns");
        if (edges_only) begin
            void'($value$plusargs("edges_from_ns=%f", edges_from_ns));
            if (!$value$plusargs("edges_until_ns=%f", edges_until_ns)) $fatal(1, "plusarg +edges_until_ns is missing");
            if (!$value$plusargs("sel_rise_ns=%f", sel_rise_ns)) $fatal(1, "plusarg +sel_rise_ns is missing");
        end
        file = $fopen(currents, "r");
        if (file == 0) $fatal(1, "cannot open %s", currents);
        if ($fscanf(file, "%d", count) != 1 || count != POINTS) begin
            $fatal(1, "%s holds %0d points, the bench was built for %0d", currents, count, POINTS);
        end
        for (int point = 0; point < POINTS; point++) begin
            if ($fscanf(file, "%f %f", i_ptat[point], i_ref[point]) != 2) begin
                $fatal(1, "%s: point %0d is garbled", currents, point);
            end
        end
        $fclose(file);
    end

    // Stop at the limit so that a hung conversion fails
    initial begin
        #1;
        #(limit_ns);
        $fatal(1, "time limit of %0.0f ns reached with %0d of %0d points finished", limit_ns, finished, POINTS);
    end

    for (genvar point = 0; point < POINTS; point++) begin : grid
        logic rst_n = 1'b0;
        logic start = 1'b0;
        logic speed = 1'b0;
        logic sel_fine;
        logic sel_direct = 1'b0;
        logic sel;
        logic osc_model;
        logic osc_late;
        logic done;
        logic [17:0] count_high;
        logic [17:0] count_low;
        /* verilator lint_off UNUSEDSIGNAL */
        real  vcap;
        /* verilator lint_on UNUSEDSIGNAL */
        real  osc_delay = 0.0;
        longint unsigned rng;

        assign sel = edges_only ? sel_direct : sel_fine;

        nevtik_osc_model #(.STREAM(point)) oscillator (
            .i_ptat(i_ptat[point]),
            .i_ref(i_ref[point]),
            .sel(sel),
            .osc(osc_model),
            .vcap(vcap)
        );

        // Shift OSC against the clock, one seeded phase per conversion
        initial osc_late = 1'b1;
        always @(osc_model) osc_late <= #(osc_delay) osc_model;

        nevtik_counter #(.HOLD_OFF_CYCLES(HOLD_OFF_CYCLES)) counter (
            .clk(clk),
            .rst_n(rst_n),
            .start(start),
            .speed(speed),
            .osc(osc_late),
            .sel_fine(sel_fine),
            .count_high(count_high),
            .count_low(count_low),
            .done(done)
        );

        function automatic real uniform();
            return nevtik_random::uniform(rng);
        endfunction

        // Print every OSC edge of the model inside the window
        always @(osc_model) begin
            if (edges_only && $realtime >= edges_from_ns && $realtime <= edges_until_ns) begin
                $display("edge %0d %0d %0.4f", point, osc_model, $realtime);
            end
        end

        initial begin
            real served;
            int idle;
            #2;
            rng = 64'hBF58476D1CE4E5B9 * (64'(unsigned'(seed)) + 64'd1) + 64'h94D049BB133111EB * (64'(point) + 64'd1);
            if (rng == 0) rng = 1;

            if (edges_only) begin
                // Run the model alone, fast mode then fine from sel_rise_ns
                #(sel_rise_ns - 2.0);
                sel_direct = 1'b1;
                #(edges_until_ns - sel_rise_ns);
            end else begin
                // Release reset and wait out the hold-off
                // Stimulus changes on the falling clock edge, clear of the counter's sampling edge
                // Whole clock periods from a falling edge keep to falling edges without waking on each
                @(negedge clk);
                #(3 * CLOCK_PERIOD);
                rst_n = 1'b1;
                #((HOLD_OFF_CYCLES + 10) * CLOCK_PERIOD);

                // Alternate fine and fast, so that every start changes the mode
                for (int number = 0; number < 2 * conversions; number++) begin
                    idle = int'(uniform() * idle_ns / CLOCK_PERIOD);
                    osc_delay = uniform() * CLOCK_PERIOD;
                    #((idle + 4) * CLOCK_PERIOD);
                    start = 1'b1;
                    speed = (number % 2 == 0);
                    @(posedge clk);
                    served = $realtime;
                    @(negedge clk);
                    start = 1'b0;
                    wait (done === 1'b0);
                    wait (done === 1'b1);
                    @(negedge clk);
                    $display("conversion %0d %0d %0d %0d %0d %0.1f", point, number, (number % 2 == 0),
                             count_high, count_low, $realtime - CLOCK_PERIOD / 2 - served);
                end
            end
            finished++;
            if (finished == POINTS) $finish;
        end
    end

endmodule
