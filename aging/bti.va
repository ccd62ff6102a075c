// bti: static NBTI threshold shift of one pMOS input device of OTA1 (architecture, "Logic, model,
// aging, layout"; reviews R9, R10). Never in ip/: benches put one in series with each input gate
// of a run-time copy of ota1 (aging/agedeck.py).
//
//   dVth = 50 mV r (t / 10 y)^0.16 (Vsg / Vsg_ref)^m exp(-(Ea / k) (1 / T - 1 / 398.15 K)),
//   zero for Vsg <= 0 (and for t = 0).
//
// Terminals: ge, the external gate net (the integrator's GP or GN); gd, the device's own gate; s,
// the device's source (OTA1's TAIL). V(gd) = V(ge) + dVth: the gate moves up, toward the source,
// which raises the pMOS |Vth| seen from the external gate by dVth. Vsg = V(s) - V(gd) is sensed
// on the device side (review R10: sensing ge would add the element's own output to its stress).
// Continuous-time only: t is the stress time in seconds, a parameter, never the transient's time;
// T is the simulation temperature ($temperature). Sources of the form (docs/notes/aging-element.md):
// power law in time with exponent 0.16 (Ershov et al. 2005, sections 3.1-3.2 and Fig. 2), power-law
// voltage acceleration (the ln Vg case of the Box-Cox model, ibid. section 3.3) and Arrhenius
// temperature acceleration (Khan and Kerkhoff, section II, eq. 1); a VCVS between the external
// and internal gate that senses the source (Heiss et al. 2013, section 3).
`include "constants.vams"
`include "disciplines.vams"

module bti(ge, gd, s);
    inout ge, gd, s;
    electrical ge, gd, s;

    (* type="instance" *) parameter real r = 1.0 from (0:inf);           // device factor: 1.1 INP side (XM1), 1.0 INN side (XM2)
    (* type="instance" *) parameter real t = 0.0 from [0:inf);           // stress time, s
    (* type="instance" *) parameter real vsgref = 0.0 from [0:inf);      // V; benches pass it from aging/stress_table.csv
    parameter real m = 3.5 from (0:inf);           // voltage exponent
    parameter real ea = 0.12 from [0:inf);         // activation energy, eV
    parameter real n = 0.16 from (0:1);            // time exponent
    parameter real dv0 = 0.05 from (0:inf);        // V, the anchor's shift at ten years, r = 1
    parameter real t10 = 315576000.0 from (0:inf); // ten years, s (10 x 365.25 x 86400)
    parameter real tref = 398.15 from (0:inf);     // K, 125 C

    real vsg, dvth, kev;

    analog begin
        kev = `P_K / `P_Q;                         // Boltzmann constant, eV/K
        vsg = V(s, gd);
        if (vsgref <= 0.0) begin
            $strobe("bti: vsgref must be given and positive");
            $finish(0);
        end
        if (vsg > 0.0 && t > 0.0)
            dvth = dv0 * r * pow(t / t10, n) * pow(vsg / vsgref, m)
                   * exp(-(ea / kev) * (1.0 / $temperature - 1.0 / tref));
        else
            dvth = 0.0;
        V(gd, ge) <+ dvth;
    end
endmodule
