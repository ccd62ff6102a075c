"""model: the real-number model of tetdrift (model/tetdrift_model.sv) at one corner, its SNDR and
its match with the transistor modulator (signoff's command-bench form; issue 7, reviews R6, R12).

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
     Cp_S (cps_ff).
   OTA1's and the comparator's offsets are zero here (nominal devices, no mismatch); OTA2 is ideal
   in the model (model/tetdrift_model.sv says why).
2. SNDR: the model compiled with Verilator, 65,536 cycles (2^16 bits) of a sine of 0.25 V
   amplitude (-6 dBFS of the +-0.5 V full scale) at 265.625 Hz (FFT bin 34, coherent), seed 1.
   FFT of the +1/-1 bits with a 4-term Blackman-Harris window; signal = bins 30-38; noise and
   distortion = bins 5-128 (up to 1 kHz, 7.8125 Hz a bin) less the signal's; DC and bins 1-4
   (the window's leak of DC) left out. Prints sndr_db and writes spectrum.txt (bin, Hz, dBFS).
3. Match (review R6): the transistor run of the mod_dc deck at the same corner (in segments, as
   the mod_dc bench runs it, benches/modseg.py), then the model from that run's state at release
   (x1, x2 at the CLK fall that releases RSTN; D = 0 held until the first strobe) with the same
   0.125 V input, 288 cycles. match_fs = |mean of the model's bits - mean of the transistor's|
   over cycles 33-288 (FS units); x1 at cycles 32 and 288 from both, and the first differing bit.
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
    return p


def params_svh(p, mode, n, vdc=0.0, x1_0=0.0, x2_0=0.0, seed=1):
    real = lambda x: f"{x:.12e}"
    arr = lambda xs: "'{" + ", ".join(real(x) for x in xs) + "}"
    lines = [
        "// generated by benches/model.py: the corner's block parameters and the stimulus",
        f"localparam real P_CP = {real(p['cp'])};",
        f"localparam real P_T2 = {real(T2)};",
        f"localparam real P_SR = {real(p['sr'])};",
        f"localparam real P_TAU = {real(p['tau'])};",
        f"localparam real P_VLIM1 = {real(p['vlim1'])};",
        f"localparam real P_VN_RMS = {real(p['vn_rms'])};",
        "localparam real P_VOS1 = 0.0;",
        "localparam real P_VOS_CMP = 0.0;",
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


def run_model(folder, svh):
    """Compile and run the model with these parameters; returns (bits, printed values)."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "params.svh").write_text(svh)
    build = subprocess.run(["verilator", "--binary", "-Wno-fatal", "-Wno-lint", "-I" + str(folder),
                            "--top-module", "tb_model", "-Mdir", str(folder / "obj"), "-o", "tb_model",
                            str(ROOT / "model/tetdrift_model.sv"), str(ROOT / "model/tb_model.sv")],
                           cwd=folder, capture_output=True, text=True)
    (folder / "build.log").write_text(build.stdout + build.stderr)
    if build.returncode:
        fail(f"verilator could not build the model (see {folder / 'build.log'})")
    done = subprocess.run([str(folder / "obj/tb_model")], cwd=folder, capture_output=True, text=True)
    (folder / "run.log").write_text(done.stdout + done.stderr)
    if done.returncode:
        fail(f"the model's run failed (see {folder / 'run.log'})")
    bits = [int(b) for b in (folder / "bits.txt").read_text().split()]
    printed = dict(re.findall(r"(?m)^(\w+)\s*=\s*([-+0-9.eE]+)\s*$", done.stdout))
    return bits, {k: float(v) for k, v in printed.items()}


