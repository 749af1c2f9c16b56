// spotvolt conversion control

module spotvolt_ctrl (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        en,
    input  logic        mode,
    input  logic        tin,
    input  logic        p0,
    input  logic        p1,
    input  logic        p2,
    input  logic        p3,
    input  logic        p4,
    input  logic        r0,
    input  logic        r3,
    output logic        pch_b,
    output logic        sin,
    output logic        sgnd,
    output logic        dcg,
    output logic        start,
    output logic        stop,
    output logic        ring_rst,
    output logic        bias_en,
    output logic        bias_mode,
    output logic        valid,
    output logic        ovr,
    output logic [11:0] data
);

    localparam int COUNT_BITS = 9;
    localparam logic [4:0] FAST_BLANK = 5'd22;
    localparam logic [4:0] PRECISE_BLANK = 5'd6;

    logic [1:0] reset_pipe;
    logic       reset_n;
    logic [2:0] en_pipe;
    logic [1:0] mode_pipe;
    logic [1:0] tin_pipe;
    logic       running;
    logic       mode_sync;
    logic       tin_at_end;

    logic [4:0] cycle;
    logic [4:0] next_cycle;
    logic [4:0] last_cycle;
    logic [4:0] window_end;
    logic       mode_active;
    logic       conversion_start;
    logic       window_closing;
    logic       mode_change;

    logic [1:0] end_delay;
    logic       capture;
    logic       ring_hold;

    wire  [COUNT_BITS-1:0] p0_rises;
    wire  [COUNT_BITS-1:0] p3_rises;
    wire                   p0_over;
    wire                   p3_over;

    logic                  counts_open;
    logic [COUNT_BITS-1:0] p0_seen;
    logic [COUNT_BITS-1:0] p3_seen;
    logic [4:0]            ring_seen;
    logic [4:0]            ring_code;
    logic [2:0]            ones;
    logic [3:0]            phase;
    logic                  p0_last;
    logic [COUNT_BITS-1:0] periods;
    logic                  periods_over;
    logic [12:0]           offset;
    logic [12:0]           steps;
    logic                  ramp_over;
    logic [11:0]           word;
    logic                  word_over;

    logic [4:0] blank_left;
    logic [4:0] blank_reload;
    logic       tag_window;
    logic       tag_capture;

    // Release reset synchronously
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) reset_pipe <= 2'b00;
        else reset_pipe <= {reset_pipe[0], 1'b1};

    assign reset_n = reset_pipe[1];

    // Synchronise the asynchronous inputs
    // EN takes one stage more than MODE, so that after reset the first
    // conversion already starts in the mode set at the pin.
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            en_pipe   <= 3'b000;
            mode_pipe <= 2'b00;
            tin_pipe  <= 2'b00;
        end else begin
            en_pipe   <= {en_pipe[1:0], en};
            mode_pipe <= {mode_pipe[0], mode};
            tin_pipe  <= {tin_pipe[0], tin};
        end

    assign running    = en_pipe[2];
    assign mode_sync  = mode_pipe[1];
    assign tin_at_end = tin_pipe[1];
    assign bias_en    = running;

    // Sequence cycles, parked at k0 while disabled
    assign last_cycle       = mode_active ? 5'd31 : 5'd7;
    assign window_end       = mode_active ? 5'd20 : 5'd8;
    assign next_cycle       = (!running || cycle == last_cycle) ? 5'd0 : cycle + 5'd1;
    assign conversion_start = (next_cycle == 5'd0);
    assign window_closing   = running && (cycle == window_end - 5'd1);
    assign mode_change      = conversion_start && (mode_sync != mode_active);

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            cycle       <= 5'd0;
            mode_active <= 1'b0;
        end else begin
            cycle <= next_cycle;
            if (conversion_start) mode_active <= mode_sync;
        end

    assign bias_mode = mode_active;

    // Register the phases of the coming cycle
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            pch_b <= 1'b0;
            sgnd  <= 1'b0;
            stop  <= 1'b1;
            start <= 1'b0;
            dcg   <= 1'b0;
        end else begin
            pch_b <= next_cycle >= 5'd2 && next_cycle < window_end;
            sgnd  <= next_cycle >= 5'd3 && next_cycle < window_end;
            stop  <= !(next_cycle >= 5'd3 && next_cycle < window_end);
            start <= next_cycle >= 5'd4 && next_cycle < window_end;
            dcg   <= next_cycle >= 5'd4 && next_cycle < window_end;
        end

    // Schedule the capture two cycles after the window end
    assign capture = running && end_delay[1];

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            end_delay <= 2'b00;
            ring_hold <= 1'b1;
        end else begin
            end_delay <= running ? {end_delay[0], window_closing} : 2'b00;
            if (!running || capture) ring_hold <= 1'b1;
            else if (next_cycle == 5'd3) ring_hold <= 1'b0;
        end

    // Move SIN and the ring reset on the falling edge
    // SIN closes half a cycle after SGND opens, and the ring reset follows the
    // capture by half a cycle, which gives the capture flops their hold margin.
    always_ff @(negedge clk or negedge reset_n)
        if (!reset_n) begin
            sin      <= 1'b1;
            ring_rst <= 1'b1;
        end else begin
            sin      <= !pch_b;
            ring_rst <= ring_hold;
        end

    // Count ring periods on P0 and on P3 rises
    // The first stage of each count is a divider on VDD beside the ring, so
    // no flop here sees the ring rate.
    spotvolt_ripple #(.WIDTH(COUNT_BITS)) p0_counter (
        .first   (r0),
        .clear   (ring_rst),
        .count   (p0_rises),
        .overflow(p0_over)
    );

    spotvolt_ripple #(.WIDTH(COUNT_BITS)) p3_counter (
        .first   (r3),
        .clear   (ring_rst),
        .count   (p3_rises),
        .overflow(p3_over)
    );

    // Keep the word logic still while the ring runs
    // The counts and P0..P4 move at the ring rate during a ramp, and the
    // decode and adder behind them would toggle with them. They are let
    // through from the window end until the capture, two cycles later.
    assign counts_open = end_delay[0] || end_delay[1];
    assign p0_seen     = p0_rises & {COUNT_BITS{counts_open}};
    assign p3_seen     = p3_rises & {COUNT_BITS{counts_open}};
    assign ring_seen   = {p4, p3, p2, p1, p0} & {5{counts_open}};

    // Decode the frozen ring phase
    // The counters and P0..P4 are not synchronised. They have been still for
    // at least one cycle when the capture samples them. Counting ones decodes
    // a bubble in a frozen code to a neighbouring phase.
    assign ring_code = ring_seen ^ 5'b01010;
    assign ones = ring_code[0] + ring_code[1] + ring_code[2] + ring_code[3] + ring_code[4];
    assign phase = ring_code[0] ? {1'b0, ones} : (ones == 3'd0 ? 4'd0 : 4'd10 - ones);

    // Take the count whose last edge lies well back
    // P0 rises at phase 1 and falls at phase 6, P3 rises at phase 9. A freeze
    // that catches stage 0 mid-switch can pulse P0 once, and it then reads
    // phase 0, 1, 5 or 6, so those phases take the P3 count. The others take
    // the P0 count less one period, which is folded into the offset. The
    // 13-bit sum stays below 8192 unless it is clamped.
    assign p0_last      = phase == 4'd0 || phase == 4'd1 || phase == 4'd5 || phase == 4'd6;
    assign periods      = p0_last ? p3_seen : p0_seen;
    assign periods_over = p0_last ? p3_over : p0_over;
    assign offset       = p0_last ? 13'(phase) : 13'(phase) - 13'd10;
    assign steps        = 13'(periods) * 13'd10 + offset;

    // Clamp the word and flag a ramp out of range
    assign ramp_over = tin_at_end || periods_over || steps[12];
    assign word      = ramp_over ? 12'd0 : ~steps[11:0];
    assign word_over = ramp_over || steps == 13'd0;

    // Blank the conversions after reset, enable or a mode change
    assign blank_reload = (mode_sync ? PRECISE_BLANK : FAST_BLANK) - 5'd1;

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
            // A fast window closes in the cycle of a mode change, and its word
            // still belongs to a complete conversion in the old mode.
            if (mode_change) begin
                blank_left  <= blank_reload;
                tag_window  <= 1'b0;
                if (!window_closing) tag_capture <= 1'b0;
            end else if (conversion_start) begin
                tag_window <= (blank_left == 5'd0);
                if (blank_left != 5'd0) blank_left <= blank_left - 5'd1;
            end
        end

    // Register the word once per conversion
    // DATA, OVR and VALID change on the rising edge two cycles after the
    // window end, which is k2 of the next conversion in fast mode and k22 in
    // precise mode.
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            data  <= 12'd0;
            ovr   <= 1'b0;
            valid <= 1'b0;
        end else if (!running) begin
            valid <= 1'b0;
        end else if (capture) begin
            data  <= word;
            ovr   <= word_over;
            valid <= tag_capture;
        end

endmodule
