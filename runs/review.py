#!/usr/bin/env python3
import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import numpy as np  # noqa: E402

from measure import extraction, timing  # noqa: E402
from measure.waveform import read_wrdata  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.netlist import read_subcircuits  # noqa: E402

BUILD = ROOT / "build" / "runs"
CONFIG = "runs/runs.toml"
EXTRACTED = "runs/extracted.toml"
DRAWN = "runs/drawn.toml"
SIGNOFF = "signoff/rietrackhold.toml"
# at most this many simulations at once; REVIEW_WORKERS lowers it on a shared machine
WORKERS = int(os.environ.get("REVIEW_WORKERS", "6"))
LEAVES = ["bootstrap_switch", "sampling_network", "input_stage", "output_stage", "bias_network"]
STRESS_DECK = "benches/stress.sp"
STRESS_POST = "python3 benches/post/stress.py --from 500e-9"
FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)(\s.*)?$")


class RunFailed(Exception):
    pass


def figures(folder):
    values = {}
    for name in ("run.log", "post.log", "command.log"):
        path = folder / name
        if path.exists():
            for line in path.read_text(errors="replace").splitlines():
                match = FIGURE.match(line)
                if match:
                    values[match.group(1)] = float(match.group(2))
    return values


def simulate(config, bench, corner, tag, at=None, define=None):
    out = BUILD / "out" / f"{tag}.{bench}.{corner}"
    command = ["signoff", "sim", config, bench, "--corner", corner, "--out", str(out)]
    if at:
        command += ["--at", at]
    if define:
        command += ["-D", define]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    folders = sorted((out / "spec" / bench).glob(f"{corner}*"))
    if not folders:
        raise RunFailed(f"{bench} at {corner} ({tag}) left no run folder: {result.stdout.strip()[:300]}")
    first = result.stdout.splitlines()[0] if result.stdout else "no output"
    if result.returncode != 0 or ": ngspice:" in first or "no line" in first:
        raise RunFailed(f"{bench} at {corner} ({tag}) failed: {first[:300]}")
    return figures(folders[0])


def variant(tag, edits, sources=None):
    # a copy of the cells with the given replacements, and a configuration that simulates it;
    # sources names another netlist for a cell file
    folder = BUILD / "variants" / tag
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    sources = sources or {}
    for cell in (ROOT / "cells").glob("*.spice"):
        text = (ROOT / sources[cell.name]).read_text() if cell.name in sources else cell.read_text()
        for file, pattern, replacement in edits:
            if file == cell.name:
                text, count = re.subn(pattern, replacement, text, flags=re.M)
                if count == 0:
                    raise RunFailed(f"variant {tag}: {pattern!r} not found in {file}")
        (folder / cell.name).write_text(text)
    config = (ROOT / CONFIG).read_text().replace('schematic = "cells/{cell}.spice"',
                                                 f'schematic = "build/runs/variants/{tag}/{{cell}}.spice"')

    # the stress bench reads the devices of the copy and saves every net of its switch
    relative = folder.relative_to(ROOT)
    config = config.replace(f'deck = "{STRESS_DECK}"', f'deck = "{stress_deck(folder).relative_to(ROOT)}"')
    config = config.replace(f'post = "{STRESS_POST}"', f'post = "{STRESS_POST} --cells {relative}"')
    path = BUILD / "variants" / f"{tag}.toml"
    path.write_text(config)
    return str(path.relative_to(ROOT))


def drawn(tag, edits):
    # a copy of the top-level layout script with the given replacements, drawn from the built leaves
    folder = BUILD / "variants" / tag
    if folder.exists():
        shutil.rmtree(folder)
    (folder / "layout").mkdir(parents=True)
    (folder / "build" / "gds").mkdir(parents=True)
    text = (ROOT / "layout" / "trackhold.py").read_text()
    for pattern, replacement in edits:
        text, count = re.subn(pattern, lambda match: replacement, text, flags=re.S)
        if count != 1:
            raise RunFailed(f"drawn variant {tag}: {pattern[:40]!r} matched {count} times in layout/trackhold.py")
    (folder / "layout" / "trackhold.py").write_text(text)
    for leaf in LEAVES:
        source = ROOT / "build" / "gds" / f"{leaf}.gds"
        if not source.exists():
            raise RunFailed(f"drawn variant {tag}: {source.relative_to(ROOT)} is missing; run make layout first")
        (folder / "build" / "gds" / f"{leaf}.gds").symlink_to(source)
    result = subprocess.run([sys.executable, "layout/trackhold.py"], cwd=folder, capture_output=True, text=True)
    if result.returncode != 0:
        raise RunFailed(f"drawn variant {tag} failed: {(result.stdout + result.stderr).strip()[-300:]}")
    return f"variant={tag}"


def capacitance(netlist, first, second):
    # femtofarads between two nets of a flat extracted netlist; no capacitor between them is a true zero
    total, nets = 0.0, set()
    for line in netlist.read_text().splitlines():
        words = line.split()
        if len(words) == 4 and words[0].lower().startswith("c"):
            nets.update(words[1:3])
            if sorted(words[1:3]) == sorted((first, second)):
                total += float(words[3]) * 1e15
    if first not in nets or second not in nets:
        raise RunFailed(f"{netlist.relative_to(ROOT)} holds no capacitance on {first} or {second}")
    return total


def stress_deck(folder):
    deck = (ROOT / STRESS_DECK).read_text()
    ports, instances = read_subcircuits([folder / "bootstrap_switch.spice"])["bootstrap_switch"]
    nets = sorted({net for _, names, _ in instances for net in names} - set(ports))
    missing = [net for net in nets if f"v(xinput.{net})" not in deck]
    if missing:
        saves = " ".join(f"v({path}.{net})" for net in missing for path in ("xinput", "xsample.xflip"))
        deck, count = re.subn(r"^(tran .*)$", rf"save {saves}\n\1", deck, count=1, flags=re.M)
        if count != 1:
            raise RunFailed(f"no tran line in {STRESS_DECK}")
    path = folder / "stress.sp"
    path.write_text(deck)
    return path


def miller(side):
    return ("output_stage.spice", r"^(xcm[12][a-d] \S+ out sky130_fd_pr__cap_mim_m3_1) w=\S+ l=\S+", rf"\1 w={side} l={side}")


def resize(cell, instance, width, length):
    # a transistor's width and length, with junctions drawn 0.29 um deep as in the cells
    area, perimeter = 0.29 * width, 2 * width + 0.58
    return (f"{cell}.spice", rf"^({instance} .*sky130_fd_pr__[np]fet_01v8) w=\S+ l=\S+ ad=\S+ as=\S+ pd=\S+ ps=\S+",
            rf"\1 w={width:g} l={length:g} ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}")


def parallel(jobs, workers=WORKERS):
    with ThreadPoolExecutor(workers) as pool:
        futures = [pool.submit(simulate, *job) for job in jobs]
        results = []
        for future in futures:
            try:
                results.append(future.result())
            except RunFailed as problem:
                results.append(problem)
    return results


def cell(value, form="{:.2f}"):
    if isinstance(value, Exception):
        return "failed"
    return form.format(value) if value is not None else "-"


def write(name, lines):
    source = {"wiring": "Magic's extraction of the drawn track-and-hold",
              "crossings": "simulations with every leaf extracted from its layout",
              "mismatch": "simulations with every leaf extracted from its layout",
              "r3": "simulations with every leaf extracted from its layout, and the model fitted to them",
              "pz": "ngspice .pz on the schematic and on the leaves extracted from their layouts",
              "coupling": "simulations of the schematic and of the extracted whole track-and-hold",
              "shield": "simulations of the extracted whole track-and-hold",
              "supply": "simulations with every leaf extracted from its layout, and of the schematic for the attempts",
              "mim": "Magic's extraction of lone MIM units and of the drawn leaves, and simulations with every leaf "
                     "extracted from its layout",
              "stress": "simulations of the schematic (the attempts) and of the leaves extracted from their layouts "
                        "(the switch as drawn)"}.get(name, "simulations of the schematic")
    lines = [f"Written by runs/review.py ({MAKE[name]}) from {source}.", ""] + lines
    text = "\n".join(lines) + "\n"
    (ROOT / "runs" / f"{name}.md").write_text(text)
    print(text, end="")