def sndr(bits, folder):
    y = 2.0 * np.asarray(bits, dtype=float) - 1.0
    if len(y) != N_FFT:
        fail(f"the model gave {len(y)} bits, not {N_FFT}")
    n = np.arange(N_FFT)
    w = (0.35875 - 0.48829 * np.cos(2 * np.pi * n / N_FFT) + 0.14128 * np.cos(4 * np.pi * n / N_FFT)
         - 0.01168 * np.cos(6 * np.pi * n / N_FFT))
    power = np.abs(np.fft.rfft(y * w)) ** 2
    band = int(BAND_HZ / (FCLK / N_FFT))
    signal = set(range(FIN_BIN - 4, FIN_BIN + 5))
    p_sig = sum(power[k] for k in signal)
    p_nd = sum(power[k] for k in range(5, band + 1) if k not in signal)
    # dBFS: a full-scale sine (amplitude 1 in +-1 bits) puts (sum(w)/2)^2 in its peak bin (the
    # spectrum's reference) and N sum(w^2)/4 over all its bins (the signal's reference)
    ref = (np.sum(w) / 2) ** 2
    ref_total = N_FFT * np.sum(w ** 2) / 4
    rows = [f"{k} {k * FCLK / N_FFT:.4f} {10 * math.log10(max(power[k], 1e-30) / ref):.2f}" for k in range(0, 4 * band + 1)]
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
    print(f"model_cp_ff = {p['cp'] * 1e15:.6g}")
    print(f"model_sr_vus = {p['sr'] / 1e6:.6g}")
    print(f"model_tau_ns = {p['tau'] * 1e9:.6g}")
    print(f"model_vlim1_v = {p['vlim1']:.6g}")
    print(f"model_vn_uv = {p['vn_rms'] * 1e6:.6g}")
    print(f"model_gain0_db = {p['gain_db'][len(p['gain_db']) // 2]:.6g}")
    print(f"model_gain_min_db = {min(p['gain_db']):.6g}")
    (folder / "gain.txt").write_text("# generated by benches/model.py: OTA1's DC gain table, per-side output V, dB\n"
                                     + "".join(f"{v:.6g} {g:.6g}\n" for v, g in zip(p["gain_v"], p["gain_db"])))
    (folder / "params.json").write_text(json.dumps(p, indent=1) + "\n")
    bits, _ = run_model(folder / "sndr", params_svh(p, 0, N_FFT))
    value, sig_dbfs = sndr(bits, folder)
    print(f"sndr_db = {value:.6g}")
    print(f"signal_dbfs = {sig_dbfs:.6g}")
    print(f"fft_points = {N_FFT}")
    print(f"fin_hz = {FIN_BIN * FCLK / N_FFT:.6g}")
    # the match: the transistor run first, then the model from its state at release
    match = folder / "match"
    match.mkdir(exist_ok=True)
    try:
        tr, tr_bits, notes = MODSEG.run("mod_dc", match, others + [f'.include "{netlist}"'], params,
                                        dict(os.environ), note=lambda line: print(line, file=sys.stderr))
    except MODSEG.RunFailed as error:
        fail(f"the transistor run: {error}")
    (match / "segments.txt").write_text("\n".join(notes) + "\n")
    model_bits, x1 = run_model(match / "model", params_svh(p, 1, N_MATCH, VIN_MATCH, tr["x1_0"], tr["x2_0"]))
    window = model_bits[32:288]
    if len(window) != 256 or len(tr_bits) != 256:
        fail(f"the match compares {len(window)} model bits with {len(tr_bits)} transistor bits, not 256 each")
    mean_model = (2 * sum(window) - 256) / 256
    first = next((33 + i for i, (a, b) in enumerate(zip(window, tr_bits)) if a != b), 0)
    print(f"match_fs = {abs(mean_model - tr['mean']):.6g}")
    print(f"mean_model = {mean_model:.6g}")
    print(f"mean_transistor = {tr['mean']:.6g}")
    print(f"first_diff_bit = {first}")
    for k in (32, 288):
        print(f"x1_{k}_model = {x1[f'x1_{k}']:.6g}")
        print(f"x1_{k}_transistor = {tr[f'x1_{k}']:.6g}")
    print(f"x1_0 = {tr['x1_0']:.6g}")
    print(f"x2_0 = {tr['x2_0']:.6g}")
    for name in ("iter_per_cycle", "points_per_cycle", "segments"):
        if name in tr:
            print(f"match_{name} = {tr[name]:.6g}")


if __name__ == "__main__":
    main()
