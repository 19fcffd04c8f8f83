// Nevtik phase counter
`timescale 1ns/1ps

module nevtik_counter #(
    parameter int HOLD_OFF_CYCLES = 12000
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        speed,
    input  logic        osc,
    output logic        sel_fine,
    output logic [17:0] count_high,
    output logic [17:0] count_low,
    output logic        done
);

    localparam int WIDTH = 18;
    localparam logic [WIDTH-1:0] FULL = '1;
    localparam logic [WIDTH-1:0] HOLD_OFF_LAST = WIDTH'(HOLD_OFF_CYCLES - 1);

    // Release reset in step with the clock
    logic reset_meta, reset_n;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) {reset_n, reset_meta} <= 2'b00;
        else        {reset_n, reset_meta} <= {reset_meta, 1'b1};

    // Synchronise osc on both clock edges
    logic rise_meta, rise_sync;
    logic fall_meta, fall_sync;

    always_ff @(posedge clk) {rise_sync, rise_meta} <= {rise_meta, osc};
    always_ff @(negedge clk) {fall_sync, fall_meta} <= {fall_meta, osc};

    // Detect requests and hold them through the hold-off
    logic start_last, request, pending, pending_speed;
    logic holding, busy, serve, serve_speed;

    assign request = start & ~start_last;
    assign serve = ~holding & (request | pending);
    assign serve_speed = request ? speed : pending_speed;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            start_last <= 1'b0;
            pending <= 1'b0;
            pending_speed <= 1'b0;
        end else begin
            start_last <= start;
            pending <= holding & (request | pending);
            if (request) pending_speed <= speed;
        end

    // Stop the clock of the timer, the edge tracking and the counts while idle
    logic active, conversion_clk;

    assign active = serve | busy | holding;

    nevtik_clock_gate conversion_gate (
        .clk(clk),
        .enable(active),
        .gated_clk(conversion_clk)
    );

    // Time the hold-off after reset, then each conversion
    logic [WIDTH-1:0] timer;

    always_ff @(posedge conversion_clk or negedge reset_n)
        if (!reset_n) begin
            timer <= '0;
            holding <= 1'b1;
        end else begin
            if (serve) timer <= '0;
            else if (holding | busy) timer <= timer + 1'b1;
            if (holding && timer == HOLD_OFF_LAST) holding <= 1'b0;
        end

    // Move the falling-edge sample onto the rising edge, so every later path is a whole cycle
    logic fall_sample, last_sample;

    always_ff @(posedge conversion_clk) begin
        fall_sample <= fall_sync;
        last_sample <= rise_sync;
    end

    // Track the edges left in the two samples of this cycle
    logic [5:0] remaining, remaining_early, remaining_late, span, first;
    logic edge_early, edge_late, count_early, count_late, finish;

    assign span = sel_fine ? 6'd32 : 6'd8;
    assign edge_early = fall_sample ^ last_sample;
    assign edge_late = rise_sync ^ fall_sample;
    assign remaining_early = remaining - {5'b0, edge_early};
    assign remaining_late = remaining_early - {5'b0, edge_late};
    assign count_early = remaining_early != 6'd0 && remaining_early <= span;
    assign count_late = remaining_late != 6'd0 && remaining_late <= span;
    assign finish = remaining_early == 6'd0 || remaining_late == 6'd0;

    // Skip one more edge when the capacitor changes with this request
    assign first = (serve_speed ? 6'd33 : 6'd9) + {5'b0, serve_speed ^ sel_fine};

    // Add the half-clock samples of each level
    logic [1:0] add_high, add_low;
    logic [WIDTH:0] sum_high, sum_low;
    logic saturated;

    assign add_high = {1'b0, count_early & fall_sample} + {1'b0, count_late & rise_sync};
    assign add_low = {1'b0, count_early & ~fall_sample} + {1'b0, count_late & ~rise_sync};
    assign sum_high = {1'b0, count_high} + {17'b0, add_high};
    assign sum_low = {1'b0, count_low} + {17'b0, add_low};
    assign saturated = sum_high[WIDTH] | sum_low[WIDTH] | (timer == FULL);

    always_ff @(posedge conversion_clk or negedge reset_n)
        if (!reset_n) begin
            sel_fine <= 1'b0;
            busy <= 1'b0;
            done <= 1'b0;
            remaining <= '0;
            count_high <= '0;
            count_low <= '0;
        end else if (serve) begin
            sel_fine <= serve_speed;
            busy <= 1'b1;
            done <= 1'b0;
            remaining <= first;
            count_high <= '0;
            count_low <= '0;
        end else if (busy) begin
            if (edge_early | edge_late) remaining <= remaining_late;
            if (saturated) begin
                busy <= 1'b0;
                done <= 1'b1;
                count_high <= FULL;
                count_low <= FULL;
            end else begin
                if (add_high != 2'd0) count_high <= sum_high[WIDTH-1:0];
                if (add_low != 2'd0) count_low <= sum_low[WIDTH-1:0];
                if (finish) begin
                    busy <= 1'b0;
                    done <= 1'b1;
                end
            end
        end

endmodule

// Latch-based clock gate, the kit's cell in synthesis
// Keep it in the counter's file, so every build that reads the counter has it.
/* verilator lint_off DECLFILENAME */
module nevtik_clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated_clk
);

`ifdef SYNTHESIS
    sky130_fd_sc_hd__dlclkp_1 gate (
        .CLK(clk),
        .GATE(enable),
        .GCLK(gated_clk)
    );
`else
    logic enable_latched;

    // Hold the enable while the clock is high, so the gated clock never glitches
    always_latch
        if (!clk) enable_latched = enable;

    assign gated_clk = clk & enable_latched;
`endif

endmodule
/* verilator lint_on DECLFILENAME */
