// Successive-approximation search for one channel's offset trim code.

module trim_search (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,     // latch output, 1 when outp > outn
    output logic [5:0] code,
    output logic       half,
    output logic       cmp_en,
    output logic       done,
    output logic       running  // reset release has passed the synchroniser
);

    timeunit 1ns;
    timeprecision 1ps;

    localparam int SETTLE_CYCLES = 6;

    // The top bit is cmp_en, high in SETTLE and SEARCH only.
    typedef enum logic [1:0] {
        START  = 2'b00,
        SETTLE = 2'b10,
        SEARCH = 2'b11,
        HOLD   = 2'b01
    } state_t;

    logic [1:0] release_sync;
    state_t     state;
    logic [2:0] count;
    logic [5:0] trial;  // one-hot, the bit under decision

    // RESET SYNCHRONISER
    // Reset asserts at once but releases through two flops, so the state
    // machine leaves reset on one clean edge wherever rst_n rises.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            release_sync <= 2'b00;
        else
            release_sync <= {release_sync[0], 1'b1};
    end

    assign running = release_sync[1];

    // SEARCH SEQUENCE
    // The comparator is sampled on the rising edge after the falling edge
    // that fired the latch, so every decision belongs to the trial set one
    // cycle earlier.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= START;
            count <= '0;
            trial <= 6'b100000;
            code  <= 6'b100000;
            half  <= 1'b1;
            done  <= 1'b0;
        end else if (running) begin
            case (state)
                START:
                    state <= SETTLE;

                SETTLE: begin
                    if (count == 3'(SETTLE_CYCLES - 1))
                        state <= SEARCH;
                    else
                        count <= count + 3'd1;
                end

                SEARCH: begin
                    code  <= (cmp ? code : code & ~trial) | (trial >> 1);
                    trial <= trial >> 1;
                    if (trial[0]) begin
                        state <= HOLD;
                        half  <= 1'b0;
                        done  <= 1'b1;
                    end
                end

                default: ;
            endcase
        end
    end

    assign cmp_en = state[1];

endmodule
