// Ring period ripple counter

module spotvolt_ripple #(
    parameter int WIDTH = 9
) (
    input  logic             first,
    input  logic             clear,
    output logic [WIDTH-1:0] count,
    output logic             overflow
);

    logic [WIDTH-1:1] upper;
    logic [WIDTH:1]   stage_clock;

    // Take the first stage from the divider beside the ring
    assign count = {upper, first};
    assign stage_clock[1] = ~first;

    // Toggle each stage on the fall of the one below
    for (genvar i = 1; i < WIDTH; i++) begin : stage
        always_ff @(posedge stage_clock[i] or posedge clear)
            if (clear) upper[i] <= 1'b0;
            else upper[i] <= ~upper[i];

        assign stage_clock[i + 1] = ~upper[i];
    end

    // Hold the carry out so that a long ramp saturates instead of wrapping
    always_ff @(posedge stage_clock[WIDTH] or posedge clear)
        if (clear) overflow <= 1'b0;
        else overflow <= 1'b1;

endmodule
