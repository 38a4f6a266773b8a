// Offset trim search and gain register for one channel.

module trim_sar (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,     // latch output, 1 when outp > outn
    input  logic [1:0] g,       // gain pins
    output logic [5:0] code,
    output logic       half,
    output logic       cmp_en,
    output logic       done,
    output logic [1:0] gain     // to the feedback switches
);

    timeunit 1ns;
    timeprecision 1ps;

    logic running;

    trim_search search (
        .clk     (clk),
        .rst_n   (rst_n),
        .cmp     (cmp),
        .code    (code),
        .half    (half),
        .cmp_en  (cmp_en),
        .done    (done),
        .running (running)
    );

    trim_gain gain_register (
        .clk     (clk),
        .running (running),
        .done    (done),
        .g       (g),
        .gain    (gain)
    );

endmodule
