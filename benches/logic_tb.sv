// Self-checking testbench of trim_sar calibrating the real-number channel.

module logic_tb;

    timeunit 1ns;
    timeprecision 1ps;

    localparam real PERIOD = 1000.0;
    localparam real STEP_NS = 1.0;            // the loop settles in tens of ns
    localparam real BUDGET = 2.5e-3;          // V, comparator offset at 3 sigma
    localparam real RANGE = 15.75e-3;         // V at the mixer, both ways
    localparam real FIRST = -20.1e-3;         // V, planted offsets
    localparam real LAST = 20.1e-3;
    localparam real SPACING = 0.37e-3;        // no multiple of the step
    localparam int  DONE_EDGES = 20;          // rising edges from release to done
    localparam int  CHANNELS = 3;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    real  inp = 0.9;
    real  inn = 0.9;
    real  vcm = 0.9;
    real  planted;
    int   failures = 0;
    int   checks = 0;

    // CHANNELS
    // The fitted comparator, and one at either end of its offset budget.
    real        outp [CHANNELS];
    real        outn [CHANNELS];
    real        idd [CHANNELS];
    logic [5:0] code [CHANNELS];
    logic       half [CHANNELS];
    logic       en [CHANNELS];
    logic       q [CHANNELS];
    logic       done [CHANNELS];
    logic [1:0] gain_code [CHANNELS];

    tapvane_rnm #(.STEP_NS(STEP_NS)) fitted (
        .inp, .inn, .vcm, .outp(outp[0]), .outn(outn[0]), .idd(idd[0]), .clk,
        .code(code[0]), .half(half[0]), .en(en[0]), .q(q[0]));
    tapvane_rnm #(.STEP_NS(STEP_NS), .VTRIP(BUDGET)) high (
        .inp, .inn, .vcm, .outp(outp[1]), .outn(outn[1]), .idd(idd[1]), .clk,
        .code(code[1]), .half(half[1]), .en(en[1]), .q(q[1]));
    tapvane_rnm #(.STEP_NS(STEP_NS), .VTRIP(-BUDGET)) low (
        .inp, .inn, .vcm, .outp(outp[2]), .outn(outn[2]), .idd(idd[2]), .clk,
        .code(code[2]), .half(half[2]), .en(en[2]), .q(q[2]));

    // The model has no gain input, so the pins stay at 00 (a gain of 10)
    // and the gain register is only checked to hold that code.
    for (genvar index = 0; index < CHANNELS; index++) begin : search
        trim_sar logic_block (
            .clk, .rst_n, .cmp(q[index]), .g(2'b00), .code(code[index]), .half(half[index]),
            .cmp_en(en[index]), .done(done[index]), .gain(gain_code[index]));
    end

    // CLOCK
    // Rising edges at 500 ns plus whole periods, as in the channel bench.
    initial begin
        #(PERIOD / 2) clk = 1'b1;
        forever #(PERIOD / 2) clk = ~clk;
    end

    // MODEL FIGURES
    // Input-referred at the mixer, from the model's own parameters. The
    // residual of a code is the planted offset less the trim that the code
    // and the half unit cancel.
    real r_input, beta, gain, unit_step, half_error;
    real trip [CHANNELS];

    function automatic real residual(real offset, int level);
        return offset + fitted.VOS + r_input * (fitted.IU * (63.0 - 2.0 * level) - fitted.IHALF);
    endfunction

    // The code whose residual, with the comparator's offset referred to the
    // input, is nearest to zero.
    function automatic int nearest(real offset, real shift);
        int best = 0;
        for (int level = 1; level < 64; level++)
            if ($abs(residual(offset, level) - shift) < $abs(residual(offset, best) - shift))
                best = level;
        return best;
    endfunction

    task automatic check(input bit good, input int channel, input string what);
        checks++;
        if (!good) begin
            failures++;
            if (failures <= 20)
                $display("FAIL %0.3f mV planted, comparator %0d: %s (code %0d half %b en %b done %b gain %b)",
                         planted * 1e3, channel, what, code[channel], half[channel],
                         en[channel], done[channel], gain_code[channel]);
        end
    endtask

    // CALIBRATION SWEEP
    initial begin
        real measured, shift, allowed;
        int best, edges;

        r_input = fitted.R_IN + fitted.R_SOURCE;
        beta = r_input / (r_input + fitted.R_F);
        gain = fitted.R_F / r_input * fitted.A0 * beta / (1.0 + fitted.A0 * beta);
        unit_step = 2.0 * fitted.IU * r_input;
        half_error = $abs(fitted.IU - 2.0 * fitted.IHALF) * r_input;
        trip[0] = fitted.VTRIP / gain;
        trip[1] = high.VTRIP / gain;
        trip[2] = low.VTRIP / gain;

        for (planted = FIRST; planted <= LAST + 1e-9; planted += SPACING) begin
            inp = 0.9 + planted / 2.0;
            inn = 0.9 - planted / 2.0;

            // RESET AND SEARCH
            @(negedge clk) rst_n = 1'b0;
            repeat (2) @(negedge clk);
            rst_n = 1'b1;
            edges = 0;
            while (!(done[0] && done[1] && done[2]) && edges < DONE_EDGES) begin
                @(posedge clk);
                edges++;
            end
            repeat (3) @(posedge clk);
            #(PERIOD / 4);

            // FINAL STATE
            // The half unit moves each decision level by its own error from
            // the midpoint between two codes, where their residuals differ by
            // twice the distance, so a code one away is taken only there.
            for (int channel = 0; channel < CHANNELS; channel++) begin
                check(done[channel] === 1'b1, channel, "done not high");
                check(half[channel] === 1'b0, channel, "half unit still on after done");
                check(en[channel] === 1'b0, channel, "preamp still on after done");
                check(gain_code[channel] === 2'b00, channel, "gain is not the pins' 00");
                best = nearest(planted, trip[channel]);
                check($abs(residual(planted, code[channel]) - trip[channel])
                          <= $abs(residual(planted, best) - trip[channel]) + 2.0 * half_error + 1e-9,
                      channel, $sformatf("code is not the nearest (%0d)", best));
                measured = (outp[channel] - outn[channel]) / gain;
                allowed = unit_step / 2.0 + $abs(trip[channel]) + half_error;
                if ($abs(planted) <= RANGE)
                    check($abs(measured) <= allowed, channel,
                          $sformatf("residual %0.3f mV beyond %0.3f mV", measured * 1e3, allowed * 1e3));
            end
        end

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
