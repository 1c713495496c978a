`timescale 1ns / 1ps

module decimator_reset_tb;

    localparam real PERIOD = 5.0;
    localparam real ARRIVAL = 1.3;
    localparam int Y_LINES = 16384;
    localparam int WORD_LINES = 4096;

    // edges 1 and rate 3, whose words are case 7 of the words file
    localparam logic [2:0] MODE = 3'd7;
    localparam int HELD = 5000;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        y;
    logic        edges;
    logic [1:0]  rate;
    logic [40:0] data;
    logic        valid;
    logic        over;

    logic [63:0] y_lines [Y_LINES];
    logic [43:0] expected [4 * WORD_LINES];

    adsm_digital dut (
        .clk(clk),
        .rst_n(rst_n),
        .y(y),
        .edges(edges),
        .rate(rate),
        .data(data),
        .valid(valid),
        .over(over)
    );

    always #(PERIOD / 2) clk = ~clk;

    int unknowns = 0;

    // outputs after each rising edge, counted from the first reset
    task automatic settle();
        logic [42:0] outputs;
        @(posedge clk);
        #(ARRIVAL);
        outputs = {over, valid, data};
        foreach (outputs[i]) if ($isunknown(outputs[i])) unknowns++;
    endtask

    function automatic logic half(int index);
        logic [63:0] line;
        if (index < 0) return 1'b0;
        line = y_lines[index / 64];
        return line[index % 64];
    endfunction

    initial begin
        string y_file, words_file;
        int seed, cycles, mismatches, first_cycle;
        logic [43:0] entry;
        logic [40:0] first_word;
        logic        first_over;

        if (!$value$plusargs("y=%s", y_file) || !$value$plusargs("words=%s", words_file))
            $fatal(1, "usage: vvp decimator_reset_tb.vvp +y=FILE +words=FILE");
        $readmemh(y_file, y_lines);
        $readmemh(words_file, expected);

        // the first shown word of the mode after reset
        first_cycle = -1;
        for (int i = 0; i < WORD_LINES; i++) begin
            entry = expected[4 * i];
            if ($isunknown(entry)) break;
            if (entry == MODE) begin
                first_cycle = expected[4 * i + 1];
                first_word = expected[4 * i + 2];
                entry = expected[4 * i + 3];
                first_over = entry[0];
                break;
            end
        end
        if (first_cycle < 0) $fatal(1, "%s holds no word of mode %0d", words_file, MODE);

        // every register starts unknown, the modes arrive during reset, and y keeps moving through it
        seed = 1;
        repeat (2) begin
            #(ARRIVAL) y = $random(seed);
            @(negedge clk);
            #(ARRIVAL) y = $random(seed);
            @(posedge clk);
        end
        {edges, rate} = MODE;
        repeat (2) begin
            #(ARRIVAL) y = $random(seed);
            @(negedge clk);
            #(ARRIVAL) y = $random(seed);
            @(posedge clk);
        end
        #(ARRIVAL) rst_n = 1'b1;

        // y held long past the dwell bound, then moving, so that reset comes during the recovery time
        y = 1'b1;
        repeat (HELD) settle();
        repeat (50) begin
            y = ~y;
            repeat (20) settle();
        end

        // reset again, then the words file's record from its start
        rst_n = 1'b0;
        y = 1'b0;
        repeat (3) settle();
        rst_n = 1'b1;

        mismatches = 1;
        for (cycles = 0; cycles <= first_cycle; cycles++) begin
            y = half(2 * cycles - 1);
            @(negedge clk);
            #(ARRIVAL) y = half(2 * cycles);
            settle();
            if (valid !== 1'b0) begin
                if (valid === 1'b1 && cycles == first_cycle && data === first_word && over === first_over) begin
                    mismatches = 0;
                end else begin
                    $display("cycle %0d after reset: valid %b, word %h over %b, expected %h over %b at cycle %0d",
                             cycles, valid, data, over, first_word, first_over, first_cycle);
                end
                break;
            end
        end

        $display("reset_unknowns = %0d", unknowns);
        $display("reset_mismatches = %0d", mismatches);
        $finish;
    end

endmodule