def noise():
    corners = ["tt", "ss_hot"]
    rows = ["| run | corner | kT/C (uV) | op-amp in hold (uV) | op-amp in track (uV) | estimate (uV) |",
            "|---|---|---|---|---|---|"]
    results = parallel([(CONFIG, "noise", corner, "design") for corner in corners])
    for corner, values in zip(corners, results):
        if isinstance(values, Exception):
            rows.append(f"| design, cm 5 pF each | {corner} | failed: {values} | | | |")
            continue
        rows.append(f"| design, cm 5 pF each | {corner} | {values['ktc_uv']:.1f} | {values['opamp_hold_uv']:.1f} | "
                    f"{values['opamp_track_uv']:.1f} | {values['noise_uv']:.1f} |")
    # each miller capacitor is four equal units
    sizes = {"cm 1 pF each": 11.18, "cm 1.5 pF each": 13.69, "cm 5 pF each": 25}
    jobs = []
    for label, side in sizes.items():
        edits = [miller(side)]
        jobs.append((variant(label.replace(" ", "_").replace(".", "p"), edits), "noise", "ss_hot", label))
    results = parallel(jobs)
    hold = {}
    for (label, side), values in zip(sizes.items(), results):
        if isinstance(values, Exception):
            rows.append(f"| {label} | ss_hot | failed: {values} | | | |")
            continue
        hold[side] = values["opamp_hold_uv"]
        rows.append(f"| {label} | ss_hot | {values['ktc_uv']:.1f} | {values['opamp_hold_uv']:.1f} | "
                    f"{values['opamp_track_uv']:.1f} | {values['noise_uv']:.1f} |")
    rows.append("")
    if len(hold) == len(sizes):
        small, large = sizes["cm 1 pF each"], sizes["cm 1.5 pF each"]
        ratio = (hold[small] / hold[large]) ** 2
        rows.append(f"Hold noise power ratio, 2 pF against 3 pF of Miller capacitance: {ratio:.2f} (1/Cm gives 1.50).")
    write("noise", rows)


def track_step():
    margin, step = parallel([(CONFIG, "loop_track", "ss_hot", "track"), (CONFIG, "track_step", "ss_hot", "track")])
    if isinstance(margin, Exception) or isinstance(step, Exception):
        write("track_step", [f"failed: {margin if isinstance(margin, Exception) else step}"])
        return
    # the margins of each level stand in the log, also when the resistance check withholds pm_deg
    log = (BUILD / "out" / "track.loop_track.ss_hot" / "spec" / "loop_track" / "ss_hot" / "run.log").read_text()
    margins = [float(found) for found in re.findall(r"margin ([-0-9.e+]+) deg", log)]
    if not margins:
        write("track_step", ["failed: loop_track printed no margin"])
        return
    pm = min(margins)
    zeta = damping(pm)
    predicted = 100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2)) if zeta < 1 else 0.0
    rows = ["| corner | loop_track margin (deg) | damping from margin | predicted overshoot (%) | measured overshoot (%) |",
            "|---|---|---|---|---|",
            f"| ss_hot | {pm:.1f} | {zeta:.2f} | {predicted:.1f} | {step['overshoot_pct']:.1f} |",
            "",
            "The prediction takes the loop as second order with the worst margin that loop_track logged."]
    write("track_step", rows)


def damping(pm):
    # second-order loop: pm = atan(2 z / sqrt(sqrt(1 + 4 z^4) - 2 z^2))
    low, high = 0.01, 2.0
    for _ in range(60):
        middle = (low + high) / 2
        value = math.degrees(math.atan(2 * middle / math.sqrt(math.sqrt(1 + 4 * middle ** 4) - 2 * middle ** 2)))
        low, high = (middle, high) if value < pm else (low, middle)
    return (low + high) / 2


# thin-oxide switch as drawn before the thick-oxide phase logic, and edits of it
THIN_SWITCH = {"bootstrap_switch.spice": "runs/decks/bootstrap_thin.spice"}
INPUT_FILTER = [
    ("bootstrap_switch.spice", r"^(\* phase inverters\n)",
     r"* input filter\nxedgeres track edge vss sky130_fd_pr__res_high_po w=0.35 l=3.5\n"
     r"xcedge edge vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5\n\n\1"),
    ("bootstrap_switch.spice", r"^(xinvert[np] track_b|xdelay1[pn]a delay1) track ", r"\1 edge "),
]
INPUT_BUFFER = [
    ("bootstrap_switch.spice", r"^(\* phase inverters\n)",
     r"* input buffer with a slow edge\n"
     r"xedge1n edge_b track vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26\n"
     r"xedge1p edge_b track vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94\n"
     r"xcedge_b edge_b vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5\n"
     r"xedge2n edge edge_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26\n"
     r"xedge2p edge edge_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94\n"
     r"xcedge edge vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5\n\n\1"),
    ("bootstrap_switch.spice", r"^(xinvert[np] track_b|xdelay1[pn]a delay1) track ", r"\1 edge "),
]
LOWER_RATIO = [("bootstrap_switch.spice", r"^xcboost2 .*\n", "")]
NO_BLEED = [("bootstrap_switch.spice", r"^xbleed .*\n", "")]

STRESS_ATTEMPTS = {
    "thin oxide, as drawn before": ([], THIN_SWITCH),
    "thin, phase input through 10 kohm and 50 fF": (INPUT_FILTER, THIN_SWITCH),
    "thin, two-stage input buffer with a slow edge": (INPUT_BUFFER, THIN_SWITCH),
    "thin, boost ratio lowered (xcboost2 removed)": (LOWER_RATIO, THIN_SWITCH),
    "thick-oxide logic and drivers, capacitor charged to vdd": (NO_BLEED, None),
    "thick-oxide logic and drivers, xbleed (as drawn)": ([], None),
}
HOT = "temp=105"


def input_path(tag, corner):
    # loop_track logs the input path resistance of each output level
    logs = sorted((BUILD / "out" / f"{tag}.loop_track.{corner}" / "spec" / "loop_track").glob(f"{corner}*/run.log"))
    found = [float(item) for log in logs for item in re.findall(r"input switch ([-0-9.e+]+) ohm", log.read_text())]
    if len(found) != 3:
        raise RunFailed(f"loop_track at {corner} ({tag}) logged {len(found)} input path resistances, not 3")
    return min(found), max(found)


