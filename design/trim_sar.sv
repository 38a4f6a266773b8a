// Successive-approximation search for the offset trim code.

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

    localparam int SETTLE_CYCLES = 6;

    // The top bit is cmp_en, high in SETTLE and SEARCH only.
    typedef enum logic [1:0] {
        START  = 2'b00,
        SETTLE = 2'b10,
        SEARCH = 2'b11,
        HOLD   = 2'b01
    } state_t;

    logic [1:0] release_sync;
    logic       running;
    state_t     state;
    logic [2:0] count;
    logic [5:0] trial;  // one-hot, the bit under decision
    logic [1:0] gain_held;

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

    // GAIN REGISTER
    // A search runs at one gain. The register takes the pins on every edge
    // until the release has passed the synchroniser and again once done is
    // high, and holds in between. Until then the output is the pins
    // themselves, so the gain is known in reset before the clock runs.
    always_ff @(posedge clk)
        if (!running || done)
            gain_held <= g;

    assign gain = running ? gain_held : g;

endmodule
