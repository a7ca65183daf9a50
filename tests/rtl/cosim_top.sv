// ============================================================================
// cosim_top.sv : adc_correct with single vector ports for d_cosim
// ============================================================================

`timescale 1ns/1ps

module cosim_top (
    input  logic [20:0] din,
    output logic [9:0]  dout
);

    // din is {rst_n, clk, raw[18:0]}
    adc_correct core (
        .clk   (din[19]),
        .rst_n (din[20]),
        .raw   (din[18:0]),
        .data  (dout)
    );

endmodule
