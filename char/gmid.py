#!/usr/bin/env python3
import argparse
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "char/char.toml"
BENCH = "devices"
RUNS = ROOT / "build/signoff/char.sim.devices/spec/devices"

CORNERS = ["tt", "ss_hot", "ff_cold", "ss_cold"]
DEVICES = ["nfet", "pfet"]
LENGTHS = ["0.15", "0.18", "0.25", "0.5", "1", "2"]
TARGETS = [5, 10, 15, 20, 25]
COLUMNS = ["id", "gm", "gds", "vth", "vdsat", "cgg"]
WIDTH_UM = 10.0
VTH_AT_VGS = 0.9
MIN_POINTS = 100


class CharError(Exception):
    pass


def simulate(corner):
    command = ["signoff", "sim", CONFIG, BENCH, "--corner", corner]
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except OSError as error:
        raise CharError(f"cannot start {' '.join(command)}: {error}") from error
    if result.returncode != 0:
        output = (result.stdout + result.stderr).strip()
        raise CharError(f"{' '.join(command)} failed with exit {result.returncode}:\n{output}")
    return RUNS / corner


def read_sweep(path):
    if not path.is_file():
        raise CharError(f"{path}: missing")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < MIN_POINTS + 1:
        raise CharError(f"{path}: {max(len(lines) - 1, 0)} points, expected at least {MIN_POINTS}")

    # header names
    names = lines[0].split()
    found = [re.search(r"\[(\w+)\]$", name) for name in names[1:]]
    found = [match.group(1) if match else None for match in found]
    if names[0] != "v-sweep" or found != COLUMNS:
        raise CharError(f"{path}: unexpected header {' '.join(names)}")

    try:
        table = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise CharError(f"{path}: unreadable number ({error})") from error
    if table.ndim != 2 or table.shape[1] != len(COLUMNS) + 1:
        raise CharError(f"{path}: rows do not all hold {len(COLUMNS) + 1} columns")
    if not np.all(np.isfinite(table)):
        raise CharError(f"{path}: non-finite values")

    sweep = {"vgs": np.abs(table[:, 0])}
    for index, name in enumerate(COLUMNS, start=1):
        sweep[name] = np.abs(table[:, index])
    if np.any(np.diff(sweep["vgs"]) <= 0):
        raise CharError(f"{path}: gate sweep is not monotonic")
    if np.any(sweep["id"] <= 0) or np.any(sweep["gds"] <= 0):
        raise CharError(f"{path}: zero drain current or output conductance")
    return sweep


def read_thresholds(run):
    log = run / "run.log"
    if not log.is_file():
        raise CharError(f"{log}: missing")
    text = log.read_text()
    values = {}
    for name in ("vth_n_l05", "vth_p_l05"):
        match = re.search(rf"^{name} = (\S+)\s*$", text, re.MULTILINE)
        if not match:
            raise CharError(f"{log}: no line '{name} = ...'")
        try:
            values[name] = float(match.group(1))
        except ValueError as error:
            raise CharError(f"{log}: {name} is not a number ({match.group(1)})") from error
    return values


def describe(run):
    deck = run / "run.sp"
    if not deck.is_file():
        raise CharError(f"{deck}: missing")
    title = deck.read_text().splitlines()[0]
    return title.lstrip("* ").removeprefix("run at ")


def at_target(sweep, target):
    # the kit's pfet has a subthreshold hump where gm/ID can cross a target twice,
    # so the crossing nearest strong inversion is taken
    ratio = sweep["gm"] / sweep["id"]
    reached = np.nonzero(ratio >= target)[0]
    if reached.size == 0 or reached[-1] == ratio.size - 1:
        return None
    lower = int(reached[-1])
    upper = lower + 1
    share = (ratio[lower] - target) / (ratio[lower] - ratio[upper])

    def blend(values):
        return values[lower] + share * (values[upper] - values[lower])

    current = np.exp(blend(np.log(sweep["id"])))
    return {
        "density": current / WIDTH_UM * 1e6,
        "vgs": blend(sweep["vgs"]),
        "gain": blend(sweep["gm"] / sweep["gds"]),
    }


def density(point):
    if point is None:
        return "-"
    value = point["density"]
    if value < 0.01:
        return f"{value:.1e}"
    if value >= 1000:
        return f"{value:.0f}"
    return f"{value:.3g}"


def gain(point):
    if point is None:
        return "-"
    value = point["gain"]
    return f"{value:.0f}" if value >= 100 else f"{value:.1f}"


def voltage(point):
    return "-" if point is None else f"{point['vgs']:.3f}"


def print_table(device, corner, description, sweeps):
    print(f"{device}_01v8 at {corner} ({description}), W = {WIDTH_UM:g} um, |Vds| = vdd/2, "
          f"Vth at |Vgs| = {VTH_AT_VGS} V")
    count = len(TARGETS)
    print(f"{'gm/ID':>13}  {'ID/W (uA/um)':^{8 * count - 1}}  {'|Vgs| (V)':^{6 * count - 1}}  "
          f"{'gm/gds':^{6 * count - 1}}")
    print(f"{'L (um)':>6} {'Vth':>6}  " + " ".join(f"{target:>7}" for target in TARGETS) + "  "
          + "  ".join(" ".join(f"{target:>5}" for target in TARGETS) for _ in range(2)))
    for length in LENGTHS:
        sweep = sweeps[length]
        points = [at_target(sweep, target) for target in TARGETS]
        vth = np.interp(VTH_AT_VGS, sweep["vgs"], sweep["vth"])
        columns = [
            " ".join(f"{density(point):>7}" for point in points),
            " ".join(f"{voltage(point):>5}" for point in points),
            " ".join(f"{gain(point):>5}" for point in points),
        ]
        print(f"{length:>6} {vth:6.3f}  " + "  ".join(columns))
    print()


def characterise(corner):
    run = simulate(corner)
    description = describe(run)
    for device in DEVICES:
        sweeps = {length: read_sweep(run / f"{device}_l{length}.dat") for length in LENGTHS}
        print_table(device, corner, description, sweeps)
    return read_thresholds(run)


def main():
    parser = argparse.ArgumentParser(description="gm/ID look-up of nfet_01v8 and pfet_01v8")
    parser.add_argument("--corner", choices=CORNERS, help="one corner only (default: all)")
    arguments = parser.parse_args()
    corners = [arguments.corner] if arguments.corner else CORNERS

    thresholds = {}
    try:
        for corner in corners:
            thresholds[corner] = characterise(corner)
    except CharError as error:
        print(f"gmid: {error}", file=sys.stderr)
        return 1

    print(f"threshold at L = 0.5 um, |Vgs| = |Vds| = {VTH_AT_VGS} V (V)")
    for corner, values in thresholds.items():
        line = "  ".join(f"{name} = {value:.3f}" for name, value in values.items())
        print(f"{corner:<8} {line}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
