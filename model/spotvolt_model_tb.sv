// spotvolt model run on a list of inputs

`timescale 1ps/1ps

module spotvolt_model_tb;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        en = 1'b1;
    logic        mode = 1'b0;
    real         vin = 0.0;
    logic        valid;
    logic        ovr;
    logic [11:0] data;

    real    inputs[$];
    string  input_path;
    string  code_path;
    integer file;
    integer code_file;
    integer next;
    integer words;
    integer mode_value;
    real    value;

    spotvolt_model dut (.clk(clk), .rst_n(rst_n), .en(en), .mode(mode), .vin(vin),
                        .valid(valid), .ovr(ovr), .data(data));

    always #3125 clk = ~clk;

    // Read the inputs
    initial begin
        if (!$value$plusargs("inputs=%s", input_path)) $fatal(1, "spotvolt_model_tb: no +inputs");
        if (!$value$plusargs("codes=%s", code_path)) $fatal(1, "spotvolt_model_tb: no +codes");
        if (!$value$plusargs("mode=%d", mode_value)) $fatal(1, "spotvolt_model_tb: no +mode");
        file = $fopen(input_path, "r");
        if (file == 0) $fatal(1, "spotvolt_model_tb: cannot read %s", input_path);
        while ($fscanf(file, "%f", value) == 1) inputs.push_back(value);
        if (!$feof(file)) $fatal(1, "spotvolt_model_tb: %s holds something other than numbers", input_path);
        $fclose(file);
        if (inputs.size() == 0) $fatal(1, "spotvolt_model_tb: %s holds no inputs", input_path);
        code_file = $fopen(code_path, "w");
        if (code_file == 0) $fatal(1, "spotvolt_model_tb: cannot write %s", code_path);
        mode = mode_value[0];
        vin = inputs[0];
        next = 0;
        words = 0;
        #10000 rst_n = 1'b1;
    end

    // Give each conversion that will be valid the next input
    always @(posedge clk) begin
        #1;
        if (dut.running && dut.cycle == 5'd0 && dut.tag_window && next < inputs.size()) begin
            vin = inputs[next];
            next++;
        end
    end

    // Give up when the words stop coming
    integer cycles = 0;

    always @(posedge clk) begin
        cycles++;
        if (cycles > (inputs.size() + 64) * 32)
            $fatal(1, "spotvolt_model_tb: %0d words after %0d cycles, %0d expected", words, cycles, inputs.size());
    end

    // Write every valid word, and stop after the last input
    logic captured;

    always @(posedge clk) begin
        captured = dut.capture;
        #2;
        if (captured && valid) begin
            $fdisplay(code_file, "%0d %0d %0d", data, valid, ovr);
            words++;
            if (words == inputs.size()) begin
                $fclose(code_file);
                $finish;
            end
        end
    end

endmodule
