"""model: the real-number model of tetdrift (model/tetdrift_model.sv) at one corner, its SNDR, its
match with the transistor modulator, and the production tester's offset reading simulated on it
(signoff's command-bench form; issue 7, reviews R6, R12; issue 12, review D1-D4).

    python3 benches/model.py        (signoff sets SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR)

1. Block simulations at the corner, through signoff's header and cells (the extracted ota1, caps1
   and cmfb1 where drawn):
   - benches/model_gain.sp: OTA1's DC gain at 13 differential outputs from -0.6 to +0.6 V, bias
     from the bias cell: the model's gain table A(v) (per-side v = vod / 2);
   - benches/ota1_settle.sp: OTA1's slew rate and settling error 400 ns into phase 2 after a full-
     scale step: SR, and the time constant TAU that gives that error under the model's own
     settling law (slewing first, then exponential);
   - benches/noise.sp at 125 C (the noise row's temperature, the worst): the input-referred
     in-band noise vn_uv (kT/C, OTA 1/f and white, folded white) and the summing node's parasitic
     Cp_S (cps_ff);
   - benches/integ1_offset.sp: the first integrator's input offset in test mode, vos_uv, the
     model's VOS1; benches/cmp_offset.sp: the comparator's trip point, vos_mv, the model's VOS_CMP
     (review D3). Nominal devices (no mismatch sample): the systematic offsets, switches and
     charge injection included. block_parameters() says why both signs are the model's.
   - benches/model_caps.sp: caps1's Cs and Cr, each into its side's joined top plate as integ1
     ties them, and Ci, the sides' means: the model's CS, CR, CI1. CS/CR sets the modulator's DC
     gain (the drawn cell's wiring gives +0.03 to +0.04 %: docs/notes/dc-gain-error.md).
   OTA2 is ideal in the model (model/tetdrift_model.sv says why).
2. SNDR: the model compiled with Verilator, 65,536 cycles (2^16 bits) of a sine of 0.25 V
   amplitude (-6 dBFS of the +-0.5 V full scale) at 265.625 Hz (FFT bin 34, coherent), seed 1.
   FFT of the +1/-1 bits with a 4-term Blackman-Harris window; signal = bins 30-38; noise and
   distortion summed over bins 5-128 (up to 1 kHz, 7.8125 Hz a bin) less the signal's, 115 bins,
   and taken at that mean density over the whole band: the mean power a counted bin times the
   127.87 bins that 1 Hz-1 kHz spans, so the bins left out (0-4, DC's leak through the window, and
   the signal's nine) count as much noise as the band's average bin (review D4). Prints sndr_db
   and writes spectrum.txt (bin, Hz, dBFS). The same FFT of the ideal model (OTA1's gain 200 dB
   flat, no noise, no settling error or slew, no limits, Cp = 0, no offsets, the nominal 2, 2 and
   16 pF) gives sqnr_ideal_db, the textbook second-order modulator's.
3. The offset reading's alignment checked on the ideal model: a DC input of 61.7 mV and VOS1 =
   0.37 mV, 288 cycles from zero state, the corrected mean of benches/modseg.py's corrected_mean
   over the bits of cycles 32-287 with x1 after cycles 32 and 288 (model_exact()).
   exact_check_fs = |corrected mean - (61.7 + 0.37) mV / 0.5 V|: exact arithmetic gives 0 (float
   rounding about 1e-11); a misaligned window is off by up to 2/256 FS.
4. The tester's reading (review D1): model/tb_tester.sv, one Verilator run of the model and the
   decimator rtl/sinc3.sv: for each of the offsets VOS1 + {0, +200 uV, -200 uV, +2 mV, -2 mV}
   (VOS1 the corner's, item 1) and noise seeds 1-10 (the corner's VN_RMS; each seed's noise
   sequence serves all five offsets), 64 cycles of conversion at 0.125 V, TM asserted (its change
   flushes sinc3), input zero, and the mean of the first N = 16 valid words (word / 2^24 x 0.5 V):
   50 readings. tester_err_uv = the worst |reading - VOS1|, tester_sigma_uv = the sigma of
   reading - VOS1, tester_words = N, tester_cycles = the record from TM's assertion to the fall
   that loads the last word (3 + 256 (N + 2) CLK cycles), tester_ms = that record at 512 kHz.
   TESTER_WORDS below says how N was chosen. The readings are in tester/readings.txt.
5. Match (review R6): the transistor run of the mod_dc deck at the same corner (in segments, as
   the mod_dc bench runs it, benches/modseg.py), then the model from that run's state at release
   (x1, x2 at the CLK fall that releases RSTN; D = 0 held until the first strobe) with the same
   0.125 V input, 288 cycles, and without the model's noise (VN_RMS = 0: the transistor transient
   has no noise source). match_fs = |mean of the model's bits - mean of the transistor's|
   over cycles 33-288 (FS units); x1 at cycles 32 and 288 from both, and the first differing bit.
   match_exact = |the model's corrected mean - the transistor run's mean_exact| (review D2), both
   over the updates of cycles 33-288 (bits of cycles 32-287, x1 at the ends of cycles 32 and 288),
   printed as mean_exact_model and mean_exact_transistor; match_wrong_cycles = the transistor
   run's cycles whose x1 step does not follow its bit (review D9).
Prints the model's parameters (all of them in params.json and gain.txt beside the run), the
figures, and the transistor run's cost. Exits non-zero when a run fails or a figure is missing.
"""
import importlib.util
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
FCLK = 512e3
N_FFT = 1 << 16
FIN_BIN = 34
AMP_V = 0.25                 # -6 dBFS: half of the 0.5 V full-scale amplitude
BAND_HZ = 1e3
T_READ = 400e-9              # ota1_settle reads its error 400 ns into phase 2
T2 = 900e-9                  # phase 2 in the modulator: half a period (977 ns) less its two gaps
VIN_MATCH = 0.125            # the mod_dc deck's input, V differential (0.25 FS)
N_MATCH = 288
BIN_HZ = FCLK / N_FFT        # 7.8125 Hz
BAND_LO_HZ = 1.0             # the specification's band, 1 Hz-1 kHz
# the alignment check (item 3 of the docstring): an odd fraction of FS and an offset, ideal blocks
VDC_CHECK = 61.7e-3
VOS1_CHECK = 0.37e-3
# the tester's reading (item 4): offsets added to the corner's own VOS1, noise seeds, words a reading
TESTER_ADD = (0.0, 200e-6, -200e-6, 2e-3, -2e-3)
TESTER_SEEDS = 10
TESTER_PRE = 64              # cycles converted before TM is asserted ...
TESTER_VPRE = VIN_MATCH      # ... at the mod_dc deck's input
# N, the valid words averaged in a reading: 16. The model's noise is white, so a reading's error is
# about VN_RMS sqrt(OSR) sqrt(sum h^2) / sum h rms, h the N words' joint kernel: 7.3, 4.6, 3.4 and
# 2.4 uV for N = 1, 4, 8, 16 at tt's 9.89 uV. Scratch runs of tb_tester with each corner's block
# parameters, 200 seeds x the five offsets (1,000 readings), gave sigma 4.2/4.0/4.5 uV and worst
# 11.7/11.2/13.6 uV at N = 4, 3.2/3.1/3.5 and 10.0/9.6/11.7 at N = 8, 2.26/2.18/2.48 and
# 6.5/6.4/8.3 at N = 16 (tt/ss_cold/ff_hot); without noise the worst was 0.11/0.10/1.26 uV at N = 16.
# N = 16 keeps the worst of 1,000 readings at 8.3 uV against 20 (the limit is 8 sigma away) in a
# record of 4,611 cycles (9.0 ms). The model's white noise leaves out that OTA1's 1/f part does
# not average down over a record (docs/notes/model.md).
TESTER_WORDS = 16


