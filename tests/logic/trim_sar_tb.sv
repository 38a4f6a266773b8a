`timescale 1ns/1ps

module trim_sar_tb;

    localparam int  RUN_EDGE    = 2;     // rising edges after reset release
    localparam int  ENABLE_EDGE = 3;
    localparam int  SEARCH_EDGE = 10;
    localparam int  DONE_EDGE   = 15;
    localparam int  RUN_EDGES   = 22;
    localparam int  CHANGE_EDGE = 12;    // pins changed during the search
    localparam int  AFTER_EDGE  = 18;    // pins changed after done
    localparam real PERIOD      = 1000.0;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       cmp = 1'b0;
    logic [5:0] code;
    logic       half;
    logic       cmp_en;
    logic       done;
    logic [1:0] g = 2'b00;
    logic [1:0] gain;

    real target;
    bit  late;
    bit  previous_decision;
    int  failures = 0;
    int  done_rises = 0;
    int  edge_now = 0;  // rising edges since release, 0 in reset

    trim_sar dut (.*);

    // CLOCK
    // Rising edges at 500 ns plus whole periods, as in the channel bench.
    initial begin
        #(PERIOD / 2);
        forever begin
            clk = 1'b1;
            #(PERIOD / 2);
            clk = 1'b0;
            #(PERIOD / 2);
        end
    end

    // COMPARATOR MODEL
    // Net trim in quarter steps of the DAC. The latch decides on the falling
    // edge. With +late it answers with the decision of one period before.
    function automatic real net_trim(logic [5:0] level, logic half_on);
        return 2.0 * level - (half_on ? 63.5 : 62.5);
    endfunction

    always @(negedge clk) begin
        if (edge_now >= SEARCH_EDGE - 1 && edge_now < DONE_EDGE)
            check(cmp_en === 1'b1, "preamp off when the latch fired");
        if (late) begin
            cmp <= previous_decision;
            previous_decision <= net_trim(code, half) < target;
        end else begin
            cmp <= net_trim(code, half) < target;
        end
    end

    always @(posedge done) done_rises++;

    // CHECKS
    function automatic int expected_code(real goal);
        int best = 0;
        for (int level = 0; level < 64; level++)
            if (net_trim(6'(level), 1'b1) <= goal)
                best = level;
        return best;
    endfunction

    task automatic check(input bit good, input string what);
        if (!good) begin
            failures++;
            if (failures <= 20)
                $display("FAIL target %0.2f at %0t ns: %s (code %0d half %b cmp_en %b done %b gain %b)",
                         target, $time, what, code, half, cmp_en, done, gain);
        end
    endtask

    task automatic check_search_reset(input string when);
        check(code === 6'b100000 && half === 1'b1 && cmp_en === 1'b0 && done === 1'b0,
              {"reset state ", when});
    endtask

    task automatic check_reset_state(input string when);
        check_search_reset(when);
        check(gain === g, {"gain not the pins' in reset ", when});
    endtask

    // One search from reset to a held code. Reset is released at phase ns
    // from a rising edge, and edge 1 is the first one that sees rst_n high.
    // A phase of 0 is a race in Icarus and is not used.
    task automatic search(input real goal, input real phase, input int abort_edge,
                          input logic [1:0] reset_pins = 2'b00,
                          input logic [1:0] search_pins = 2'b00,
                          input logic [1:0] done_pins = 2'b00);
        int         want;
        real        residual;
        logic [1:0] want_gain;

        target = goal;
        want = expected_code(goal);
        edge_now = 0;
        @(posedge clk);
        #100 rst_n = 1'b0;
        #1 check_reset_state("after assertion");
        g = reset_pins;
        #1 check_reset_state("after a change of the pins");
        @(posedge clk);
        #1 check_reset_state("with clock running");
        @(posedge clk);
        #(PERIOD + phase) rst_n = 1'b1;
        done_rises = 0;
        check_reset_state("at release");

        for (int edge_count = 1; edge_count <= RUN_EDGES; edge_count++) begin
            @(posedge clk);
            edge_now = edge_count;
            #1;
            if (edge_count == abort_edge) begin
                rst_n = 1'b0;
                edge_now = 0;
                #1 check_reset_state("after a reset during the search");
                return;
            end
            if (edge_count < RUN_EDGE) begin
                check_reset_state("while the release is synchronised");
            end else if (edge_count < ENABLE_EDGE) begin
                check_search_reset("once the release has passed the synchroniser");
            end else if (edge_count < DONE_EDGE) begin
                check(done === 1'b0, "done early");
                check(half === 1'b1, "half unit off early");
                check(cmp_en === 1'b1, "cmp_en low during the search");
            end else begin
                check(done === 1'b1, "done missing");
                check(half === 1'b0, "half unit still on");
                check(cmp_en === 1'b0, "cmp_en still high");
                check(code === 6'(want), $sformatf("final code, expected %0d", want));
            end
            if (edge_count < SEARCH_EDGE)
                check(code === 6'b100000, "mid-code not held while settling");

            // GAIN
            // The search runs at 00 whatever the pins. The pins registered
            // on the edge that raises done apply with it, and a change after
            // done takes the next edge.
            if (edge_count < RUN_EDGE)
                want_gain = reset_pins;
            else if (edge_count < DONE_EDGE)
                want_gain = 2'b00;
            else if (edge_count <= AFTER_EDGE)
                want_gain = search_pins;
            else
                want_gain = done_pins;
            check(gain === want_gain, $sformatf("gain %b at edge %0d, expected %b", gain, edge_count, want_gain));
            if (edge_count == CHANGE_EDGE || edge_count == AFTER_EDGE) begin
                #300 g = edge_count == CHANGE_EDGE ? search_pins : done_pins;
                #1 check(gain === want_gain, "gain moved between edges");
            end
        end
        edge_now = 0;
        check(done_rises == 1, $sformatf("done rose %0d times", done_rises));

        // Inside the range the residual with the half unit off is within one unit.
        residual = goal - net_trim(code, 1'b0);
        if (goal >= net_trim(6'd0, 1'b1) && goal < net_trim(6'd63, 1'b1) + 2.0)
            check(residual >= -1.0 && residual <= 1.0,
                  $sformatf("residual %0.2f units", residual));
    endtask

    // TARGETS
    real        targets[$];
    logic [5:0] boundary_codes[12] = '{0, 1, 2, 15, 16, 31, 32, 33, 47, 48, 62, 63};

    // RELEASE PHASES
    // Offsets of the reset release from a rising edge in ns, including the
    // last and first nanosecond about the edge.
    real        phases[$] = '{-300.0, -700.0, -500.0, -1.0, -0.5, -0.1, -0.001,
                              0.001, 0.1, 0.5, 1.0, 300.0};
    int         searches = 0;

    initial begin
        rst_n = 1'b0;
        late = $test$plusargs("late");
        previous_decision = 1'b0;

        // beyond both ends
        targets = '{-200.0, -70.0, -64.5, -63.75, 62.75, 63.0, 70.0, 200.0};

        // just below and above the boundaries of a few codes
        foreach (boundary_codes[index]) begin
            targets.push_back(net_trim(boundary_codes[index], 1'b1) - 0.25);
            targets.push_back(net_trim(boundary_codes[index], 1'b1) + 0.25);
        end

        // the middle of every code
        for (int level = 0; level < 64; level++)
            targets.push_back(net_trim(6'(level), 1'b1) + 1.0);

        #1 check_reset_state("at time zero");

        foreach (targets[index]) begin
            search(targets[index], -300.0, 0);
            searches++;
        end

        // release at every phase, for the codes of the channel bench
        foreach (phases[index]) begin
            search(net_trim(6'd41, 1'b1) + 1.0, phases[index], 0);
            search(net_trim(6'd22, 1'b1) + 1.0, phases[index], 0);
            searches += 2;
        end

        // reset in the middle of a search, then a clean search
        search(10.0, -300.0, 12);
        search(10.0, -300.0, 0);
        searches += 2;

        // gain changed in reset, during the search and after done
        search(net_trim(6'd41, 1'b1) + 1.0, -300.0, 0, 2'b01, 2'b10, 2'b00);
        search(net_trim(6'd22, 1'b1) + 1.0, -300.0, 0, 2'b10, 2'b11, 2'b01);
        search(net_trim(6'd22, 1'b1) + 1.0, -300.0, 14, 2'b11, 2'b00, 2'b10);
        search(net_trim(6'd41, 1'b1) + 1.0, -300.0, 0, 2'b11, 2'b11, 2'b00);
        searches += 4;

        $display("searches = %0d", searches);
        $display("failures = %0d", failures);
        if (failures > 0)
            $fatal(1, "trim_sar_tb: %0d failed checks", failures);
        $finish;
    end

endmodule
