"""agedeck: the aged first integrator's decks, shared by aging/stress_table.py and the aging benches.

* aged_cells(): a run-time copy of a cells netlist whose ota1 has the aging element (aging/bti.va)
  in series with each input gate: XM1's gate (port INP, the INP side, r = 1.1) and XM2's gate (port
  INN, the INN side, r = 1.0) move to new nets inp_dev and inn_dev, and an element NBTIP / NBTIN
  runs from the external gate net to the device's gate, sensing the device's source (TAIL). The
  IP netlist is never changed.
* offset_deck(): the test-mode offset deck of benches/integ1_offset.sp (ip/integ1.spice in
  benches/integ1_tb.inc, ideal phases, DAC held, AP = AN = vcm = 0.4 V, nrst = 4, ncyc = 9, x1
  read 1 ns before P1 falls after M1 = 2 and M2 = 8 integrations), on the aged copy, with these
  transients in one ngspice session:
    aged:  elements at t = tstress (ten years), AP = AN: slope_aged (x1 per cycle), and at the M2
           reading instant each device's Vsg (TAIL to its own gate) and shift (own gate - GP/GN);
    fresh: elements at t = 0 (each element a 0 V source: the circuit without aging), AP = AN:
           slope_fresh, and the shifts at that instant (zero);
    gain:  elements at t = 0, AP - AN = +1 mV: a1 = (slope_gain - slope_fresh) / 1 mV, the charge
           gain of integ1_offset.sp (only with gain=True).
  dvos = (slope_aged - slope_fresh) / a1: the change of integ1_offset's vos (aged minus fresh).
* compile_element(), run_deck(): OpenVAF and ngspice, failing on any trouble.
"""
import math
import os
import re
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
VA = os.path.join(ROOT, "aging", "bti.va")
T10Y = 10 * 365.25 * 86400.0   # s
EXPONENT = 0.16
M, EA_EV, R_INP, R_INN = 3.5, 0.12, 1.1, 1.0
K_B_EV = 1.380649e-23 / 1.602176634e-19   # eV/K, as constants.vams' P_K / P_Q
NRST, M1, M2 = 4, 2, 8
NCYC = M2 + 1
DVIN = 1e-3

# integ1 port -> bench node (benches/integ1_tb.inc), as benches/integ1_offset.sp wires XI1
PORTS = ("vdd 0 ap an vrefp vrefn vcmi vocm p1 p1b p1d p1db p2 p2b p2d p2db dp dpb dn dnb sh shb "
         "rst rstb ib1 x1p x1n")


class DeckError(Exception):
    pass


def shift_formula(vsg, temp_c, r, t=T10Y, vsgref=None):
    """The architecture's dVth in V (the element's equation, for cross-checks)."""
    if vsg <= 0 or t <= 0:
        return 0.0
    tk = temp_c + 273.15
    return (0.05 * r * (t / T10Y) ** EXPONENT * (vsg / vsgref) ** M
            * math.exp(-(EA_EV / K_B_EV) * (1.0 / tk - 1.0 / 398.15)))


def compile_element(out):
    """OpenVAF: aging/bti.va -> out (.osdi). Raises DeckError on failure."""
    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
    try:
        res = subprocess.run(["openvaf", VA, "-o", out], capture_output=True, text=True)
    except FileNotFoundError:
        raise DeckError("openvaf is not on PATH: the aging element cannot be compiled") from None
    if res.returncode != 0 or not os.path.exists(out):
        raise DeckError("openvaf failed on aging/bti.va:\n" + res.stdout + res.stderr)
    return out


def logical_lines(text):
    """SPICE lines with '+' continuations joined (comment lines kept as they are)."""
    out = []
    for raw in text.splitlines():
        if raw.startswith("+") and out:
            out[-1] += " " + raw[1:].strip()
        else:
            out.append(raw.rstrip())
    return out


