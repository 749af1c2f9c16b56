// Conversion control reset test
`timescale 1ps/1ps

module spotvolt_reset_tb;

    localparam int CLOCK_PS = 6250;
    localparam logic [4:0] RING_RESET = 5'b01010;

    logic        clk = 1'b0;
    logic        rst_n = 1'bx;
    logic        en = 1'bx;
    logic        mode = 1'bx;
    logic        tin = 1'bx;
    logic [4:0]  ring = 5'bxxxxx;
    logic        r0 = 1'bx;
    logic        r3 = 1'bx;
    logic        pch_b, sin, sgnd, dcg, start, stop, ring_rst;
    logic        bias_en, bias_mode, valid, ovr;
    logic [11:0] data;
    wire  [22:0] outputs = {pch_b, sin, sgnd, dcg, start, stop, ring_rst, bias_en, bias_mode,
                            valid, ovr, data};

    logic [22:0] unknown = '0;
    int          samples = 0;
    bit          watching = 1'b0;

    spotvolt_ctrl dut (
        .clk, .rst_n, .en, .mode, .tin,
        .p0(ring[0]), .p1(ring[1]), .p2(ring[2]), .p3(ring[3]), .p4(ring[4]), .r0, .r3,
        .pch_b, .sin, .sgnd, .dcg, .start, .stop, .ring_rst,
        .bias_en, .bias_mode, .valid, .ovr, .data
    );

    initial begin
        string sdf;
        if ($value$plusargs("sdf=%s", sdf)) begin
            $display("annotating %s", sdf);
            $sdf_annotate(sdf, dut);
        end
    end

    always #(CLOCK_PS / 2) clk = ~clk;

    // Hold the ring and the latch as the reset outputs leave them
    // The ring rests at its reset code, and TIN never rises, as for an
    // input whose X starts below the trip.
    always @(ring_rst) if (ring_rst === 1'b1) begin
        ring = RING_RESET;
        r0 = 1'b0;
        r3 = 1'b0;
    end

    always @(stop) if (stop === 1'b1) tin = 1'b0;

    // Note every output bit that is ever unknown once reset is asserted
    always @(negedge clk) if (watching) begin
        samples++;
        for (int i = 0; i < 23; i++) if (outputs[i] === 1'bx || outputs[i] === 1'bz) unknown[i] = 1'b1;
    end

    task automatic report(input string name);
        $display("[%0d ns] %s: %0d unknown output bits (%b)", $time / 1000, name, $countones(unknown), unknown);
    endtask

    initial begin
        $display("spotvolt_ctrl reset test");

        // Assert reset with every other input unknown
        #(CLOCK_PS + 1000);
        rst_n = 1'b0;
        #(CLOCK_PS / 5);
        watching = 1'b1;
        repeat (4) @(posedge clk);
        report("reset with unknown inputs");

        // Release with known pins, and run through the blanking into valid words
        en = 1'b1;
        mode = 1'b0;
        repeat (2) @(posedge clk);
        #(CLOCK_PS / 3);
        rst_n = 1'b1;
        repeat (220) @(posedge clk);
        report("fast mode after the release");
        mode = 1'b1;
        repeat (300) @(posedge clk);
        report("precise mode");
        en = 1'b0;
        repeat (20) @(posedge clk);
        report("disabled");
        @(negedge clk);

        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", $countones(unknown));
        $finish(0);
    end

endmodule
