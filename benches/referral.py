#!/usr/bin/env python3
"""referral: transient check of the noise bench's input referral (review C5), a command bench.

benches/noise.sp refers OTA1's input noise to the modulator's input by (Cs + Cr + Cp_S) / (2 Cs),
Cs, Cr and Cp_S read by .ac on copies of caps1 and of the switches on the summing node SP. Its
self-check cannot fail (its known source sits at the same gate as the .noise input). This bench
checks the referral in the time domain on the integrator itself:

  * a run-time copy of ip/integ1.spice, `integ1_vk`, with a voltage source in series with OTA1's
    INN gate (an E source driven by an added port VK), made here from the cell's own file;
  * benches/integ1_tb.inc around it: ideal phases at 512 kHz, SH held (no DAC charge), AP = AN,
    OTA1 biased by the bias cell;
  * two transients, VK = +1 mV and -1 mV: x1 (OUTP - OUTN) at the end of phase 1 of cycles
    M1 and M2 after release; the change per cycle per mV is half the difference of the two runs'
    slopes, so the offset and charge-injection drift common to both cancel;
  * referral_tran = -(x1 change per cycle per volt) * Ci / (2 Cs). A source vk in series with INN
    makes the loop hold GN - GP = -vk in phase 2, so each phase 2 moves (Cs + Cr + Cp_S) vk / Ci
    of differential charge out of Ci with that sign;
  * referral_ac = (Cs + Cr + Cp_S) / (2 Cs) by .ac in the same deck, as benches/noise.sp does it:
    VMSP drives the tops of a caps1 copy's Cs+ and Cr+ and node SP of a copy of integ1's switch
    network sw1 with its gates in phase 2 (the phase-1 SP switch off, its far side at VCMI; the
    phase-2 one on, its far side GN driven in phase by VMGN; every other node of sw1 at a DC level,
    so its wiring's coupling to SP counts in Cp_S, as the drawn cell's does); ammeters in the Cs
    and Cr bottoms; each capacitance is |Im I| / w at 1 kHz,
    the current's quadrature part, as noise.sp reads it (if noise.sp changes how it reads them,
    this deck changes with it). Ci (+ side) by a second caps1 copy.
  * referral_ac_cap (a name kept from the first cut) and cps_cap_ff: the same from the magnitude
    |I| / w, for the diagnosis: at 125 C the 1 kHz magnitude also holds the off switch's leakage
    conductance, which the first cut of noise.sp counted as Cp_S (docs/notes/noise-referral-leakage.md).

Prints cs_pf, cr_pf, cps_ff, cps_cap_ff, ci_pf, x1_step_uv (x1 per cycle per mV), x1_drift_uv (x1
per cycle common to both runs), x1_end_plus_mv, x1_end_minus_mv, referral_ac, referral_ac_cap,
referral_tran, ratio = referral_tran / referral_ac and ratio_cap = referral_tran / referral_ac_cap.
Exits non-zero if ngspice fails, reports an error or leaves a figure missing.
Environment (signoff's command-bench form): SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR.
"""
import math
import os
import re
import subprocess
import sys

NRST = 4       # cycles in reset
M1, M2 = 2, 8  # x1 read after M1 and M2 integrations (cycles after release)
NCYC = M2 + 1  # cycles simulated after release
VK = 1e-3      # the known source, V

# integ1 port -> bench node (benches/integ1_tb.inc)
PORTS = {"VDD": "vdd", "VSS": "0", "AP": "ap", "AN": "an", "VREFP": "vrefp", "VREFN": "vrefn",
         "VCMI": "vcmi", "VOCM": "vocm", "P1": "p1", "P1B": "p1b", "P1D": "p1d", "P1DB": "p1db",
         "P2": "p2", "P2B": "p2b", "P2D": "p2d", "P2DB": "p2db", "DP": "dp", "DPB": "dpb",
         "DN": "dn", "DNB": "dnb", "SH": "sh", "SHB": "shb", "RST": "rst", "RSTB": "rstb",
         "IB": "ib1", "OUTP": "x1p", "OUTN": "x1n", "VK": "vk"}
