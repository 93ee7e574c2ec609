#!/usr/bin/env python3
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure.review import BUILD, RunFailed, cell, main, parallel, value, variant, write  # noqa: E402

SIGNOFF = "signoff/rietrackhold.toml"
SOURCE = ("simulations of the schematic (the attempts) and of the leaves extracted from their layouts "
          "(the switch as drawn)")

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

    write("stress", rows, SOURCE)


if __name__ == "__main__":
    main("switch stress of the attempted switches and of the switch as drawn", stress)
