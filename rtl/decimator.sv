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
    parameter int PARTS = 3,
    parameter int COUNT_WIDTH = 2
) (
    input  logic                   clk,
    input  logic                   restart,
    input  logic [1:0]             rate,
    input  logic [COUNT_WIDTH-1:0] count,
    input  logic                   disturbed,
    output logic [WIDTH-1:0]       data,
    output logic                   valid,
    output logic                   over
);

    // the first words after a restart still hold samples from before it
    localparam int FILL = 3;

    logic [WIDTH-1:0] integrated1, integrated2, integrated3;
    logic [WIDTH-1:0] combed1, combed2, combed3;

    logic [$clog2(RATIO)-1:0] phase, last;
    logic                     closing;
    logic [PARTS+2:0]         strobe;
    logic [1:0]               filled;

    logic [1:0] disturbed_delay;
    logic       marked;
    logic [2:0] history;

    // integrators
    split_integrator #(.WIDTH(WIDTH), .PARTS(PARTS)) integrator1 (
        .clk(clk), .rst_n(!restart), .in(WIDTH'(count)), .out(integrated1)
    );

    split_integrator #(.WIDTH(WIDTH), .PARTS(PARTS)) integrator2 (
        .clk(clk), .rst_n(!restart), .in(integrated1), .out(integrated2)
    );

    split_integrator #(.WIDTH(WIDTH), .PARTS(PARTS)) integrator3 (
        .clk(clk), .rst_n(!restart), .in(integrated2), .out(integrated3)
    );

    // decimation by RATIO, RATIO/2, RATIO/4 or RATIO/8, strobe[k] k cycles after the instant.
    // phase counts down, so that the instant does not wait for the rate's count to be decoded.
    assign last = $bits(last)'((RATIO >> rate) - 1);
    assign closing = phase == 0;

    always_ff @(posedge clk) begin
        if (restart) begin
            phase <= last;
            strobe <= '0;
        end else begin
            phase <= closing ? last : phase - 1'b1;
            strobe <= {strobe[PARTS+1:0], closing};
        end
    end

    // combs
    split_comb #(.WIDTH(WIDTH), .PARTS(PARTS)) comb1 (
        .clk(clk), .rst_n(!restart), .enable(strobe[PARTS-1:0]), .in(integrated3), .out(combed1)
    );

    split_comb #(.WIDTH(WIDTH), .PARTS(PARTS)) comb2 (
        .clk(clk), .rst_n(!restart), .enable(strobe[PARTS:1]), .in(combed1), .out(combed2)
    );

    split_comb #(.WIDTH(WIDTH), .PARTS(PARTS)) comb3 (
        .clk(clk), .rst_n(!restart), .enable(strobe[PARTS+1:2]), .in(combed2), .out(combed3)
    );

    // over, one mark for each output period. disturbed is delayed by two clocks to stay with its
    // count, because the total taken at a decimation instant ends with the count of two clocks before.
    always_ff @(posedge clk) begin
        if (restart) begin
            disturbed_delay <= '0;
            marked <= 1'b0;
            history <= '0;
        end else begin
            disturbed_delay <= {disturbed_delay[0], disturbed};
            if (closing) begin
                history <= {history[1:0], marked | disturbed_delay[1]};
                marked <= 1'b0;
            end else begin
                marked <= marked | disturbed_delay[1];
            end
        end
    end

    // output word, all parts at once, once the filter has refilled
    always_ff @(posedge clk) begin
        if (restart) begin
            data <= '0;
            over <= 1'b0;
            valid <= 1'b0;
            filled <= '0;
        end else begin
            valid <= strobe[PARTS+2] && filled == FILL;
            if (strobe[PARTS+2]) begin
                if (filled == FILL) begin
                    data <= combed3;
                    over <= |history;
                end else begin
                    filled <= filled + 1'b1;
                end
            end
        end
    end

endmodule