# switch gates in phase 2 (the noise bench's network)
PHASE2 = {"P2": "vdd", "P2D": "vdd", "P2B": "0", "P2DB": "0", "P1": "0", "P1D": "0",
          "P1B": "vdd", "P1DB": "vdd", "RST": "0", "RSTB": "vdd", "VDD": "vdd", "VSS": "0"}
# the DAC's selects and the Cr short in phase 2 with D = 1 (noise.sp's network)
DAC2 = {"DP": "vdd", "DPB": "0", "DN": "0", "DNB": "vdd", "SH": "0", "SHB": "vdd"}


def fail(msg):
    print("referral: " + msg, file=sys.stderr)
    sys.exit(1)


def logical_lines(text):
    """SPICE lines with '+' continuations joined, comments dropped."""
    out = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line)
    return out


def subckt(lines, name):
    """(ports, body lines) of .subckt NAME."""
    for i, line in enumerate(lines):
        tok = line.split()
        if tok[0].lower() == ".subckt" and tok[1].lower() == name:
            ports = [t for t in tok[2:] if "=" not in t]
            body = []
            for bl in lines[i + 1:]:
                if bl.split()[0].lower() == ".ends":
                    return ports, body
                body.append(bl)
            fail(".subckt %s has no .ends" % name)
    fail("no .subckt %s found" % name)


def instance(line):
    """(name, nodes, model, params) of an X line."""
    tok = line.split()
    params = [t for t in tok[1:] if "=" in t]
    rest = [t for t in tok[1:] if "=" not in t]
    model = rest[-1]
    return tok[0], rest[:-1], model, params


