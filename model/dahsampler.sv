// Real-number model of the dahsampler sample-and-hold, around the sequencer's own RTL.
`timescale 1ns / 1ps

module dahsampler #(
    parameter real GAIN_DB = 70.0,         // OTA gain at zero differential output
    parameter real GAIN_SWING_DB = 60.0,   // incremental gain with the outputs SWING_V apart
    parameter real SWING_V = 0.5,
    parameter real BETA = 0.9,             // feedback factor in hold
    parameter real BANDWIDTH_MHZ = 100.0,  // unity-gain frequency of the hold loop
    parameter real SLEW_V_PER_US = 130.0,  // differential output slew rate
    parameter real OFFSET_MV = 0.0,        // differential output offset
    parameter real CM_OFFSET_MV = 0.0,     // output common mode off vcm
    parameter real BETA2 = 0.47,           // feedback factor in hold at gain two
    parameter real RATIO = 1.0,            // Cs2 over Cs1, held gain 1 + RATIO at gain two
    parameter real BANDWIDTH2_MHZ = 50.0,  // unity-gain frequency of the hold loop at gain two
    parameter real SLEW2_V_PER_US = 130.0, // differential output slew rate at gain two
    parameter real OFFSET2_MV = 0.0,       // differential output offset at gain two
    parameter real CM_OFFSET2_MV = 0.0,    // output common mode off vcm at gain two
    parameter real NOISE_UV = 0.0,         // input-referred noise per sample, rms differential
    parameter int  SEED = 1,
    parameter real VDD_RUN = 1.4,          // lowest supply on which the bias core runs
    parameter real START_NS = 200.0,       // bias start-up, enable to bias_ok
    parameter real SHORT_NS = 1.0,         // output short in sampling, on-resistance against the load
    parameter real STEP_NS = 0.1,
    parameter int  BIAS_WAIT = 2,
    parameter int  CM_RESET = 2
) (
    input  real  vdd,
    input  real  vss,
    input  real  inp,
    input  real  inn,
    output real  outp,
    output real  outn,
    input  real  vcm,
    input  real  vcmi,
    input  logic clk,
    input  logic en,
    input  logic gain2,
    output logic ready
);

    logic bias_en;
    logic bias_ok;
    logic clk_en;
    logic cm_rst;
    logic g2;

    real  gain;
    real  curvature;     // gain compression, A(v) = gain / (1 + curvature v^2)
    real  tau_ns;
    real  slew_v_per_ns;
    real  tau2_ns;
    real  slew2_v_per_ns;
    real  start_ns;      // time the bias has run on a good supply
    real  sampled;       // differential input held on Cs
    real  target;        // settled differential output of this hold
    bit   gain_two;      // mode of this hold, g2 at its sampling instant
    real  common_mv;     // output common mode off vcm in this hold
    real  vd;            // differential output
    int   seed = SEED;

    initial begin
        gain           = 10.0 ** (GAIN_DB / 20.0);
        curvature      = (10.0 ** ((GAIN_DB - GAIN_SWING_DB) / 20.0) - 1.0) / (SWING_V * SWING_V);
        tau_ns         = 1.0e3 / (2.0 * 3.14159265358979 * BANDWIDTH_MHZ);
        slew_v_per_ns  = SLEW_V_PER_US * 1.0e-3;
        tau2_ns        = 1.0e3 / (2.0 * 3.14159265358979 * BANDWIDTH2_MHZ);
        slew2_v_per_ns = SLEW2_V_PER_US * 1.0e-3;
        common_mv      = CM_OFFSET_MV;
        start_ns       = 0.0;
        vd             = 0.0;
    end

    // WAKE SEQUENCE
    sequencer #(
        .BIAS_WAIT(BIAS_WAIT),
        .CM_RESET(CM_RESET)
    ) sequencer (
        .clk,
        .en,
        .gain2,
        .bias_ok,
        .bias_en,
        .clk_en,
        .cm_rst,
        .ready,
        .g2
    );

    // CLOSED-LOOP HOLD
    // The flip-around loop leaves eps(v) / BETA across the sampling capacitor, where eps is the
    // OTA input that holds the output at v. With A(v) = gain / (1 + curvature v^2),
    // eps(v) = (v + curvature v^3 / 3) / gain, solved for v by fixed-point steps.
    function automatic real settled(input real vin);
        real v;
        v = vin;
        repeat (4)
            v = vin - (v + curvature * v * v * v / 3.0) / (gain * BETA);
        return v + OFFSET_MV * 1.0e-3;
    endfunction

    // At gain two only Cs1 flips and Cs2 hands its charge to it, so the ideal output is
    // (1 + RATIO) vin and the loop, with the smaller BETA2, falls short of it by eps(v) / BETA2.
    function automatic real settled2(input real vin);
        real v;
        v = (1.0 + RATIO) * vin;
        repeat (4)
            v = (1.0 + RATIO) * vin - (v + curvature * v * v * v / 3.0) / (gain * BETA2);
        return v + OFFSET2_MV * 1.0e-3;
    endfunction

    // Slew-limited first-order step towards the target
    function automatic real approach(input real v, input real goal, input real tau, input real slew);
        real change;
        change = (goal - v) * (1.0 - $exp(-STEP_NS / tau));
        if (change > slew * STEP_NS)
            change = slew * STEP_NS;
        if (change < -slew * STEP_NS)
            change = -slew * STEP_NS;
        return v + change;
    endfunction

    // SAMPLING
    // The top plates open at the rising clock edge, so the input is held there, with one
    // draw of the sampled and OTA noise. g2 moves only on falling edges, so it gives the mode of
    // the hold that starts here.
    always @(posedge clk)
        if (clk_en === 1'b1) begin
            sampled = inp - inn;
            if (NOISE_UV > 0.0)
                sampled += NOISE_UV * 1.0e-6 * $dist_normal(seed, 0, 1000000) * 1.0e-6;
            gain_two  = g2 === 1'b1;
            target    = gain_two ? settled2(sampled) : settled(sampled);
            common_mv = gain_two ? CM_OFFSET2_MV : CM_OFFSET_MV;
        end

    // BIAS AND OUTPUTS
    // In sampling the outputs are shorted, so every hold starts from zero differential. In the
    // common-mode reset both outputs are tied to vcm.
    always #(STEP_NS) begin
        if (bias_en === 1'b1 && vdd - vss >= VDD_RUN)
            start_ns = start_ns + STEP_NS;
        else
            start_ns = 0.0;
        bias_ok = start_ns >= START_NS;

        if (!bias_ok || clk_en !== 1'b1) begin
            vd   = 0.0;
            outp = vss;
            outn = vss;
        end else if (cm_rst === 1'b1) begin
            vd   = 0.0;
            outp = vcm;
            outn = vcm;
        end else begin
            if (clk !== 1'b1)
                vd = vd * $exp(-STEP_NS / SHORT_NS);
            else if (gain_two)
                vd = approach(vd, target, tau2_ns, slew2_v_per_ns);
            else
                vd = approach(vd, target, tau_ns, slew_v_per_ns);
            outp = vcm + common_mv * 1.0e-3 + vd / 2.0;
            outn = vcm + common_mv * 1.0e-3 - vd / 2.0;
        end
    end

endmodule
