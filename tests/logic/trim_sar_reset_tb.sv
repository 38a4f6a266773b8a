`timescale 1ns/1ps

module trim_sar_reset_tb;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       cmp;
    logic [1:0] g = 2'b01;
    logic [5:0] code;
    logic       half;
    logic       cmp_en;
    logic       done;
    logic [1:0] gain;

    int unknowns = 0;
    int mismatches = 0;

    trim_sar dut (.*);

    // Every output bit is counted each time it is x or z. In reset the gain
    // is the pins' code.
    task automatic sample(input string when);
        logic [10:0] outputs;
        outputs = {gain, done, cmp_en, half, code};
        for (int bit_index = 0; bit_index < 11; bit_index++)
            if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) begin
                unknowns++;
                $display("UNKNOWN output bit %0d %s: %b", bit_index, when, outputs[bit_index]);
            end
        if (outputs !== {g, 9'b001100000}) begin
            mismatches++;
            $display("MISMATCH %s: {gain, done, cmp_en, half, code} = %b with g = %b", when, outputs, g);
        end
    endtask

    // The comparator is unknown while reset is asserted, as it is before the
    // supply ramp has finished.
    initial begin
        cmp = 1'bx;
        #10 rst_n = 1'b0;
        #1 sample("after reset with no clock");
        g = 2'b10;
        #1 sample("after a change of the gain pins with no clock");

        repeat (4) begin
            #500 clk = 1'b1;
            #1 sample("after a rising edge in reset");
            #499 clk = 1'b0;
            cmp = ~cmp;
            g = g + 2'b01;
        end

        cmp = 1'b1;
        repeat (2) begin
            #500 clk = 1'b1;
            #1 sample("with the comparator known");
            #499 clk = 1'b0;
        end

        $display("reset_unknowns = %0d", unknowns);
        $display("reset_mismatches = %0d", mismatches);
        if (unknowns > 0 || mismatches > 0)
            $fatal(1, "trim_sar_reset_tb: outputs wrong in reset");
        $finish;
    end

endmodule
