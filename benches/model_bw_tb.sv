// Closed-loop -3 dB bandwidth of the real-number model from the mixer source.

module model_bw_tb;

    timeunit 1ns;
    timeprecision 1ps;

    localparam real TWO_PI = 6.283185307179586;
    localparam real AMPLITUDE = 10.0e-3;   // V differential, well inside the swing
    localparam real SETTLE_NS = 1000.0;
    localparam real MEASURE_NS = 500.0;
    localparam real START_HZ = 1.0e6;
    localparam real STOP_HZ = 1.0e9;
    localparam real RATIO = 1.258925412;   // 10 points a decade
    localparam int  BISECTIONS = 14;

    real inp = 0.9;
    real inn = 0.9;
    real vcm = 0.9;
    real outp, outn, idd;
    logic       clk = 1'b0;
    logic [5:0] code = 6'd32;
    logic       half = 1'b1;
    logic       en = 1'b0;
    logic       q;

    tapvane_rnm dut (.*);

    real step_ns;
    real dc_gain;

    // DC INPUT
    task automatic hold_dc(input real level, output real vod);
        inp = 0.9 + level / 2.0;
        inn = 0.9 - level / 2.0;
        #(SETTLE_NS);
        vod = outp - outn;
    endtask

    // SINE INPUT
    // The output is correlated with the input's sine and cosine over whole
    // periods after the settling time, so any DC offset drops out.
    task automatic gain_at(input real frequency, output real gain);
        real period_ns, start_ns, phase, vod, in_phase, quadrature;
        int periods, samples;

        period_ns = 1.0e9 / frequency;
        periods = $rtoi($ceil(MEASURE_NS / period_ns));
        if (periods < 4)
            periods = 4;
        start_ns = $realtime;
        in_phase = 0.0;
        quadrature = 0.0;
        samples = 0;
        while ($realtime - start_ns < SETTLE_NS + periods * period_ns) begin
            phase = TWO_PI * frequency * ($realtime - start_ns) * 1.0e-9;
            inp = 0.9 + AMPLITUDE / 2.0 * $sin(phase);
            inn = 0.9 - AMPLITUDE / 2.0 * $sin(phase);
            #(step_ns);
            if ($realtime - start_ns > SETTLE_NS) begin
                vod = outp - outn;
                in_phase += vod * $sin(phase);
                quadrature += vod * $cos(phase);
                samples++;
            end
        end
        gain = 2.0 * $sqrt(in_phase ** 2 + quadrature ** 2) / samples / AMPLITUDE;
    endtask

    // SWEEP AND BISECTION
    initial begin
        real high, low, target, below, above, middle, gain;

        step_ns = dut.STEP_NS;
        hold_dc(AMPLITUDE, high);
        hold_dc(-AMPLITUDE, low);
        dc_gain = (high - low) / (2.0 * AMPLITUDE);
        if (dc_gain <= 1.0) begin
            $display("error: DC gain %g, the loop does not amplify", dc_gain);
            $fatal(1);
        end
        target = dc_gain / $sqrt(2.0);

        below = START_HZ;
        above = 0.0;
        while (above == 0.0 && below < STOP_HZ) begin
            gain_at(below * RATIO, gain);
            if (gain < target)
                above = below * RATIO;
            else
                below = below * RATIO;
        end
        if (above == 0.0) begin
            $display("error: the gain never falls 3 dB below %g Hz", STOP_HZ);
            $fatal(1);
        end

        repeat (BISECTIONS) begin
            middle = $sqrt(below * above);
            gain_at(middle, gain);
            if (gain < target)
                above = middle;
            else
                below = middle;
        end

        $display("dc_gain = %.6g", dc_gain);
        $display("cl_bw_hz = %.6g", $sqrt(below * above));
        $finish;
    end

endmodule
