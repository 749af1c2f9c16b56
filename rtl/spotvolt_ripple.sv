// Ring period ripple counter

module spotvolt_ripple #(
    parameter int WIDTH = 9
) (
    input  logic             clock,
    input  logic             clear,
    output logic [WIDTH-1:0] count,
    output logic             overflow
);

    logic [WIDTH:0] stage_clock;

    assign stage_clock[0] = clock;

    // Toggle each stage on the fall of the one below
    for (genvar i = 0; i < WIDTH; i++) begin : stage
        always_ff @(posedge stage_clock[i] or posedge clear)
            if (clear) count[i] <= 1'b0;
            else count[i] <= ~count[i];

        assign stage_clock[i + 1] = ~count[i];
    end

    // Hold the carry out so that a long ramp saturates instead of wrapping
    always_ff @(posedge stage_clock[WIDTH] or posedge clear)
        if (clear) overflow <= 1'b0;
        else overflow <= 1'b1;

endmodule
