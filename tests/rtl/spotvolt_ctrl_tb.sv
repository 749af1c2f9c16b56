// Conversion control testbench
`timescale 1ps/1ps

module spotvolt_ctrl_tb;

    localparam int CLOCK_PS = 6250;
    localparam int DETECTOR_PS = 300;
    localparam logic [4:0] RING_RESET = 5'b01010;

    logic        clk = 1'b0;
    logic        rst_n = 1'bx;
    logic        en = 1'bx;
    logic        mode = 1'bx;
    logic        tin = 1'b0;
    logic [4:0]  ring = 5'bxxxxx;
    logic        r0 = 1'b0;
    logic        r3 = 1'b0;
    logic        glitch = 1'b0;
    logic        pch_b, sin, sgnd, dcg, start, stop, ring_rst;
    logic        bias_en, bias_mode, valid, ovr;
    logic [11:0] data;
    wire  [22:0] outputs = {pch_b, sin, sgnd, dcg, start, stop, ring_rst, bias_en, bias_mode,
                            valid, ovr, data};

    int passed = 0;
    int failed = 0;
    int ramp_steps = 200;
    int step_ps = 50;
    int ring_steps = 0;
    int start_count = 0;
    int precise_steps[] = '{639, 640, 641, 645, 646, 1279, 1280, 1281, 1285};
    int long_steps[] = '{2559, 2560, 2561, 2565, 4090, 4094};

    spotvolt_ctrl dut (
        .clk, .rst_n, .en, .mode, .tin,
        .p0(ring[0]), .p1(ring[1]), .p2(ring[2]), .p3(ring[3]), .p4(ring[4]), .r0, .r3,
        .pch_b, .sin, .sgnd, .dcg, .start, .stop, .ring_rst,
        .bias_en, .bias_mode, .valid, .ovr, .data
    );

    always #(CLOCK_PS / 2) clk = ~clk;

    always @(posedge start) start_count++;

    // Model the detector latch
    // A negative ramp length stands for an input whose X starts below the trip.
    initial forever begin
        @(posedge start);
        if (ramp_steps >= 0) begin
            #(DETECTOR_PS);
            if (!stop) begin
                tin = 1'b1;
                fork
                    #(ramp_steps * step_ps + step_ps / 2);
                    begin
                        @(posedge stop);
                        #(DETECTOR_PS);
                    end
                join_any
                disable fork;
                tin = 1'b0;
            end
        end
    end

    // Model the gated ring, one stage toggling per step
    // R0 and R3 are the dividers on P0 and P3 rises beside the ring.
    initial forever begin
        if (ring_rst !== 1'b0) begin
            ring = RING_RESET;
            ring_steps = 0;
            r0 = 1'b0;
            r3 = 1'b0;
            @(ring_rst or tin);
        end else if (!tin) begin
            @(ring_rst or tin);
        end else begin
            #(step_ps);
            if (tin && ring_rst === 1'b0) begin
                ring[ring_steps % 5] = ~ring[ring_steps % 5];
                if (ring_steps % 5 == 0 && ring[0]) r0 = ~r0;
                if (ring_steps % 5 == 3 && ring[3]) r3 = ~r3;
                ring_steps++;
            end
        end
    end

    // Pulse P0 once after the freeze, as a ring caught with stage 0
    // mid-switch does, in the phases where stage 0 moved last
    always @(negedge tin) begin
        if (glitch && ring_rst === 1'b0 && p0_moved_last(ring_steps)) begin
            #200;
            ring[0] = ~ring[0];
            if (ring[0]) r0 = ~r0;
            #300;
            ring[0] = ~ring[0];
            if (ring[0]) r0 = ~r0;
        end
    end

    // Phases in which stage 0 moved last
    function automatic logic p0_moved_last(input int steps);
        int phase = steps % 10;
        return phase == 0 || phase == 1 || phase == 5 || phase == 6;
    endfunction

    task automatic check(input string name, input logic condition);
        if (condition) passed++;
        else begin
            failed++;
            $display("[%0t ps] FAIL %s", $time, name);
        end
    endtask

    // Run one conversion and compare its word
    task automatic convert(input int steps, input int step, input logic [11:0] expect_data,
                           input logic expect_ovr, input string name);
        ramp_steps = steps;
        step_ps = step;
        @(posedge start);
        @(posedge stop);
        @(posedge clk);

        // Spoil the count that the phase rules out, as a ripple caught mid-carry would
        if (p0_moved_last(ring_steps)) begin
            force dut.p0_rises = 9'h1a5;
            force dut.p0_over = 1'b1;
        end else begin
            force dut.p3_rises = 9'h1a5;
            force dut.p3_over = 1'b1;
        end
        @(posedge clk);
        #100;
        release dut.p0_rises;
        release dut.p0_over;
        release dut.p3_rises;
        release dut.p3_over;
        if (data === expect_data && ovr === expect_ovr && valid === 1'b1) passed++;
        else begin
            failed++;
            $display("[%0t ps] FAIL %s: data %0d ovr %b valid %b, expected %0d ovr %b",
                     $time, name, data, ovr, valid, expect_data, expect_ovr);
        end
    endtask

    task automatic convert_in_range(input int steps, input int step);
        convert(steps, step, 12'(4095 - steps), 1'b0, $sformatf("t = %0d", steps));
    endtask

    // Count the blanked conversions before VALID
    task automatic blanking(input int expected, input string name);
        int first;
        realtime began;
        first = start_count;
        began = $realtime;
        wait (valid === 1'b0);
        wait (valid === 1'b1);
        check($sformatf("%s blanks %0d conversions (got %0d)", name, expected,
                        start_count - first - 1),
              start_count - first - 1 == expected);
        check($sformatf("%s gives its first valid word within 2 us", name),
              $realtime - began < 2.0e6);
        $display("[%0t ps] %s: first valid word after %0.3f us", $time, name,
                 ($realtime - began) / 1.0e6);
    endtask

    // Follow the ring state step by step
    // The decode is masked while the ring runs; the words of 1 to 21 steps check it.
    task automatic phase_sequence();
        logic [4:0] expected [10] = '{5'b01010, 5'b01011, 5'b01001, 5'b01101, 5'b00101,
                                      5'b10101, 5'b10100, 5'b10110, 5'b10010, 5'b11010};
        int seen;
        int good;
        ramp_steps = 37;
        step_ps = 50;
        @(posedge start);
        seen = 0;
        good = 1;
        while (seen < 37) begin
            @(ring);
            #1;
            seen++;
            if (ring !== expected[seen % 10]) begin
                good = 0;
                $display("[%0t ps] step %0d: p4..p0 %b", $time, seen, ring);
            end
        end
        check("ring sequence over 37 steps", good == 1);
    endtask

    initial begin
        $display("spotvolt_ctrl testbench");

        // Reset with unknown inputs
        #1000 rst_n = 1'b0;
        #10;
        check("outputs known in reset", ^outputs !== 1'bx);
        #(3 * CLOCK_PS);
        check("reset levels", {pch_b, sin, sgnd, dcg, start, stop, ring_rst, bias_en, valid}
                              === 9'b010001100);
        en = 1'b1;
        mode = 1'b0;
        #(CLOCK_PS / 3);
        rst_n = 1'b1;
        $display("[%0t ps] reset released, fast mode", $time);
        blanking(22, "reset, fast mode");
        check("outputs known after reset", ^outputs !== 1'bx);

        // Check the phase timing of one fast conversion
        @(posedge stop);
        #100 check("window end", start === 1'b0 && dcg === 1'b0 && sgnd === 1'b0
                                 && pch_b === 1'b0 && sin === 1'b0);
        @(negedge clk);
        #100 check("SIN on half a cycle after SGND off", sin === 1'b1);
        repeat (2) @(posedge clk);
        #100 check("PCH off at k2, SIN on, ring running", pch_b === 1'b1 && sin === 1'b1
                                                          && ring_rst === 1'b0);
        @(negedge clk);
        #100 check("SIN off and ring reset at k2.5", sin === 1'b0 && sgnd === 1'b0
                                                     && ring_rst === 1'b1);
        @(posedge clk);
        #100 check("SGND on and STOP off at k3", sgnd === 1'b1 && stop === 1'b0 && start === 1'b0);
        @(negedge clk);
        #100 check("ring released at k3.5", ring_rst === 1'b0 && start === 1'b0);
        @(posedge clk);
        #100 check("START and DCG on at k4", start === 1'b1 && dcg === 1'b1 && stop === 1'b0
                                             && pch_b === 1'b1);
        repeat (4) @(posedge clk);
        #100 check("STOP on at k8", stop === 1'b1 && start === 1'b0);

        // Follow the ring phases
        $display("[%0t ps] ring phase sequence", $time);
        phase_sequence();

        // Sweep t in fast mode across phases and carries
        $display("[%0t ps] fast mode words", $time);
        for (int steps = 1; steps <= 21; steps++) convert_in_range(steps, 50);
        for (int steps = 150; steps <= 170; steps++) convert_in_range(steps, 50);
        for (int steps = 315; steps <= 325; steps++) convert_in_range(steps, 50);
        convert_in_range(455, 50);

        // Pulse P0 after each freeze in every phase
        $display("[%0t ps] P0 pulsed after the freeze", $time);
        glitch = 1'b1;
        for (int steps = 190; steps <= 201; steps++) convert_in_range(steps, 50);
        glitch = 1'b0;
        convert_in_range(636, 35);
        convert_in_range(640, 35);
        convert_in_range(645, 35);

        // Take both out-of-range cases
        $display("[%0t ps] out of range", $time);
        convert(-1, 50, 12'd4095, 1'b1, "TIN never rises");
        convert(600, 50, 12'd0, 1'b1, "TIN high at the window end");
        convert(200, 50, 12'(4095 - 200), 1'b0, "recovery after overrange");

        // Change MODE during the last fast conversion
        ramp_steps = 123;
        step_ps = 50;
        @(posedge start);
        mode = 1'b1;
        $display("[%0t ps] MODE set to precise during a fast conversion", $time);
        @(posedge stop);
        repeat (2) @(posedge clk);
        #100 check("last fast word before a mode change is valid",
                   data === 12'(4095 - 123) && ovr === 1'b0 && valid === 1'b1);

        // Switch to precise mode
        ramp_steps = 800;
        step_ps = 50;
        mode = 1'b1;
        $display("[%0t ps] MODE set to precise", $time);
        wait (bias_mode === 1'b1);
        blanking(6, "precise mode");

        // Sweep t in precise mode across the upper carries
        $display("[%0t ps] precise mode words", $time);
        foreach (precise_steps[i]) convert_in_range(precise_steps[i], 50);
        foreach (long_steps[i]) convert_in_range(long_steps[i], 20);
        convert(4095, 20, 12'd0, 1'b0, "t = 4095");

        // Clamp long ramps instead of wrapping
        $display("[%0t ps] clamping", $time);
        convert(4096, 20, 12'd0, 1'b1, "t = 4096 clamps");
        convert(4600, 20, 12'd0, 1'b1, "t = 4600 clamps");
        convert(5200, 15, 12'd0, 1'b1, "t = 5200 clamps past the 9-bit count");
        convert(10300, 9, 12'd0, 1'b1, "t = 10300 clamps past two count wraps");
        convert(1000, 50, 12'(4095 - 1000), 1'b0, "recovery after clamping");
        convert(-1, 50, 12'd4095, 1'b1, "TIN never rises, precise");
        convert(5000, 30, 12'd0, 1'b1, "TIN high at the window end, precise");

        // Return to fast mode
        ramp_steps = 200;
        mode = 1'b0;
        $display("[%0t ps] MODE set to fast", $time);
        wait (bias_mode === 1'b0);
        blanking(22, "fast mode");
        convert_in_range(321, 50);

        // Disable and enable
        $display("[%0t ps] EN low", $time);
        en = 1'b0;
        repeat (5) @(posedge clk);
        #100;
        check("EN low parks the control", bias_en === 1'b0 && ring_rst === 1'b1 && valid === 1'b0
                                          && start === 1'b0 && stop === 1'b1 && pch_b === 1'b0);
        repeat (20) @(posedge clk);
        #100 check("EN low holds DATA", data === 12'(4095 - 321) && ring_rst === 1'b1);
        en = 1'b1;
        $display("[%0t ps] EN high", $time);
        blanking(22, "enable, fast mode");
        convert_in_range(77, 50);

        // Enable straight into precise mode
        en = 1'b0;
        mode = 1'b1;
        repeat (6) @(posedge clk);
        #1000 en = 1'b1;
        $display("[%0t ps] EN high in precise mode", $time);
        blanking(6, "enable, precise mode");
        convert_in_range(1500, 50);

        // Assert reset asynchronously
        #(CLOCK_PS / 5);
        rst_n = 1'b0;
        #10;
        check("reset acts without a clock", {pch_b, start, dcg, stop, ring_rst, bias_en, valid, data}
                                            === {7'b0001100, 12'd0});
        #(2 * CLOCK_PS);
        rst_n = 1'b1;
        blanking(6, "reset, precise mode");

        $display("%0d passed, %0d failed", passed, failed);
        $finish(0);
    end

    // Stop a hung run
    initial begin
        #(64'd200_000_000);
        $display("[%0t ps] FAIL testbench timed out", $time);
        $display("%0d passed, %0d failed", passed, failed + 1);
        $finish(0);
    end

endmodule
