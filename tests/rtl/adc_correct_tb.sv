// ============================================================================
// adc_correct_tb.sv : directed test of adc_correct with pipeline timing
// ============================================================================

`timescale 1ns/1ps

module adc_correct_tb;

    localparam real PERIOD  = 125.0;
    localparam int  LATENCY = 5;

    logic        clk   = 1'b0;
    logic        rst_n = 1'b0;
    logic [18:0] raw   = '0;
    logic [9:0]  data;

    int passed = 0;
    int failed = 0;

    adc_correct dut (
        .clk   (clk),
        .rst_n (rst_n),
        .raw   (raw),
        .data  (data)
    );

    always #(PERIOD / 2) clk = ~clk;

    // ------------------------------------------------------------------------
    // Conversions
    // ------------------------------------------------------------------------

    logic [18:0] conv_raw  [$];
    int          conv_code [$];

    function automatic logic [1:0] stage_bits(input int count);
        return {count >= 2, count >= 1};
    endfunction

    function automatic logic [2:0] backend_bits(input int count);
        return {count >= 3, count >= 2, count >= 1};
    endfunction

    // One hex digit per stage count, stage one in the top digit
    task automatic add_counts(input logic [31:0] counts, input int backend, input int code);
        logic [18:0] bits;
        for (int k = 1; k <= 8; k++)
            bits[2*k-1 -: 2] = stage_bits(counts[35-4*k -: 4]);
        bits[18:16] = backend_bits(backend);
        conv_raw.push_back(bits);
        conv_code.push_back(code);
    endtask

    task automatic add_raw(input logic [18:0] bits, input int code);
        conv_raw.push_back(bits);
        conv_code.push_back(code);
    endtask

    function automatic int model_code(input logic [18:0] bits);
        int code = bits[18] + bits[17] + bits[16];
        for (int k = 1; k <= 8; k++)
            code += (bits[2*k-1] + bits[2*k-2]) << (9 - k);
        return code > 1023 ? 1023 : code;
    endfunction

    function automatic logic [18:0] conv_at(input int index);
        if (index < 0 || index >= conv_raw.size())
            return '0;
        return conv_raw[index];
    endfunction

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------

    task automatic check(input int expected, input string what);
        if (data === expected[9:0]) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL %s: data %0d, expected %0d at %0t ns", what, data, expected, $time);
        end
    endtask

    // ------------------------------------------------------------------------
    // Pipeline driver
    // ------------------------------------------------------------------------

    // Stage k decides k-1 half periods after stage one sampled on a falling
    // edge, and its bits change 2 ns after that edge as a comparator would.
    task automatic run_stream;
        int count = conv_raw.size();
        logic [18:0] lag_0, lag_1, lag_2, lag_3, lag_4;
        for (int m = 0; m < count + LATENCY; m++) begin
            lag_0 = conv_at(m);
            lag_1 = conv_at(m - 1);
            lag_2 = conv_at(m - 2);
            lag_3 = conv_at(m - 3);
            lag_4 = conv_at(m - 4);

            @(negedge clk);
            #2;
            raw[1:0]   = lag_0[1:0];
            raw[5:4]   = lag_1[5:4];
            raw[9:8]   = lag_2[9:8];
            raw[13:12] = lag_3[13:12];
            raw[18:16] = lag_4[18:16];

            @(posedge clk);
            #1;
            if (m - LATENCY + 1 >= 0)
                check(conv_code[m - LATENCY + 1], $sformatf("conversion %0d", m - LATENCY + 1));
            #1;
            raw[3:2]   = lag_0[3:2];
            raw[7:6]   = lag_1[7:6];
            raw[11:10] = lag_2[11:10];
            raw[15:14] = lag_3[15:14];
        end
        conv_raw.delete();
        conv_code.delete();
    endtask

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------

    localparam logic [31:0] ONES  = 32'h1111_1111;
    localparam logic [31:0] TWOS  = 32'h2222_2222;
    localparam logic [31:0] ZEROS = 32'h0000_0000;

    int          seed = 11;
    logic [18:0] random_bits;

    initial begin
        // Power-on reset
        repeat (3) @(posedge clk);
        #1 check(0, "reset at power-on");
        @(negedge clk);
        #2 rst_n = 1'b1;

        // Mid scale, both ends and beyond full scale
        add_counts(ONES, 1, 511);
        add_counts(ONES, 2, 512);
        add_counts(ZEROS, 0, 0);
        add_counts(ZEROS, 1, 1);
        add_counts(TWOS, 2, 1022);
        add_raw('1, 1023);
        add_raw('0, 0);
        add_counts(32'h2000_0000, 0, 512);
        add_counts(32'h0222_2222, 3, 511);
        add_counts(32'h1020_2020, 1, 425);
        add_counts(32'h0000_0002, 0, 4);
        add_raw(19'b000_00_00_00_00_00_00_00_10, 256);
        run_stream();

        // Ramp around mid scale
        add_counts(ONES, 1, 511);
        add_counts(32'h1111_1110, 0, 508);
        add_counts(32'h1111_1110, 1, 509);
        add_counts(32'h1111_1111, 0, 510);
        add_counts(32'h1111_1111, 1, 511);
        add_counts(32'h1111_1111, 2, 512);
        add_counts(32'h1111_1111, 3, 513);
        add_counts(32'h1111_1112, 2, 514);
        add_counts(32'h1111_1112, 3, 515);
        run_stream();

        // Random decisions against the model
        for (int n = 0; n < 64; n++) begin
            random_bits = 19'($urandom(seed));
            seed = seed + 1;
            add_raw(random_bits, model_code(random_bits));
        end
        run_stream();

        // Reset for one clock while the inputs are all ones, so a register
        // that misses its reset would show up once the inputs drop to zero.
        @(negedge clk);
        #2 raw = '1;
        repeat (LATENCY + 1) @(posedge clk);
        #1 check(1023, "all ones before reset");
        @(negedge clk);
        #2 rst_n = 1'b0;
        @(posedge clk);
        #1 check(0, "reset with inputs all ones");
        @(negedge clk);
        #2 begin
            rst_n = 1'b1;
            raw   = '0;
        end
        repeat (LATENCY + 2) begin
            @(posedge clk);
            #1 check(0, "after reset");
        end

        // Pipeline resumes after reset
        add_counts(ONES, 2, 512);
        add_counts(TWOS, 3, 1023);
        add_counts(ZEROS, 0, 0);
        add_counts(ONES, 0, 510);
        run_stream();

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $fatal(1);
        $finish(0);
    end

endmodule