def stress():
    # attempts on the input and flip switches, one cell, each on the schematic at ff, 1.9 V
    jobs, tags = [], {}
    for number, (label, (edits, sources)) in enumerate(STRESS_ATTEMPTS.items()):
        tag = f"stress_attempt{number}"
        tags[label] = tag
        config = variant(tag, edits, sources)
        jobs += [(config, "stress", "ff_cold", tag), (config, "stress", "ff_cold", tag + "_hot", HOT),
                 (config, "bootstrap_stress", "ss_cold", tag), (config, "loop_track", "ss_hot", tag),
                 (config, "tone", "ss_hot", tag)]
    results = iter(parallel(jobs))
    rows = ["| attempt | input, -40 C (V) | input, 105 C (V) | flip, -40 C (V) | flip, 105 C (V) | "
            "turn-off at ss_cold (ns) | input path at ss_hot (ohm) | SFDR at ss_hot (dB) |",
            "|---|---|---|---|---|---|---|---|"]
    for label, tag in tags.items():
        cold, hot, timing, loop, tone = (next(results) for _ in range(5))
        try:
            path = f"{input_path(tag, 'ss_hot')[1]:.1f}" if not isinstance(loop, Exception) else "failed"
        except RunFailed:
            path = "failed"
        rows.append(f"| {label} | {cell(value(cold, 'stress_input_v'), '{:.4f}')} | {cell(value(hot, 'stress_input_v'), '{:.4f}')} | "
                    f"{cell(value(cold, 'stress_flip_v'), '{:.4f}')} | {cell(value(hot, 'stress_flip_v'), '{:.4f}')} | "
                    f"{cell(value(timing, 'gate_low_ns'))} | {path} | {cell(value(tone, 'sfdr_db'), '{:.1f}')} |")
    rows += ["", "Every leaf from its schematic. The stress figures are at ff, 1.9 V, -40 C and 105 C; the turn-off is the "
             "boosted gate below 0.3 V after the fall of track (bootstrap_stress); the input path is the largest of the "
             "three levels of loop_track.", ""]

    # the switch as drawn, every leaf extracted
    corners = ["tt", "ss_hot", "ff_cold", "ss_cold"]
    drawn = [(SIGNOFF, "stress", corner, "drawn") for corner in corners] + [(SIGNOFF, "stress", "ff_cold", "drawn_hot", HOT)]
    drawn += [(SIGNOFF, "loop_track", corner, "drawn") for corner in corners]
    drawn += [(SIGNOFF, "tone", corner, "drawn") for corner in ("tt", "ss_hot", "ss_cold")]
    drawn += [(SIGNOFF, "function", corner, "drawn") for corner in ("tt", "ff_cold")]
    drawn += [(SIGNOFF, "step", "ss_hot", "drawn"), (SIGNOFF, "power", "tt", "drawn"), (SIGNOFF, "model_check", "tt", "drawn")]
    results = iter(parallel(drawn))
    rows += ["| run | thin oxide, input (V) | thin oxide, flip (V) | thick oxide (V) | reset switch (V) |", "|---|---|---|---|---|"]
    for label in corners + ["ff_cold, 105 C"]:
        values = next(results)
        rows.append(f"| {label} | {cell(value(values, 'stress_input_v'), '{:.4f}')} | {cell(value(values, 'stress_flip_v'), '{:.4f}')} | "
                    f"{cell(value(values, 'stress_thick_v'), '{:.4f}')} | {cell(value(values, 'stress_reset_v'), '{:.4f}')} |")
    rows += ["", "| corner | track phase margin (deg) | input path (ohm) |", "|---|---|---|"]
    for corner in corners:
        values = next(results)
        try:
            low, high = input_path("drawn", corner) if not isinstance(values, Exception) else (None, None)
            path = f"{low:.1f} to {high:.1f}" if low is not None else "failed"
        except RunFailed:
            path = "failed"
        rows.append(f"| {corner} | {cell(value(values, 'pm_deg'), '{:.1f}')} | {path} |")
    rows += ["", "| row | corner | figure |", "|---|---|---|"]
    for corner in ("tt", "ss_hot", "ss_cold"):
        rows.append(f"| SFDR (dB) | {corner} | {cell(value(next(results), 'sfdr_db'), '{:.1f}')} |")
    for corner in ("tt", "ff_cold"):
        rows.append(f"| function error (mV) | {corner} | {cell(value(next(results), 'error_mv'), '{:.3f}')} |")
    rows.append(f"| settling error (mV) | ss_hot | {cell(value(next(results), 'settle_error_mv'), '{:.3f}')} |")
    rows.append(f"| power (mW) | tt | {cell(value(next(results), 'power_mw'), '{:.3f}')} |")
    rows.append(f"| model minus transistor SFDR (dB) | tt | {cell(value(next(results), 'sfdr_delta_db'))} |")
    rows += ["", "Every leaf extracted from its layout (signoff/rietrackhold.toml). The stress bench holds outputs of 1.4 V "
             "and then 0.4 V and judges the tracks that follow. The thin-oxide limit is 1.9 V; thick-oxide devices are "
             "rated 5 V."]

    write("stress", rows)


def cnm():
    sides = {"0 fF": None, "50 fF": 5.0, "100 fF": 7.07, "200 fF": 10.0, "400 fF": 14.14}
    corners = ["ss_hot", "ff_cold"]
    configs = {}
    for label, side in sides.items():
        if side is None:
            edits = [("input_stage.spice", r"^xcnm[12] .*\n", "")]
        else:
            edits = [("input_stage.spice", r"^(xcnm[12] \S+ \S+ sky130_fd_pr__cap_mim_m3_1) w=\S+ l=\S+", rf"\1 w={side} l={side}")]
        configs[label] = variant("cnm_" + label.replace(" ", ""), edits)
    jobs = [(configs[label], bench, corner, f"cnm{label.replace(' ', '')}")
            for label in sides for corner in corners for bench in ("input_capacitance", "loop_hold", "step")]
    results = iter(parallel(jobs))
    rows = ["| C_NM each | corner | C at x, 1 MHz (fF) | C at x, 10 MHz (fF) | hold margin (deg) | settling error (mV) |",
            "|---|---|---|---|---|---|"]
    for label in sides:
        for corner in corners:
            capacitance, loop, step = next(results), next(results), next(results)
            rows.append(f"| {label} | {corner} | {cell(value(capacitance, 'cx_1meg_ff'), '{:.0f}')} | "
                        f"{cell(value(capacitance, 'cx_10meg_ff'), '{:.0f}')} | {cell(value(loop, 'pm_deg'), '{:.1f}')} | "
                        f"{cell(value(step, 'settle_error_mv'), '{:.3f}')} |")
    write("cnm", rows)


def value(values, name):
    if isinstance(values, Exception):
        return values
    return values.get(name)


def fold():
    corners = ["ss_hot", "ss_cold"]
    results = parallel([(CONFIG, "fold_edge", corner, "fold") for corner in corners])
    names = ["fold_a_min_v", "fold_b_min_v", "branch_a_min_ua", "branch_b_min_ua",
             "pfet_min_up_hold_ua", "pfet_min_down_hold_ua", "nfet_min_up_hold_ua", "nfet_min_down_hold_ua",
             "pfet_min_ua", "nfet_min_ua", "pfet_max_ua", "nfet_max_ua"]
    rows = ["| corner | " + " | ".join(names) + " |", "|---" * (len(names) + 1) + "|"]
    for corner, values in zip(corners, results):
        rows.append(f"| {corner} | " + " | ".join(cell(value(values, name), "{:.3f}") for name in names) + " |")
    write("fold_edge", rows)


def crossings():
    corners = ["ss_cold", "ff_hot_low", "ff_slow_passives", "ss_fast_passives"]
    benches = {"function": "error_mv", "loop_hold": "pm_deg", "loop_track": "pm_deg", "step": "settle_error_mv",
               "switch_ron": "ron_max_ohm", "injection": "inject_mv_max"}
    jobs = [(EXTRACTED, bench, corner, "cross") for corner in corners for bench in benches]
    results = iter(parallel(jobs))
    rows = ["| corner | " + " | ".join(f"{bench}.{name}" for bench, name in benches.items()) + " |",
            "|---" * (len(benches) + 1) + "|"]
    for corner in corners:
        rows.append(f"| {corner} | " + " | ".join(cell(value(next(results), name), "{:.3f}") for name in benches.values()) + " |")
    write("crossings", rows)


