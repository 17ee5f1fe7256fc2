`timescale 1ns / 1ps

// self-checking bench of gwasd2_sinc3 against words from measure/sinc3.py
module gwasd2_sinc3_tb;

    localparam int SHOWN = 10;

    logic clk = 1'b0;
    logic rst = 1'b1;
    logic mode = 1'b0;
    logic bit_in = 1'b0;
    logic signed [25:0] dout;
    logic valid;

    gwasd2_sinc3 dut (
        .clk(clk),
        .rst(rst),
        .mode(mode),
        .bit_in(bit_in),
        .dout(dout),
        .valid(valid)
    );

    string stream;
    string stimulus_path;
    string words_path;
    int stimulus_file;
    int words_file;
    int edges;
    int words;
    int fields;

    int edge_index;
    int stimulus_bit;
    int stimulus_mode;
    int stimulus_rst;

    int next_edge;
    int next_dout;
    int next_valid;
    int next_index;

    logic signed [25:0] dout_before;
    bit reset_seen;
    int compared;
    int differ;
    int unexpected;
    int missing;
    int unknown;
    int failures;

    task automatic read_word();
        if (next_index < words) begin
            fields = $fscanf(words_file, "%d %d %d\n", next_edge, next_dout, next_valid);
            if (fields != 3) begin
                $display("error: %s: word %0d unreadable", words_path, next_index + 1);
                $fatal(1);
            end
        end else begin
            next_edge = -1;
        end
    endtask

    task automatic count_unknown();
        for (int position = 0; position < 26; position++)
            if (dout[position] === 1'bx || dout[position] === 1'bz)
                unknown++;
        if (valid === 1'bx || valid === 1'bz)
            unknown++;
    endtask

    initial begin
        if (!$value$plusargs("stream=%s", stream))
            stream = "unnamed";
        if (!$value$plusargs("stimulus=%s", stimulus_path) || !$value$plusargs("words=%s", words_path)) begin
            $display("error: +stimulus= and +words= are both needed");
            $fatal(1);
        end

        stimulus_file = $fopen(stimulus_path, "r");
        words_file = $fopen(words_path, "r");
        if (stimulus_file == 0 || words_file == 0) begin
            $display("error: can't open %s or %s", stimulus_path, words_path);
            $fatal(1);
        end
        if ($fscanf(stimulus_file, "%d\n", edges) != 1 || edges < 1) begin
            $display("error: %s: no edge count", stimulus_path);
            $fatal(1);
        end
        if ($fscanf(words_file, "%d\n", words) != 1 || words < 0) begin
            $display("error: %s: no word count", words_path);
            $fatal(1);
        end

        next_index = 0;
        read_word();

        for (edge_index = 0; edge_index < edges; edge_index++) begin
            fields = $fscanf(stimulus_file, "%d %d %d\n", stimulus_bit, stimulus_mode, stimulus_rst);
            if (fields != 3) begin
                $display("error: %s: edge %0d unreadable", stimulus_path, edge_index);
                $fatal(1);
            end

            // inputs change half a period ahead of the edge
            bit_in = stimulus_bit[0];
            mode = stimulus_mode[0];
            rst = stimulus_rst[0];
            dout_before = dout;
            #5 clk = 1'b1;
            #1;

            if (stimulus_rst != 0)
                reset_seen = 1'b1;
            if (reset_seen)
                count_unknown();

            // a word the reference skipped is never compared
            while (next_edge >= 0 && next_edge < edge_index) begin
                next_index++;
                read_word();
            end

            if (next_edge == edge_index) begin
                compared++;
                if (dout !== next_dout[25:0] || valid !== next_valid[0]) begin
                    differ++;
                    if (differ + unexpected <= SHOWN)
                        $display("%s: edge %0d: dout %0d valid %b, expected %0d valid %0d",
                                 stream, edge_index, dout, valid, next_dout, next_valid);
                end
                next_index++;
                read_word();
            end else if (valid !== 1'b0 || dout !== (stimulus_rst != 0 ? 26'sd0 : dout_before)) begin
                // the outputs moved where the reference writes no word
                unexpected++;
                if (differ + unexpected <= SHOWN)
                    $display("%s: edge %0d: dout %0d valid %b, no word expected",
                             stream, edge_index, dout, valid);
            end

            #4 clk = 1'b0;
        end

        missing = words - compared;
        failures = differ + unexpected + missing;
        if (compared == 0) begin
            $display("%s: no word compared", stream);
            failures++;
        end
        if (!reset_seen) begin
            $display("%s: rst never asserted", stream);
            failures++;
        end

        $display("stream %s edges %0d words %0d compared %0d differ %0d unexpected %0d missing %0d",
                 stream, edges, words, compared, differ, unexpected, missing);
        $display("result %s failures %0d unknown %0d", stream, failures, unknown);
        $fclose(stimulus_file);
        $fclose(words_file);
        $finish;
    end

endmodule
