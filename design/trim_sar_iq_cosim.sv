// Vector wrapper that lets d_cosim load the pair's trim searches.

`timescale 1ns/1ps

module trim_sar_iq_cosim (
    input  logic [5:0]  in,  // {g1, g0, cmp_q, cmp_i, rst_n, clk}
    output logic [18:0] out  // {gain1, gain0, done, cmp_en_q, half_q, code_q[5:0], cmp_en_i, half_i, code_i[5:0]}
);

    trim_sar_iq searches (
        .clk      (in[0]),
        .rst_n    (in[1]),
        .cmp_i    (in[2]),
        .cmp_q    (in[3]),
        .g        (in[5:4]),
        .code_i   (out[5:0]),
        .half_i   (out[6]),
        .cmp_en_i (out[7]),
        .code_q   (out[13:8]),
        .half_q   (out[14]),
        .cmp_en_q (out[15]),
        .done     (out[16]),
        .gain     (out[18:17])
    );

endmodule