def r3():
    corners = ["tt", "ss_hot"]
    results = parallel([(EXTRACTED, "r3_tone", corner, "r3") for corner in corners])
    rows = ["| corner | source | HD2 at 468.75 kHz, 1 Vpp (dBc) | HD2 at 968.75 kHz, 0.9 Vpp (dBc) | rise (dB) |",
            "|---|---|---|---|---|"]
    for corner, values in zip(corners, results):
        for source in ("transistor", "model"):
            if isinstance(values, Exception):
                rows.append(f"| {corner} | {source} | failed: {values} | | |")
                continue
            rows.append(f"| {corner} | {source} | {values[f'{source}_low_hd2_dbc']:.1f} | "
                        f"{values[f'{source}_high_hd2_dbc']:.1f} | {values[f'{source}_hd2_rise_db']:+.1f} |")
    rows += ["", "| corner | model minus transistor HD2 at 968.75 kHz, magnitude (dB) |", "|---|---|"]
    for corner, values in zip(corners, results):
        rows.append(f"| {corner} | {cell(value(values, 'high_hd2_delta_db'))} |")
    write("r3", rows)


def pz():
    # the same loop three ways: op-amp leaves with an equivalent hold network (schematic, extracted),
    # and the whole hold configuration of loop_hold (extracted)
    jobs = [(CONFIG, "hold_pz", "tt", "pz_schematic"), (EXTRACTED, "hold_pz", "tt", "pz_extracted"),
            (EXTRACTED, "hold_pz_whole", "tt", "pz_whole")]
    labels = ["op-amp and equivalent hold network, schematic", "op-amp and equivalent hold network, extracted",
              "whole hold configuration, extracted"]
    rows = ["| circuit at tt | poles | right-half-plane poles | complex poles | poles from 1 to 100 MHz |",
            "|---|---|---|---|---|"]
    for label, values in zip(labels, parallel(jobs)):
        if isinstance(values, Exception):
            rows.append(f"| {label} | failed: {values} | | | |")
            continue
        rows.append(f"| {label} | {values['poles']:.0f} | {values['right_half_plane_poles']:.0f} | "
                    f"{values['complex_poles']:.0f} | {values['poles_1_to_100_mhz']:.0f} |")
    rows += ["", "The hold loop's ac response at tt shows a phase margin near 68 deg, so it has no pole in the "
             "right half plane; its two dominant closed-loop poles form a complex pair near 20 MHz (model bench)."]
    write("pz", rows)


# hold on metal 5, 3.2 um wide, from a via stack on the hold column in the first channel
HOLD_WIRE = """
    # hold on metal 5 across the block
    hold_y = sample.port("hold")[1]
    drawing.via("via3", column["hold"], hold_y)
    drawing.box("m4", column["hold"] - 0.8, hold_y - 0.8, column["hold"] + 0.8, hold_y + 0.8)
    drawing.box("via4", column["hold"] - 0.4, hold_y - 0.4, column["hold"] + 0.4, hold_y + 0.4)
    route = [(column["hold"], hold_y)] + waypoints
    for (start_x, start_y), (end_x, end_y) in zip(route, route[1:]):
        drawing.box("m5", min(start_x, end_x) - 1.6, min(start_y, end_y) - 1.6,
                    max(start_x, end_x) + 1.6, max(start_y, end_y) + 1.6)
"""
# up to the middle of the sampling capacitor, across it and down the x channel to the bottom edge
OVER = """
    capacitors = sample.extent(*(f"sampling_network_xcsample{number}" for number in range(1, 5)))
    channel_x = snap((sample.box.right + inputs.box.left) / 2)
    waypoints = [(column["hold"], capacitors.center().y), (channel_x, capacitors.center().y), (channel_x, 0.0)]
"""
# the nearest that metal 5 may come to the plate: 1.6 um from its top and right edges, or from its bottom edge and the strap
ABOVE = """
    waypoints = [(column["hold"], plate_top + 3.2), (pair.right + SHIELD_MARGIN + 3.2, plate_top + 3.2),
                 (pair.right + SHIELD_MARGIN + 3.2, 0.0)]
"""
BELOW = """
    waypoints = [(column["hold"], plate_bottom - 3.2), (strap_left - 3.2, plate_bottom - 3.2), (strap_left - 3.2, 0.0)]
"""
NO_SHIELD = (r"\n    # shield over x on metal 5\n.*?(?=\n    os\.makedirs)", "")


def hold_wire(waypoints):
    return (r"(?=\n    os\.makedirs)", (waypoints + HOLD_WIRE).rstrip("\n"))


def coupling():
    # 10 fF from x to the hold wire on the schematic, then a hold wire drawn on metal 5 over the extracted whole
    edits = [("sampling_network.spice", r"^(\.ends)", r"cx_hold x hold 10f\n\1")]
    plain, coupled = parallel([(CONFIG, "function", "tt", "plain"),
                               (variant("x_hold_10f", edits), "function", "tt", "coupled")], 2)
    rows = ["| netlist | wiring | function error (mV) |", "|---|---|---|",
            f"| schematic | no wiring | {cell(value(plain, 'error_mv'), '{:.3f}')} |",
            f"| schematic | 10 fF from x to hold | {cell(value(coupled, 'error_mv'), '{:.3f}')} |"]

    layouts = {
        "without the shield, no wire on metal 5": ("unshielded", [NO_SHIELD]),
        "without the shield, hold over Cs and down the x channel": ("unshielded_hold_over", [NO_SHIELD, hold_wire(OVER)]),
        "with the shield, no wire on metal 5": ("shielded", []),
        "with the shield, hold 1.6 um above the plate and right of it": ("shielded_hold_above", [hold_wire(ABOVE)]),
        "with the shield, hold 1.6 um below the plate and left of the strap": ("shielded_hold_below", [hold_wire(BELOW)]),
    }
    defines = {label: drawn(tag, edits) for label, (tag, edits) in layouts.items()}
    results = parallel([(DRAWN, "function", "tt", tag, None, defines[label]) for label, (tag, _) in layouts.items()], 2)
    rows += ["", "| netlist | layout | x to hold (fF) | function error (mV) |", "|---|---|---|---|"]
    for (label, (tag, _)), values in zip(layouts.items(), results):
        netlist = BUILD / "out" / f"{tag}.function.tt" / "netlists" / "trackhold.spice"
        try:
            found = cell(capacitance(netlist, "x", "hold"), "{:.3f}") if netlist.exists() else "failed"
        except RunFailed:
            found = "failed"
        rows.append(f"| extracted whole, tt | {label} | {found} | {cell(value(values, 'error_mv'), '{:.3f}')} |")
    rows += ["", "Every figure is at tt. The hold wire is 3.2 um of metal 5, joined to the hold column of the "
             "first channel by a via stack, and is drawn by a patched copy of the top-level layout script "
             "(runs/review.py, HOLD_WIRE). The error is the worst of the five levels of the function bench; "
             "x to hold is Magic's C-only extraction of each layout."]
    write("coupling", rows)


# the plate over the sampling capacitor cut by 3 um slots, too narrow for a metal 5 wire with its spacing
SLOTTED = (r'    drawing\.box\("m5", capacitors\.left - SHIELD_MARGIN, plate_bottom, pair\.right \+ SHIELD_MARGIN, plate_top\)\n', """\
    plate = db.Region(db.DBox(capacitors.left - SHIELD_MARGIN, plate_bottom, pair.right + SHIELD_MARGIN,
                              plate_top).to_itype(layout.dbu))
    slot = capacitors.left + 1.6
    while slot + 3.0 <= capacitors.right:
        plate -= db.Region(db.DBox(slot, capacitors.bottom + 1.0, slot + 3.0, capacitors.top - 0.8).to_itype(layout.dbu))
        slot += 4.6
    top.shapes(layout.layer(*LAYER["m5"])).insert(plate)
""")