def aged_cells(text):
    """A copy of a cells netlist with the two elements in ota1. Raises DeckError if ota1, XM1 or
    XM2 is missing or not wired as ip/ota1.spice has them (XM1 gate INP, XM2 gate INN, one source)."""
    lines = logical_lines(text)
    start = end = None
    for i, line in enumerate(lines):
        tok = line.split()
        if not tok:
            continue
        if tok[0].lower() == ".subckt" and len(tok) > 1 and tok[1].lower() == "ota1":
            start = i
        elif start is not None and end is None and tok[0].lower() == ".ends":
            end = i
    if start is None or end is None:
        raise DeckError("no .subckt ota1 ... .ends in the netlist")
    ports = [p.lower() for p in lines[start].split()[2:] if "=" not in p]
    for p in ("inp", "inn"):
        if p not in ports:
            raise DeckError("ota1 has no port %s" % p.upper())
    found = {}
    for i in range(start + 1, end):
        tok = lines[i].split()
        if not tok or tok[0].lower() not in ("xm1", "xm2"):
            continue
        name = tok[0].lower()
        if name in found:
            raise DeckError("ota1 holds %s twice" % tok[0])
        gate, source = tok[2], tok[3]
        want = "inp" if name == "xm1" else "inn"
        if gate.lower() != want:
            raise DeckError("ota1's %s has gate %s, expected %s" % (tok[0], gate, want.upper()))
        dev = want + "_dev"
        tok[2] = dev
        found[name] = (i, " ".join(tok), gate, source, dev)
    for name in ("xm1", "xm2"):
        if name not in found:
            raise DeckError("ota1 has no device %s" % name.upper())
    if found["xm1"][3].lower() != found["xm2"][3].lower():
        raise DeckError("ota1's XM1 and XM2 do not share a source")
    out = lines[:start + 1]
    out.append("* aging elements (aging/bti.va) in series with the input gates, added at run time by "
               "aging/agedeck.py")
    for name, tag, r in (("xm1", "NBTIP", R_INP), ("xm2", "NBTIN", R_INN)):
        _, _, gate, source, dev = found[name]
        out.append("%s %s %s %s bti_aging r=%g t={tstress} vsgref={vsgref}" % (tag, gate, dev, source, r))
    for i in range(start + 1, end):
        hit = [v for v in found.values() if v[0] == i]
        out.append(hit[0][1] if hit else lines[i])
    out += lines[end:]
    return "\n".join([".model bti_aging bti"] + out) + "\n"


def offset_deck(title, head, cells, osdi, vsgref, gain=True, tstress=T10Y, vcm=0.4):
    """Deck lines. head: lines that set models, temperature and vdd (the kit's .lib lines, or
    .include of signoff's header); cells: the aged cells file; osdi: the compiled element."""
    integ1 = os.path.join(ROOT, "ip", "integ1.spice")
    tb = os.path.join(ROOT, "benches", "integ1_tb.inc")
    tstop = 10e-9 + (NRST + NCYC) / 512e3 + 50e-9
    deck = [title,
            ".param vcm=%g nrst=%d ncyc=%d tstress=%.9g vsgref=%.9g" % (vcm, NRST, NCYC, tstress, vsgref)]
    deck += head
    deck += [".include " + cells, ".include " + integ1, ".include " + tb,
             "XI1 " + PORTS + " integ1",
             ".control",
             "pre_osdi " + osdi,
             "save x1p x1n p1 vdd xi1.gp xi1.gn xi1.xota.tail xi1.xota.inp_dev xi1.xota.inn_dev"]
    runs = [("aged", tstress, 0.0), ("fresh", 0.0, 0.0)]
    if gain:
        runs.append(("gain", 0.0, DVIN))
    for name, t, dv in runs:
        deck += ["alter @n.xi1.xota.nbtip[t]=%.9g" % t,
                 "alter @n.xi1.xota.nbtin[t]=%.9g" % t,
                 "alter vap dc=%.9g" % (vcm + dv / 2),
                 "alter van dc=%.9g" % (vcm - dv / 2),
                 "tran 5n %.9g 0 20n" % tstop,
                 "let vh = v(vdd)[0] / 2",
                 "let x1d = v(x1p) - v(x1n)",
                 "meas tran tfa when v(p1)=$&vh fall=%d" % (NRST + M1 + 1),
                 "meas tran tfb when v(p1)=$&vh fall=%d" % (NRST + M2 + 1),
                 "let ta = tfa - 1n",
                 "let tb = tfb - 1n",
                 "meas tran xa find x1d at=$&ta",
                 "meas tran xb find x1d at=$&tb",
                 "let slope_%s = (xb - xa) / %d" % (name, M2 - M1),
                 'echo "slope_%s = $&slope_%s"' % (name, name)]
        if name != "gain":
            deck += ["let vsgp = v(xi1.xota.tail) - v(xi1.xota.inp_dev)",
                     "let vsgn = v(xi1.xota.tail) - v(xi1.xota.inn_dev)",
                     "let dvp = v(xi1.xota.inp_dev) - v(xi1.gp)",
                     "let dvn = v(xi1.xota.inn_dev) - v(xi1.gn)",
                     "meas tran vsg_inp_%s find vsgp at=$&tb" % name,
                     "meas tran vsg_inn_%s find vsgn at=$&tb" % name,
                     "meas tran dvth_inp_%s find dvp at=$&tb" % name,
                     "meas tran dvth_inn_%s find dvn at=$&tb" % name,
                     "* the same over the last whole cycle (P1 fall to P1 fall), for the record",
                     "let tc0 = tfb - 1/512k",
                     "meas tran dvth_inp_avg_%s avg dvp from=$&tc0 to=$&tfb" % name,
                     "meas tran dvth_inn_avg_%s avg dvn from=$&tc0 to=$&tfb" % name]
            for q in ("vsg_inp", "vsg_inn", "dvth_inp", "dvth_inn", "dvth_inp_avg", "dvth_inn_avg"):
                deck.append('echo "%s_%s = $&%s_%s"' % (q, name, q, name))
    deck += [".endc", ".end"]
    return deck


