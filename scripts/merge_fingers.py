#!/usr/bin/env python3
"""Merge the fingers of an extracted cell into multi-finger devices, for simulation.

Magic extracts each finger of a drawn MOSFET as a device of its own (w = the finger's width), so
the extracted ota1 has 300 devices where its schematic has 28. Each is a PSP evaluation at every
Newton iteration of every whole-modulator run. This script reads the netlist that
`signoff extract` writes (build/extracted/CELL.spice) and writes one in which the fingers that
share model, length and nets (drain and source in either order) are one device with w the sum of
the fingers' widths and ng their count, its junction areas and perimeters the sums of theirs,
drain and source named as in the schematic (a finger drawn the other way round adds its ad to as
and its as to ad).
Devices with every terminal on one net (the dummies) carry nothing and are left out. Every other
line, the parasitic capacitors among them, is copied unchanged. Each merged device takes the name
of the schematic's device on the same model, length and nets (the extraction keeps the
schematic's net names), so that benches probe it as on the schematic (@n.xdut.xm3...); a device
with no such match is an error. Where the schematic has several devices on the same model, length
and nets (separate instances so that each draws its own mismatch, as the bias cell's MN2A-MN2D),
their fingers are dealt out in the extraction's order, each device taking as many as its ng, and
the count must come out even (so such devices need equal fingers, which a drawn unit has). The
merged devices are written together, where the extraction's first device stood, in the
schematic's order, not in the order Magic extracted them:
signoff's fixed-seed mismatch samples are drawn device by device, so with Magic's order a redrawn
layout handed each device other draws (a finger width changed in issue 13 moved integ1_offset's
sigma over 20 samples from 224 to 314 uV at tt). signoff/tetdrift.toml names the result as the
cell's `extracted` netlist; signoff's lvs matches it against the schematic like Magic's own and
checks that it holds Magic's capacitance.

    python3 scripts/merge_fingers.py build/extracted/ota1.spice ip/ota1.spice build/extracted/ota1.merged.spice
"""
import re
import sys

SIZE = re.compile(r"^([a-z_]+)=(\S+)$", re.I)
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def value(text, where):
    m = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not m:
        raise SystemExit("error: %s: cannot read the number '%s'" % (where, text))
    return float(m.group(1)) * SCALE[m.group(2)]


def devices(lines, source):
    """Yield (line number, name, d, g, s, b, model, params) for each MOSFET line; others as None."""
    for no, line in enumerate(lines, 1):
        fields = line.split()
        if not fields or fields[0][0] not in "Xx" or len(fields) < 6 or "mos" not in fields[5]:
            yield no, line, None
            continue
        params = {}
        for p in fields[6:]:
            m = SIZE.match(p)
            if not m:
                raise SystemExit("error: %s, line %d: cannot read the parameter '%s'" % (source, no, p))
            params[m.group(1).lower()] = m.group(2)
        yield no, line, tuple(f.lower() if i in range(1, 5) else f for i, f in enumerate(fields[:6])) + (params,)


def schematic_names(lines, source):
    """{(model, l in um, g, b, {d, s}): [(name, d, s, ng), ...]} of the schematic's devices, and
    [(key, index)] in the schematic's order."""
    names, order = {}, []
    for no, line, dev in devices(lines, source):
        if dev is None:
            continue
        name, d, g, s, b, model, params = dev
        key = (model, round(value(params["l"], source) * 1e6, 4), g, b, frozenset((d, s)))
        ng = int(params.get("ng", "1"))
        names.setdefault(key, []).append((name, d, s, ng))
        order.append((key, len(names[key]) - 1))
    return names, order


