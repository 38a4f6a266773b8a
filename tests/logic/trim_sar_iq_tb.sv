`timescale 1ns/1ps

module trim_sar_iq_tb;

    localparam int  RUN_EDGE  = 2;   // rising edges after reset release
    localparam int  DONE_EDGE = 15;
    localparam int  RUN_EDGES = 18;
    localparam real PERIOD    = 1000.0;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic [1:0] g = 2'b10;
    logic       cmp_i = 1'b0, cmp_q = 1'b0;
    logic [5:0] code_i, code_q;
    logic       half_i, half_q, cmp_en_i, cmp_en_q, done;
    logic [1:0] gain;

    real target_i, target_q;
    int  failures = 0;
    int  searches = 0;

    trim_sar_iq dut (.*);

    initial begin
        #(PERIOD / 2);
        forever begin
            clk = 1'b1;
            #(PERIOD / 2);
            clk = 1'b0;
            #(PERIOD / 2);
        end
    end

    // COMPARATOR MODELS
    // Net trim in quarter steps of the DAC, each channel against its own
    // target, decided on the falling edge.
    function automatic real net_trim(logic [5:0] level, logic half_on);
        return 2.0 * level - (half_on ? 63.5 : 62.5);
    endfunction

    function automatic int expected_code(real goal);
        int best = 0;
        for (int level = 0; level < 64; level++)
            if (net_trim(6'(level), 1'b1) <= goal)
                best = level;
        return best;
    endfunction

    always @(negedge clk) begin
        cmp_i <= net_trim(code_i, half_i) < target_i;
        cmp_q <= net_trim(code_q, half_q) < target_q;
    end

    task automatic check(input bit good, input string what);
        if (!good) begin
            failures++;
            if (failures <= 20)
                $display("FAIL I %0.2f Q %0.2f at %0t ns: %s (codes %0d %0d done %b gain %b)",
                         target_i, target_q, $time, what, code_i, code_q, done, gain);
        end
    endtask

    // One search of both channels, the pins at 14 dB throughout.
    task automatic search(input real goal_i, input real goal_q);
        target_i = goal_i;
        target_q = goal_q;
        @(posedge clk);
        #100 rst_n = 1'b0;
        #1 check(gain === g && done === 1'b0, "reset state");
        @(posedge clk);
        #300 rst_n = 1'b1;
        for (int edge_count = 1; edge_count <= RUN_EDGES; edge_count++) begin
            @(posedge clk);
            #1;
            if (edge_count < RUN_EDGE)
                check(gain === g, "gain not the pins' before the release is synchronised");
            else if (edge_count < DONE_EDGE)
                check(gain === 2'b00 && done === 1'b0, $sformatf("not searching at 00 at edge %0d", edge_count));
            else begin
                check(done === 1'b1, "done missing");
                check(gain === g, "gain not the pins' after done");
                check(cmp_en_i === 1'b0 && cmp_en_q === 1'b0, "cmp_en still high");
                check(half_i === 1'b0 && half_q === 1'b0, "half unit still on");
                check(code_i === 6'(expected_code(goal_i)), $sformatf("I code, expected %0d", expected_code(goal_i)));
                check(code_q === 6'(expected_code(goal_q)), $sformatf("Q code, expected %0d", expected_code(goal_q)));
            end
        end
        searches++;
    endtask

    // The two channels get different targets, in opposite order, so a
    // decision taken from the other channel's comparator ends at a wrong code.
    initial begin
        for (int level = 0; level < 64; level += 3)
            search(net_trim(6'(level), 1'b1) + 1.0, net_trim(6'(63 - level), 1'b1) + 1.0);
        search(-70.0, 70.0);
        search(70.0, -70.0);
        $display("searches = %0d", searches);
        $display("failures = %0d", failures);
        if (failures > 0)
            $fatal(1, "trim_sar_iq_tb: %0d failed checks", failures);
        $finish;
    end

endmodule
