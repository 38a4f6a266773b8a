// Real-number model of one Tapvane channel, with its trim DAC and comparator.

module tapvane_rnm #(
    // The defaults are the fit at tt on the extracted core (signoff sim of
    // bench model at tt). Another corner's fit is the macro in its
    // model/tapvane_rnm_CORNER.svh.
    // SIMULATION
    parameter real STEP_NS = 0.1,              // integration step

    // FEEDBACK NETWORK
    parameter real R_IN = 999.8,               // ohm, each side
    parameter real R_F = 9997.6,               // ohm, each side
    parameter real R_SOURCE = 50.0,            // ohm, mixer output, each side

    // FORWARD PATH
    // From the summing nodes' Thevenin voltage to the differential output,
    // with the output loaded by Rf and the channel's loads. FZ_HZ is negative
    // for a right half-plane zero.
    parameter real A0 = 2440.8,
    parameter real FU_HZ = 74.81e6,            // gain-bandwidth, A0 times the first pole
    parameter real FP2_HZ = 27.72e6,
    parameter real FZ_HZ = -58.38e6,
    parameter real VOD_MAX = 1.753,            // V, differential swing limit
    parameter real K3 = 0.0470,                // 1/V^2, output stage compression

    // OFFSET AND COMMON MODE
    parameter real VOS = 0.0,                  // V, input-referred at the mixer
    parameter real VOCM_SETPOINT = -0.747e-3,  // V, output CM less vcm at zero output
    parameter real VOCM_SHIFT = 0.338e-3,      // V, CM rise at 1 Vpp differential output

    // TRIM DAC
    parameter real IU = 255.9e-9,              // A, one unit
    parameter real IHALF = 124.1e-9,           // A, the half unit

    // COMPARATOR
    parameter real VTRIP = 0.0,                // V, differential output where q flips
    parameter real T_LATCH_NS = 0.4,

    // SUPPLY CURRENT
    parameter real IDD_BANK = 10.0e-6,         // A, bias bank reference branch
    parameter real IDD_AMPLIFIER = 1.0023e-3,  // A, OTA and its bias branch
    parameter real IDD_TRIM = 58.9e-6,         // A, trim reference and DAC
    parameter real IDD_PREAMP = 19.7e-6        // A, preamp while en is high
) (
    input  real        inp,     // mixer output behind R_SOURCE, open-circuit voltage
    input  real        inn,
    input  real        vcm,
    output real        outp,
    output real        outn,
    output real        idd,
    input  logic       clk,
    input  logic [5:0] code,
    input  logic       half,
    input  logic       en,
    output logic       q
);

    timeunit 1ns;
    timeprecision 1ps;

    localparam real TWO_PI = 6.283185307179586;
    localparam real VOD_SHIFT = 0.5;           // differential peak at 1 Vpp

    // FEEDBACK NETWORK
    // Rin + Rs and Rf divide the input and the output onto the summing
    // nodes, whose source resistance is their parallel value.
    localparam real R_INPUT = R_IN + R_SOURCE;
    localparam real BETA = R_INPUT / (R_INPUT + R_F);
    localparam real R_SUM = R_INPUT * R_F / (R_INPUT + R_F);

    // FORWARD PATH POLES AND ZERO
    localparam real W1 = TWO_PI * FU_HZ / A0;
    localparam real W2 = TWO_PI * FP2_HZ;
    localparam real ZERO_SHARE = FP2_HZ / FZ_HZ;
    localparam real DECAY1 = 1.0 - $exp(-W1 * STEP_NS * 1.0e-9);
    localparam real DECAY2 = 1.0 - $exp(-W2 * STEP_NS * 1.0e-9);

    // The compression is held to the part of y - K3 y^3 that still rises.
    localparam real TOP = K3 > 0.0 ? 1.0 / $sqrt(3.0 * K3) : VOD_MAX;
    localparam real KNEE = TOP < VOD_MAX ? TOP : VOD_MAX;

    real i_trim;     // into sumn less into sump
    real v_sum;      // Thevenin voltage across the summing nodes
    real stage1;     // first pole's output, scaled to the output
    real stage2;     // second pole's output
    real linear;     // output before compression
    real vod = 0.0;
    real vocm;

    function automatic real limit(input real value);
        return value > VOD_MAX ? VOD_MAX : (value < -VOD_MAX ? -VOD_MAX : value);
    endfunction

    // TRIM DAC
    // A high bit steers its units to iop, which lowers the output. The half
    // unit goes to ion while half is high.
    assign i_trim = IU * (63.0 - 2.0 * code) + (half ? IHALF : -IHALF);

    // AMPLIFIER
    // The loop is stepped with exact exponential updates of each pole, the
    // second one from the first one's new value.
    initial begin
        stage1 = 0.0;
        stage2 = 0.0;
        forever begin
            #(STEP_NS);
            v_sum = (1.0 - BETA) * (inp - inn + VOS) - BETA * vod + R_SUM * i_trim;
            stage1 = limit(stage1 + (A0 * v_sum - stage1) * DECAY1);
            stage2 = limit(stage2 + (stage1 - stage2) * DECAY2);
            linear = ZERO_SHARE * stage1 + (1.0 - ZERO_SHARE) * stage2;
            linear = linear > KNEE ? KNEE : (linear < -KNEE ? -KNEE : linear);
            vod = limit(linear - K3 * linear ** 3);
        end
    end

    // OUTPUTS
    assign vocm = vcm + VOCM_SETPOINT + VOCM_SHIFT * (vod / VOD_SHIFT) ** 2;
    assign outp = vocm + vod / 2.0;
    assign outn = vocm - vod / 2.0;
    assign idd = IDD_BANK + IDD_AMPLIFIER + IDD_TRIM + (en ? IDD_PREAMP : 0.0);

    // COMPARATOR
    // The latch decides on the falling edge while the preamp is enabled and
    // holds its output until the next decision.
    initial q = 1'b0;

    always @(negedge clk)
        if (en)
            q <= #(T_LATCH_NS) (vod > VTRIP);

endmodule
