// ============================================================================
// correct_replay.sv : adc_correct on decision bits recorded by ngspice
// ============================================================================

`timescale 1ns/1ps

module correct_replay;

    logic        clk   = 1'b0;
    logic        rst_n = 1'b0;
    logic [18:0] raw   = '0;
    logic [9:0]  data;

    adc_correct dut (
        .clk   (clk),
        .rst_n (rst_n),
        .raw   (raw),
        .data  (data)
    );

    // ------------------------------------------------------------------------
    // Replay
    // ------------------------------------------------------------------------

    // Each vector line is "clk rst_n raw" for one clk edge of the transient,
    // with raw sampled at that edge. Inputs are set 1 ns before the edge, and
    // data is written 1 ns after every rising edge, one line per edge.
    string vectors_path;
    string codes_path;
    int    vectors;
    int    codes;
    string text;
    int    line;
    int    edges;
    logic  level;
    logic  reset_n;
    logic [18:0] bits;

    // Two single bits and 19 raw bits, space separated
    function automatic bit well_formed(input string text);
        if (text.len() > 0 && text[text.len() - 1] == "\n")
            text = text.substr(0, text.len() - 2);
        if (text.len() != 23 || text[1] != " " || text[3] != " ")
            return 0;
        for (int index = 0; index < 23; index++)
            if (index != 1 && index != 3 && text[index] != "0" && text[index] != "1")
                return 0;
        return 1;
    endfunction

    initial begin
        if (!$value$plusargs("vectors=%s", vectors_path) || !$value$plusargs("codes=%s", codes_path)) begin
            $display("correct_replay: +vectors= and +codes= are required");
            $fatal(1);
        end
        vectors = $fopen(vectors_path, "r");
        if (vectors == 0) begin
            $display("correct_replay: cannot read %s", vectors_path);
            $fatal(1);
        end
        codes = $fopen(codes_path, "w");
        if (codes == 0) begin
            $display("correct_replay: cannot write %s", codes_path);
            $fatal(1);
        end

        line  = 0;
        edges = 0;
        while ($fgets(text, vectors) > 0) begin
            line++;
            if (!well_formed(text)) begin
                $display("correct_replay: %s line %0d is not 'clk rst_n raw'", vectors_path, line);
                $fatal(1);
            end
            void'($sscanf(text, "%b %b %b", level, reset_n, bits));
            if (level === clk) begin
                $display("correct_replay: %s line %0d repeats clk level %b", vectors_path, line, level);
                $fatal(1);
            end

            rst_n = reset_n;
            raw   = bits;
            #1 clk = level;
            #1;
            if (level) begin
                $fdisplay(codes, "%0d", data);
                edges++;
            end
        end

        $fclose(vectors);
        $fclose(codes);
        $display("correct_replay: %0d rising edges", edges);
        $finish;
    end

endmodule
