import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import control
import numpy as np
from scipy.optimize import least_squares

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import timing
from measure.sampling import sample
from measure.settling import slew_to_final
from measure.spectrum import harmonics_dbc, sfdr_db, sndr_db
from measure.waveform import read_wrdata
from model.simulate import run_model

VCM = 0.9
RSOURCE = 100.0
STEP = 1e-9

# static deck: four settling edges, then each level at three edges, after a 0.9 V sample,
# after itself, and again; the second edge gives the curve after mid-scale, the third after itself
LEVELS = np.linspace(0.4, 1.4, 9)
FIRST_EDGE = 5

# loop fit band: the closed loop is fitted up to this multiple of its -3 dB frequency
FIT_SPAN = 2.0

TONE = {"frequency": 468.75e3, "amplitude": 0.5, "points": 64, "bin": 15}
RECORD = {"frequency": 239 / 1024 * 2e6, "amplitude": 0.5, "points": 1024, "bin": 239}


class FitError(RuntimeError):
    pass


class Corner:
    def __init__(self):
        try:
            self.header = Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
            self.folder = Path(os.environ["SIGNOFF_DIR"])
        except KeyError as missing:
            raise FitError(f"{missing} is not set: run this through signoff") from None
        self.seed = int(os.environ.get("SIGNOFF_SEED") or 1)
        self.cells = set(re.findall(r"^\.subckt\s+(\S+)", self.netlist.read_text(), re.M | re.I))

    def bench_body(self, path, title=True):
        # a bench deck without its title and .end, with includes made absolute;
        # the cells of the netlist replace their schematic files
        lines = []
        lines_in = (ROOT / path).read_text().splitlines()
        for line in lines_in[1:] if title else lines_in:
            if line.strip().lower() == ".end":
                break
            match = re.match(r"\.include\s+(\S+)", line, re.I)
            if match:
                included = match.group(1)
                if Path(included).parent.name == "cells" and Path(included).stem in self.cells:
                    continue
                line = f".include {ROOT / included}"
            lines.append(line)
        return "\n".join(lines) + "\n"

    def probes(self, body):
        # Magic flattens a leaf's subcell into it, so a net named in the schematic as
        # xsample.xflip.gate is xsample.xflip_gate in the extracted netlist
        netlist = self.netlist.read_text()

        def flattened(match):
            parent, child, net = match.groups()
            if re.search(rf"\b{re.escape(child)}_{re.escape(net)}\b", netlist):
                return f"{parent}.{child}_{net}"
            return match.group(0)

        return re.sub(r"\b(x\w+)\.(x\w+)\.(\w+)\b", flattened, body)

    def simulate(self, name, title, body):
        body = self.probes(body)
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        deck = folder / "run.sp"
        deck.write_text(f"{title}\n.include {self.header}\n.include {self.netlist}\n{body}.end\n")
        environment = dict(os.environ, OMP_NUM_THREADS="1")
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment,
                                capture_output=True, text=True, timeout=3600)
        log = result.stdout + result.stderr
        (folder / "run.log").write_text(log)
        errors = [line for line in log.splitlines() if re.match(r"\s*error", line, re.I)]
        if result.returncode or errors:
            raise FitError(f"{name}: ngspice exited with {result.returncode}"
                           + (f", {errors[0].strip()}" if errors else "") + f"; see {folder / 'run.log'}")
        return folder, log

    def include(self, *paths):
        # inlined, so that probes() sees every net name
        return "".join(self.bench_body(path, title=False) for path in paths)


# hold loop

