module adsm_digital (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        y,
    output logic [40:0] data,
    output logic        valid
);

    logic sampled;

    sampler sampler (
        .clk(clk),
        .rst_n(rst_n),
        .y(y),
        .sampled(sampled)
    );

    decimator #(
        .RATIO(10000),
        .WIDTH(41),
        .PARTS(3)
    ) decimator (
        .clk(clk),
        .rst_n(rst_n),
        .sample(sampled),
        .data(data),
        .valid(valid)
    );

endmodule
