// spotvolt channel model

`timescale 1ps/1ps

module spotvolt_model (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        en,
    input  logic        mode,
    input  real         vin,
    output logic        valid,
    output logic        ovr,
    output logic [11:0] data
);

    localparam real PERIOD = 6.25e-9;
    localparam logic [4:0] FAST_BLANK = 5'd22;
    localparam logic [4:0] PRECISE_BLANK = 5'd6;

    // Corner parameters, from the block runs
    real supply;
    real trip;
    real gain[2];
    real share[2];
    real lag[2];
    real linear[2];
    real square[2];
    real detector[2];
    real rise[2];
    real noise[2];
    real ring_first[2];
    real ring_stop[2][2];
    real ring_step[2][10];
    real ring_period[2];
    integer seed;
    logic noisy;

    function automatic real required(input string name);
        real value;
        if (!$value$plusargs({name, "=%f"}, value))
            $fatal(1, "spotvolt_model: no +%s", name);
        return value;
    endfunction

    initial begin
        string names[2];
        names[0] = "fast";
        names[1] = "precise";
        supply = required("supply");
        trip = required("trip");
        for (int m = 0; m < 2; m++) begin
            gain[m] = required({names[m], "_gain"});
            share[m] = required({names[m], "_share"});
            lag[m] = required({names[m], "_lag"});
            linear[m] = required({names[m], "_linear"});
            square[m] = required({names[m], "_square"});
            detector[m] = required({names[m], "_detector"});
            rise[m] = required({names[m], "_rise"});
            noise[m] = required({names[m], "_noise"});
            ring_first[m] = required({names[m], "_ring_first"});
            ring_stop[m][0] = required({names[m], "_ring_stop_rise"});
            ring_stop[m][1] = required({names[m], "_ring_stop_fall"});
            ring_period[m] = 0.0;
            for (int i = 0; i < 10; i++) begin
                ring_step[m][i] = required($sformatf("%s_ring_step%0d", names[m], i));
                ring_period[m] += ring_step[m][i];
            end
            if (ring_period[m] <= 0.0)
                $fatal(1, "spotvolt_model: the %s ring period is %g s", names[m], ring_period[m]);
        end
        if (!$value$plusargs("seed=%d", seed)) seed = 1;
        noisy = !$test$plusargs("quiet");
    end

    // Ring edges that come before the freeze
    // Edge 0 carries the start delay, and edge k follows edge k - 1 by the
    // step of its place in the ring's ten-step cycle. The even edges rise and
    // the odd ones fall, and each kind freezes after its own delay.
    function automatic int ring_steps(input int m, input real high);
        real earliest;
        real edge_time;
        int periods;
        int count;
        if (ring_first[m] > high + ring_stop[m][0]) return 0;
        earliest = high + (ring_stop[m][0] < ring_stop[m][1] ? ring_stop[m][0] : ring_stop[m][1]);
        periods = earliest > ring_first[m] ? $rtoi((earliest - ring_first[m]) / ring_period[m]) : 0;
        count = 10 * periods + 1;
        edge_time = ring_first[m] + periods * ring_period[m];
        while (count < 8191 && edge_time + ring_step[m][count % 10] <= high + ring_stop[m][count % 2]) begin
            edge_time += ring_step[m][count % 10];
            count++;
        end
        return count;
    endfunction

    // Conversion of one sampled input: x starts below VDD by the shared input
    // and the charge-sharing step, ramps down to the trip with the measured
    // curvature, and TIN falls after the detector's delay
    int   steps_next;
    logic late_next;

    task automatic convert(input int m, input real sample);
        real start;
        real swing;
        real ramp;
        real fall;
        real high;
        start = supply - gain[m] * sample - share[m];
        swing = start - trip;
        ramp = lag[m] + swing * (linear[m] + swing * square[m]);
        fall = ramp + detector[m];
        high = fall - rise[m];
        late_next = 1'b0;
        if (swing <= 0.0 || high <= 0.0) steps_next = 0;
        else if (fall > ((m ? 20 : 8) - 4) * PERIOD) begin
            steps_next = 0;
            late_next = 1'b1;
        end else steps_next = ring_steps(m, high);
    endtask

    // Sequence of the control
    logic [1:0] reset_pipe;
    logic       reset_n;
    logic [2:0] en_pipe;
    logic [1:0] mode_pipe;
    logic       running;
    logic       mode_sync;
    logic [4:0] cycle;
    logic [4:0] next_cycle;
    logic [4:0] window_end;
    logic       mode_active;
    logic       conversion_start;
    logic       window_closing;
    logic       mode_change;
    logic [1:0] end_delay;
    logic       capture;
    logic [4:0] blank_left;
    logic [4:0] blank_reload;
    logic       tag_window;
    logic       tag_capture;
    real        sampled;
    int         steps;
    logic       late;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) reset_pipe <= 2'b00;
        else reset_pipe <= {reset_pipe[0], 1'b1};

    assign reset_n = reset_pipe[1];

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            en_pipe   <= 3'b000;
            mode_pipe <= 2'b00;
        end else begin
            en_pipe   <= {en_pipe[1:0], en};
            mode_pipe <= {mode_pipe[0], mode};
        end

    assign running          = en_pipe[2];
    assign mode_sync        = mode_pipe[1];
    assign window_end       = mode_active ? 5'd20 : 5'd8;
    assign next_cycle       = (!running || cycle == (mode_active ? 5'd31 : 5'd7)) ? 5'd0 : cycle + 5'd1;
    assign conversion_start = (next_cycle == 5'd0);
    assign window_closing   = running && (cycle == window_end - 5'd1);
    assign mode_change      = conversion_start && (mode_sync != mode_active);
    assign capture          = running && end_delay[1];
    assign blank_reload     = (mode_sync ? PRECISE_BLANK : FAST_BLANK) - 5'd1;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            cycle       <= 5'd0;
            mode_active <= 1'b0;
            end_delay   <= 2'b00;
        end else begin
            cycle <= next_cycle;
            if (conversion_start) mode_active <= mode_sync;
            end_delay <= running ? {end_delay[0], window_closing} : 2'b00;
        end

    // Sample the input when SIN opens, half a cycle after k2
    always @(negedge clk)
        if (reset_n && running && cycle == 5'd2) begin
            sampled = vin;
            if (noisy) sampled += noise[mode_active] * $dist_normal(seed, 0, 1000000) / 1.0e6;
            convert(mode_active, sampled);
            steps = steps_next;
            late = late_next;
        end

    // Blank the conversions after reset, enable or a mode change
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            blank_left  <= FAST_BLANK - 5'd1;
            tag_window  <= 1'b0;
            tag_capture <= 1'b0;
        end else if (!running) begin
            blank_left  <= blank_reload;
            tag_window  <= 1'b0;
            tag_capture <= 1'b0;
        end else begin
            if (window_closing) tag_capture <= tag_window;
            if (mode_change) begin
                blank_left <= blank_reload;
                tag_window <= 1'b0;
                if (!window_closing) tag_capture <= 1'b0;
            end else if (conversion_start) begin
                tag_window <= (blank_left == 5'd0);
                if (blank_left != 5'd0) blank_left <= blank_left - 5'd1;
            end
        end

    // Register the word two cycles after the window end, clamped as the control does
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            data  <= 12'd0;
            ovr   <= 1'b0;
            valid <= 1'b0;
        end else if (!running) begin
            valid <= 1'b0;
        end else if (capture) begin
            data  <= (late || steps > 4095) ? 12'd0 : 12'(4095 - steps);
            ovr   <= late || steps > 4095 || steps == 0;
            valid <= tag_capture;
        end

endmodule
