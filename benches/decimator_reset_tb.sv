`timescale 1ns / 1ps

module decimator_reset_tb;

    localparam real PERIOD = 5.0;
    localparam real ARRIVAL = 1.3;
    localparam int RATIO = 10000;
    localparam int WORDS = 4;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        y = 1'b0;
    logic [40:0] data;
    logic        valid;

    adsm_digital dut (
        .clk(clk),
        .rst_n(rst_n),
        .y(y),
        .data(data),
        .valid(valid)
    );

    always #(PERIOD / 2) clk = ~clk;

    initial begin
        int seed, unknowns, words, cycles;
        logic [41:0] outputs;

        // every register starts unknown, and y keeps moving through reset
        seed = 1;
        repeat (4) begin
            @(posedge clk);
            #(ARRIVAL) y = $random(seed);
        end
        rst_n = 1'b1;

        unknowns = 0;
        words = 0;
        for (cycles = 0; words < WORDS && cycles < (WORDS + 1) * RATIO; cycles++) begin
            @(posedge clk);
            #(ARRIVAL);
            outputs = {valid, data};
            foreach (outputs[i]) if ($isunknown(outputs[i])) unknowns++;
            if (valid === 1'b1) words++;
            y = $random(seed);
        end

        $display("reset_unknowns = %0d", unknowns);
        $display("reset_words = %0d", words);
        if (words < WORDS) $fatal(1, "only %0d valid words in %0d cycles after reset", words, cycles);
        $finish;
    end

endmodule