def shield():
    # the rows of the whole track-and-hold at their worst corners, with and without the metal 5 shield over x
    layouts = {"without the shield": ("unshielded", [NO_SHIELD]), "with the shield": ("shielded", []),
               "with the shield slotted over Cs": ("shielded_slotted", [SLOTTED])}
    runs = {"function": ("tt", "error_mv"), "step": ("ss_hot", "settle_error_mv"), "tone": ("ss_cold", "sfdr_db")}
    defines = {label: drawn(tag, edits) for label, (tag, edits) in layouts.items()}
    jobs = [(DRAWN, bench, corner, tag, None, defines[label])
            for label, (tag, _) in layouts.items() for bench, (corner, _) in runs.items()]
    results = iter(parallel(jobs, 2))
    rows = ["| layout | x to vss (fF) | function error at tt (mV) | settling error at ss_hot (mV) | "
            "settling time up / down at ss_hot (ns) | SFDR at ss_cold (dB) |", "|---|---|---|---|---|---|"]
    for label, (tag, _) in layouts.items():
        function, step, tone = (next(results) for _ in runs)
        netlist = BUILD / "out" / f"{tag}.function.tt" / "netlists" / "trackhold.spice"
        try:
            found = cell(capacitance(netlist, "x", "vss"), "{:.1f}") if netlist.exists() else "failed"
        except RunFailed:
            found = "failed"
        rows.append(f"| {label} | {found} | {cell(value(function, 'error_mv'), '{:.3f}')} | "
                    f"{cell(value(step, 'settle_error_mv'), '{:.3f}')} | "
                    f"{cell(value(step, 'settle_up_time_ns'), '{:.1f}')} / {cell(value(step, 'settle_down_time_ns'), '{:.1f}')} | "
                    f"{cell(value(tone, 'sfdr_db'), '{:.1f}')} |")
    rows += ["", "Every figure is from the extracted whole track-and-hold. Each layout is drawn by a patched copy of "
             "the top-level layout script (runs/review.py, NO_SHIELD and SLOTTED). The limits are 5 mV, 0.5 mV at "
             "180 ns and 62 dB."]
    write("shield", rows)


def wiring():
    # extracted capacitance of the drawn track-and-hold against the layout budgets
    result = subprocess.run(["signoff", "extract", "signoff/trackhold.toml", "trackhold"], cwd=ROOT,
                            capture_output=True, text=True)
    netlist = ROOT / "build" / "extracted" / "trackhold.spice"
    if result.returncode != 0 or not netlist.exists():
        raise RunFailed(f"extraction failed: {(result.stdout + result.stderr).strip()[-300:]}")
    pairs = {}
    for line in netlist.read_text().splitlines():
        words = line.split()
        if len(words) == 4 and words[0].lower().startswith("c"):
            pairs[tuple(sorted(words[1:3]))] = pairs.get(tuple(sorted(words[1:3])), 0.0) + float(words[3]) * 1e15
    if not pairs:
        raise RunFailed("the extracted netlist holds no capacitor")

    def between(first, second):
        return pairs.get(tuple(sorted((first, second))), 0.0)

    def total(net):
        return sum(value for ends, value in pairs.items() if net in ends)

    rows = ["| net | to | extracted (fF) | budget (fF) | verdict |", "|---|---|---|---|---|"]
    for phase in ("track", "track_early", "hold"):
        found = between("x", phase)
        rows.append(f"| x | {phase} | {found:.3f} | 3 | {'met' if found <= 3 else 'MISSED'} |")
    budgets = {"x": 60, "fold_a": 20, "fold_b": 20, "xout_gp": 20, "xout_gn": 20, "xin_d1": 20, "xin_d2": 20}
    for net, budget in budgets.items():
        found = total(net)
        rows.append(f"| {net} | all wiring | {found:.1f} | {budget} | {'met' if found <= budget else 'MISSED'} |")
    rows += ["", "The largest parts of the wiring on x:", "",
             "| other end | extracted (fF) |", "|---|---|"]
    for ends, value in sorted(((ends, value) for ends, value in pairs.items() if "x" in ends), key=lambda item: -item[1])[:8]:
        rows.append(f"| {ends[0] if ends[1] == 'x' else ends[1]} | {value:.2f} |")
    rows += ["", "From Magic's C-only extraction of the drawn whole track-and-hold (signoff extract), flat net names."]
    write("wiring", rows)


def tradeoff():
    # slew rate and noise pull the first stage in opposite directions; each variant moves one lever
    faster = [resize("input_stage", "xmtail", 104, 1), resize("input_stage", "xmf[12]", 103, 1)]
    variants = {
        "as drawn": [],
        "tail 80 uA, folding sources 90 uA": faster,
        "tail 80 uA, folding 90 uA, mirror 14/1": faster + [resize("output_stage", "xmm[12]", 14, 1)],
        "tail 80 uA, folding 90 uA, miller 6 pF each": faster + [miller(27.39)],
        "first stage doubled, drain resistors halved": [
            resize("input_stage", "xmtail", 156, 1), resize("input_stage", "xm[12]", 180, 1),
            resize("input_stage", "xmf[12]", 149, 1),
            ("input_stage.spice", r"(sky130_fd_pr__res_high_po_0p35) l=6.4", r"\1 l=3.2")],
        "miller 5.5 pF each": [miller(26.22)],
    }
    benches = ("step", "noise", "loop_hold", "loop_track")
    configs = {label: variant("tradeoff_" + re.sub(r"\W+", "_", label), edits) for label, edits in variants.items()}
    results = iter(parallel([(configs[label], bench, "ss_hot", "tradeoff_" + re.sub(r"\W+", "_", label))
                             for label in variants for bench in benches]))
    rows = ["| variant | slew up/down (V/us) | settling time up/down (ns) | error at 180 ns (mV) | noise (uV) | "
            "hold / track margin (deg) |", "|---|---|---|---|---|---|"]
    for label in variants:
        step, noise_values, hold, track = (next(results) for _ in benches)
        rows.append(f"| {label} | {cell(value(step, 'slew_up_v_per_us'))} / {cell(value(step, 'slew_down_v_per_us'))} | "
                    f"{cell(value(step, 'settle_up_time_ns'), '{:.0f}')} / {cell(value(step, 'settle_down_time_ns'), '{:.0f}')} | "
                    f"{cell(value(step, 'settle_error_mv'), '{:.3f}')} | {cell(value(noise_values, 'noise_uv'), '{:.1f}')} | "
                    f"{cell(value(hold, 'pm_deg'), '{:.1f}')} / {cell(value(track, 'pm_deg'), '{:.1f}')} |")
    rows += ["", "All at ss_hot, on the schematic without wiring. A dash is a step that was still outside 0.5 mV at the read instant."]
    write("tradeoff", rows)


