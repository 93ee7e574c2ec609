#!/usr/bin/env python3
import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure.review import BUILD, CONFIG, FIGURE, ROOT, RunFailed, cell, main, parallel, value, variant, write  # noqa: E402

SIGNOFF = "signoff/rietrackhold.toml"
SOURCE = "simulations with every leaf extracted from its layout, and of the schematic for the attempts"
CORNERS = ["tt", "ss_hot", "ff_cold", "ss_cold"]
RAMP_END = 4.9e-6

# reset switch closing at the rise of track_early, as before the phase latch: the latch input of the
# reset_b gate held inactive, and the flip switch on hold itself
AT_TRACK = [
    ("sampling_network.spice", r"^xflip out bottom flip_hold ", "xflip out bottom hold "),
    ("sampling_network.spice", r"^xreset_armn reset_b latch ", "xreset_armn reset_b vss "),
    ("sampling_network.spice", r"^xreset_armp reset_b latch ", "xreset_armp reset_b vss "),
]
# reset switch closing at the fall of hold, flip switch on hold without the delay
AT_HOLD = [("sampling_network.spice", r"^xflip out bottom flip_hold ", "xflip out bottom hold ")]
# a thick pfet beside the reset switch, on while reset_b is low, so that x joins a held output at vdd
# before the flip switch opens
BESIDE = [("sampling_network.spice", r"^(xreset out reset_gate x vss .*)$",
           r"\1\nxreset_p out reset_b x vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58")]
RAILS_ATTEMPTS = {
    "reset switch closed at the rise of track_early": AT_TRACK,
    "reset switch closed at the fall of hold, flip switch on hold": AT_HOLD,
    "reset switch closed at the fall of hold, flip switch on the delayed hold (as drawn)": [],
    "as drawn, with a thick pfet beside the reset switch on reset_b": BESIDE,
}

LVT = "sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58"
RAMP_ATTEMPTS = {
    "as drawn": [],
    "no bleed devices on the boosted tops": [("bootstrap_switch.spice", r"^xbleed .*\n", ""),
                                            ("sampling_network.spice", r"^xreset_bleed .*\n", "")],
    "thin lvt pfets from vdd to each boosted top, gate on the switch gate": [
        ("bootstrap_switch.spice", r"^(xcharge .*)$", r"\1\nxassist boost_top gate vdd boost_top " + LVT),
        ("sampling_network.spice", r"^(xreset_charge .*)$", r"\1\nxreset_assist reset_top reset_gate vdd reset_top " + LVT)],
}


def after_ramp(tag, corner):
    # the powerup record judged again from the end of the ramp on
    folders = sorted((BUILD / "out" / f"{tag}.powerup.{corner}" / "spec" / "powerup").glob(f"{corner}*"))
    if not folders:
        raise RunFailed(f"powerup at {corner} ({tag}) left no run folder")
    result = subprocess.run([sys.executable, "benches/post/stress.py", "--from", str(RAMP_END)], cwd=ROOT,
                            capture_output=True, text=True, env={**os.environ, "SIGNOFF_DIR": str(folders[0])})
    if result.returncode != 0:
        raise RunFailed(f"powerup at {corner} ({tag}) after the ramp: {result.stderr.strip()[-300:]}")
    return {match.group(1): float(match.group(2)) for match in map(FIGURE.match, result.stdout.splitlines()) if match}


def junction():
    benches = ["stress", "stress_rails", "powerup"]
    drawn = [(SIGNOFF, bench, corner, "junction") for bench in benches for corner in CORNERS]
    rails = {label: variant("junction_rails" + str(number), edits)
             for number, (label, edits) in enumerate(RAILS_ATTEMPTS.items())}
    ramps = {label: variant("junction_ramp" + str(number), edits)
             for number, (label, edits) in enumerate(RAMP_ATTEMPTS.items())}
    attempts = [(config, "stress_rails", "ff_cold", "junction_rails" + str(number))
                for number, config in enumerate(rails.values())]
    attempts += [(config, "powerup", "ff_cold", "junction_ramp" + str(number))
                 for number, config in enumerate(ramps.values())]
    results = iter(parallel(drawn + attempts))

    rows = ["| bench | corner | thin oxide (V) | thick oxide (V) | junction (V) | junction after the ramp (V) |",
            "|---|---|---|---|---|---|"]
    for bench in benches:
        for corner in CORNERS:
            found = next(results)
            late = "-"
            if bench == "powerup" and not isinstance(found, Exception):
                try:
                    late = cell(after_ramp("junction", corner).get("junction_v"), "{:.4f}")
                except RunFailed:
                    late = "failed"
            rows.append(f"| {bench} | {corner} | {cell(value(found, 'stress_v'), '{:.4f}')} | "
                        f"{cell(value(found, 'stress_thick_v'), '{:.4f}')} | {cell(value(found, 'junction_v'), '{:.4f}')} | {late} |")
    rows += ["", "Every leaf extracted from its layout (signoff/rietrackhold.toml). The thin-oxide limit is 1.9 V, "
             "the thick-oxide limit 5 V and the junction limit 0.3 V. The powerup bench ramps vdd over 5 us with every "
             f"phase low; its last column judges the same record from {RAMP_END * 1e6:.1f} us on.", ""]

    rows += ["| attempt, inputs at the rails | thin oxide (V) | junction (V) |", "|---|---|---|"]
    for label in rails:
        found = next(results)
        rows.append(f"| {label} | {cell(value(found, 'stress_v'), '{:.4f}')} | {cell(value(found, 'junction_v'), '{:.4f}')} |")
    rows += ["", "| attempt, supply ramp | thin oxide (V) | junction (V) |", "|---|---|---|"]
    for label in ramps:
        found = next(results)
        rows.append(f"| {label} | {cell(value(found, 'stress_v'), '{:.4f}')} | {cell(value(found, 'junction_v'), '{:.4f}')} |")
    rows += ["", f"Attempts on the schematic ({CONFIG}) at ff, 1.9 V, -40 C."]
    write("junction", rows, SOURCE)


if __name__ == "__main__":
    main("switch stress and junction bias at the ends of the range, at the rails and through the supply ramp", junction)
