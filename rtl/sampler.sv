module sampler (
    input  logic clk,
    input  logic rst_n,
    input  logic y,
    output logic rising,
    output logic falling
);

    logic meta, meta_falling, sampled_falling;

    // rising edge
    always_ff @(posedge clk) begin
        if (!rst_n) begin
            meta <= 1'b0;
            rising <= 1'b0;
        end else begin
            meta <= y;
            rising <= meta;
        end
    end

    // falling edge
    always_ff @(negedge clk) begin
        if (!rst_n) begin
            meta_falling <= 1'b0;
            sampled_falling <= 1'b0;
        end else begin
            meta_falling <= y;
            sampled_falling <= meta_falling;
        end
    end

    // the falling sample taken half a clock before each rising one joins it here
    always_ff @(posedge clk) begin
        if (!rst_n) falling <= 1'b0;
        else falling <= sampled_falling;
    end

endmodule