def read_response(path):
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise FitError(f"{path}: {error}") from None
    if data.shape[1] != 3 or data.shape[0] < 20 or not np.isfinite(data).all():
        raise FitError(f"{path} is not a complex response of frequency and value")
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def fit_loop(frequency, response):
    # h(s) = k (1 + a s) / (1 + b1 s + b2 s^2), first by Levy's linear fit, then on the log error
    dc = response[0]
    magnitude = np.abs(response / dc)
    below = np.nonzero(magnitude < 1 / math.sqrt(2))[0]
    if below.size == 0:
        raise FitError("the hold loop response never falls 3 dB inside the sweep")
    bandwidth = frequency[below[0]]
    inside = frequency <= FIT_SPAN * bandwidth
    s = 2j * math.pi * frequency[inside]
    h = response[inside] / dc

    matrix = np.column_stack([np.ones_like(s), s, -h * s, -h * s * s])
    rows = np.vstack([matrix.real, matrix.imag])
    values = np.concatenate([h.real, h.imag])
    k, ka, b1, b2 = np.linalg.lstsq(rows, values, rcond=None)[0]
    # the unknowns are scaled to the bandwidth, so each is near one
    scale = 2 * math.pi * bandwidth * np.array([1.0, 1.0, 2 * math.pi * bandwidth])
    start = np.array([ka / k, b1, b2]) * scale

    def error(scaled):
        a, b1, b2 = scaled / scale
        model = (1 + a * s) / (1 + b1 * s + b2 * s * s)
        ratio = np.log(model / h)
        return np.concatenate([ratio.real, ratio.imag])

    solution = least_squares(error, start)
    a, b1, b2 = solution.x / scale
    loop = control.tf([a, 1.0], [b2, b1, 1.0])
    poles = control.poles(loop)
    zeros = control.zeros(loop)
    if any(pole.real >= 0 for pole in poles):
        raise FitError(f"the fitted hold loop has a pole in the right half plane: {poles}")

    fitted = control.frequency_response(loop, 2 * math.pi * frequency[inside])
    worst_db = float(np.max(np.abs(20 * np.log10(np.abs(fitted.frdata[0, 0] / h)))))
    worst_deg = float(np.max(np.abs(np.degrees(np.angle(fitted.frdata[0, 0] / h)))))
    return {"loop": loop, "poles": poles, "zeros": zeros, "bandwidth": bandwidth,
            "fit_db": worst_db, "fit_deg": worst_deg, "dc": abs(dc)}


def discrete(loop, step=STEP):
    sampled = control.sample_system(control.ss(loop), step, method="zoh")
    a, b, c, d = (np.asarray(matrix, dtype=float) for matrix in control.ssdata(sampled))
    return {"a11": a[0, 0], "a12": a[0, 1], "a21": a[1, 0], "a22": a[1, 1],
            "b1": b[0, 0], "b2": b[1, 0], "c_1": c[0, 0], "c_2": c[0, 1], "d": d[0, 0]}


# input path

TRACK_FREQUENCY = 968.75e3
TRACK_AMPLITUDE = 0.5
TRACK_EDGES = range(2, 18)


def tracking_resistance(folder, capacitance):
    # the charge on cs at each sampling instant against the source; the part that does not
    # move with dvin/dt is the static curve's and is dropped, the rest is (R + r_slope dvin/dt) cs dvin/dt
    time, (source, bottom, x) = read_wrdata(folder / "tracking.dat", 3)
    instants = np.array([timing.sample_instant(n) for n in TRACK_EDGES])
    omega = 2 * math.pi * TRACK_FREQUENCY
    u = TRACK_AMPLITUDE * np.sin(omega * instants)
    slope = TRACK_AMPLITUDE * omega * np.cos(omega * instants)
    error = u - (sample(time, bottom, instants) - sample(time, x, instants))
    charge = capacitance * slope
    columns = np.column_stack([np.ones_like(u), u, u ** 2,
                               charge, charge * u, charge * u ** 2, charge * slope])
    terms, *_ = np.linalg.lstsq(columns, error, rcond=None)
    residual = error - columns @ terms
    # a broken circuit fits a resistance of no physical meaning, which the model then shows
    resistance = terms[3:]
    if not np.isfinite(terms).all():
        raise FitError("the tracking fit is not finite")
    return resistance, float(np.sqrt(np.mean(residual ** 2)))


