// Real-number model of the ALKID wake-up receiver around its frame sequencer.
`timescale 1ns/1ps

module alkid_model #(
    // CONVEYOR AND SQUARER
    parameter real G     = 2.5,       // VG swing per differential input volt
    parameter real KN    = 266e-6,    // T1 square law seen at INT through its mirrors, A/V^2
    parameter real KP    = 266e-6,    // T2 square law seen at INT through its mirrors, A/V^2
    parameter real DVN   = 0.0,       // T1's threshold less VGN, V
    parameter real DVP   = 0.0,       // VGP less T2's threshold, V
    parameter real IRES  = 0.0,       // zero-signal residual into INT, A
    parameter real VINJ  = 0.0,       // INT less HOLD as the window opens, from the dump and sampler, V
    parameter real VSAT  = 1.0e3,     // squared current falls by (VINT - VR) / VSAT, V
    // DAC
    parameter real IU    = 0.25e-6,   // unit current, A
    // INTEGRATOR AND LATCH
    parameter real CINT  = 6.0e-12,   // F
    parameter real VOS   = 0.0,       // latch offset, referred to INT - HOLD, V
    parameter real NOISE = 0.0,       // rms noise of INT - HOLD at the strobe, V
    parameter integer SEED = 1,
    parameter real STEP  = 0.25       // integration step, ns
) (
    input  logic       clk,
    input  logic       pd,
    input  logic       biasok,
    input  logic [3:0] thr,
    input  real        tone_rms,     // differential, V
    input  real        tone_hz,
    input  real        tone_start,   // ns; the tone is zero before
    input  real        tone_phase,   // rad at tone_start
    input  integer     tone_shape,   // 0 sine, 1 triangle, 2 square
    output logic       settle,
    output logic       rst,
    output logic       sample,
    output logic       strobe,
    output logic       ready,
    output logic       flag,
    output logic       hit,
    output logic       decision,
    output real        window_v      // INT - HOLD at the latest strobe
);

    localparam real PI = 3.14159265358979;

    // SEQUENCER
    // The clock is gated off at the macro's input while PD is high.
    logic clk_gated;
    assign clk_gated = clk & ~pd;

    alkid_seq sequencer (
        .clk      (clk_gated),
        .pd       (pd),
        .biasok   (biasok),
        .decision (decision),
        .settle   (settle),
        .rst      (rst),
        .sample   (sample),
        .strobe   (strobe),
        .ready    (ready),
        .flag     (flag),
        .hit      (hit)
    );

    // TONE AT THE PINS
    function automatic real tone(input real t);
        real cycles, fraction;
        if (t < tone_start) return 0.0;
        cycles = tone_hz * (t - tone_start) * 1e-9 + tone_phase / (2.0 * PI);
        fraction = cycles - $floor(cycles);
        case (tone_shape)
            1:       return tone_rms * $sqrt(3.0) * (fraction < 0.5 ? 4.0 * fraction - 1.0 : 3.0 - 4.0 * fraction);
            2:       return tone_rms * (fraction < 0.5 ? 1.0 : -1.0);
            default: return tone_rms * $sqrt(2.0) * $sin(2.0 * PI * fraction);
        endcase
    endfunction

    // SQUARE LAW
    // Each device conducts on its own half: T1 above VGN, T2 below VGP.
    function automatic real squared(input real vg);
        real over_n, over_p;
        over_n = vg - DVN;
        over_p = -vg - DVP;
        return (over_n > 0.0 ? 0.5 * KN * over_n * over_n : 0.0)
             + (over_p > 0.0 ? 0.5 * KP * over_p * over_p : 0.0);
    endfunction

    // WINDOW
    // INT starts each window VINJ from HOLD, so INT - HOLD is VINJ plus the charge of the window
    // over CINT. The squared current loses headroom as INT rises above VR.
    function automatic real window(input real opened, input real closed);
        real t, dt, v;
        dt = STEP * 1e-9;
        v = VINJ;
        for (t = opened + 0.5 * STEP; t < closed; t = t + STEP)
            v = v + ((1.0 - v / VSAT) * squared(G * tone(t)) + IRES - thr * IU) * dt / CINT;
        return v;
    endfunction

    // LATCH
    // Decides on the strobe's rise and holds its decision until the next strobe.
    integer seed = SEED;
    real opened;
    real noise_v;

    always @(negedge rst) opened = $realtime;

    always @(posedge strobe or posedge pd) begin
        if (pd) begin
            decision <= 1'b0;
            window_v = 0.0;
        end else begin
            window_v = window(opened, $realtime);
            noise_v = NOISE * $dist_normal(seed, 0, 1000000) * 1e-6;
            decision <= window_v + noise_v > VOS;
        end
    end

endmodule
