// Offset trim searches of the I and Q channels with their one gain register.

module trim_sar_iq (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [1:0] g,         // gain pins
    input  logic       cmp_i,     // I latch output, 1 when outp_i > outn_i
    input  logic       cmp_q,
    output logic [5:0] code_i,
    output logic       half_i,
    output logic       cmp_en_i,
    output logic [5:0] code_q,
    output logic       half_q,
    output logic       cmp_en_q,
    output logic [1:0] gain,      // to both channels' feedback switches
    output logic       done
);

    timeunit 1ns;
    timeprecision 1ps;

    logic done_i, done_q;
    logic running_i, running_q;

    // SEARCHES
    // Both start from the same reset and clock, so they normally finish on
    // the same edge. done and the gain still wait for the later of the two.
    trim_search search_i (
        .clk     (clk),
        .rst_n   (rst_n),
        .cmp     (cmp_i),
        .code    (code_i),
        .half    (half_i),
        .cmp_en  (cmp_en_i),
        .done    (done_i),
        .running (running_i)
    );

    trim_search search_q (
        .clk     (clk),
        .rst_n   (rst_n),
        .cmp     (cmp_q),
        .code    (code_q),
        .half    (half_q),
        .cmp_en  (cmp_en_q),
        .done    (done_q),
        .running (running_q)
    );

    assign done = done_i & done_q;

    // GAIN REGISTER
    trim_gain gain_register (
        .clk     (clk),
        .running (running_i & running_q),
        .done    (done),
        .g       (g),
        .gain    (gain)
    );

endmodule