def fit_polynomial(u, values, degree):
    coefficients = np.polynomial.polynomial.polyfit(u, values, degree)
    residual = values - np.polynomial.polynomial.polyval(u, coefficients)
    return coefficients, float(np.sqrt(np.mean(residual ** 2)))


# static curve and slew

def static_source():
    # pwl points: each edge's level is set 400 ns before it, in the previous hold
    levels = [VCM] * (FIRST_EDGE - 1) + [value for level in LEVELS for value in (VCM, level, level)]
    points = []
    for edge, level in enumerate(levels, start=1):
        start = ((edge - 1) * timing.PERIOD + 100e-9) * 1e9
        points += [f"{start:.3f}n {level:.6g}", f"{start + 499.999:.3f}n {level:.6g}"]
    return "vsig sig 0 pwl(" + " ".join(points) + ")\n"


def static_curve(folder):
    time, (out, source) = read_wrdata(folder / "static.dat", 2)
    after_mid = np.array([timing.edge(FIRST_EDGE + 3 * k + 1) for k in range(len(LEVELS))])
    after_self = after_mid + timing.PERIOD
    curves = {}
    for name, edges in (("after_mid", after_mid), ("after_self", after_self)):
        taken = sample(time, source, edges - timing.SAMPLE_LEAD)
        held = sample(time, out, edges + timing.READ_DELAY)
        track = sample(time, out, edges - timing.SAMPLE_LEAD - 2e-9)
        curves[name] = (edges, taken, held, track)
    return curves, (time, out)


def slew_rates(waveform, edges, held):
    # steps from the reset level to the lowest and the highest level
    time, out = waveform
    lowest, highest = int(np.argmin(held)), int(np.argmax(held))
    down = slew_to_final(time, out, edges[lowest], held[lowest])
    up = slew_to_final(time, out, edges[highest], held[highest])
    return up * 1e6, down * 1e6


# noise

def noise_estimate(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "post" / "noise.py")],
                            cwd=ROOT, env=environment, capture_output=True, text=True, timeout=600)
    (folder / "post.log").write_text(result.stdout + result.stderr)
    match = re.search(r"^noise_uv = (\S+)$", result.stdout, re.M)
    if result.returncode or not match:
        raise FitError(f"noise post failed: {result.stderr.strip()}")
    return float(match.group(1)) * 1e-6


# the whole fit at one corner

def fit(corner):
    runs = {
        "hold_ac": ("hold loop from vcm to out",
                    corner.include("benches/fixture/leaves.spice", "benches/model/hold_ac.sp")),
        "tracking": ("input path in track",
                     corner.include("cells/trackhold.spice", "benches/fixture/trackhold.spice",
                                    "benches/model/tracking.sp")),
        "static": ("static curve and slew",
                   corner.include("cells/trackhold.spice", "benches/fixture/trackhold.spice")
                   + static_source() + corner.bench_body("benches/model/static.sp", title=False)),
        "noise": ("hold output noise", corner.bench_body("benches/noise.sp")),
    }
    with ThreadPoolExecutor(max_workers=len(runs)) as pool:
        futures = {name: pool.submit(corner.simulate, name, title, body)
                   for name, (title, body) in runs.items()}
        results = {name: future.result() for name, future in futures.items()}

    loop = fit_loop(*read_response(results["hold_ac"][0] / "hold_ac.dat"))
    curves, waveform = static_curve(results["static"][0])
    edges, taken, held, track = curves["after_mid"]
    static_terms, static_rms = fit_polynomial(taken - VCM, held - VCM, 3)
    _, taken_self, held_self, _ = curves["after_self"]
    memory = held_self - (VCM + np.polynomial.polynomial.polyval(taken_self - VCM, static_terms))
    memory_terms, memory_rms = fit_polynomial(taken_self - VCM, memory, 3)
    sr_up, sr_down = slew_rates(waveform, edges, held)
    sigma = noise_estimate(results["noise"][0])
    capacitance = read_capacitance(results["noise"][0])
    track_terms, track_rms = tracking_resistance(results["tracking"][0], capacitance)

    parameters = {
        "c0": static_terms[0], "c1": static_terms[1], "c2": static_terms[2], "c3": static_terms[3],
        "m1": memory_terms[1], "m2": memory_terms[2], "m3": memory_terms[3],
        "rsource": RSOURCE, "r0": track_terms[0] - RSOURCE, "r1": track_terms[1], "r2": track_terms[2],
        "rslope": track_terms[3],
        "cs": capacitance, **discrete(loop["loop"]),
        "sr_up": sr_up, "sr_down": sr_down, "sigma": sigma,
        "track_offset": float(np.mean(track)) - VCM, "dt": STEP,
    }
    report = {"loop": loop, "track_rms": track_rms, "static_rms": static_rms, "memory_rms": memory_rms,
              "memory_mid": memory_terms[0]}
    return parameters, report


