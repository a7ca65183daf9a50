// ============================================================================
// adc_correct.sv : pipeline decision alignment and 1.5-bit correction
// ============================================================================

// Data is valid 5 rising edges after the falling clk edge at which stage one
// sampled its input. Even stages are captured by negedge registers.

module adc_correct (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [18:0] raw,
    output logic [9:0]  data
);

    // ------------------------------------------------------------------------
    // Even stages
    // ------------------------------------------------------------------------

    // Stages 2, 4, 6 and 8 in the raw layout order
    logic [7:0] even_fall;

    always_ff @(negedge clk) begin
        if (!rst_n)
            even_fall <= 8'd0;
        else
            even_fall <= {raw[15:14], raw[11:10], raw[7:6], raw[3:2]};
    end

    // ------------------------------------------------------------------------
    // Alignment
    // ------------------------------------------------------------------------

    // Each register keeps the raw layout, holding stages 1 up to 2n-1
    logic [1:0]  align_1;
    logic [5:0]  align_2;
    logic [9:0]  align_3;
    logic [13:0] align_4;

    always_ff @(posedge clk) begin
        if (!rst_n) begin
            align_1 <= '0;
            align_2 <= '0;
            align_3 <= '0;
            align_4 <= '0;
        end else begin
            align_1 <= raw[1:0];
            align_2 <= {raw[5:4],   even_fall[1:0], align_1};
            align_3 <= {raw[9:8],   even_fall[3:2], align_2};
            align_4 <= {raw[13:12], even_fall[5:4], align_3};
        end
    end

    // ------------------------------------------------------------------------
    // Correction sum
    // ------------------------------------------------------------------------

    function automatic logic [10:0] weighted_sum(input logic [18:0] bits);
        logic [10:0] total;
        total = {10'd0, bits[18]} + {10'd0, bits[17]} + {10'd0, bits[16]};
        for (int k = 1; k <= 8; k++)
            total = total + (({10'd0, bits[2*k-1]} + {10'd0, bits[2*k-2]}) << (9 - k));
        weighted_sum = total;
    endfunction

    logic [10:0] sum;

    assign sum = weighted_sum({raw[18:16], even_fall[7:6], align_4});

    // The weights keep the unsigned sum within 0 to 1023. The clamp stays as a
    // guard against wrapping and costs one OR level.
    always_ff @(posedge clk) begin
        if (!rst_n)
            data <= 10'd0;
        else
            data <= sum[10] ? 10'd1023 : sum[9:0];
    end

endmodule