def mismatch():
    # the function bench over the offset row's 30 seeds; injection depends on the input, so the
    # mid-scale offset row alone does not show the spread at the ends of the range
    corners = ["ss_hot", "ff_cold"]
    levels = {3: 0.4, 7: 0.9, 11: 1.4}
    out = BUILD / "out" / "mismatch"
    command = ["signoff", "sim", "runs/mismatch.toml", "function", "--corner", ",".join(corners),
               "--samples", "30", "-j", str(WORKERS), "--out", str(out)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise RunFailed(f"mismatch run failed: {(result.stdout + result.stderr).strip()[-300:]}")
    rows = ["| corner | input (V) | samples | mean error (mV) | sigma (mV) | worst (mV) |", "|---|---|---|---|---|---|"]
    for corner in corners:
        folders = sorted((out / "spec" / "function").glob(f"{corner}_sample_*"))
        if len(folders) != 30:
            raise RunFailed(f"mismatch at {corner}: {len(folders)} sample folders, not 30")
        values = [figures(folder) for folder in folders]
        for edge, level in levels.items():
            name = f"edge_{edge}_error_mv"
            errors = [found[name] for found in values if name in found]
            if len(errors) != len(folders):
                raise RunFailed(f"mismatch at {corner}: {name} missing in {len(folders) - len(errors)} samples")
            mean = sum(errors) / len(errors)
            sigma = math.sqrt(sum((error - mean) ** 2 for error in errors) / (len(errors) - 1))
            worst_error = max(errors, key=abs)
            rows.append(f"| {corner} | {level:.1f} | {len(errors)} | {mean:.3f} | {sigma:.3f} | {worst_error:.3f} |")
    rows += ["", "The error is the held output at the read instant minus the input at the sampling instant."]
    write("mismatch", rows)


KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech"
MIM_BENCHES = {"noise": ("noise_uv", "uV", "at most 150"), "loop_hold": ("pm_deg", "deg", "at least 55"),
               "loop_track": ("pm_deg", "deg", "at least 45"), "step": ("settle_error_mv", "mV", "at most 0.5")}


def kit_number(path, pattern):
    found = re.search(pattern, path.read_text(), flags=re.M)
    if not found:
        raise RunFailed(f"{pattern!r} not found in {path}")
    return float(found.group(1))


def mim_sizes():
    sizes = set()
    for path in sorted((ROOT / "cells").glob("*.spice")):
        sizes |= {extraction.size(width, length) for _, _, _, width, length in extraction.units_of(path.read_text())}
    if not sizes:
        raise RunFailed("no MIM unit in cells/")
    return sorted(sizes)


def unit_name(size):
    return "mim_unit_" + f"{size[0]:g}x{size[1]:g}".replace(".", "p")


def labelled_unit(source, name, target):
    # the generated unit under a top cell with its plates labelled: top on metal 4, bottom on the
    # metal 3 under the generator's bottom-plate contact strip
    import klayout.db as db
    generated = db.Layout()
    generated.read(str(source))
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    device = layout.create_cell(f"{name}_device")
    device.copy_tree(generated.top_cell())
    device.flatten(-1, True)
    top.insert(db.CellInstArray(device.cell_index(), db.Trans()))

    def region(number, datatype):
        return db.Region(device.begin_shapes_rec(layout.layer(number, datatype))).merged()

    capm, metal4 = region(89, 44), region(71, 20)
    plate, strip = metal4 & capm, metal4.not_interacting(capm)
    if plate.is_empty() or strip.is_empty():
        raise RunFailed(f"{name}: no metal 4 on one of the plates")
    for net, shapes, metal in (("top", plate, 71), ("bottom", strip, 70)):
        centre = shapes.bbox().to_dtype(layout.dbu).center()
        for datatype in (5, 16):
            top.shapes(layout.layer(metal, datatype)).insert(db.DText(net, db.DTrans(centre.x, centre.y)))
        top.shapes(layout.layer(metal, 16)).insert(db.DBox(centre.x - 0.1, centre.y - 0.1, centre.x + 0.1, centre.y + 0.1))
    layout.write(str(target))
    return plate.area() * layout.dbu ** 2, capm.area() * layout.dbu ** 2


def plates_only(source, folder):
    # the same unit with the capm plate and its contacts taken away, extracted by Magic alone
    import klayout.db as db
    layout = db.Layout()
    layout.read(str(source))
    top = layout.top_cell()
    top.flatten(-1, True)
    capm = db.Region(top.shapes(layout.layer(89, 44)))
    vias = top.shapes(layout.layer(70, 44))
    kept = db.Region(vias).not_interacting(capm)
    vias.clear()
    vias.insert(kept)
    top.shapes(layout.layer(89, 44)).clear()
    layout.write(str(folder / "plates.gds"))
    (folder / "plates.tcl").write_text("\n".join([
        "gds read plates.gds", f"load {top.name}", "extract style ngspice", "extract all",
        "ext2spice subcircuit top on", "ext2spice cthresh 0", "ext2spice -o plates.spice", "quit -noprompt"]) + "\n")
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(KIT / "magic" / "sky130A.magicrc"), "plates.tcl"],
                            cwd=folder, capture_output=True, text=True)
    netlist = folder / "plates.spice"
    if result.returncode != 0 or not netlist.exists():
        raise RunFailed(f"Magic wrote no plates.spice: {(result.stdout + result.stderr).strip()[-300:]}")
    _, capacitors, units = extraction.read(netlist.read_text())
    if units or ("bottom", "top") not in capacitors:
        raise RunFailed("the plates-only unit did not extract as two plain plates")
    return capacitors[("bottom", "top")]


def extract(config, cells):
    result = subprocess.run(["signoff", "extract", config, *cells], cwd=ROOT, capture_output=True, text=True)
    missing = [cell for cell in cells if not (ROOT / "build" / "extracted" / f"{cell}.spice").exists()]
    if result.returncode != 0 or missing:
        raise RunFailed(f"signoff extract {config} failed: {(result.stdout + result.stderr).strip()[-300:]}")
    return {cell: (ROOT / "build" / "extracted" / f"{cell}.spice").read_text() for cell in cells}


