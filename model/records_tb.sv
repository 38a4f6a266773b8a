// Trim transfer, calibration sweep and output spectrum of the real-number model.

module records_tb;

    timeunit 1ns;
    timeprecision 1ps;

    localparam real TWO_PI = 6.283185307179586;
    localparam real PERIOD = 1000.0;          // trim clock, as in the channel bench
    localparam real VCM = 0.9;
    localparam real SETTLE_NS = 2000.0;       // DC settling, over a hundred time constants
    localparam real PROBE = 10.0e-3;          // V at the source, for the DC gain
    localparam int  DONE_EDGES = 20;          // rising edges from release to done
    localparam real TONE_HZ = 1.0e6;
    localparam real PEAK = 0.5;               // V, differential output at 1 Vpp
    localparam real SAMPLE_NS = 1.0;
    localparam int  SIZING_PERIODS = 8;
    localparam int  SETTLE_PERIODS = 4;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    real  inp = VCM;
    real  inn = VCM;
    real  vcm = VCM;
    real  outp, outn, idd;
    logic q;

    // The testbench sets the code itself for the transfer and hands it to
    // the search for the calibration.
    logic       manual = 1'b1;
    logic [5:0] set_code = 6'd0;
    logic       set_half = 1'b1;
    logic [5:0] search_code;
    logic       search_half, search_en, done;
    logic [5:0] code;
    logic       half, en;

    assign code = manual ? set_code : search_code;
    assign half = manual ? set_half : search_half;
    assign en = manual ? 1'b0 : search_en;

    tapvane_rnm dut (.*);

    // The model has no gain input, so the gain pins stay at 00 (a gain of 10).
    trim_sar search (
        .clk, .rst_n, .cmp(q), .g(2'b00), .code(search_code), .half(search_half), .cmp_en(search_en),
        .done, .gain());

    // CLOCK
    always #(PERIOD / 2) clk = ~clk;

    function automatic real vod();
        return outp - outn;
    endfunction

    task automatic hold(input real offset);
        inp = VCM + offset / 2.0;
        inn = VCM - offset / 2.0;
    endtask

    // DC GAIN FROM THE SOURCE
    // Taken at a fixed code, since the trim only adds to the output.
    task automatic dc_gain(output real gain);
        real high, low;

        manual = 1'b1;
        hold(PROBE);
        #(SETTLE_NS);
        high = vod();
        hold(-PROBE);
        #(SETTLE_NS);
        low = vod();
        hold(0.0);
        gain = (high - low) / (2.0 * PROBE);
        if (!(gain > 1.0)) begin
            $display("error: DC gain %g, the loop does not amplify", gain);
            $fatal(1);
        end
    endtask

    // SEARCH
    // Reset and release as in the logic bench, then wait for done and give
    // the output three more cycles to settle on the final code.
    task automatic calibrate(output int edges);
        manual = 1'b0;
        @(negedge clk) rst_n = 1'b0;
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        edges = 0;
        while (!done && edges < DONE_EDGES) begin
            edges++;
            @(posedge clk);
        end
        repeat (3) @(posedge clk);
        #(PERIOD / 4);
    endtask

    // TONE
    // Inputs change half a step ahead of the model's own updates, so each
    // update reads the sine at its own time and no sample races an update.
    // The output is read on the same grid, one update behind.
    task automatic tone(input real amplitude, input int settle, input int periods,
                        input int samples, output real peak);
        real step_ns, offset_ns, in_phase, quadrature, phase, value;
        int per_sample, per_period, total, count;

        step_ns = dut.STEP_NS;
        per_sample = $rtoi(SAMPLE_NS / step_ns + 0.5);
        per_period = $rtoi(1.0e9 / TONE_HZ / step_ns + 0.5);
        if ($abs(per_sample * step_ns - SAMPLE_NS) > 1e-6 || per_period % per_sample != 0) begin
            $display("error: step %g ns does not divide the sample interval and the period", step_ns);
            $fatal(1);
        end
        total = (settle + periods) * per_period;
        in_phase = 0.0;
        quadrature = 0.0;
        count = 0;

        offset_ns = $realtime - step_ns * $floor($realtime / step_ns + 1.0e-6);
        #(offset_ns < step_ns / 2.0 ? step_ns / 2.0 - offset_ns : 1.5 * step_ns - offset_ns);
        for (int index = 0; index < total; index++) begin
            if (index >= settle * per_period && index % per_sample == 0) begin
                value = vod();
                phase = TWO_PI * (index - 1) / per_period;
                in_phase += value * $sin(phase);
                quadrature += value * $cos(phase);
                count++;
                if (samples != 0)
                    $fdisplay(samples, "%.12e", value);
            end
            hold(amplitude * $sin(TWO_PI * index / per_period));
            #(step_ns);
        end
        hold(0.0);
        peak = 2.0 * $sqrt(in_phase ** 2 + quadrature ** 2) / count;
    endtask

    // RECORDS
    initial begin
        string record, path;
        real gain, first, spacing, planted, amplitude, peak;
        int count, edges, periods, samples;

        if (!$value$plusargs("record=%s", record)) begin
            $display("error: no +record= given");
            $fatal(1);
        end

        // The model's trim current follows code and half through always @*,
        // which never runs at time zero, so the code must change once before
        // the trim is seen.
        #(PERIOD / 4) set_code = 6'd32;

        dc_gain(gain);
        $display("gain = %.9e", gain);

        if (record == "transfer") begin
            for (int level = 0; level < 2; level++)
                for (int index = 0; index < 64; index++) begin
                    set_half = level[0];
                    set_code = index[5:0];
                    #(SETTLE_NS / 2.0);
                    $display("transfer %0d %0d %.9e", index, level, vod());
                end

        // One line a planted offset: offset, code, half, done, rising edges
        // to done, output
        end else if (record == "calibration") begin
            if (!$value$plusargs("first=%f", first) || !$value$plusargs("spacing=%f", spacing)
                    || !$value$plusargs("count=%d", count)) begin
                $display("error: calibration needs +first=, +spacing= and +count=");
                $fatal(1);
            end
            for (int index = 0; index < count; index++) begin
                planted = first + index * spacing;
                hold(planted);
                calibrate(edges);
                $display("calibration %.9e %0d %0d %0d %0d %.9e",
                         planted, code, half, done, edges, vod());
            end

        // The channel is calibrated with the inputs at vcm, then the source
        // is sized from a first run of the tone.
        end else if (record == "spectrum") begin
            if (!$value$plusargs("samples=%s", path) || !$value$plusargs("periods=%d", periods)) begin
                $display("error: spectrum needs +samples= and +periods=");
                $fatal(1);
            end
            hold(0.0);
            calibrate(edges);
            $display("spectrum_code = %0d", code);
            $display("spectrum_half = %0d", half);
            $display("spectrum_done = %0d", done);
            $display("spectrum_residual = %.9e", vod());

            amplitude = PEAK / gain;
            tone(amplitude, SETTLE_PERIODS, SIZING_PERIODS, 0, peak);
            amplitude *= PEAK / peak;

            samples = $fopen(path, "w");
            if (samples == 0) begin
                $display("error: cannot write %s", path);
                $fatal(1);
            end
            tone(amplitude, SETTLE_PERIODS, periods, samples, peak);
            $fclose(samples);
            $display("source_amplitude = %.9e", amplitude);
            $display("output_peak = %.9e", peak);
            $display("periods = %0d", periods);
            $display("samples_per_period = %0d", $rtoi(1.0e9 / TONE_HZ / SAMPLE_NS + 0.5));

        end else begin
            $display("error: unknown record %s", record);
            $fatal(1);
        end

        $display("finished = 1");
        $finish;
    end

endmodule
