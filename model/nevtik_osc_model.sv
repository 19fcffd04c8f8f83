`timescale 1ns/1ps
// Nevtik oscillator model

module nevtik_osc_model #(
    parameter int STREAM = 0
) (
    input  real  i_ptat,
    input  real  i_ref,
    input  logic sel,
    output logic osc,
    output real  vcap
);

    // Block parameters, index 0 fast (C) and 1 fine (4C)
    // gain_up and gain_down turn the generator's currents into the effective currents into VCAP,
    // which carry the switches' charge per turn as the block run of the integrator and trigger
    // showed it.
    real c_mode[2];
    real v_upper[2];
    real v_lower[2];
    real delay_upper[2];
    real delay_lower[2];
    real gain_up[2];
    real gain_down[2];
    real jitter_upper[2];
    real jitter_lower[2];
    real osc_rise_offset;
    real osc_fall_offset;
    int  seed;

    // Oscillator state
    logic started;
    real  v_added;
    real  updated;
    logic rising;
    logic sel_now;
    longint unsigned rng;

    function automatic real plus_real(input string name);
        real value;
        if (!$value$plusargs({name, "=%f"}, value)) begin
            $fatal(1, "nevtik_osc_model: plusarg +%s is missing", name);
        end
        return value;
    endfunction

    function automatic real uniform();
        return nevtik_random::uniform(rng);
    endfunction

    function automatic real gaussian();
        return $sqrt(-2.0 * $ln(uniform())) * $cos(6.283185307179586 * uniform());
    endfunction

    function automatic int mode();
        return sel_now ? 1 : 0;
    endfunction

    // Slope of VCAP in V/ns
    function automatic real slope();
        if (rising) return gain_up[mode()] * i_ptat / c_mode[mode()] * 1e-9;
        return -gain_down[mode()] * i_ref / c_mode[mode()] * 1e-9;
    endfunction

    // Move VCAP to the present time along its ramp
    task automatic advance();
        vcap = vcap + slope() * ($realtime - updated);
        updated = $realtime;
        if (sel_now) v_added = vcap;
    endtask

    // Share charge when 3C joins, keep its voltage when it leaves
    task automatic switch_added();
        real c_small;
        real c_added;
        advance();
        c_small = c_mode[0];
        c_added = c_mode[1] - c_mode[0];
        if (sel && !sel_now) vcap = (c_small * vcap + c_added * v_added) / c_mode[1];
        v_added = vcap;
        sel_now = sel;
    endtask

    // Time left until VCAP reaches the trip point ahead
    function automatic real time_to_trip();
        real target;
        real remaining;
        target = rising ? v_upper[mode()] : v_lower[mode()];
        remaining = (target - vcap) / slope();
        return remaining > 0.0 ? remaining : 0.0;
    endfunction

    // Turn state
    real  crossing;
    real  turn;
    real  error;
    int   generation;

    // Plan the turn ahead and start its timer
    // Every plan bumps the generation, so a timer from an older plan does nothing when it expires.
    // A wait on SEL inside fork and join_any missed a change 68 ps after a turn in Verilator 5.046,
    // so SEL has its own always block and the timers wait on time alone.
    task automatic plan();
        int planned;
        crossing = $realtime + time_to_trip();
        turn = crossing + (rising ? delay_upper[mode()] : delay_lower[mode()]) + error;
        if (turn < $realtime) turn = $realtime;
        generation++;
        planned = generation;
        fork
            begin
                #(turn - $realtime);
                if (planned == generation) take_turn();
            end
        join_none
    endtask

    // Reverse the current, OSC follows through the inverters
    task automatic take_turn();
        advance();
        rising = !rising;
        if (rising) osc <= #(osc_rise_offset) 1'b1;
        else osc <= #(osc_fall_offset) 1'b0;

        // Draw the next turn's time error
        // The jitter is an estimate. Its size is the trigger's output noise from .noise, taken
        // over the regeneration time, referred to VCAP and divided by the ramp's slope. The
        // noise of the currents themselves is left out.
        error = (rising ? jitter_upper[mode()] : jitter_lower[mode()]) * gaussian();
        plan();
    endtask

    // Share charge at a change of SEL, and plan again unless the trigger has already tripped
    always @(sel) begin
        if (started && sel !== sel_now) begin
            switch_added();
            if ($realtime < crossing) plan();
        end
    end

    initial begin
        // Read the parameters
        c_mode[0] = plus_real("c_fast");
        c_mode[1] = plus_real("c_fine");
        v_upper[0] = plus_real("v_upper_fast");
        v_upper[1] = plus_real("v_upper_fine");
        v_lower[0] = plus_real("v_lower_fast");
        v_lower[1] = plus_real("v_lower_fine");
        delay_upper[0] = plus_real("delay_upper_fast");
        delay_upper[1] = plus_real("delay_upper_fine");
        delay_lower[0] = plus_real("delay_lower_fast");
        delay_lower[1] = plus_real("delay_lower_fine");
        gain_up[0] = plus_real("gain_up_fast");
        gain_up[1] = plus_real("gain_up_fine");
        gain_down[0] = plus_real("gain_down_fast");
        gain_down[1] = plus_real("gain_down_fine");
        jitter_upper[0] = plus_real("jitter_upper_fast");
        jitter_upper[1] = plus_real("jitter_upper_fine");
        jitter_lower[0] = plus_real("jitter_lower_fast");
        jitter_lower[1] = plus_real("jitter_lower_fine");
        osc_rise_offset = plus_real("osc_rise_offset");
        osc_fall_offset = plus_real("osc_fall_offset");
        if (!$value$plusargs("seed=%d", seed)) seed = 1;
        rng = 64'h9E3779B97F4A7C15 * (64'(unsigned'(seed)) + 64'd1) + 64'hD1B54A32D192ED03 * (64'(STREAM) + 64'd1);
        if (rng == 0) rng = 1;

        // Power up with C alone, VCAP at the lower trip point and rising
        generation = 0;
        sel_now = 1'b0;
        vcap = v_lower[0];
        v_added = v_lower[0];
        updated = $realtime;
        rising = 1'b1;
        osc = 1'b1;
        error = jitter_upper[0] * gaussian();
        started = 1'b1;
        plan();
        if (sel !== sel_now) begin
            switch_added();
            plan();
        end
    end

endmodule
