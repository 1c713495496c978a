`timescale 1ns / 1ps

module decimator_tb;

    localparam real PERIOD = 5.0;
    localparam real ARRIVAL = 1.3;
    localparam int Y_LINES = 16384;
    localparam int SCHEDULE_LINES = 256;
    localparam int WORD_LINES = 4096;
    localparam int CHANGES = 64;
    localparam int WORDS = 1024;
    localparam int RATIO = 10000;
    localparam int FILL = 3;
    localparam int OUTPUT_DELAY = 5;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        y = 1'b0;
    logic        edges = 1'b0;
    logic [1:0]  rate = 2'd0;
    logic [40:0] data;
    logic        valid;
    logic        over;

    // y at 64 half clocks a line; the schedule as case, clock, control; the words as case, clock,
    // word, over
    logic [63:0] y_lines [Y_LINES];
    logic [31:0] schedule [3 * SCHEDULE_LINES];
    logic [43:0] expected [4 * WORD_LINES];

    int          change_clocks [CHANGES];
    logic [2:0]  change_modes [CHANGES];
    int          word_cycles [WORDS];
    logic [40:0] word_values [WORDS];
    logic        word_over [WORDS];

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

    // y is low before the record
    function automatic logic half(int index);
        logic [63:0] line;
        if (index < 0) return 1'b0;
        line = y_lines[index / 64];
        return line[index % 64];
    endfunction

    initial begin
        string y_file, schedule_file, words_file;
        int selected, lines, clocks, changes, words, next, refill_start, refill_end;
        int compared, mismatches, refills, flagged;
        logic [31:0] field;
        logic [43:0] entry;
        logic [63:0] line;
        logic [2:0]  mode;

        if (!$value$plusargs("case=%d", selected) || !$value$plusargs("y=%s", y_file)
            || !$value$plusargs("schedule=%s", schedule_file) || !$value$plusargs("words=%s", words_file))
            $fatal(1, "usage: vvp decimator_tb.vvp +case=N +y=FILE +schedule=FILE +words=FILE");
        $readmemh(y_file, y_lines);
        $readmemh(schedule_file, schedule);
        $readmemh(words_file, expected);

        // Icarus 13 gets $isunknown wrong on an element whose index is computed, so copy it first
        for (lines = 0; lines < Y_LINES; lines++) begin
            line = y_lines[lines];
            if ($isunknown(line)) break;
        end

        // this case's modes and length
        changes = 0;
        clocks = 0;
        for (int i = 0; i < SCHEDULE_LINES; i++) begin
            field = schedule[3 * i];
            if ($isunknown(field)) break;
            if (field == selected) begin
                field = schedule[3 * i + 2];
                if (field[3]) begin
                    clocks = schedule[3 * i + 1];
                end else begin
                    if (changes == CHANGES) $fatal(1, "more than %0d mode changes", CHANGES);
                    change_clocks[changes] = schedule[3 * i + 1];
                    change_modes[changes] = field[2:0];
                    changes++;
                end
            end
        end

        // this case's words
        words = 0;
        for (int i = 0; i < WORD_LINES; i++) begin
            entry = expected[4 * i];
            if ($isunknown(entry)) break;
            if (entry == selected) begin
                if (words == WORDS) $fatal(1, "more than %0d words", WORDS);
                word_cycles[words] = expected[4 * i + 1];
                word_values[words] = expected[4 * i + 2];
                entry = expected[4 * i + 3];
                word_over[words] = entry[0];
                words++;
            end
        end

        if (changes == 0 || change_clocks[0] != 0 || clocks == 0 || words == 0 || 32 * lines < clocks)
            $fatal(1, "case %0d: %0d modes, %0d clocks, %0d words and %0d y lines do not make a case",
                   selected, changes, clocks, words, lines);

        // the first mode holds through reset
        mode = change_modes[0];
        {edges, rate} = mode;
        repeat (3) @(posedge clk);
        #(ARRIVAL) rst_n = 1'b1;

        // no word may come from the restart edge until the fourth word after it
        refill_start = -1;
        refill_end = refill_start + (FILL + 1) * (RATIO >> rate) + OUTPUT_DELAY + 1;

        next = 1;
        compared = 0;
        mismatches = 0;
        refills = 0;
        flagged = 0;
        for (int cycle = 0; cycle < clocks; cycle++) begin
            if (next < changes && change_clocks[next] == cycle) begin
                if (change_modes[next] != mode) begin
                    mode = change_modes[next];
                    {edges, rate} = mode;
                    refill_start = cycle + 1;
                    refill_end = refill_start + (FILL + 1) * (RATIO >> rate) + OUTPUT_DELAY + 1;
                end
                next++;
            end

            // each edge samples y about a clock edge after it changed
            y = half(2 * cycle - 1);
            @(negedge clk);
            #(ARRIVAL) y = half(2 * cycle);
            @(posedge clk);
            #(ARRIVAL);

            if (valid !== 1'b0) begin
                if (over === 1'b1) flagged++;
                if (valid === 1'b1 && cycle >= refill_start && cycle < refill_end) begin
                    $display("cycle %0d: valid during the refill from cycle %0d", cycle, refill_start);
                    refills++;
                end else if (compared >= words) begin
                    $display("cycle %0d: valid %b beyond the %0d expected words", cycle, valid, words);
                    mismatches++;
                end else begin
                    if (valid !== 1'b1 || cycle !== word_cycles[compared] || data !== word_values[compared]
                        || over !== word_over[compared]) begin
                        $display("cycle %0d: word %0d is %h over %b, expected %h over %b at cycle %0d", cycle,
                                 compared, data, over, word_values[compared], word_over[compared],
                                 word_cycles[compared]);
                        mismatches++;
                    end
                    compared++;
                end
            end
        end

        // a word that never came is a mismatch too
        if (compared < words) mismatches += words - compared;

        $display("case %0d: mismatches %0d words %0d refill_valids %0d flagged %0d", selected, mismatches,
                 compared, refills, flagged);
        $finish;
    end

endmodule
