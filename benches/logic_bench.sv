// ============================================================================
// logic_bench.sv : adc_correct checked against the model's decisions
// ============================================================================

`timescale 1ns/1ps

module logic_bench;

    localparam real PERIOD  = 125.0;
    localparam int  WARM    = 4;
    localparam int  SINE    = 2048;
    localparam int  RAMP    = 2048;
    localparam int  BEYOND  = 256;
    localparam int  CYCLES  = 67;

    // Data for the conversion sampled at falling edge e appears after
    // rising edge e + 9, the fifth rising edge after it.
    localparam int  DATA_EDGES = 9;

    logic        clk   = 1'b0;
    logic        rst_n = 1'b0;
    real         vin   = 0.0;
    logic [18:0] raw;
    logic [9:0]  data;

    adc_model model (
        .clk (clk),
        .vin (vin),
        .raw (raw)
    );

    adc_correct dut (
        .clk   (clk),
        .rst_n (rst_n),
        .raw   (raw),
        .data  (data)
    );

    always #(PERIOD / 2) clk = ~clk;

    // ------------------------------------------------------------------------
    // Full scale
    // ------------------------------------------------------------------------

    real vdd;

    task automatic read_vdd(input string path);
        int    file;
        int    count;
        string text;
        string key;
        real   value;
        bit    found = 0;
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "logic_bench: cannot read %s", path);
        while ($fgets(text, file) > 0) begin
            count = $sscanf(text, "%s = %f", key, value);
            if (count == 2 && key == "vdd") begin
                vdd   = value;
                found = 1;
            end
        end
        $fclose(file);
        if (!found || vdd <= 0.0)
            $fatal(1, "logic_bench: %s gives no vdd", path);
    endtask

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------

    localparam int WARMUP = 0;
    localparam int INSIDE = 1;
    localparam int ABOVE  = 2;
    localparam int BELOW  = 3;

    real inputs  [$];
    int  regions [$];

    task automatic add(input real volts, input int region);
        inputs.push_back(volts);
        regions.push_back(region);
    endtask

    task automatic build_stimulus;
        real full_scale = vdd / 2.0;
        real beyond [4] = '{1.01, 1.1, 1.5, 2.0};
        real volts;

        for (int n = 0; n < WARM; n++)
            add(0.0, WARMUP);

        for (int n = 0; n < SINE; n++)
            add(0.99 * full_scale * $sin(2.0 * 3.14159265358979 * CYCLES * n / SINE + 0.3), INSIDE);

        for (int n = 0; n < RAMP; n++)
            add(full_scale * (2.0 * n / (RAMP - 1) - 1.0), INSIDE);

        // Beyond full scale, the sign alternating so that every code
        // follows one from the other end of the range
        for (int n = 0; n < BEYOND; n++) begin
            volts = beyond[(n / 2) % 4] * full_scale;
            if (n % 2 == 0)
                add(volts, ABOVE);
            else
                add(-volts, BELOW);
        end
    endtask

    // ------------------------------------------------------------------------
    // Decisions
    // ------------------------------------------------------------------------

    // Edge e lies at e * PERIOD / 2, so falling edges are even. Every stage
    // holds its bits for a whole period after its own sampling edge, and
    // raw is read a quarter period after each edge, away from any change.
    logic [18:0] decisions [];

    function automatic int first_edge(input int conversion);
        return 2 * conversion + 2;
    endfunction

    // Stage k decides on the k-th edge from stage one's sample, the back end
    // on the ninth. Returns -1 for an unknown bit. Each stage's pair is
    // copied out first because Icarus misreads $isunknown of a part-select
    // with a variable base.
    function automatic int expected_code(input int conversion);
        int          edge_index = first_edge(conversion);
        int          total      = 0;
        logic [18:0] bits;
        logic [1:0]  pair;
        logic [2:0]  backend;
        for (int stage = 1; stage <= 8; stage++) begin
            bits = decisions[edge_index + stage - 1];
            pair = bits[2 * stage - 1 -: 2];
            if ($isunknown(pair))
                return -1;
            total += (int'(pair[1]) + int'(pair[0])) * 2 ** (9 - stage);
        end
        bits    = decisions[edge_index + 8];
        backend = bits[18:16];
        if ($isunknown(backend))
            return -1;
        total += int'(backend[2]) + int'(backend[1]) + int'(backend[0]);
        if (total < 0)
            total = 0;
        if (total > 1023)
            total = 1023;
        return total;
    endfunction

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------

    int failures = 0;
    int vectors  = 0;
    int shown    = 0;

    task automatic fail(input int conversion, input string what);
        failures++;
        if (shown < 20) begin
            shown++;
            $display("logic_bench: conversion %0d, vin %.6f V: %s", conversion, inputs[conversion], what);
        end
    endtask

    task automatic check(input int conversion);
        int expected = expected_code(conversion);
        vectors++;
        if (expected < 0) begin
            fail(conversion, "unknown decision bit");
            return;
        end
        if (data !== 10'(expected))
            fail(conversion, $sformatf("data %0d, decisions give %0d", data, expected));
        if (regions[conversion] == ABOVE && (expected != 1023 || data !== 10'd1023))
            fail(conversion, $sformatf("above full scale, data %0d, decisions give %0d", data, expected));
        if (regions[conversion] == BELOW && (expected != 0 || data !== 10'd0))
            fail(conversion, $sformatf("below full scale, data %0d, decisions give %0d", data, expected));
    endtask

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------

    string params_path;
    int    conversion;
    int    last_edge;

    initial begin
        if (!$value$plusargs("model_params=%s", params_path))
            $fatal(1, "logic_bench: +model_params= is required");
        read_vdd(params_path);
        build_stimulus();
        last_edge = first_edge(inputs.size() - 1) + DATA_EDGES;
        decisions = new[last_edge + 1];

        // Each step sits a quarter period after its edge
        #(PERIOD / 4);
        for (int edge_index = 1; edge_index <= last_edge; edge_index++) begin
            #(PERIOD / 2);
            decisions[edge_index] = raw;

            // Reset over the warm-up conversions
            if (edge_index == 8)
                rst_n = 1'b1;

            // Input for the next falling edge
            if (edge_index % 2 == 1) begin
                conversion = (edge_index - 1) / 2;
                vin = conversion < inputs.size() ? inputs[conversion] : 0.0;
            end

            if (edge_index % 2 == 1 && edge_index >= first_edge(WARM) + DATA_EDGES) begin
                conversion = (edge_index - DATA_EDGES - 2) / 2;
                check(conversion);
            end
        end

        $display("failures = %0d", failures);
        $display("vectors = %0d", vectors);
        $finish;
    end

endmodule
