`timescale 1ns / 1ps

module decimator_tb;

    localparam real PERIOD = 5.0;
    localparam real ARRIVAL = 1.3;
    localparam int LINES = 16384;
    localparam int WORDS = 256;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        y = 1'b0;
    logic [40:0] data;
    logic        valid;

    // 64 clocks of y a line, and a line of clock and word for each valid
    logic [63:0] bit_lines [LINES];
    logic [40:0] expected [2 * WORDS];

    adsm_digital dut (
        .clk(clk),
        .rst_n(rst_n),
        .y(y),
        .data(data),
        .valid(valid)
    );

    always #(PERIOD / 2) clk = ~clk;

    initial begin
        string bits_file, words_file;
        int lines, words, clocks, compared, mismatches;
        logic [40:0] word;

        if (!$value$plusargs("bits=%s", bits_file) || !$value$plusargs("words=%s", words_file))
            $fatal(1, "usage: vvp decimator_tb.vvp +bits=FILE +words=FILE");
        $readmemh(bits_file, bit_lines);
        $readmemh(words_file, expected);

        lines = 0;
        while (lines < LINES && !$isunknown(bit_lines[lines])) lines++;

        // Icarus 13 gets $isunknown wrong on an element whose index is computed, so copy it first
        for (words = 0; words < WORDS; words++) begin
            word = expected[2 * words + 1];
            if ($isunknown(word)) break;
        end
        if (lines == 0 || words == 0)
            $fatal(1, "%s or %s did not load", bits_file, words_file);
        clocks = 64 * lines;

        // y changes a little after each edge, as the comparator's edges arrive at any time
        repeat (3) @(posedge clk);
        #(ARRIVAL) rst_n = 1'b1;

        compared = 0;
        mismatches = 0;
        for (int cycle = 0; cycle < clocks; cycle++) begin
            y = bit_lines[cycle / 64][cycle % 64];
            @(posedge clk);
            #(ARRIVAL);

            if (valid !== 1'b0) begin
                if (compared >= words) begin
                    $display("cycle %0d: valid %b beyond the %0d expected words", cycle, valid, words);
                    mismatches++;
                end else if (valid !== 1'b1 || cycle !== expected[2 * compared]
                             || data !== expected[2 * compared + 1]) begin
                    $display("cycle %0d: word %0d is %h, expected %h at cycle %0d", cycle, compared,
                             data, expected[2 * compared + 1], expected[2 * compared]);
                    mismatches++;
                end
                compared++;
            end
        end

        // a word that never came is a mismatch too
        if (compared < words) mismatches += words - compared;

        $display("mismatches = %0d", mismatches);
        $display("words = %0d", compared);
        if (compared == 0) $fatal(1, "no word was compared");
        $finish;
    end

endmodule
