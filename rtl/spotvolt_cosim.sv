// spotvolt control for d_cosim
`timescale 1ps/1ps

// The d_cosim shim fills each vector from its most significant bit, so the
// first node of an instance list lands on bit 11 of inputs and bit 22 of outputs.
module spotvolt_cosim (
    input  logic [11:0] inputs,
    output logic [22:0] outputs
);

    logic [11:0] data;

    spotvolt_ctrl control (
        .clk      (inputs[11]),
        .rst_n    (inputs[10]),
        .en       (inputs[9]),
        .mode     (inputs[8]),
        .tin      (inputs[7]),
        .p0       (inputs[6]),
        .p1       (inputs[5]),
        .p2       (inputs[4]),
        .p3       (inputs[3]),
        .p4       (inputs[2]),
        .r0       (inputs[1]),
        .r3       (inputs[0]),
        .pch_b    (outputs[22]),
        .sin      (outputs[21]),
        .sgnd     (outputs[20]),
        .dcg      (outputs[19]),
        .start    (outputs[18]),
        .stop     (outputs[17]),
        .ring_rst (outputs[16]),
        .bias_en  (outputs[15]),
        .bias_mode(outputs[14]),
        .valid    (outputs[13]),
        .ovr      (outputs[12]),
        .data     (data)
    );

    // List DATA from bit 0, as the subcircuit does
    for (genvar i = 0; i < 12; i++) begin : data_bit
        assign outputs[11 - i] = data[i];
    end

endmodule
