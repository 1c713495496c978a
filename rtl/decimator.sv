module split_integrator #(
    parameter int WIDTH = 41,
    parameter int PARTS = 3
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic [WIDTH-1:0] in,
    output wire  [WIDTH-1:0] out
);

    localparam int PART_WIDTH = (WIDTH + PARTS - 1) / PARTS;

    wire [PARTS:0] carry;

    assign carry[0] = 1'b0;

    // each part adds the carry of the part below one cycle late, so part p of this sum,
    // and of every sum after it, runs p cycles behind part 0
    for (genvar p = 0; p < PARTS; p++) begin : part
        localparam int LOW = p * PART_WIDTH;
        localparam int SIZE = (p == PARTS - 1) ? WIDTH - LOW : PART_WIDTH;

        logic [SIZE-1:0] value;
        logic [SIZE+1:0] sum;
        logic            carry_out;

        // the carry enters as the lowest bit, so that synthesis builds one fast adder and
        // not a row of full adders
        assign sum = {1'b0, value, 1'b1} + {1'b0, in[LOW +: SIZE], carry[p]};

        always_ff @(posedge clk) begin
            if (!rst_n) begin
                value <= '0;
                carry_out <= 1'b0;
            end else begin
                value <= sum[SIZE:1];
                carry_out <= sum[SIZE+1];
            end
        end

        assign out[LOW +: SIZE] = value;
        assign carry[p+1] = carry_out;
    end

endmodule


module split_comb #(
    parameter int WIDTH = 41,
    parameter int PARTS = 3
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic [PARTS-1:0] enable,
    input  logic [WIDTH-1:0] in,
    output wire  [WIDTH-1:0] out
);

    localparam int PART_WIDTH = (WIDTH + PARTS - 1) / PARTS;

    wire [PARTS:0] borrow;

    assign borrow[0] = 1'b0;

    // part p works on its enable bit, one cycle after part p - 1, as the parts of the
    // integrators arrive
    for (genvar p = 0; p < PARTS; p++) begin : part
        localparam int LOW = p * PART_WIDTH;
        localparam int SIZE = (p == PARTS - 1) ? WIDTH - LOW : PART_WIDTH;

        logic [SIZE-1:0] value;
        logic [SIZE-1:0] delayed;
        logic [SIZE+1:0] difference;
        logic            borrow_out;

        // the borrow enters as the lowest bit, as the carry does in split_integrator
        assign difference = {1'b0, in[LOW +: SIZE], 1'b0} - {1'b0, delayed, borrow[p]};

        always_ff @(posedge clk) begin
            if (!rst_n) begin
                value <= '0;
                delayed <= '0;
                borrow_out <= 1'b0;
            end else if (enable[p]) begin
                value <= difference[SIZE:1];
                delayed <= in[LOW +: SIZE];
                borrow_out <= difference[SIZE+1];
            end
        end

        assign out[LOW +: SIZE] = value;
        assign borrow[p+1] = borrow_out;
    end

endmodule


module decimator #(
    parameter int RATIO = 10000,
    parameter int WIDTH = 41,
    parameter int PARTS = 3
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             sample,
    output logic [WIDTH-1:0] data,
    output logic             valid
);

    logic [WIDTH-1:0] integrated1, integrated2, integrated3;
    logic [WIDTH-1:0] combed1, combed2, combed3;

    logic [$clog2(RATIO)-1:0] phase;
    logic [PARTS+2:0]         strobe;

    // integrators
    split_integrator #(.WIDTH(WIDTH), .PARTS(PARTS)) integrator1 (
        .clk(clk), .rst_n(rst_n), .in(WIDTH'(sample)), .out(integrated1)
    );

    split_integrator #(.WIDTH(WIDTH), .PARTS(PARTS)) integrator2 (
        .clk(clk), .rst_n(rst_n), .in(integrated1), .out(integrated2)
    );

    split_integrator #(.WIDTH(WIDTH), .PARTS(PARTS)) integrator3 (
        .clk(clk), .rst_n(rst_n), .in(integrated2), .out(integrated3)
    );

    // decimation, strobe[k] k cycles after the decimation instant
    always_ff @(posedge clk) begin
        if (!rst_n) begin
            phase <= '0;
            strobe <= '0;
        end else begin
            phase <= (phase == RATIO - 1) ? '0 : phase + 1'b1;
            strobe <= {strobe[PARTS+1:0], phase == RATIO - 1};
        end
    end

    // combs
    split_comb #(.WIDTH(WIDTH), .PARTS(PARTS)) comb1 (
        .clk(clk), .rst_n(rst_n), .enable(strobe[PARTS-1:0]), .in(integrated3), .out(combed1)
    );

    split_comb #(.WIDTH(WIDTH), .PARTS(PARTS)) comb2 (
        .clk(clk), .rst_n(rst_n), .enable(strobe[PARTS:1]), .in(combed1), .out(combed2)
    );

    split_comb #(.WIDTH(WIDTH), .PARTS(PARTS)) comb3 (
        .clk(clk), .rst_n(rst_n), .enable(strobe[PARTS+1:2]), .in(combed2), .out(combed3)
    );

    // output word, all parts at once
    always_ff @(posedge clk) begin
        if (!rst_n) begin
            data <= '0;
            valid <= 1'b0;
        end else begin
            if (strobe[PARTS+2]) data <= combed3;
            valid <= strobe[PARTS+2];
        end
    end

endmodule