def mim():
    # a lone unit of every size in the cells, extracted as the sign-off extracts a leaf
    sys.path.insert(0, str(ROOT / "layout"))
    import magic
    folder = BUILD / "mim"
    if folder.exists():
        shutil.rmtree(folder)
    (folder / "units").mkdir(parents=True)
    sizes = mim_sizes()
    names = [unit_name(size) for size in sizes]
    generated = magic.generate(str(folder / "generated"),
                               [(name, extraction.MIM, {"w": size[0], "l": size[1]}) for name, size in zip(names, sizes)])
    areas = {}
    for name, size in zip(names, sizes):
        areas[size] = labelled_unit(generated[name], name, folder / "units" / f"{name}.gds")
        (folder / "units" / f"{name}.spice").write_text(
            f".subckt {name} top bottom\nxc top bottom {extraction.MIM} w={size[0]:g} l={size[1]:g}\n.ends\n")
    (folder / "units.toml").write_text("\n".join([
        'kind = "models"', 'kit = "sky130"', "[models]", 'no_liberty = "lone MIM units, extracted only"',
        "[library]", f"cells = [{', '.join(repr(name).replace(chr(39), chr(34)) for name in names)}]",
        'schematic = "build/runs/mim/units/{cell}.spice"', 'layout = "build/runs/mim/units/{cell}.gds"',
        'parasitics = "c"', "[[corner]]", 'name = "tt"', 'process = "tt"', "vdd = 1.8", "temp = 27"]) + "\n")
    netlists = extract("build/runs/mim/units.toml", names)
    excess = {}
    for name, size in zip(names, sizes):
        extracted_size, between = extraction.unit_excess(netlists[name])
        if extracted_size != size:
            raise RunFailed(f"{name} extracted as {extracted_size}")
        excess[size] = between

    # the kit's rule and model
    tech = KIT / "magic" / "sky130A.tech"
    overlap = kit_number(tech, r"^\s*defaultoverlap\s+allm4\s+metal4\s+allm3\s+metal3\s+([0-9.]+)") * 1e-18
    capm_plane = kit_number(tech, r"^\s*planeorder\s+cap1\s+(\d+)")
    metal_planes = (kit_number(tech, r"^\s*planeorder\s+metal3\s+(\d+)"), kit_number(tech, r"^\s*planeorder\s+metal4\s+(\d+)"))
    if not re.search(r"^\s*cap1\s+mimcap,", tech.read_text(), flags=re.M):
        raise RunFailed("mimcap is not on plane cap1 in the kit's tech file")
    rescap = KIT / "combined" / "rescap" / "res_typical__cap_typical__lin.spice"
    area_cap = kit_number(rescap, r"camimc\s*=\s*([-+0-9.eE]+)")
    perimeter_cap = kit_number(rescap, r"cpmimc\s*=\s*([-+0-9.eE]+)")
    shrink = -kit_number(KIT / "combined" / "continuous" / "models_resistors.spice", r"^\+\s*m3_dw\s*=\s*([-+0-9.eE]+)u")
    quoted = []
    for pattern in (r"^\s*cap1\s+mimcap,.*$", r"^\s*planeorder\s+metal3\s.*$", r"^\s*planeorder\s+metal4\s.*$",
                    r"^\s*planeorder\s+cap1\s.*$", r"^\s*defaultoverlap\s+allm4\s+metal4\s+allm3\s+metal3\s.*$",
                    r"^\s*defaultsideoverlap\s+allm4\s+metal4\s+allm3\s+metal3\s.*$",
                    r"^\s*device\s+csubcircuit\s+sky130_fd_pr__cap_mim_m3_1\s.*$"):
        found = re.search(pattern, tech.read_text(), flags=re.M)
        if not found:
            raise RunFailed(f"{pattern!r} not found in {tech}")
        quoted.append(found.group(0).strip())
    largest = max(sizes, key=lambda size: size[0] * size[1])
    plates = plates_only(folder / "units" / f"{unit_name(largest)}.gds", folder)

    rows = ["Each lone unit comes from the kit's generator, and `signoff extract` extracts it as it extracts a leaf. "
            "The extra capacitance is what the extracted netlist carries between the two plates beside the "
            "cap_mim_m3_1 device itself.", "",
            "| unit (um) | model at tt (fF) | extra between the plates (fF) | extra / model | "
            "metal 4 over the capm plate (um2) | rule times that area (fF) | rest (fF) |",
            "|---|---|---|---|---|---|---|"]
    for size in sizes:
        model = extraction.model_value(size[0], size[1], area_cap, perimeter_cap, shrink)
        plate_area, _ = areas[size]
        rows.append(f"| {size[0]:g} x {size[1]:g} | {model * 1e15:.1f} | {excess[size] * 1e15:.2f} | "
                    f"{100 * excess[size] / model:.2f} % | {plate_area:.2f} | {plate_area * overlap * 1e15:.2f} | "
                    f"{(excess[size] - plate_area * overlap) * 1e15:.2f} |")
    rows += ["", f"The kit's Magic rules (nominal style) give metal 4 over metal 3 {overlap * 1e18:.2f} aF/um2. "
             f"The capm layer lies on its own plane (cap1, order {capm_plane:.0f}), not between metal 3 "
             f"(order {metal_planes[0]:.0f}) and metal 4 (order {metal_planes[1]:.0f}), so Magic never takes it as a shield. "
             f"With the capm plate and its contacts removed from the {largest[0]:g} um unit, Magic alone extracts "
             f"{plates * 1e15:.2f} fF between the two metal plates, against {excess[largest] * 1e15:.2f} fF with the capm "
             "plate in place. In the device the capm plate sits between metal 3 and metal 4 and is tied to metal 4, "
             "so the field from metal 4 ends on it, and the capacitance from the capm plate to metal 3 is the MIM "
             f"model itself ({area_cap * 1e15:.2f} fF/um2 and {perimeter_cap * 1e15:.2f} fF/um at tt). The extra is "
             "therefore counted twice. The rest beyond the area term is the fringe from the edge of the metal 4 "
             "plate onto the metal 3 plate around it (defaultsideoverlap), which the model's perimeter term "
             "already holds as well.", "",
             "The lines of the kit's Magic rules (sky130A.tech, the first of each in its extract section) that "
             "decide it:", "", "```"] + quoted + ["```", ""]

    # the leaves and the whole, with each unit's extra taken off its plates
    leaves = ["bootstrap_switch", "sampling_network", "input_stage", "output_stage", "bias_network"]
    (folder / "leaves").mkdir()
    lines = ["include = \"runs/runs.toml\"", ""]
    removed_all, included = {}, []
    for leaf, text in extract("signoff/rietrackhold.toml", leaves).items():
        corrected, removed = extraction.remove_excess(text, excess)
        (folder / "leaves" / f"{leaf}.spice").write_text(corrected)
        removed_all.update({(leaf,) + key: value for key, value in removed.items()})
        # signoff takes a cell's own extraction only with half of Magic's wiring in it; a leaf whose wiring
        # is mostly the extra is included as it is, which is safe while no bench probes inside it
        kept = sum(extraction.read(corrected)[1].values()) / sum(extraction.read(text)[1].values())
        key = "extracted" if kept > 0.55 else "netlist"
        if key == "netlist":
            included.append(f"{leaf} ({100 * kept:.0f} % of its wiring left)")
        lines += ["[[cell]]", f'name = "{leaf}"', f'layout = "build/gds/{leaf}.gds"', 'parasitics = "c"',
                  f'{key} = "build/runs/mim/leaves/{leaf}.spice"', ""]
    (folder / "corrected.toml").write_text("\n".join(lines))
    whole = extract("signoff/trackhold.toml", ["trackhold"])["trackhold"]
    _, before, _ = extraction.read(whole)
    _, after, _ = extraction.read(extraction.remove_excess(whole, excess)[0])

    def total(capacitors, net):
        return sum(value for ends, value in capacitors.items() if net in ends) * 1e15

    rows += ["| whole track-and-hold, net | wiring as extracted (fF) | with the extra removed (fF) | budget (fF) |",
             "|---|---|---|---|"]
    for net, budget in {"x": 60, "xout_gp": 20, "xout_gn": 20, "xin_d1": 20, "xin_d2": 20}.items():
        rows.append(f"| {net} | {total(before, net):.1f} | {total(after, net):.1f} | {budget} |")
    largest_pairs = sorted(removed_all.items(), key=lambda item: -item[1])[:6]
    rows += ["", "Largest removals in the leaves: " + ", ".join(
        f"{leaf} {first}-{second} {value * 1e15:.1f} fF" for (leaf, first, second), value in largest_pairs) + ".", ""]

    # the rows that the extra moves, on Magic's netlists and on the corrected ones
    corners = ["tt", "ss_hot", "ff_cold", "ss_cold"]
    configs = {"Magic": EXTRACTED, "extra removed": "build/runs/mim/corrected.toml"}
    tags = {"Magic": "mim_magic", "extra removed": "mim_removed"}
    jobs = [(config, bench, corner, tags[label])
            for label, config in configs.items() for bench in MIM_BENCHES for corner in corners]
    results = iter(parallel(jobs))
    found = {(label, bench, corner): next(results) for label in configs for bench in MIM_BENCHES for corner in corners}
    rows += ["| bench | figure | limit | corner | Magic's netlists | extra removed | change |", "|---|---|---|---|---|---|---|"]
    missed = []
    for bench, (name, unit, limit) in MIM_BENCHES.items():
        for corner in corners:
            plain, corrected = (value(found[(label, bench, corner)], name) for label in configs)
            change = (f"{corrected - plain:+.3f}" if not isinstance(plain, Exception) and not isinstance(corrected, Exception)
                      and plain is not None and corrected is not None else "-")
            rows.append(f"| {bench} | {name} ({unit}) | {limit} | {corner} | {cell(plain, '{:.3f}')} | "
                        f"{cell(corrected, '{:.3f}')} | {change} |")
            bound = float(limit.split()[-1])
            if isinstance(corrected, Exception) or corrected is None or \
                    (corrected > bound if limit.startswith("at most") else corrected < bound):
                missed.append(f"{bench} at {corner}")
    extras = [("noise", "ktc_uv", "kT/C (uV)"), ("noise", "opamp_hold_uv", "op-amp in hold (uV)"),
              ("noise", "opamp_track_uv", "op-amp in track (uV)"), ("step", "settle_up_time_ns", "settling up (ns)"),
              ("step", "settle_down_time_ns", "settling down (ns)"), ("step", "slew_up_v_per_us", "slew up (V/us)")]
    rows += ["", "| term | corner | Magic's netlists | extra removed |", "|---|---|---|---|"]
    for bench, name, label in extras:
        for corner in corners:
            plain, corrected = (value(found[(label, bench, corner)], name) for label in configs)
            rows.append(f"| {label} | {corner} | {cell(plain)} | {cell(corrected)} |")
    rows += ["", "Every leaf is simulated from its extracted layout (C only). \"Magic's netlists\" is "
             "runs/extracted.toml as `signoff extract` writes them; \"extra removed\" is the same netlists with "
             "each MIM unit's lone-unit extra taken off the capacitance between its plates, passed to signoff "
             "as the cells' own extraction" + (", except " + ", ".join(included) + ", which is included as a "
             "netlist because signoff takes its own extraction only with at least half of Magic's wiring"
             if included else "") + "."]
    write("mim", rows)
    if missed:
        raise RunFailed("with the extra removed these miss their rows: " + ", ".join(missed))