def merge(lines, source, schematic):
    names, order = schematic
    fingers = {}             # key -> [(d, params, where)] in the extraction's order
    out = []
    for no, line, dev in devices(lines, source):
        if dev is None:
            out.append(line.rstrip("\n"))
            continue
        where = "%s, line %d" % (source, no)
        name, d, g, s, b, model, params = dev
        for need in ("w", "l", "ad", "as", "pd", "ps"):
            if need not in params:
                raise SystemExit("error: %s: device %s has no %s" % (where, name, need))
        if "m" in params or "ng" in params:
            raise SystemExit("error: %s: device %s already has m or ng; this script merges single fingers"
                             % (where, name))
        if d == g == s == b:
            continue                                    # a dummy: every terminal on one net
        key = (model, round(value(params["l"], where) * 1e6, 4), g, b, frozenset((d, s)))
        if key not in names:
            raise SystemExit("error: %s: device %s (%s, l=%s, gate %s, drain and source %s, %s) has no "
                             "device of the schematic on the same nets" % (where, name, model, params["l"], g, d, s))
        if not fingers:
            out.append(None)                            # the merged devices go here
        fingers.setdefault(key, []).append((d, params, where))
    lost = [n[0] for k, ns in names.items() if k not in fingers for n in ns]
    if lost:
        raise SystemExit("error: %s: no extracted device for the schematic's %s" % (source, ", ".join(sorted(lost))))
    dealt = {}               # (key, index) -> its fingers
    for key, ns in names.items():
        fs = fingers[key]
        if len(ns) == 1:
            dealt[(key, 0)] = fs
            continue
        if len(fs) != sum(n[3] for n in ns):
            raise SystemExit("error: %s: %d fingers for the schematic's %s, which have %d between them; "
                             "their fingers could not be dealt out" % (source, len(fs), ", ".join(n[0] for n in ns),
                                                                      sum(n[3] for n in ns)))
        k = 0
        for i, n in enumerate(ns):
            dealt[(key, i)] = fs[k:k + n[3]]
            k += n[3]
    text = []
    for item in out:
        if item is not None:
            text.append(item)
            continue
        for key, i in order:                            # every device here, the schematic's order
            name, sd, ss, _ = names[key][i]
            model, _, g, b, _ = key
            sums = dict.fromkeys(("w", "ad", "as", "pd", "ps"), 0.0)
            params = dealt[(key, i)][0][1]
            for d, p, where in dealt[(key, i)]:
                swap = d != sd
                sums["w"] += value(p["w"], where)
                sums["ad"] += value(p["as" if swap else "ad"], where)
                sums["as"] += value(p["ad" if swap else "as"], where)
                sums["pd"] += value(p["ps" if swap else "pd"], where)
                sums["ps"] += value(p["pd" if swap else "ps"], where)
            rest = " ".join("%s=%s" % (k, v) for k, v in params.items()
                            if k not in ("w", "ad", "as", "pd", "ps"))
            text.append("%s %s %s %s %s %s w=%.6gu ng=%d ad=%.6gp as=%.6gp pd=%.6gu ps=%.6gu %s" % (
                name, sd, g, ss, b, model, sums["w"] * 1e6, len(dealt[(key, i)]), sums["ad"] * 1e12,
                sums["as"] * 1e12, sums["pd"] * 1e6, sums["ps"] * 1e6, rest))
    return text, len(order)


def read(path):
    """The file's lines, SPICE continuation lines joined."""
    try:
        with open(path) as f:
            lines = f.readlines()
    except OSError as e:
        raise SystemExit("error: cannot read %s: %s" % (path, e.strerror))
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] = joined[-1].rstrip("\n") + " " + line[1:]
        else:
            joined.append(line)
    return joined


def main(argv):
    if len(argv) != 4:
        raise SystemExit("usage: merge_fingers.py EXTRACTED.spice SCHEMATIC.spice OUT.spice")
    extracted, schematic = read(argv[1]), read(argv[2])
    text, n = merge(extracted, argv[1], schematic_names(schematic, argv[2]))
    with open(argv[3], "w") as f:
        f.write("* generated by scripts/merge_fingers.py from %s: fingers merged, dummies left out\n"
                % argv[1].split("/")[-1])
        f.write("\n".join(text) + "\n")
    print("wrote %s: %d devices" % (argv[3], n))


if __name__ == "__main__":
    main(sys.argv)
