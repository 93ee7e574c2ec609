#!/usr/bin/env python3
import argparse
import math
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.netlist import read_subcircuits  # noqa: E402

BUILD = ROOT / "build" / "runs"
CONFIG = "runs/runs.toml"
EXTRACTED = "runs/extracted.toml"
DRAWN = "signoff/rietrackhold.toml"
WORKERS = 6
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


def simulate(config, bench, corner, tag, at=None):
    out = BUILD / "out" / f"{tag}.{bench}.{corner}"
    command = ["signoff", "sim", config, bench, "--corner", corner, "--out", str(out)]
    if at:
        command += ["--at", at]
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
    results = iter(parallel(jobs, workers=2))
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
    drawn = [(DRAWN, "stress", corner, "drawn") for corner in corners] + [(DRAWN, "stress", "ff_cold", "drawn_hot", HOT)]
    drawn += [(DRAWN, "loop_track", corner, "drawn") for corner in corners]
    drawn += [(DRAWN, "tone", corner, "drawn") for corner in ("tt", "ss_hot", "ss_cold")]
    drawn += [(DRAWN, "function", corner, "drawn") for corner in ("tt", "ff_cold")]
    drawn += [(DRAWN, "step", "ss_hot", "drawn"), (DRAWN, "power", "tt", "drawn"), (DRAWN, "model_check", "tt", "drawn")]
    results = iter(parallel(drawn, workers=2))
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
             "rated 5 V.", ""]

    # reset switch, block bench of the sampling network
    results = iter(parallel([(CONFIG, "reset_stress", "ff_cold", "reset"), (CONFIG, "reset_stress", "ff_cold", "reset_hot", HOT)],
                            workers=2))
    rows += ["| sampling network, reset switch | stress_max_v | limit (vdd) |", "|---|---|---|"]
    for label in ("ff, 1.9 V, -40 C", "ff, 1.9 V, 105 C"):
        rows.append(f"| {label} | {cell(value(next(results), 'stress_max_v'), '{:.3f}')} | 1.9 |")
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


def coupling():
    # 10 fF from x to the hold wire, the top-level wiring that no leaf carries yet
    edits = [("sampling_network.spice", r"^(\* estimated wire loads\n)", r"\1cx_hold x hold 10f\n")]
    plain, coupled = parallel([(CONFIG, "function", "tt", "plain"),
                               (variant("x_hold_10f", edits), "function", "tt", "coupled")])
    rows = ["| wiring | function error (mV) |", "|---|---|",
            f"| leaves as drawn in the schematic | {cell(value(plain, 'error_mv'), '{:.3f}')} |",
            f"| plus 10 fF from x to hold | {cell(value(coupled, 'error_mv'), '{:.3f}')} |"]
    write("coupling", rows)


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


MAKE = {"noise": "make run-noise", "track_step": "make run-track_step", "stress": "make run-stress",
        "cnm": "make run-cnm", "fold_edge": "make run-fold", "crossings": "make run-crossings",
        "coupling": "make run-coupling", "mismatch": "make run-mismatch",
        "tradeoff": "make run-tradeoff", "wiring": "make run-wiring", "r3": "make run-r3", "pz": "make run-pz"}

RUNS = {"pz": pz, "r3": r3, "wiring": wiring, "tradeoff": tradeoff, "mismatch": mismatch, "coupling": coupling, "noise": noise, "track_step": track_step, "stress": stress, "cnm": cnm, "fold": fold, "crossings": crossings}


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
