// ============================================================================
// reset_test.sv : adc_correct outputs known after each reset
// ============================================================================

`timescale 1ns/1ps

module reset_test;

    localparam real PERIOD  = 125.0;
    localparam int  LATENCY = 5;

    logic        clk   = 1'b0;
    logic        rst_n = 1'b0;
    logic [18:0] raw   = 'x;
    logic [9:0]  data;

    adc_correct dut (
        .clk   (clk),
        .rst_n (rst_n),
        .raw   (raw),
        .data  (data)
    );

    always #(PERIOD / 2) clk = ~clk;

    // ------------------------------------------------------------------------
    // Decisions
    // ------------------------------------------------------------------------

    // Random decisions, each group changing 2 ns after its own sampling edge.
    // The pipeline holds no valid decision before the first release, so raw
    // stays unknown until then.
    localparam logic [18:0] ODD  = 19'b111_00_11_00_11_00_11_00_11;
    localparam logic [18:0] EVEN = 19'b000_11_00_11_00_11_00_11_00;

    int  seed    = 5;
    bit  driving = 0;

    always @(negedge clk)
        if (driving)
            #2 raw = (raw & ~ODD) | (19'($urandom(seed)) & ODD);

    always @(posedge clk)
        if (driving)
            #2 raw = (raw & ~EVEN) | (19'($urandom(seed)) & EVEN);

    // ------------------------------------------------------------------------
    // Monitor
    // ------------------------------------------------------------------------

    // Counting starts once LATENCY rising edges have passed since the first
    // release and then covers every edge, the second reset included.
    int rising_since_release = 0;
    int released             = 0;
    int checked_edges        = 0;
    int unknown_outputs      = 0;

    always @(posedge clk)
        if (released)
            rising_since_release++;

    always @(clk) begin
        if (released && rising_since_release > LATENCY) begin
            checked_edges++;
            for (int index = 0; index < 10; index++)
                if (data[index] !== 1'b0 && data[index] !== 1'b1)
                    unknown_outputs++;
        end
    end

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------

    initial begin
        // Power-up reset
        repeat (4) @(posedge clk);
        @(negedge clk);
        #2 begin
            raw     = '0;
            driving = 1;
        end
        repeat (2) @(posedge clk);
        @(negedge clk);
        #10 begin
            rst_n    = 1'b1;
            released = 1;
        end

        // Reset in mid-conversion, between the rising and the falling edge
        repeat (40) @(posedge clk);
        #20 rst_n = 1'b0;
        repeat (3) @(posedge clk);
        #20 rst_n = 1'b1;
        repeat (40) @(posedge clk);

        if (checked_edges == 0)
            $fatal(1, "reset_test: no edge was checked");
        $display("reset_test: %0d edges checked", checked_edges);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
