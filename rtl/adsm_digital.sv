// over holds for the loop's recovery after an overload: up to 17.7 zero-input periods in the
// overload bench, which is 24 us at the slowest corner's 0.745 MHz
module adsm_digital #(
    parameter int CLOCK_MHZ = 200,
    parameter int OVER_NS = 3600,
    parameter int RECOVERY_NS = 25000,
    parameter int OVER_CYCLES = OVER_NS * CLOCK_MHZ / 1000,
    parameter int RECOVERY_CYCLES = RECOVERY_NS * CLOCK_MHZ / 1000
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        y,
    input  logic        edges,
    input  logic [1:0]  rate,
    output logic [40:0] data,
    output logic        valid,
    output logic        over
);

    logic       rising, falling;
    logic       edges_mode, edges_previous;
    logic [1:0] rate_mode, rate_previous;
    logic       restart, disturbed;
    logic [1:0] count;

    sampler sampler (
        .clk(clk),
        .rst_n(rst_n),
        .y(y),
        .rising(rising),
        .falling(falling)
    );

    // modes, and a restart of the decimator when either changes
    always_ff @(posedge clk) begin
        edges_mode <= edges;
        rate_mode <= rate;
        edges_previous <= edges_mode;
        rate_previous <= rate_mode;
    end

    assign restart = !rst_n || edges_mode != edges_previous || rate_mode != rate_previous;

    assign count = {1'b0, rising} + {1'b0, edges_mode & falling};

    dwell #(
        .LIMIT(OVER_CYCLES),
        .RECOVERY(RECOVERY_CYCLES)
    ) dwell (
        .clk(clk),
        .rst_n(rst_n),
        .sample(rising),
        .disturbed(disturbed)
    );

    decimator #(
        .RATIO(10000),
        .WIDTH(41),
        .PARTS(3),
        .COUNT_WIDTH(2)
    ) decimator (
        .clk(clk),
        .restart(restart),
        .rate(rate_mode),
        .count(count),
        .disturbed(disturbed),
        .data(data),
        .valid(valid),
        .over(over)
    );

endmodule