def main():
    for var in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        if not os.environ.get(var):
            fail("%s is not set (run as a signoff command bench)" % var)
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    rundir = os.environ["SIGNOFF_DIR"]
    root = os.getcwd()

    cells = logical_lines(open(netlist).read())
    ota_ports, _ = subckt(cells, "ota1")
    caps_ports, _ = subckt(cells, "caps1")
    sw_ports, _ = subckt(cells, "sw1")
    up = lambda ps: [p.upper() for p in ps]
    ota_ports, caps_ports, sw_ports = up(ota_ports), up(caps_ports), up(sw_ports)

    integ = logical_lines(open(os.path.join(root, "ip", "integ1.spice")).read())
    i_ports, i_body = subckt(integ, "integ1")
    i_ports = up(i_ports)

    # --- the copy with the known source at OTA1's INN gate
    body = []
    ota_seen = 0
    xcap = None
    xsw = None
    for line in i_body:
        tok = line.split()
        if tok[0][0].upper() == "X":
            name, nodes, model, params = instance(line)
            nodes_u = up(nodes)
            if model.lower() == "ota1":
                ota_seen += 1
                k = ota_ports.index("INN")
                gate = nodes[k]
                nodes = nodes[:k] + ["VK_GATE"] + nodes[k + 1:]
                line = " ".join([name] + nodes + [model] + params)
                body.append("* known source in series with OTA1's INN gate (added by benches/referral.py)")
                body.append("EVK VK_GATE %s VK 0 1" % gate)
            elif model.lower() == "caps1":
                xcap = (nodes_u, params)
            elif model.lower() == "sw1":
                if xsw is not None:
                    fail("integ1 holds two sw1 instances")
                xsw = (name, nodes_u, params)
        body.append(line)
    if ota_seen != 1:
        fail("integ1 holds %d ota1 instances, expected 1" % ota_seen)
    if xcap is None:
        fail("integ1 holds no caps1 instance")
    if xsw is None:
        fail("integ1 holds no sw1 instance")
    copy = [".subckt integ1_vk " + " ".join(i_ports + ["VK"])] + body + [".ends integ1_vk"]

    for p in i_ports:
        if p not in PORTS:
            fail("integ1 port %s has no bench node" % p)
    xi1 = "XI1 " + " ".join(PORTS[p] for p in i_ports + ["VK"]) + " integ1_vk"

    # --- .ac capacitance copies, as benches/noise.sp: caps1 with SP -> msp, Cs+/Cr+ bottoms
    # through ammeters; every other plate at VCMI (AC ground)
    cnodes, cparams = xcap
    cport = dict(zip(caps_ports, cnodes))
    if cport.get("CSPT") != "SP" or cport.get("CRPT") != "SP":
        fail("caps1's CSPT and CRPT are not on SP in integ1")
    m1 = []
    m2 = []
    for p in caps_ports:
        m1.append({"CSPT": "msp", "CRPT": "msp", "CSPB": "mcsb", "CRPB": "mcrb"}.get(p, "vcmi"))
        m2.append({"CIPT": "mci", "CIPB": "mcib"}.get(p, "vcmi"))
    meas = ["XCAPM " + " ".join(m1) + " caps1 " + " ".join(cparams),
            "XCAPI " + " ".join(m2) + " caps1 " + " ".join(cparams)]
    # sw1 in phase 2: SP measured, GN (the far side of the phase-2 top switch) driven in phase,
    # gates at their phase-2 levels, every other node at VCMI's DC level (AC ground)
    name, nodes_u, params = xsw
    sw = dict(zip(sw_ports, nodes_u))
    if sw.get("SP") != "SP" or sw.get("GN") != "GN":
        fail("sw1's SP and GN ports are not on integ1's SP and GN")
    new = []
    for p, n in zip(sw_ports, nodes_u):
        if n == "SP":
            new.append("msp")
        elif n == "GN":
            new.append("mgn")
        elif n in PHASE2:
            new.append(PHASE2[n])
        elif n in DAC2:
            new.append(DAC2[n])
        else:
            new.append("vcmi")
    meas.append(name + "M " + " ".join(new) + " sw1 " + " ".join(params))

    # --- deck 1: the capacitances by .ac, a deck of its own (the integrator's SC CMFB has no DC
    # operating point, so it stays out of this one)
    ac = ["referral_ac: caps1 and SP switch copies for the noise bench's referral (generated by benches/referral.py)",
          ".include " + header,
          ".include " + netlist,
          "VDD vdd 0 {vdd}", "VCMI vcmi 0 0.2", "VOCM vocm 0 {vdd/2}", "VAP ap 0 {vdd/2}",
          "VREFP vrefp 0 1.0",
          "* all AC sources in phase; ammeters in the Cs+, Cr+ and Ci+ bottoms",
          "VMSP msp 0 dc 0.2 ac 1", "VMGN mgn 0 dc 0.2 ac 1", "VMCSB mcsb ap 0",
          "VMCRB mcrb vrefp 0", "VMCI mci 0 dc 0.2 ac 1", "VMCIB mcib vocm 0"]
    ac += meas
    ac += [".control", "ac lin 1 1k 1k",
           "let w = 2 * pi * frequency",
           "let cs = abs(imag(vmcsb#branch)) / w",
           "let cr = abs(imag(vmcrb#branch)) / w",
           "let ct = abs(imag(vmsp#branch)) / w",
           "let ci = abs(imag(vmcib#branch)) / w",
           "let cps = ct - cs - cr",
           "let referral_ac = (cs + cr + cps) / (2 * cs)",
           "* the magnitude reading, which at 125 C also holds the off switch's leakage conductance",
           "let csq = mag(vmcsb#branch) / w",
           "let crq = mag(vmcrb#branch) / w",
           "let ctq = mag(vmsp#branch) / w",
           "let referral_ac_cap = ctq / (2 * csq)",
           "let cps_cap_ff = (ctq - csq - crq) * 1e15",
           'echo "referral_ac_cap = $&referral_ac_cap"', 'echo "cps_cap_ff = $&cps_cap_ff"',
           "let cs_pf = cs * 1e12", "let cr_pf = cr * 1e12", "let cps_ff = cps * 1e15",
           "let ci_pf = ci * 1e12",
           'echo "cs_pf = $&cs_pf"', 'echo "cr_pf = $&cr_pf"', 'echo "cps_ff = $&cps_ff"',
           'echo "ci_pf = $&ci_pf"', 'echo "referral_ac = $&referral_ac"', ".endc", ".end"]
    acv = run_deck(rundir, "referral_ac", ac, ["cs_pf", "cr_pf", "cps_ff", "ci_pf", "referral_ac",
                                               "referral_ac_cap", "cps_cap_ff"])

    # --- deck 2: the two transients, VK = +1 mV and -1 mV
    tstop = 50e-9 + (NRST + NCYC) / 512e3
    ctl = [".control", "save x1p x1n p1 vdd"]
    for run, vk in (("plus", VK), ("minus", -VK)):
        ctl += ["alter vvk dc=%g" % vk,
                "tran 5n %.9g 0 20n" % tstop,
                "let vh = v(vdd)[0] / 2",
                "let x1d = v(x1p) - v(x1n)",
                "meas tran tfa when v(p1)=$&vh fall=%d" % (NRST + M1 + 1),
                "meas tran tfb when v(p1)=$&vh fall=%d" % (NRST + M2 + 1),
                "let ta = tfa - 1n", "let tb = tfb - 1n",
                "meas tran xa find x1d at=$&ta",
                "meas tran xb find x1d at=$&tb",
                "let slope_%s_uv = (xb - xa) / %d * 1e6" % (run, M2 - M1),
                "let x1_%s_mv = xb * 1e3" % run,
                'echo "slope_%s_uv = $&slope_%s_uv"' % (run, run),
                'echo "x1_end_%s_mv = $&x1_%s_mv"' % (run, run)]
    ctl += [".endc"]
    tr = ["referral_tran: integ1 with a known source at OTA1's INN gate (generated by benches/referral.py)",
          ".param vcm={vdd/2} nrst=%d ncyc=%d" % (NRST, NCYC),
          ".include " + header,
          ".include " + netlist]
    tr += copy
    tr += [".include " + os.path.join(root, "benches", "integ1_tb.inc"), xi1, "VVK vk 0 dc %g" % VK]
    tr += ctl + [".end"]
    trv = run_deck(rundir, "referral_tran", tr,
                   ["slope_plus_uv", "slope_minus_uv", "x1_end_plus_mv", "x1_end_minus_mv"])

    # --- the figures
    step = (trv["slope_plus_uv"] - trv["slope_minus_uv"]) / 2 * 1e-6 / VK   # x1 per cycle per V
    referral_tran = -step * acv["ci_pf"] / (2 * acv["cs_pf"])
    out = dict(acv)
    out.update(trv)
    out["x1_step_uv"] = step * 1e-3 * 1e6
    out["x1_drift_uv"] = (trv["slope_plus_uv"] + trv["slope_minus_uv"]) / 2
    out["referral_tran"] = referral_tran
    out["ratio"] = referral_tran / acv["referral_ac"]
    out["ratio_cap"] = referral_tran / acv["referral_ac_cap"]
    for n in ["cs_pf", "cr_pf", "cps_ff", "cps_cap_ff", "ci_pf", "x1_step_uv", "x1_drift_uv",
              "x1_end_plus_mv", "x1_end_minus_mv", "referral_ac", "referral_ac_cap", "referral_tran",
              "ratio", "ratio_cap"]:
        print("%s = %.6g" % (n, out[n]))


