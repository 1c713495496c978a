module sampler (
    input  logic clk,
    input  logic rst_n,
    input  logic y,
    output logic sampled
);

    logic meta;

    always_ff @(posedge clk) begin
        if (!rst_n) begin
            meta <= 1'b0;
            sampled <= 1'b0;
        end else begin
            meta <= y;
            sampled <= meta;
        end
    end

endmodule
