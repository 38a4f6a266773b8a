// Vector wrapper that lets d_cosim load the trim search.

`timescale 1ns/1ps

module trim_sar_cosim (
    input  logic [4:0]  in,  // {g1, g0, cmp, rst_n, clk}
    output logic [10:0] out  // {gain1, gain0, done, cmp_en, half, code[5:0]}
);

    trim_sar search (
        .clk    (in[0]),
        .rst_n  (in[1]),
        .cmp    (in[2]),
        .g      (in[4:3]),
        .code   (out[5:0]),
        .half   (out[6]),
        .cmp_en (out[7]),
        .done   (out[8]),
        .gain   (out[10:9])
    );

endmodule