def figure_names(gain=True):
    names = ["slope_aged", "slope_fresh"]
    for run in ("aged", "fresh"):
        names += ["%s_%s" % (q, run) for q in ("vsg_inp", "vsg_inn", "dvth_inp", "dvth_inn",
                                               "dvth_inp_avg", "dvth_inn_avg")]
    if gain:
        names.append("slope_gain")
    return names


def run_deck(folder, name, lines, names, env=None):
    """Write and run one deck in folder with one ngspice thread; return its figures.
    Raises DeckError on a non-zero exit, an error line, the element's own complaint or a figure
    that is missing or not a finite number."""
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as f:
        f.write("\n".join(lines) + "\n")
    log = os.path.join(folder, name + ".log")
    with open(log, "w") as f:
        rc = subprocess.call(["ngspice", "-b", path], stdout=f, stderr=subprocess.STDOUT, cwd=folder,
                             env=env)
    text = open(log).read()
    if rc != 0:
        raise DeckError("ngspice exited with %d on %s (see %s)" % (rc, path, log))
    for bad in ("Error", "error:", "Timestep too small", "doAnalyses", "bti: "):
        if bad in text:
            raise DeckError("ngspice reported '%s' on %s (see %s)" % (bad, path, log))
    vals = {}
    for m in re.finditer(r"^(\w+) = (\S+)\s*$", text, re.M):
        vals[m.group(1)] = m.group(2)
    out = {}
    for n in names:
        try:
            v = float(vals[n])
        except (KeyError, ValueError):
            raise DeckError("figure %s missing or not a number in %s" % (n, log)) from None
        if math.isnan(v) or math.isinf(v):
            raise DeckError("figure %s is %s in %s" % (n, vals[n], log))
        out[n] = v
    return out


def results(fig):
    """dvos and the rates from one offset deck's figures (V, and mV for the shifts)."""
    a1 = (fig["slope_gain"] - fig["slope_fresh"]) / DVIN
    return {"a1": a1,
            "dvos_mv": (fig["slope_aged"] - fig["slope_fresh"]) / a1 * 1e3,
            "vos_fresh_uv": fig["slope_fresh"] / a1 * 1e6,
            "vos_aged_uv": fig["slope_aged"] / a1 * 1e6,
            "k_inp": fig["dvth_inp_aged"] * 1e3 / T10Y ** EXPONENT,
            "k_inn": fig["dvth_inn_aged"] * 1e3 / T10Y ** EXPONENT}


def read_table(path):
    """(header dict, rows as dicts of floats) of aging/stress_table.csv."""
    header, rows, cols = {}, [], None
    with open(path) as f:
        text = f.read()
    for line in text.splitlines():
        if line.startswith("#"):
            key, _, value = line[1:].partition(":")
            header[key.strip()] = value.strip()
        elif cols is None:
            cols = line.split(",")
        elif line.strip():
            rows.append(dict(zip(cols, (float(x) for x in line.split(",")))))
    return header, rows
