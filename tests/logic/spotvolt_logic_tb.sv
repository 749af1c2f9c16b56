// Conversion control around the front-end model
`timescale 1ps/1fs

module spotvolt_logic_tb;

    localparam real CLOCK_PS = 6250.0;
    localparam logic [4:0] RING_RESET = 5'b01010;
    localparam int FAST_BLANK = 22;
    localparam int PRECISE_BLANK = 6;

    // Front end and ring at ff, 1.32 V, from a run of the model bench
    // Each array holds fast mode first, then precise mode, with times in ps.
    localparam real SUPPLY = 1.32;
    localparam real TRIP = 0.510279;
    real gain[] = '{0.47849, 0.47840};
    real share[] = '{-4.8926e-3, -4.9077e-3};
    real lag[] = '{1436.70, 4068.74};
    real linear[] = '{23873.48, 95250.60};
    real square[] = '{-417.78, -1184.31};
    real detector[] = '{293.65, 84.18};
    real rise[] = '{507.22, 506.77};
    real ring_first[] = '{213.17, 213.20};
    real ring_stop[] = '{83.75, 90.23, 86.73, 93.08};
    real ring_step[] = '{35.570, 38.854, 35.502, 38.842, 35.470, 38.915, 35.321, 38.925, 35.310, 38.897,
                         35.570, 38.854, 35.502, 38.842, 35.470, 38.913, 35.321, 38.926, 35.307, 38.897};

    logic        clk = 1'b0;
    logic        clock_on = 1'b1;
    logic        rst_n = 1'bx;
    logic        en = 1'bx;
    logic        mode = 1'bx;
    logic        tin = 1'b0;
    logic [4:0]  ring = RING_RESET;
    logic        r0 = 1'b0;
    logic        r3 = 1'b0;
    logic        pch_b, sin, sgnd, dcg, start, stop, ring_rst;
    logic        bias_en, bias_mode, valid, ovr;
    logic [11:0] data;

    int checks = 0;
    int failures = 0;

    spotvolt_ctrl dut (
        .clk, .rst_n, .en, .mode, .tin,
        .p0(ring[0]), .p1(ring[1]), .p2(ring[2]), .p3(ring[3]), .p4(ring[4]), .r0, .r3,
        .pch_b, .sin, .sgnd, .dcg, .start, .stop, .ring_rst,
        .bias_en, .bias_mode, .valid, .ovr, .data
    );

    // Annotate the netlist's delays when a file is given
    initial begin
        string sdf;
        if ($value$plusargs("sdf=%s", sdf)) begin
            $display("annotating %s", sdf);
            $sdf_annotate(sdf, dut);
        end
    end

    // Clock, held at its level while clock_on is low
    initial forever begin
        #(CLOCK_PS / 2);
        if (clock_on) clk = ~clk;
    end

    task automatic check(input string name, input bit condition);
        checks++;
        if (!condition) begin
            failures++;
            $display("[%0.1f ns] FAIL %s", $realtime / 1000.0, name);
        end
    endtask

    // Closed form of the front end, as the channel model computes it
    // A negative fall time stands for an input whose X starts at or below the trip.
    function automatic real fall_ps(input int m, input real sample);
        real swing;
        swing = SUPPLY - gain[m] * sample - share[m] - TRIP;
        if (swing <= 0.0) return -1.0;
        return lag[m] + swing * (linear[m] + swing * square[m]) + detector[m];
    endfunction

    function automatic bit late_ps(input int m, input real fall);
        return fall > (m ? 16.0 : 4.0) * CLOCK_PS;
    endfunction

    function automatic int ring_steps(input int m, input real high, input real scale);
        real period = 0.0;
        real earliest;
        real edge_time;
        int periods;
        int count;
        for (int i = 0; i < 10; i++) period += scale * ring_step[10 * m + i];
        if (high <= 0.0 || scale * ring_first[m] > high + scale * ring_stop[2 * m]) return 0;
        earliest = high + scale * (ring_stop[2 * m] < ring_stop[2 * m + 1] ? ring_stop[2 * m] : ring_stop[2 * m + 1]);
        periods = earliest > scale * ring_first[m] ? $rtoi((earliest - scale * ring_first[m]) / period) : 0;
        count = 10 * periods + 1;
        edge_time = scale * ring_first[m] + periods * period;
        while (count < 20000
               && edge_time + scale * ring_step[10 * m + count % 10] <= high + scale * ring_stop[2 * m + count % 2]) begin
            edge_time += scale * ring_step[10 * m + count % 10];
            count++;
        end
        return count;
    endfunction

    function automatic int model_steps(input int m, input real sample, input real scale);
        real fall;
        fall = fall_ps(m, sample);
        if (fall < 0.0 || late_ps(m, fall)) return 0;
        return ring_steps(m, fall - rise[m], scale);
    endfunction

    // Input at which the model's count drops to the target or below
    function automatic real boundary(input int m, input int target, input real scale);
        real low = -1.0;
        real high = SUPPLY;
        real middle;
        repeat (40) begin
            middle = (low + high) / 2.0;
            if (model_steps(m, middle, scale) <= target) high = middle;
            else low = middle;
        end
        return high;
    endfunction

    // Input in the middle of the range that gives exactly the target count
    function automatic real input_for(input int m, input int target, input real scale);
        return (boundary(m, target, scale) + boundary(m, target - 1, scale)) / 2.0;
    endfunction

    // Ring step as a multiple of the step above, for the corner of the
    // netlist's delays (+ring_scale=1.36 for the step at ss)
    real ring_scale = 1.0;

    initial if ($value$plusargs("ring_scale=%f", ring_scale)) $display("ring step x%0.3f", ring_scale);

    // Stimulus for the coming conversions
    real   next_input = 0.5;
    real   next_scale = 0.0;
    string next_name = "idle";
    int    next_serial = 0;
    bit    glitch = 1'b0;

    // Sample the input when SIN opens
    real   sampled_input = 0.5;
    real   sampled_scale = 1.0;
    string sampled_name = "idle";
    int    sampled_serial = 0;

    always @(negedge sin)
        if (sin === 1'b0) begin
            sampled_input = next_input;
            sampled_scale = next_scale > 0.0 ? next_scale : ring_scale;
            sampled_name = next_name;
            sampled_serial = next_serial;
        end

    // Conversion under way, from START to its capture
    bit    active = 1'b0;
    int    conversion_mode = 0;
    real   conversion_input;
    real   conversion_scale = 1.0;
    string conversion_name;
    int    conversion_serial;
    int    conversion_index = 0;
    int    conversion_run = 0;
    realtime interrupted_at = -1.0e9;
    bit    late = 1'b0;
    int    ring_count = 0;
    real   tin_fell = 0.0;
    bit    tin_at_edge = 1'b0;

    // Blanking events and the first valid word of each run
    bit      new_run = 1'b1;
    int      last_mode = -1;
    realtime last_start = -1.0e9;
    int      checked_serial = 0;
    int      first_valid_run = 0;
    int      first_valid_index = 0;
    realtime first_valid_time = 0;
    bit      capture_window = 1'b0;
    bit      show_words = $test$plusargs("words");

    // MODE as sampled at the last seven clock edges
    logic [6:0] mode_history = '0;

    // Longest delay from a clock edge to START, zero without cell delays
    realtime last_edge = 0;
    realtime clock_to_start = 0;

    always @(posedge clk) begin
        last_edge = $realtime;
        tin_at_edge = tin;
        mode_history = {mode_history[5:0], mode};
    end

    realtime start_fell;

    always @(negedge start) start_fell = $realtime;
    always @(posedge rst_n) if (rst_n === 1'b1) new_run = 1'b1;
    always @(posedge en) if (en === 1'b1) new_run = 1'b1;
    always @(negedge en or negedge rst_n) interrupted_at = $realtime;

    // A conversion is not judged once EN or RST_N has fallen since its
    // cycle 0, which lies four cycles before START
    function automatic bit spoiled();
        return interrupted_at > last_start - 4.0 * CLOCK_PS - 1.0;
    endfunction

    // Model the detector latch: set after START, reset by the trip or by STOP
    task automatic drive_tin(input int m, input real sample);
        real fall;
        fall = fall_ps(m, sample);
        if (fall < 0.0 || fall <= rise[m]) return;
        fork
            begin
                #(rise[m]);
                tin = 1'b1;
                #(fall - rise[m]);
            end
            begin
                @(posedge stop);
                #(detector[m]);
            end
        join_any
        disable fork;
        tin = 1'b0;
        tin_fell = $realtime;
    endtask

    // Model the gated ring, frozen after TIN falls until the ring reset
    // Edge k follows edge k - 1 by the step of its place in the ten-step
    // cycle, and the even (rising) and odd (falling) edges each stop after
    // their own delay past the fall of TIN. R0 and R3 toggle on P0 and P3 rises.
    task automatic run_ring();
        real edge_at;
        int m;
        real scale;
        int step;
        m = conversion_mode;
        scale = conversion_scale;
        edge_at = $realtime + scale * ring_first[m];
        step = 0;
        forever begin
            fork
                #(edge_at - $realtime);
                wait (ring_rst !== 1'b0);
            join_any
            disable fork;
            if (ring_rst !== 1'b0) return;
            if (tin !== 1'b1 && edge_at > tin_fell + scale * ring_stop[2 * m + step % 2]) break;
            ring[step % 5] = ~ring[step % 5];
            if (step % 5 == 0 && ring[0]) r0 = ~r0;
            if (step % 5 == 3 && ring[3]) r3 = ~r3;
            step++;
            ring_count = step;
            edge_at += scale * ring_step[10 * m + step % 10];
        end

        // Pulse P0 once, as a freeze that catches stage 0 mid-switch can
        if (glitch && step > 0 && (step % 10 == 0 || step % 10 == 1 || step % 10 == 5 || step % 10 == 6)) begin
            #200;
            ring[0] = ~ring[0];
            if (ring[0]) r0 = ~r0;
            #300;
            ring[0] = ~ring[0];
            if (ring[0]) r0 = ~r0;
        end
    endtask

    initial forever begin
        if (ring_rst !== 1'b0) begin
            ring = RING_RESET;
            r0 = 1'b0;
            r3 = 1'b0;
            ring_count = 0;
            @(ring_rst);
        end else if (tin !== 1'b1) begin
            @(ring_rst or tin);
        end else begin
            run_ring();
            wait (ring_rst !== 1'b0);
        end
    end

    // Open a conversion at START
    task automatic open_conversion();
        logic expected_mode;
        if (!spoiled()) begin
            check($sformatf("%s: START follows the last one by %0d cycles", sampled_name,
                            last_mode ? 32 : 8),
                  $realtime - last_start > (last_mode ? 32 : 8) * CLOCK_PS - 500.0
                  && $realtime - last_start < (last_mode ? 32 : 8) * CLOCK_PS + 500.0);
        end
        expected_mode = mode_history[6];
        check($sformatf("%s: conversion in the mode set six cycles before START", sampled_name),
              bias_mode === expected_mode);

        if ($realtime - last_edge > clock_to_start) clock_to_start = $realtime - last_edge;
        active = 1'b1;
        late = 1'b0;
        conversion_mode = (bias_mode === 1'b1);
        conversion_input = sampled_input;
        conversion_scale = sampled_scale;
        conversion_name = sampled_name;
        conversion_serial = sampled_serial;
        if (new_run || conversion_mode != last_mode) begin
            new_run = 1'b0;
            conversion_run++;
            conversion_index = 0;
        end
        conversion_index++;
        last_mode = conversion_mode;
        last_start = $realtime;
    endtask

    // Icarus pads the shorter string of a conditional, so these take an if
    function automatic string mode_name(input int m);
        if (m) return "precise";
        return "fast";
    endfunction

    function automatic string late_note(input bit high_at_end);
        if (high_at_end) return ", TIN high at the window end";
        return "";
    endfunction

    // Compare the captured word with the count that the ring model made
    task automatic compare_word();
        int steps;
        int model;
        logic [11:0] expected_data;
        logic expected_ovr;
        logic expected_valid;
        string label;
        steps = ring_count;
        label = $sformatf("%s (%s, %0.4f V, ring x%0.2f, conversion %0d of its run)", conversion_name,
                          mode_name(conversion_mode), conversion_input, conversion_scale,
                          conversion_index);
        if (late) begin
            expected_data = 12'd0;
            expected_ovr = 1'b1;
        end else if (steps > 4095) begin
            expected_data = 12'd0;
            expected_ovr = 1'b1;
        end else if (steps == 0) begin
            expected_data = 12'd4095;
            expected_ovr = 1'b1;
        end else begin
            expected_data = 12'(4095 - steps);
            expected_ovr = 1'b0;
        end
        expected_valid = conversion_index > (conversion_mode ? PRECISE_BLANK : FAST_BLANK);

        // Hold the ring model to the closed form
        model = model_steps(conversion_mode, conversion_input, conversion_scale);
        check($sformatf("%s: ring model %0d steps, late %0d against the closed form %0d", label, steps,
                        late, model),
              late == late_ps(conversion_mode, fall_ps(conversion_mode, conversion_input))
              && (late || steps == model));

        check($sformatf("%s: DATA %0d OVR %b VALID %b, expected %0d %b %b from %0d steps%s", label, data, ovr,
                        valid, expected_data, expected_ovr, expected_valid, steps,
                        late_note(late)),
              data === expected_data && ovr === expected_ovr && valid === expected_valid);

        if (show_words)
            $display("[%0.1f ns] word %0d ovr %b valid %b: %s", $realtime / 1000.0, data, ovr, valid, label);

        if (valid === 1'b1 && first_valid_run != conversion_run) begin
            first_valid_run = conversion_run;
            first_valid_index = conversion_index;
            first_valid_time = $realtime;
        end
    endtask

    // Follow each conversion from START to its capture, two cycles after the window end
    initial forever begin
        @(posedge start);
        if (start === 1'b1 && rst_n === 1'b1) begin
            open_conversion();
            fork
                drive_tin(conversion_mode, conversion_input);
            join_none
            @(posedge stop);
            late = tin_at_edge;
            #(CLOCK_PS / 4);
            if (!spoiled()) begin
                check($sformatf("%s: START high for %0d cycles", conversion_name, conversion_mode ? 16 : 4),
                      start === 1'b0
                      && start_fell - last_start > (conversion_mode ? 16 : 4) * CLOCK_PS - 500.0
                      && start_fell - last_start < (conversion_mode ? 16 : 4) * CLOCK_PS + 500.0);
            end
            @(posedge clk);
            @(posedge clk);
            capture_window = 1'b1;
            #(CLOCK_PS / 4);
            if (!spoiled()) compare_word();
            checked_serial = conversion_serial;
            active = 1'b0;
            capture_window = 1'b0;
        end
    end

    // DATA and OVR move only at a capture or in reset
    always @(data or ovr)
        if (rst_n === 1'b1 && !capture_window)
            check($sformatf("DATA %0d OVR %b held outside a capture", data, ovr), 1'b0);

    always @(posedge valid)
        if (rst_n === 1'b1 && !capture_window)
            check("VALID rises only at a capture", 1'b0);

    // Run conversions on one input until one of them has been compared
    // A scale of zero stands for the corner's own ring step.
    task automatic convert(input real sample, input string name, input real scale = 0.0);
        int serial;
        next_serial++;
        serial = next_serial;
        next_input = sample;
        next_scale = scale;
        next_name = name;
        fork
            wait (checked_serial >= serial);
            #(8.0 * 32.0 * CLOCK_PS);
        join_any
        disable fork;
        if (checked_serial < serial) check($sformatf("%s: a word within eight conversions", name), 1'b0);
    endtask

    task automatic convert_steps(input int m, input int target, input string group, input real scale = 0.0);
        convert(input_for(m, target, scale > 0.0 ? scale : ring_scale), $sformatf("%s, %0d steps", group, target),
                scale);
    endtask

    // Count the blanked conversions of the run that follows an event
    task automatic blanking(input int expected, input string name, input realtime event_time);
        int run;
        run = conversion_run + 1;
        fork
            wait (first_valid_run >= run);
            #(4.0e6);
        join_any
        disable fork;
        if (first_valid_run < run) begin
            check($sformatf("%s: a valid word within 4 us", name), 1'b0);
        end else begin
            check($sformatf("%s: %0d conversions blanked (got %0d)", name, expected, first_valid_index - 1),
                  first_valid_index - 1 == expected);
            check($sformatf("%s: first valid word within 2 us (%0.3f us)", name,
                            (first_valid_time - event_time) / 1.0e6),
                  first_valid_time - event_time < 2.0e6);
            $display("[%0.1f ns] %s: first valid word after %0.3f us", $realtime / 1000.0, name,
                     (first_valid_time - event_time) / 1.0e6);
        end
    endtask

    realtime released_at;

    // Check every output at its reset level
    task automatic reset_levels(input string name);
        check($sformatf("%s: outputs at their reset levels", name),
              {pch_b, sin, sgnd, dcg, start, stop, ring_rst, bias_en, bias_mode, valid, ovr} === 11'b01000110000
              && data === 12'd0);
    endtask

    // Release reset between edges and find the edge that starts the control
    // BIAS_EN rises at the fifth rising edge: two for the reset
    // synchroniser and three for EN.
    task automatic release_reset(input string name);
        int edges;
        @(posedge clk);
        #(CLOCK_PS / 3);
        rst_n = 1'b1;
        released_at = $realtime;
        for (edges = 1; edges <= 8; edges++) begin
            @(posedge clk);
            #(CLOCK_PS / 4);
            if (bias_en === 1'b1) break;
        end
        check($sformatf("%s: BIAS_EN rises at the fifth clock edge after the release (got %0d)", name, edges),
              edges == 5);
    endtask

    // Counts about the carries of the P0 count (a P0 rise at 10n + 1 steps)
    // and of the P3 count (a P3 rise at 10n + 9 steps)
    int carries[] = '{0, 1, 2, 9, 10, 11};

    // Counts that end in the phases 0, 1, 5 and 6, which take the P3 count
    int fast_pulses[] = '{250, 251, 255, 256};
    int precise_pulses[] = '{1100, 1101, 1105, 1106};

    task automatic sweep(input string group);
        for (int step = 1; step <= 9; step++) convert(0.1 * step, $sformatf("%s, %0.1f V", group, 0.1 * step));
    endtask

    // Scenarios
    initial begin
        realtime event_time;
        logic [11:0] held_data;
        logic held_ovr;
        $display("spotvolt_ctrl logic testbench");

        // Reset, then fast mode
        #(2.0 * CLOCK_PS + 1000.0);
        rst_n = 1'b0;
        #(2000.0);
        reset_levels("reset asserted");
        en = 1'b1;
        mode = 1'b0;
        repeat (3) @(posedge clk);
        reset_levels("reset held with a clock");
        $display("[%0.1f ns] reset released, fast mode", $realtime / 1000.0);
        release_reset("reset, fast mode");
        blanking(FAST_BLANK, "reset, fast mode", released_at);

        // In-range words in fast mode
        $display("[%0.1f ns] fast mode words", $realtime / 1000.0);
        sweep("fast");
        foreach (carries[i]) convert_steps(0, 150 + carries[i], "fast, carry into bit 4");
        foreach (carries[i]) convert_steps(0, 310 + carries[i], "fast, carry into bit 5");
        for (int steps = 200; steps <= 209; steps++) convert_steps(0, steps, "fast, each phase");

        // Rails and out of range
        $display("[%0.1f ns] fast mode rails and out of range", $realtime / 1000.0);
        convert(0.0, "fast, 0 V");
        convert(SUPPLY, "fast, VDD");
        convert(1.8, "fast, X starts below the trip");
        convert(-0.6, "fast, TIN high at the window end");
        convert(0.5, "fast, recovery");

        // P0 pulsed after the freeze
        $display("[%0.1f ns] fast mode, P0 pulsed after the freeze", $realtime / 1000.0);
        glitch = 1'b1;
        foreach (fast_pulses[i]) convert_steps(0, fast_pulses[i], "fast, P0 pulse");
        glitch = 1'b0;

        // MODE to precise in the middle of a fast conversion
        @(posedge start);
        #(2.0 * CLOCK_PS + CLOCK_PS / 3);
        mode = 1'b1;
        event_time = $realtime;
        $display("[%0.1f ns] MODE set to precise mid-conversion", $realtime / 1000.0);
        blanking(PRECISE_BLANK, "mode change to precise", event_time);

        // In-range words in precise mode
        $display("[%0.1f ns] precise mode words", $realtime / 1000.0);
        sweep("precise");
        foreach (carries[i]) convert_steps(1, 630 + carries[i], "precise, carry into bit 6");
        foreach (carries[i]) convert_steps(1, 1270 + carries[i], "precise, carry into bit 7");
        for (int steps = 1000; steps <= 1009; steps++) convert_steps(1, steps, "precise, each phase");

        $display("[%0.1f ns] precise mode rails and out of range", $realtime / 1000.0);
        convert(0.0, "precise, 0 V");
        convert(SUPPLY, "precise, VDD");
        convert(1.8, "precise, X starts below the trip");
        convert(-0.6, "precise, TIN high at the window end");
        convert(0.5, "precise, recovery");

        $display("[%0.1f ns] precise mode, P0 pulsed after the freeze", $realtime / 1000.0);
        glitch = 1'b1;
        foreach (precise_pulses[i]) convert_steps(1, precise_pulses[i], "precise, P0 pulse");
        glitch = 1'b0;

        // Clamp counts past 4095 and past the 9-bit count, which only a ring
        // faster than the kit's can reach in the precise window
        $display("[%0.1f ns] precise mode, clamping with the ring at half its step", $realtime / 1000.0);
        for (int steps = 4094; steps <= 4096; steps++) convert_steps(1, steps, "precise, ring x0.5", 0.5);
        convert(0.0, "precise, 0 V, ring x0.5", 0.5);
        $display("[%0.1f ns] precise mode, a count past 511 periods with the ring at 0.4 of its step",
                 $realtime / 1000.0);
        convert(0.0, "precise, 0 V, ring x0.4", 0.4);
        convert(0.5, "precise, recovery after clamping");

        // MODE to fast in the middle of a precise conversion
        @(posedge start);
        #(5.0 * CLOCK_PS + CLOCK_PS / 3);
        mode = 1'b0;
        event_time = $realtime;
        $display("[%0.1f ns] MODE set to fast mid-conversion", $realtime / 1000.0);
        blanking(FAST_BLANK, "mode change to fast", event_time);
        convert(0.3, "fast after precise");

        // EN low holds DATA, EN high blanks again
        $display("[%0.1f ns] EN low", $realtime / 1000.0);
        wait (checked_serial == next_serial && !active);
        @(negedge clk);
        en = 1'b0;
        held_data = data;
        held_ovr = ovr;
        repeat (5) @(posedge clk);
        #(CLOCK_PS / 4);
        check("EN low parks the control", bias_en === 1'b0 && ring_rst === 1'b1 && valid === 1'b0
                                          && start === 1'b0 && stop === 1'b1 && pch_b === 1'b0);
        repeat (40) @(posedge clk);
        #(CLOCK_PS / 4);
        check("EN low holds DATA and OVR", data === held_data && ovr === held_ovr && valid === 1'b0);
        #(CLOCK_PS / 3);
        en = 1'b1;
        event_time = $realtime;
        $display("[%0.1f ns] EN high, fast mode", $realtime / 1000.0);
        blanking(FAST_BLANK, "enable, fast mode", event_time);
        convert(0.7, "fast after enable");

        // Enable straight into precise mode
        @(negedge clk);
        en = 1'b0;
        mode = 1'b1;
        repeat (10) @(posedge clk);
        #(CLOCK_PS / 3);
        en = 1'b1;
        event_time = $realtime;
        $display("[%0.1f ns] EN high, precise mode", $realtime / 1000.0);
        blanking(PRECISE_BLANK, "enable, precise mode", event_time);
        convert(0.4, "precise after enable");

        // Assert reset with the clock stopped mid-conversion
        @(posedge start);
        #(3.0 * CLOCK_PS);
        @(negedge clk);
        clock_on = 1'b0;
        #(1000.0);
        $display("[%0.1f ns] reset asserted with the clock stopped", $realtime / 1000.0);
        rst_n = 1'b0;
        #(2000.0);
        reset_levels("reset without a clock");
        clock_on = 1'b1;
        repeat (3) @(posedge clk);
        reset_levels("reset held, precise mode at the pin");
        release_reset("reset, precise mode");
        blanking(PRECISE_BLANK, "reset, precise mode", released_at);
        convert(0.6, "precise after reset");

        $display("clock_to_start_ps = %0d", $rtoi(clock_to_start));
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish(0);
    end

    // Stop a hung run without a summary
    initial begin
        #(64'd500_000_000);
        $fatal(1, "testbench timed out");
    end

endmodule