def read_capacitance(folder):
    match = re.search(r"cs\s*=\s*(\S+)", (folder / "sampling_capacitor.txt").read_text())
    if not match:
        raise FitError("the noise run wrote no sampling capacitance")
    return float(match.group(1))


def spectrum(samples, tone_bin):
    return {"sfdr": sfdr_db(samples, tone_bin), "sndr": sndr_db(samples, tone_bin),
            **{f"hd{order}": level for order, level in
               harmonics_dbc(samples, tone_bin, (2, 3)).items()}}


def run_tone(parameters, work, seed, frequency=TONE["frequency"], amplitude=TONE["amplitude"]):
    # noiseless, as the transistors' transient is
    return run_model(dict(parameters, sigma=0.0), work, frequency, amplitude, TONE["points"],
                     skip=timing.TONE_SKIP, seed=seed)


def run_record(parameters, work, seed):
    return run_model(parameters, work, RECORD["frequency"], RECORD["amplitude"],
                     RECORD["points"], skip=timing.TONE_SKIP, seed=seed)


def print_parameters(parameters, report):
    loop = report["loop"]
    poles = sorted(loop["poles"], key=abs)
    for index, pole in enumerate(poles, start=1):
        print(f"pole{index}_mhz = {abs(pole) / 2 / math.pi / 1e6:.3f}")
    if abs(poles[0].imag) > 0:
        natural = abs(poles[0])
        print(f"pole_q = {natural / (-2 * poles[0].real):.3f}")
    zero = loop["zeros"][0].real
    print(f"zero_mhz = {zero / 2 / math.pi / 1e6:.3f}")
    print(f"bandwidth_mhz = {loop['bandwidth'] / 1e6:.3f}")
    print(f"fit_error_db = {loop['fit_db']:.3f}")
    print(f"fit_error_deg = {loop['fit_deg']:.3f}")
    print(f"slew_up_v_per_us = {parameters['sr_up'] / 1e6:.3f}")
    print(f"slew_down_v_per_us = {parameters['sr_down'] / 1e6:.3f}")
    print(f"track_resistance_ohm = {parameters['rsource'] + parameters['r0']:.2f}")
    print(f"track_resistance_ohm_per_v = {parameters['r1']:.3f}")
    print(f"track_resistance_ohm_per_v_per_us = {parameters['rslope'] * 1e6:.3f}")
    print(f"track_fit_rms_uv = {report['track_rms'] * 1e6:.3f}")
    print(f"cs_pf = {parameters['cs'] * 1e12:.4f}")
    print(f"gain_error_pct = {(parameters['c1'] - 1) * 100:.4f}")
    print(f"offset_mv = {parameters['c0'] * 1e3:.4f}")
    print(f"static_fit_rms_uv = {report['static_rms'] * 1e6:.3f}")
    print(f"curve_uv_per_v2 = {parameters['c2'] * 1e6:.3f}")
    print(f"memory_uv_per_v2 = {parameters['m2'] * 1e6:.3f}")
    print(f"memory_fit_rms_uv = {report['memory_rms'] * 1e6:.3f}")
    print(f"memory_at_mid_uv = {report['memory_mid'] * 1e6:.3f}")
    print(f"noise_uv = {parameters['sigma'] * 1e6:.3f}")
