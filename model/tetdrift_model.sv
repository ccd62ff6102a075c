// tetdrift_model: real-number model of the tetdrift modulator (architecture, "Signal path"):
// second order, single bit, Boser-Wooley with delaying integrators, NTF = (1 - z^-1)^2.
// One call of `cycle` is one clock cycle after reset release: the phase 2 that integrates with
// the decision held since the last strobe, then the strobe at phase 1's start. State in volts,
// differential: x1 at OTA1's outputs, x2 at OTA2's. Input u in volts, differential.
//
//   phase 2 of cycle k, with the decision y held since strobe k-1 (y = -1 before the first strobe
//   after release: D = 0, review C2):
//     x1 <- settle( p1(x1) x1 + g1(x1) [ (2 Cs/Ci1) (u + vos1 + e[k]) - (Cr VR / Ci1) y ] )
//     x2 <- x2 + (Cs2/Ci2) x1_held - (Cr2 VR / Ci2) y        (x1_held: x1 sampled in phase 1)
//   strobe k:  y <- +1 if x2 > vos_cmp, else -1
//
// with, for OTA1 (from the block simulations at the corner, benches/model.py):
//   A(v)       DC gain at per-side output v (table GAIN_V, GAIN_DB: .op points of benches/model_gain.sp);
//   p1 = (1 + 1/A) / (1 + (1 + Csum/Ci1)/A),  g1 = 1 / (1 + (1 + Csum/Ci1)/A): the charge left
//              at a summing node of finite gain (Csum = Cs + Cr + Cp per side), A read at the
//              output the step goes to;
//   settle()   a step d reaches d (1 - eps): linear settling with time constant TAU when
//              |d| <= SR TAU, else slewing at SR first (SR, TAU from benches/ota1_settle.sp);
//   limits     x1 held within +-2 VLIM1 (the per-side swing where the gain table ends);
//   e[k]       input-referred noise, white, sigma = VN_RMS sqrt(OSR) per sample (the noise
//              bench's in-band rms at 125 C, kT/C, OTA 1/f and folded white, taken as white:
//              a long average, as the tester's reading, sees the 1/f part shrink as white noise
//              does, which OTA1's does not: docs/notes/model.md);
//   vos1       the first integrator's input offset: the input (V, differential, the sign of u)
//              that it integrates when its input is zero; benches/integ1_offset.sp's vos_uv is
//              defined so (its drift per cycle over its charge gain per volt of AP - AN), and
//              test mode reads it: the bitstream's mean is (u + vos1) / FS;
//   vos_cmp    the comparator's trip point: the x2 (X2P - X2N, the comparator's INP - INN) above
//              which it decides +1; benches/cmp_offset.sp's vos_mv is defined so (the mean of its
//              up and down trip points in INP - INN, Q = 1 above). An offset-free comparator has 0.
// OTA2 and the second integrator are ideal here: their errors are shaped by the first
// integrator's gain (first-order shaping in band).
// Benches: model/tb_model.sv (SNDR, the match, the alignment check) and model/tb_tester.sv (the
// tester's offset reading through rtl/sinc3.sv, which calls restart() between its readings).
module tetdrift_model #(
    parameter real CS = 2.0e-12,        // per side, F (ip/caps1.spice's nominal; the model bench
    parameter real CR = 2.0e-12,        // gives the drawn cell's, benches/model_caps.sp: CS/CR is
    parameter real CI1 = 16.0e-12,      // the modulator's DC gain, docs/notes/dc-gain-error.md)
    parameter real CP = 0.0,            // summing-node parasitic per side, F
    parameter real CS2 = 0.8e-12,       // ip/integ2.spice
    parameter real CR2 = 0.2e-12,
    parameter real CI2 = 2.0e-12,
    parameter real VR = 1.0,            // VREFP - VREFN, V
    parameter real OSR = 256.0,
    parameter real T2 = 900e-9,         // phase 2's settling time, s
    parameter real SR = 0.0,            // OTA1 slew rate, V/s, differential; 0: no slewing
    parameter real TAU = 0.0,           // OTA1 settling time constant, s; 0: settles fully
    parameter real VLIM1 = 10.0,        // per-side output limit, V
    parameter real VN_RMS = 0.0,        // input-referred in-band noise, V rms
    parameter real VOS1 = 0.0,
    parameter real VOS_CMP = 0.0,
    parameter integer NG = 2,           // points in the gain table
    parameter real GAIN_V [NG] = '{-1.0, 1.0},
    parameter real GAIN_DB [NG] = '{200.0, 200.0},
    parameter integer SEED = 1
);
    // The state, the offset and the seed start in their declarations, which take effect before
    // any initial block runs, so a bench's call of start() or restart() at time 0 is never undone.
    real x1 = 0.0, x2 = 0.0, y = -1.0;
    real vos1 = VOS1;                   // a variable, so that restart() can set another offset
    integer seed = SEED;

    // DC gain (V/V) at per-side output v, linear in dB between the table's points
    function automatic real gain(input real v);
        integer i;
        real f;
        if (v <= GAIN_V[0]) return 10.0 ** (GAIN_DB[0] / 20.0);
        for (i = 0; i < NG - 1; i = i + 1)
            if (v <= GAIN_V[i + 1]) begin
                f = (v - GAIN_V[i]) / (GAIN_V[i + 1] - GAIN_V[i]);
                return 10.0 ** ((GAIN_DB[i] + f * (GAIN_DB[i + 1] - GAIN_DB[i])) / 20.0);
            end
        return 10.0 ** (GAIN_DB[NG - 1] / 20.0);
    endfunction

    // the fraction of a step d left after phase 2: linear settling, slewing first where |d| > SR TAU
    function automatic real eps(input real d);
        real ad, ts;
        ad = (d < 0.0) ? -d : d;
        if (TAU <= 0.0 || ad == 0.0) return 0.0;
        if (SR <= 0.0 || ad <= SR * TAU) return $exp(-T2 / TAU);
        ts = (ad - SR * TAU) / SR;
        if (ts >= T2) return 1.0 - SR * T2 / ad;
        return (SR * TAU / ad) * $exp(-(T2 - ts) / TAU);
    endfunction

    // a standard normal sample (Box-Muller on two uniform draws of $random)
    function automatic real normal();
        real u1, u2;
        u1 = ($unsigned($random(seed)) + 1.0) / 4294967297.0;
        u2 = ($unsigned($random(seed)) + 1.0) / 4294967297.0;
        return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
    endfunction

    function automatic real clamp(input real v, input real lim);
        return (v > lim) ? lim : ((v < -lim) ? -lim : v);
    endfunction

    // one cycle: phase 2 with the held decision, then the strobe; returns the new decision
    task automatic cycle(input real u, output real y_out);
        real x1_held, a, csum, p1, g1, target, e;
        x1_held = x1;
        e = (VN_RMS > 0.0) ? VN_RMS * $sqrt(OSR) * normal() : 0.0;
        csum = CS + CR + CP;
        target = x1 + (2.0 * CS / CI1) * (u + vos1 + e) - (CR * VR / CI1) * y;
        a = gain(clamp(target, 2.0 * VLIM1) / 2.0);
        p1 = (1.0 + 1.0 / a) / (1.0 + (1.0 + csum / CI1) / a);
        g1 = 1.0 / (1.0 + (1.0 + csum / CI1) / a);
        target = p1 * x1 + g1 * ((2.0 * CS / CI1) * (u + vos1 + e) - (CR * VR / CI1) * y);
        x1 = clamp(x1 + (target - x1) * (1.0 - eps(target - x1)), 2.0 * VLIM1);
        x2 = x2 + (CS2 / CI2) * x1_held - (CR2 * VR / CI2) * y;
        y = (x2 > VOS_CMP) ? 1.0 : -1.0;
        y_out = y;
    endtask

    // the state at release (for the match with a transistor run, review R6)
    task automatic start(input real x1_0, input real x2_0, input real y_0);
        x1 = x1_0; x2 = x2_0; y = y_0;
    endtask

    // a new run from reset (zero state, D = 0) with another input offset and noise seed (the
    // tester's readings, model/tb_tester.sv)
    task automatic restart(input real vos1_new, input integer seed_new);
        x1 = 0.0; x2 = 0.0; y = -1.0; vos1 = vos1_new; seed = seed_new;
    endtask
endmodule