def run_deck(rundir, name, lines, names):
    """Write and run one deck in rundir; return its figures, or fail on any ngspice trouble."""
    path = os.path.join(rundir, name + ".sp")
    with open(path, "w") as f:
        f.write("\n".join(lines) + "\n")
    log = os.path.join(rundir, name + ".log")
    with open(log, "w") as f:
        rc = subprocess.call(["ngspice", "-b", path], stdout=f, stderr=subprocess.STDOUT, cwd=rundir)
    text = open(log).read()
    if rc != 0:
        fail("ngspice exited with %d on %s.sp (see %s.log)" % (rc, name, name))
    for bad in ("Error", "error:", "Timestep too small", "doAnalyses"):
        if bad in text:
            fail("ngspice reported '%s' on %s.sp (see %s.log)" % (bad, name, name))
    vals = {}
    for m in re.finditer(r"^(\w+) = (\S+)\s*$", text, re.M):
        vals[m.group(1)] = m.group(2)
    out = {}
    for n in names:
        try:
            v = float(vals[n])
        except (KeyError, ValueError):
            fail("figure %s missing or not a number in %s.log" % (n, name))
        if math.isnan(v) or math.isinf(v):
            fail("figure %s is %s in %s.log" % (n, vals[n], name))
        out[n] = v
    return out


if __name__ == "__main__":
    main()