PSRR = ["psrr_10k_db", "psrr_100k_db", "psrr_1meg_db", "psrr_10meg_db"]


def quiet_output_stage(tag, corner):
    # the deck's own breakdown at out = 0.9 V: rejection with the output stage's supply branch kept quiet
    log = BUILD / "out" / f"{tag}.supply.{corner}" / "spec" / "supply" / corner / "run.log"
    found = re.search(r"^level 0\.9 V: output stage supply quiet, ([-0-9.e+]+) dB at 100 kHz, ([-0-9.e+]+) dB at 1 MHz",
                      log.read_text(errors="replace") if log.exists() else "", re.M)
    return (float(found.group(1)), float(found.group(2))) if found else (None, None)


def supply():
    corners = ["tt", "ss_hot", "ff_cold", "ss_cold"]
    rows = ["| corner | " + " | ".join(f"{name} (dB)" for name in PSRR) +
            " | output stage quiet, 100 kHz / 1 MHz (dB) |", "|---" * (len(PSRR) + 2) + "|"]
    results = parallel([(EXTRACTED, "supply", corner, "supply") for corner in corners] +
                       [(EXTRACTED, "ripple_tone", "tt", "supply")])
    for corner, values in zip(corners, results):
        quiet = quiet_output_stage("supply", corner)
        rows.append(f"| {corner} | " + " | ".join(cell(value(values, name)) for name in PSRR) +
                    f" | {cell(quiet[0])} / {cell(quiet[1])} |")
    rows += ["", "Every leaf extracted from its layout (C only), worst of out at 0.4, 0.9 and 1.4 V. The last column "
             "is the same deck with the output stage's supply branch held quiet, out at 0.9 V.", ""]

    # the held samples carry the change of the coupled ripple from the sampling instant to the read instant
    ripple, frequency, delay = 10e-3, 312.5e3, timing.READ_DELAY + timing.SAMPLE_LEAD
    curve = BUILD / "out" / "supply.supply.tt" / "spec" / "supply" / "tt" / "supply_0.9"
    tone = results[-1]
    if isinstance(tone, Exception) or not curve.exists():
        rows.append(f"Ripple on a held tone at tt: failed ({tone if isinstance(tone, Exception) else 'no curve at tt'}).")
    else:
        swept, (rejection,) = read_wrdata(curve, 1)
        at = float(np.interp(math.log10(frequency), np.log10(swept), rejection))
        predicted = ripple * 10 ** (-at / 20) * 2 * abs(math.sin(math.pi * frequency * delay))
        rows += ["| held tone at tt, 10 mV at 312.5 kHz on vdd | ripple in the held samples (uV) | SFDR (dB) |",
                 "|---|---|---|",
                 f"| tone bench with ripple (ripple_tone) | {cell(value(tone, 'ripple_uv'))} | {cell(value(tone, 'sfdr_db'))} |",
                 f"| from the rejection in hold, {at:.2f} dB at 312.5 kHz, times 2 sin(pi f {delay * 1e9:.0f} ns) | "
                 f"{predicted * 1e6:.2f} | |", ""]

    # attempts on the path from vdd to out, each against the same schematic
    variants = {
        "as drawn": [],
        "no C_NM (the coupling path, not a design option)": [("input_stage.spice", r"^xcnm[12] .*\n", "")],
        "1 pF from gp to vdd": [("output_stage.spice", r"^(xcm2d .*)$",
                                 r"\1\nxcgp_supply vdd gp sky130_fd_pr__cap_mim_m3_1 w=22.35 l=22.35")],
        "pcas decoupled to vss": [("bias_network.spice", r"^xcd_pc([1-4]) vdd pcas ", r"xcd_pc\1 pcas vss ")],
    }
    jobs = [("supply", "ss_hot"), ("noise", "ss_hot"), ("loop_hold", "ss_hot"), ("loop_track", "ss_hot"),
            ("loop_hold", "ff_cold"), ("loop_track", "ff_cold")]
    tags = {label: "supply_" + re.sub(r"\W+", "_", label.split(" (")[0]).strip("_") for label in variants}
    configs = {label: variant(tags[label], edits) for label, edits in variants.items()}
    results = iter(parallel([(configs[label], bench, corner, tags[label]) for label in variants for bench, corner in jobs]))
    rows += ["| attempt | " + " | ".join(f"{name} (dB)" for name in PSRR) + " | output stage quiet, 100 kHz (dB) | "
             "noise (uV) | hold margin ss_hot / ff_cold (deg) | track margin ss_hot / ff_cold (deg) |",
             "|---" * (len(PSRR) + 5) + "|"]
    for label in variants:
        found = {job: next(results) for job in jobs}
        rejection = found[("supply", "ss_hot")]
        rows.append(f"| {label} | " + " | ".join(cell(value(rejection, name)) for name in PSRR) +
                    f" | {cell(quiet_output_stage(tags[label], 'ss_hot')[0])} | "
                    f"{cell(value(found[('noise', 'ss_hot')], 'noise_uv'), '{:.1f}')} | "
                    f"{cell(value(found[('loop_hold', 'ss_hot')], 'pm_deg'), '{:.1f}')} / "
                    f"{cell(value(found[('loop_hold', 'ff_cold')], 'pm_deg'), '{:.1f}')} | "
                    f"{cell(value(found[('loop_track', 'ss_hot')], 'pm_deg'), '{:.1f}')} / "
                    f"{cell(value(found[('loop_track', 'ff_cold')], 'pm_deg'), '{:.1f}')} |")
    rows += ["", "Attempts at ss_hot unless named, on the schematic without wiring."]
    write("supply", rows)


MAKE = {"noise": "make run-noise", "track_step": "make run-track_step", "stress": "make run-stress",
        "cnm": "make run-cnm", "fold_edge": "make run-fold", "crossings": "make run-crossings",
        "coupling": "make run-coupling", "mismatch": "make run-mismatch",
        "tradeoff": "make run-tradeoff", "wiring": "make run-wiring", "r3": "make run-r3", "pz": "make run-pz",
        "shield": "make run-shield", "mim": "make run-mim", "supply": "make run-supply"}

RUNS = {"supply": supply, "mim": mim, "shield": shield, "pz": pz, "r3": r3, "wiring": wiring, "tradeoff": tradeoff, "mismatch": mismatch, "coupling": coupling, "noise": noise, "track_step": track_step, "stress": stress, "cnm": cnm, "fold": fold, "crossings": crossings}


def main():
    parser = argparse.ArgumentParser(description="runs of the design review, recorded under runs/")
    parser.add_argument("run", choices=sorted(RUNS))
    arguments = parser.parse_args()
    try:
        RUNS[arguments.run]()
    except RunFailed as problem:
        sys.exit(f"review: {problem}")


if __name__ == "__main__":
    main()
