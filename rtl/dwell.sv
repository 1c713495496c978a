module dwell #(
    parameter int LIMIT = 720,
    parameter int RECOVERY = 5000
) (
    input  logic clk,
    input  logic rst_n,
    input  logic sample,
    output logic disturbed
);

    logic                            previous;
    logic [$clog2(LIMIT + 1)-1:0]    length;
    logic [$clog2(RECOVERY + 2)-1:0] recovery;
    logic                            moved, stuck;

    // length counts the clocks since sample last moved, and stops at LIMIT
    assign moved = sample != previous;
    assign stuck = length == LIMIT;

    always_ff @(posedge clk) begin
        if (!rst_n) begin
            previous <= 1'b0;
            length <= '0;
            recovery <= '0;
        end else begin
            previous <= sample;

            if (moved) length <= '0;
            else if (!stuck) length <= length + 1'b1;

            if (moved && stuck) recovery <= RECOVERY;
            else if (recovery != 0) recovery <= recovery - 1'b1;
        end
    end

    assign disturbed = stuck || recovery != 0;

endmodule
