// Gain register that holds 20 dB while a trim search runs.

module trim_gain (
    input  logic       clk,
    input  logic       running,  // reset release has passed the synchroniser
    input  logic       done,
    input  logic [1:0] g,        // gain pins
    output logic [1:0] gain      // to the feedback switches
);

    timeunit 1ns;
    timeprecision 1ps;

    logic [1:0] pins_held;

    always_ff @(posedge clk)
        pins_held <= g;

    // In reset the pins pass straight through, so the gain is known before
    // the clock runs. From the release until done the channel sits at a gain
    // of 10 (00) whatever the pins say: every trial is taken at one gain, and
    // at 14 dB the comparator's offset referred to the source would double.
    // After done the registered pins apply from the next edge.
    assign gain = !running ? g : (done ? pins_held : 2'b00);

endmodule