def fail(message):
    print(f"model: {message}", file=sys.stderr)
    sys.exit(1)


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


MODSEG = load("modseg")


def spice(folder, name, others, params, netlist, deck, extra=()):
    """Run a bench deck under the corner's header and cells; returns its log's text."""
    lines = [f"* {name}: written by benches/model.py from signoff's header and cells"] + others
    lines += list(extra) + [f'.include "{netlist}"', f'.include "{ROOT / "benches" / deck}"'] + params
    sp = folder / f"{name}.sp"
    sp.write_text("\n".join(lines + [".end"]) + "\n")
    log = folder / f"{name}.log"
    with open(log, "w") as out:
        code = subprocess.call(["ngspice", "-b", sp.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if code:
        fail(f"ngspice exited with {code} on {deck} (see {log})")
    bad = [line.strip() for line in text.splitlines() if MODSEG.FATAL.search(line) or MODSEG.STOP in line]
    if bad:
        fail(f"ngspice reported '{bad[0]}' on {deck} (see {log})")
    return text


def figures(text, names, where):
    found = dict(re.findall(r"(?m)^(\w+)\s*=\s*([-+0-9.eE]+)\s*$", text))
    try:
        return {n: float(found[n]) for n in names}
    except KeyError as missing:
        fail(f"{where} printed no {missing}")


def settling_tau(step, err, sr):
    """The TAU for which the model's settling law leaves `err` of a `step` after T_READ."""
    def eps(tau):
        if sr <= 0 or step <= sr * tau:
            return math.exp(-T_READ / tau)
        ts = (step - sr * tau) / sr
        return 1 - sr * T_READ / step if ts >= T_READ else (sr * tau / step) * math.exp(-(T_READ - ts) / tau)
    lo, hi = 1e-11, 1e-6
    if not eps(lo) < err < eps(hi):
        fail(f"no settling time constant gives the error {err:g} of a {step:g} V step at {sr:g} V/s")
    for _ in range(200):
        mid = math.sqrt(lo * hi)
        lo, hi = (mid, hi) if eps(mid) < err else (lo, mid)
    return math.sqrt(lo * hi)


def block_parameters(folder, others, params, netlist):
    p = {}
    text = spice(folder, "gain", others, params, netlist, "model_gain.sp")
    points = sorted((float(v), float(g)) for v, g in
                    re.findall(r"(?m)^gain_point\s+([-+0-9.eE]+)\s+([-+0-9.eE]+)\s*$", text))
    if len(points) != 13:
        fail(f"benches/model_gain.sp gave {len(points)} gain points of 13 (see {folder / 'gain.log'})")
    p["gain_v"] = [v / 2 for v, _ in points]
    p["gain_db"] = [g for _, g in points]
    inside = [abs(v) for v, g in zip(p["gain_v"], p["gain_db"]) if g < 20.0]
    p["vlim1"] = min(inside) if inside else max(abs(v) for v in p["gain_v"])
    s = figures(spice(folder, "settle", others, params, netlist, "ota1_settle.sp"),
                ("settle_err", "slew_vus", "step_v"), "benches/ota1_settle.sp")
    p["sr"] = s["slew_vus"] * 1e6
    p["tau"] = settling_tau(abs(s["step_v"]), s["settle_err"], p["sr"])
    p["settle_err"], p["step_v"] = s["settle_err"], s["step_v"]
    n = figures(spice(folder, "noise", others, params, netlist, "noise.sp", extra=[".temp 125"]),
                ("vn_uv", "cps_ff"), "benches/noise.sp")
    p["vn_rms"] = n["vn_uv"] * 1e-6
    p["cp"] = n["cps_ff"] * 1e-15
    # The offsets (review D3), nominal devices: the systematic offsets, switches and injection in.
    # Signs, against model/tetdrift_model.sv: integ1_offset's vos_uv is its drift per cycle of
    # x1 = OUTP - OUTN over its charge gain per volt of AP - AN, i.e. the input of the sign of
    # u = INP - INN (the mux passes INP to AP) that the integrator integrates at zero input: the
    # model's vos1, which enters as u + vos1. cmp_offset's vos_mv is the INP - INN at which Q goes
    # to 1 (the mean of its up and down trips); the modulator's comparator takes INP = X2P,
    # INN = X2N and Q is BS (1 = +1), and the model's x2 is X2P - X2N (the match starts it from the
    # transistor run's X2P - X2N), so the model decides +1 for x2 > vos_cmp with vos_cmp = vos_mv.
    o = figures(spice(folder, "integ1_offset", others, params, netlist, "integ1_offset.sp"),
                ("vos_uv", "a1"), "benches/integ1_offset.sp")
    p["vos1"] = o["vos_uv"] * 1e-6
    p["integ1_a1"] = o["a1"]
    c = figures(spice(folder, "cmp_offset", others, params, netlist, "cmp_offset.sp"),
                ("vos_mv", "hyst_mv"), "benches/cmp_offset.sp")
    p["vos_cmp"] = c["vos_mv"] * 1e-3
    p["cmp_hyst_mv"] = c["hyst_mv"]
    # The capacitors as drawn (issue 12, part 1): Cs and Cr each into its side's joined top plate,
    # where caps1's wiring makes Cs about 0.7 fF larger than Cr, the modulator's DC gain error
    # (docs/notes/dc-gain-error.md); Ci, which sets x1's scale.
    # (CR from CS and the ratio, which the deck computes at full precision: its echo of cr_pf has
    # six digits, a 5e-6 step against a ratio error of 3.5e-4)
    k = figures(spice(folder, "caps", others, params, netlist, "model_caps.sp"),
                ("cs_pf", "cs_cr_pct", "ci_pf"), "benches/model_caps.sp")
    p["cs"], p["ci1"] = k["cs_pf"] * 1e-12, k["ci_pf"] * 1e-12
    p["cr"] = p["cs"] / (1 + k["cs_cr_pct"] / 100)
    return p


def ideal_parameters(vos1=0.0):
    """The textbook modulator in the model: OTA1's gain 200 dB flat, no settling error or slew, no
    output limit, no noise, no parasitic, no comparator offset, caps1's nominal Cs, Cr and Ci; the
    first integrator's offset vos1."""
    return {"cp": 0.0, "sr": 0.0, "tau": 0.0, "vlim1": 10.0, "vn_rms": 0.0, "vos1": vos1, "vos_cmp": 0.0,
            "gain_v": [-1.0, 1.0], "gain_db": [200.0, 200.0], "cs": 2e-12, "cr": 2e-12, "ci1": 16e-12}


def params_svh(p, mode, n, vdc=0.0, x1_0=0.0, x2_0=0.0, seed=1):
    real = lambda x: f"{x:.12e}"
    arr = lambda xs: "'{" + ", ".join(real(x) for x in xs) + "}"
    lines = [
        "// generated by benches/model.py: the corner's block parameters and the stimulus",
        f"localparam real P_CS = {real(p['cs'])};",
        f"localparam real P_CR = {real(p['cr'])};",
        f"localparam real P_CI1 = {real(p['ci1'])};",
        f"localparam real P_CP = {real(p['cp'])};",
        f"localparam real P_T2 = {real(T2)};",
        f"localparam real P_SR = {real(p['sr'])};",
        f"localparam real P_TAU = {real(p['tau'])};",
        f"localparam real P_VLIM1 = {real(p['vlim1'])};",
        f"localparam real P_VN_RMS = {real(p['vn_rms'])};",
        f"localparam real P_VOS1 = {real(p['vos1'])};",
        f"localparam real P_VOS_CMP = {real(p['vos_cmp'])};",
        f"localparam integer P_NG = {len(p['gain_v'])};",
        f"localparam real P_GAIN_V [{len(p['gain_v'])}] = {arr(p['gain_v'])};",
        f"localparam real P_GAIN_DB [{len(p['gain_db'])}] = {arr(p['gain_db'])};",
        f"localparam integer P_SEED = {seed};",
        f"localparam integer P_MODE = {mode};",
        f"localparam real P_AMP = {real(AMP_V)};",
        f"localparam real P_FIN = {real(FIN_BIN * FCLK / N_FFT)};",
        f"localparam real P_FS = {real(FCLK)};",
        f"localparam real P_VDC = {real(vdc)};",
        f"localparam real P_X1_0 = {real(x1_0)};",
        f"localparam real P_X2_0 = {real(x2_0)};",
        f"localparam integer P_N = {n};",
    ]
    return "\n".join(lines) + "\n"


def verilate(folder, svh, top, sources):
    """Compile `top` from the sources with params.svh beside it, and run it; returns its output."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "params.svh").write_text(svh)
    # --timescale: the units of the modules that name none (model/tb_tester.sv names 1ns/1ps)
    build = subprocess.run(["verilator", "--binary", "-Wno-fatal", "-Wno-lint", "--timescale", "1ns/1ps",
                            "-I" + str(folder),
                            "--top-module", top, "-Mdir", str(folder / "obj"), "-o", top]
                           + [str(ROOT / source) for source in sources],
                           cwd=folder, capture_output=True, text=True)
    (folder / "build.log").write_text(build.stdout + build.stderr)
    if build.returncode:
        fail(f"verilator could not build {top} (see {folder / 'build.log'})")
    done = subprocess.run([str(folder / "obj" / top)], cwd=folder, capture_output=True, text=True)
    (folder / "run.log").write_text(done.stdout + done.stderr)
    if done.returncode:
        fail(f"the run of {top} failed (see {folder / 'run.log'})")
    return done.stdout


def run_model(folder, svh):
    """Compile and run the model with these parameters; returns (bits, printed values)."""
    out = verilate(folder, svh, "tb_model", ("model/tetdrift_model.sv", "model/tb_model.sv"))
    bits = [int(b) for b in (folder / "bits.txt").read_text().split()]
    printed = dict(re.findall(r"(?m)^(\w+)\s*=\s*([-+0-9.eE]+)\s*$", out))
    return bits, {k: float(v) for k, v in printed.items()}


def model_exact(bits, x1):
    """The model's corrected mean over the window (FS), benches/modseg.py's corrected_mean.

    bits.txt line k is cycle k's decision (cycle k integrates with decision k - 1, then strobes),
    and x1_32, x1_288 are x1 after cycles 32 and 288: the updates of cycles 33-288 are driven by
    the decisions of cycles 32-287, bits[31:287], as in the transistor run."""
    if len(bits) < 288 or "x1_32" not in x1 or "x1_288" not in x1:
        fail(f"the model's run gave {len(bits)} bits and x1 at {sorted(x1)}: no window of cycles 32-288")
    return MODSEG.corrected_mean(bits[31:287], x1["x1_32"], x1["x1_288"])


def exact_check(folder):
    """The alignment checked on the model: ideal blocks, a DC input VDC_CHECK and an offset
    VOS1_CHECK, 288 cycles from zero state; the corrected mean against (vdc + vos1) / FS."""
    bits, x1 = run_model(folder, params_svh(ideal_parameters(VOS1_CHECK), 1, N_MATCH, VDC_CHECK))
    value = model_exact(bits, x1)
    return abs(value - (VDC_CHECK + VOS1_CHECK) / MODSEG.FS_V), value


def tester(folder, p, nword=None):
    """The tester's reading on the model through rtl/sinc3.sv (model/tb_tester.sv): one reading
    for each added offset and seed; returns (worst |reading - VOS1|, sigma of reading - VOS1, both
    V; the record in CLK cycles; the readings)."""
    nword = TESTER_WORDS if nword is None else nword
    real = lambda x: f"{x:.12e}"
    svh = params_svh(p, 0, 0) + "\n".join([
        f"localparam integer P_NWORD = {nword};",
        f"localparam integer P_NADD = {len(TESTER_ADD)};",
        "localparam real P_VOS_ADD [" + str(len(TESTER_ADD)) + "] = '{" + ", ".join(real(a) for a in TESTER_ADD) + "};",
        f"localparam integer P_NSEED = {TESTER_SEEDS};",
        f"localparam integer P_NPRE = {TESTER_PRE};",
        f"localparam real P_VPRE = {real(TESTER_VPRE)};",
    ]) + "\n"
    out = verilate(folder, svh, "tb_tester", ("rtl/sinc3.sv", "model/tetdrift_model.sv", "model/tb_tester.sv"))
    readings = [(int(s), float(v), float(r)) for s, v, r in
                re.findall(r"(?m)^reading\s+(\d+)\s+(\S+)\s+(\S+)\s*$", out)]
    cycles = re.findall(r"(?m)^tester_cycles\s*=\s*(\d+)\s*$", out)
    if len(readings) != len(TESTER_ADD) * TESTER_SEEDS or len(cycles) != 1:
        fail(f"the tester's run gave {len(readings)} readings of {len(TESTER_ADD) * TESTER_SEEDS}"
             f" and {len(cycles)} record lengths (see {folder / 'run.log'})")
    errors = np.array([r - v for _, v, r in readings])
    return float(np.max(np.abs(errors))), float(np.std(errors, ddof=1)), int(cycles[0]), readings


def sndr(bits, folder=None):
    """SNDR and the signal's level (dB, dBFS) of 2^16 bits; writes spectrum.txt into `folder`.

    Signal: bins 30-38 (FIN_BIN +- 4, the Blackman-Harris window's main lobe). Noise and
    distortion: summed over the counted bins, 5-128 (up to 1 kHz) less the signal's nine (115
    bins); the bins left out (0-4, which hold DC's leak through the window, and the signal's nine)
    are counted at the band's mean density: the noise is the mean power a counted bin times the
    bins that the band 1 Hz-1 kHz spans at 7.8125 Hz a bin, (1000 - 1) / 7.8125 = 127.87 (review
    D4; summing the 115 bins alone read about 0.45 dB high). Harmonics inside the counted bins
    count in the mean too, so distortion is scaled by the same 127.87 / 115 (conservative)."""
    y = 2.0 * np.asarray(bits, dtype=float) - 1.0
    if len(y) != N_FFT:
        fail(f"the model gave {len(y)} bits, not {N_FFT}")
    n = np.arange(N_FFT)
    w = (0.35875 - 0.48829 * np.cos(2 * np.pi * n / N_FFT) + 0.14128 * np.cos(4 * np.pi * n / N_FFT)
         - 0.01168 * np.cos(6 * np.pi * n / N_FFT))
    power = np.abs(np.fft.rfft(y * w)) ** 2
    band = int(BAND_HZ / BIN_HZ)
    signal = set(range(FIN_BIN - 4, FIN_BIN + 5))
    counted = [k for k in range(5, band + 1) if k not in signal]
    p_sig = sum(power[k] for k in signal)
    p_nd = sum(power[k] for k in counted) / len(counted) * (BAND_HZ - BAND_LO_HZ) / BIN_HZ
    # dBFS: a full-scale sine (amplitude 1 in +-1 bits) puts (sum(w)/2)^2 in its peak bin (the
    # spectrum's reference) and N sum(w^2)/4 over all its bins (the signal's reference)
    ref = (np.sum(w) / 2) ** 2
    ref_total = N_FFT * np.sum(w ** 2) / 4
    if folder is not None:
        rows = [f"{k} {k * BIN_HZ:.4f} {10 * math.log10(max(power[k], 1e-30) / ref):.2f}" for k in range(0, 4 * band + 1)]
        (folder / "spectrum.txt").write_text("# generated by benches/model.py: bin, Hz, dBFS (Blackman-Harris, 2^16 bits)\n"
                                             + "\n".join(rows) + "\n")
    return 10 * math.log10(p_sig / p_nd), 10 * math.log10(p_sig / ref_total)


def main():
    try:
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        fail(f"{missing} is not set: this script runs under signoff's command-bench form")
    head = header.read_text().splitlines()
    params = [line for line in head if line.lower().startswith(".param")]
    others = [line for line in head if not line.lower().startswith(".param")]
    p = block_parameters(folder, others, params, netlist)
    print(f"model_cs_pf = {p['cs'] * 1e12:.6g}")
    print(f"model_cr_pf = {p['cr'] * 1e12:.6g}")
    print(f"model_ci1_pf = {p['ci1'] * 1e12:.6g}")
    print(f"model_cs_cr_pct = {(p['cs'] / p['cr'] - 1) * 100:.6g}")
    print(f"model_cp_ff = {p['cp'] * 1e15:.6g}")
    print(f"model_sr_vus = {p['sr'] / 1e6:.6g}")
    print(f"model_tau_ns = {p['tau'] * 1e9:.6g}")
    print(f"model_vlim1_v = {p['vlim1']:.6g}")
    print(f"model_vn_uv = {p['vn_rms'] * 1e6:.6g}")
    print(f"model_gain0_db = {p['gain_db'][len(p['gain_db']) // 2]:.6g}")
    print(f"model_gain_min_db = {min(p['gain_db']):.6g}")
    print(f"model_vos1_uv = {p['vos1'] * 1e6:.6g}")
    print(f"model_vos_cmp_mv = {p['vos_cmp'] * 1e3:.6g}")
    (folder / "gain.txt").write_text("# generated by benches/model.py: OTA1's DC gain table, per-side output V, dB\n"
                                     + "".join(f"{v:.6g} {g:.6g}\n" for v, g in zip(p["gain_v"], p["gain_db"])))
    (folder / "params.json").write_text(json.dumps(p, indent=1) + "\n")
    bits, _ = run_model(folder / "sndr", params_svh(p, 0, N_FFT))
    value, sig_dbfs = sndr(bits, folder)
    print(f"sndr_db = {value:.6g}")
    print(f"signal_dbfs = {sig_dbfs:.6g}")
    print(f"fft_points = {N_FFT}")
    print(f"fin_hz = {FIN_BIN * FCLK / N_FFT:.6g}")
    # the same SNDR of the textbook modulator (ideal blocks, no noise): the bins rule's check
    ideal_bits, _ = run_model(folder / "ideal", params_svh(ideal_parameters(), 0, N_FFT))
    print(f"sqnr_ideal_db = {sndr(ideal_bits)[0]:.6g}")
    # the corrected mean's alignment on the ideal model
    check, check_mean = exact_check(folder / "exact")
    print(f"exact_check_fs = {check:.6g}")
    print(f"exact_check_mean = {check_mean:.9g}")
    # the tester's offset reading through rtl/sinc3.sv
    worst, sigma, cycles, readings = tester(folder / "tester", p)
    (folder / "tester" / "readings.txt").write_text(
        "# generated by benches/model.py: seed, VOS1 uV, reading uV (model/tb_tester.sv)\n"
        + "".join(f"{s} {v * 1e6:.4f} {r * 1e6:.4f}\n" for s, v, r in readings))
    print(f"tester_err_uv = {worst * 1e6:.6g}")
    print(f"tester_sigma_uv = {sigma * 1e6:.6g}")
    print(f"tester_words = {TESTER_WORDS}")
    print(f"tester_cycles = {cycles}")
    print(f"tester_ms = {cycles / FCLK * 1e3:.6g}")
    # the match: the transistor run first, then the model from its state at release
    match = folder / "match"
    match.mkdir(exist_ok=True)
    try:
        tr, tr_bits, notes = MODSEG.run("mod_dc", match, others + [f'.include "{netlist}"'], params,
                                        dict(os.environ), note=lambda line: print(line, file=sys.stderr))
    except MODSEG.RunFailed as error:
        fail(f"the transistor run: {error}")
    (match / "segments.txt").write_text("\n".join(notes) + "\n")
    # the model without its noise here: the transistor run is a transient with no noise source, so
    # a seeded noise sequence in the model is a difference of conditions, not of the circuits
    # (docs/notes/model-match-noise.md)
    quiet = dict(p, vn_rms=0.0)
    model_bits, x1 = run_model(match / "model", params_svh(quiet, 1, N_MATCH, VIN_MATCH, tr["x1_0"], tr["x2_0"]))
    window = model_bits[32:288]
    if len(window) != 256 or len(tr_bits) != 256:
        fail(f"the match compares {len(window)} model bits with {len(tr_bits)} transistor bits, not 256 each")
    mean_model = (2 * sum(window) - 256) / 256
    first = next((33 + i for i, (a, b) in enumerate(zip(window, tr_bits)) if a != b), 0)
    print(f"match_fs = {abs(mean_model - tr['mean']):.6g}")
    print(f"mean_model = {mean_model:.6g}")
    print(f"mean_transistor = {tr['mean']:.6g}")
    print(f"first_diff_bit = {first}")
    for name in ("mean_exact", "wrong_cycles"):
        if name not in tr:
            fail(f"the transistor run printed no {name}")
    exact_model = model_exact(model_bits, x1)
    print(f"match_exact = {abs(exact_model - tr['mean_exact']):.6g}")
    print(f"mean_exact_model = {exact_model:.9g}")
    print(f"mean_exact_transistor = {tr['mean_exact']:.9g}")
    print(f"match_wrong_cycles = {tr['wrong_cycles']:.6g}")
    for k in (32, 288):
        print(f"x1_{k}_model = {x1[f'x1_{k}']:.6g}")
        print(f"x1_{k}_transistor = {tr[f'x1_{k}']:.6g}")
    print(f"x1_0 = {tr['x1_0']:.6g}")
    print(f"x2_0 = {tr['x2_0']:.6g}")
    for name in ("iter_per_cycle", "points_per_cycle", "segments", "restarts", "redone_segments"):
        if name in tr:
            print(f"match_{name} = {tr[name]:.6g}")


if __name__ == "__main__":
    main()
