module split_integrator #(
    parameter int LOW_WIDTH = 21,
    parameter int HIGH_WIDTH = 20
) (
    input  logic                  clk,
    input  logic                  rst_n,
    input  logic [LOW_WIDTH-1:0]  low_in,
    input  logic [HIGH_WIDTH-1:0] high_in,
    output logic [LOW_WIDTH-1:0]  low,
    output logic [HIGH_WIDTH-1:0] high
);

    logic carry;

    // the carry reaches the high half one cycle late, so each high half in the cascade
    // runs one cycle behind its low half
    always_ff @(posedge clk) begin
        if (!rst_n) begin
            low <= '0;
            carry <= 1'b0;
            high <= '0;
        end else begin
            {carry, low} <= low + low_in;
            high <= high + high_in + carry;
        end
    end

endmodule


// the borrow reaches the high half one cycle late, so the high half works one cycle after
// its low_enable, on the high half that arrives that cycle
module split_comb #(
    parameter int LOW_WIDTH = 21,
    parameter int HIGH_WIDTH = 20
) (
    input  logic                  clk,
    input  logic                  rst_n,
    input  logic                  low_enable,
    input  logic                  high_enable,
    input  logic [LOW_WIDTH-1:0]  low_in,
    input  logic [HIGH_WIDTH-1:0] high_in,
    output logic [LOW_WIDTH-1:0]  low,
    output logic [HIGH_WIDTH-1:0] high
);

    logic [LOW_WIDTH-1:0]  low_delayed;
    logic [HIGH_WIDTH-1:0] high_delayed;
    logic                  borrow;

    always_ff @(posedge clk) begin
        if (!rst_n) begin
            low <= '0;
            low_delayed <= '0;
            borrow <= 1'b0;
            high <= '0;
            high_delayed <= '0;
        end else begin
            if (low_enable) begin
                {borrow, low} <= {1'b0, low_in} - {1'b0, low_delayed};
                low_delayed <= low_in;
            end

            if (high_enable) begin
                high <= high_in - high_delayed - borrow;
                high_delayed <= high_in;
            end
        end
    end

endmodule


module decimator #(
    parameter int RATIO = 10000,
    parameter int WIDTH = 41,
    parameter int LOW_WIDTH = 21
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             sample,
    output logic [WIDTH-1:0] data,
    output logic             valid
);

    localparam int HIGH_WIDTH = WIDTH - LOW_WIDTH;

    logic [LOW_WIDTH-1:0]  integrated1_low, integrated2_low, integrated3_low;
    logic [HIGH_WIDTH-1:0] integrated1_high, integrated2_high, integrated3_high;

    logic [$clog2(RATIO)-1:0] phase;
    logic                     strobe;
    logic [1:4]               step;

    logic [LOW_WIDTH-1:0]  comb1_low, comb2_low, comb3_low;
    logic [HIGH_WIDTH-1:0] comb1_high, comb2_high, comb3_high;

    // integrators
    split_integrator #(.LOW_WIDTH(LOW_WIDTH), .HIGH_WIDTH(HIGH_WIDTH)) integrator1 (
        .clk(clk), .rst_n(rst_n),
        .low_in(LOW_WIDTH'(sample)), .high_in('0),
        .low(integrated1_low), .high(integrated1_high)
    );

    split_integrator #(.LOW_WIDTH(LOW_WIDTH), .HIGH_WIDTH(HIGH_WIDTH)) integrator2 (
        .clk(clk), .rst_n(rst_n),
        .low_in(integrated1_low), .high_in(integrated1_high),
        .low(integrated2_low), .high(integrated2_high)
    );

    split_integrator #(.LOW_WIDTH(LOW_WIDTH), .HIGH_WIDTH(HIGH_WIDTH)) integrator3 (
        .clk(clk), .rst_n(rst_n),
        .low_in(integrated2_low), .high_in(integrated2_high),
        .low(integrated3_low), .high(integrated3_high)
    );

    // decimation
    always_ff @(posedge clk) begin
        if (!rst_n) begin
            phase <= '0;
            strobe <= 1'b0;
            step <= '0;
        end else begin
            phase <= (phase == RATIO - 1) ? '0 : phase + 1'b1;
            strobe <= phase == RATIO - 1;
            step <= {strobe, step[1:3]};
        end
    end

    // combs, one half subtraction of each a cycle
    split_comb #(.LOW_WIDTH(LOW_WIDTH), .HIGH_WIDTH(HIGH_WIDTH)) comb1 (
        .clk(clk), .rst_n(rst_n),
        .low_enable(strobe), .high_enable(step[1]),
        .low_in(integrated3_low), .high_in(integrated3_high),
        .low(comb1_low), .high(comb1_high)
    );

    split_comb #(.LOW_WIDTH(LOW_WIDTH), .HIGH_WIDTH(HIGH_WIDTH)) comb2 (
        .clk(clk), .rst_n(rst_n),
        .low_enable(step[1]), .high_enable(step[2]),
        .low_in(comb1_low), .high_in(comb1_high),
        .low(comb2_low), .high(comb2_high)
    );

    split_comb #(.LOW_WIDTH(LOW_WIDTH), .HIGH_WIDTH(HIGH_WIDTH)) comb3 (
        .clk(clk), .rst_n(rst_n),
        .low_enable(step[2]), .high_enable(step[3]),
        .low_in(comb2_low), .high_in(comb2_high),
        .low(comb3_low), .high(comb3_high)
    );

    // output word, both halves at once
    always_ff @(posedge clk) begin
        if (!rst_n) begin
            data <= '0;
            valid <= 1'b0;
        end else begin
            if (step[4]) data <= {comb3_high, comb3_low};
            valid <= step[4];
        end
    end

endmodule
