#!/usr/bin/env python3
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure.raw import read_raw  # noqa: E402
from measure.review import BUILD, ROOT, RunFailed, cell, main, parallel, value, write  # noqa: E402

SIGNOFF = "signoff/rietrackhold.toml"
SOURCE = "simulations with every leaf extracted from its layout"
CORNERS = ["tt", "ss_hot", "ff_cold", "ss_cold"]
# a switch counts as closed while its gate is this far above the lower of its two terminals
ON_V = 0.5
# the first period settles from the operating point; later ones are measured
FROM = 480e-9
# each switch by its gate and its two terminals
SWITCHES = {
    "reset": ("xsample.reset_gate", "out", "x"),
    "input": ("xinput.gate", "xinput.source", "bottom"),
    "flip": ("xsample.xflip_gate", "out", "bottom"),
}
# (event, switch, closing, phase, rising edge of the phase)
EVENTS = [
    ("reset switch closes after hold falls", "reset", True, "hold", False),
    ("flip switch opens after hold falls", "flip", False, "hold", False),
    ("input switch closes after track rises", "input", True, "track", True),
    ("reset switch opens after track_early falls", "reset", False, "track_early", False),
    ("input switch opens after track_early falls", "input", False, "track_early", False),
    ("flip switch closes after hold rises", "flip", True, "hold", True),
]
# the stress figures compared between the deck's 50 ps step limit and 20 ps
FIGURES = ["stress_v", "stress_reset_v", "stress_thick_v", "junction_v"]
STEP_CORNERS = ["ff_cold", "ss_cold"]


def changes(time, state, rising):
    step = np.diff(state.astype(int))
    return time[1:][step == (1 if rising else -1)]


def record(tag, corner):
    folders = sorted((BUILD / "out" / f"{tag}.stress.{corner}" / "spec" / "stress").glob(f"{corner}*"))
    if not folders:
        raise RunFailed(f"stress at {corner} ({tag}) left no run folder")
    names, columns = read_raw(folders[0] / "stress.raw")
    nets = {name: column for name, column in zip(names, columns)}
    return columns[0], lambda net: nets[f"v({net})"]


def timing(corner):
    time, net = record("switch_timing", corner)
    supply = net("vdd").max()
    closed = {switch: net(gate) - np.minimum(net(first), net(second)) > ON_V
              for switch, (gate, first, second) in SWITCHES.items()}
    delays = {}
    for event, switch, closing, phase, rising in EVENTS:
        edges = changes(time, net(phase) > supply / 2, rising)
        moves = changes(time, closed[switch], closing)
        found = []
        for edge in edges[edges > FROM]:
            after = moves[(moves > edge - 1e-9) & (moves < edge + 60e-9)]
            if len(after):
                found.append((after[0] - edge) * 1e9)
        if not found:
            raise RunFailed(f"{corner}: no '{event}' found")
        delays[event] = found
    # in each period, the flip switch opening against the reset switch closing
    falls = changes(time, net("hold") > supply / 2, False)
    order = []
    for edge in falls[falls > FROM]:
        reset = changes(time, closed["reset"], True)
        flip = changes(time, closed["flip"], False)
        reset, flip = reset[(reset > edge) & (reset < edge + 20e-9)], flip[(flip > edge) & (flip < edge + 20e-9)]
        if len(reset) and len(flip):
            level = net("out")[np.searchsorted(time, edge)]
            order.append((level, (flip[0] - reset[0]) * 1e9))
    return delays, order


def switch_timing():
    # the deck with the step limit of 20 ps that it had before, in a configuration of its own
    deck = (ROOT / "benches" / "stress.sp").read_text()
    if "\ntran 20p 1.55u 0 50p\n" not in deck:
        raise RunFailed("benches/stress.sp no longer steps at 50 ps at most")
    folder = BUILD / "variants" / "stress_20ps"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "stress.sp").write_text(deck.replace("\ntran 20p 1.55u 0 50p\n", "\ntran 20p 1.55u 0 20p\n"))
    config = (ROOT / SIGNOFF).read_text()
    if 'deck = "benches/stress.sp"' not in config:
        raise RunFailed(f"{SIGNOFF} has no stress deck")
    fine = folder.parent / "stress_20ps.toml"
    fine.write_text(config.replace('deck = "benches/stress.sp"', f'deck = "{(folder / "stress.sp").relative_to(ROOT)}"'))

    jobs = [(SIGNOFF, "stress", corner, "switch_timing") for corner in CORNERS]
    jobs += [(str(fine.relative_to(ROOT)), "stress", corner, "stress_20ps") for corner in STEP_CORNERS]
    results = parallel(jobs)
    drawn = dict(zip(CORNERS, results))

    rows = ["| event | " + " | ".join(CORNERS) + " |", "|---" * (len(CORNERS) + 1) + "|"]
    measured = {}
    for corner in CORNERS:
        if isinstance(drawn[corner], Exception):
            raise RunFailed(f"stress at {corner}: {drawn[corner]}")
        measured[corner] = timing(corner)
    for event, *_ in EVENTS:
        rows.append(f"| {event} (ns) | " + " | ".join(
            f"{min(measured[corner][0][event]):.2f} to {max(measured[corner][0][event]):.2f}" for corner in CORNERS) + " |")
    rows += ["", f"A switch counts as closed while its gate is {ON_V} V above the lower of its two terminals; delays from "
             "the phase crossing vdd/2, every period after the first.", "",
             "| corner | out at the hold's fall (V) | flip switch opens after the reset switch closes (ns) |", "|---|---|---|"]
    for corner in CORNERS:
        for level, delay in measured[corner][1]:
            rows.append(f"| {corner} | {level:.2f} | {delay:.2f} |")

    rows += ["", "| corner | step limit | " + " | ".join(f"{name} (V)" for name in FIGURES) + " |",
             "|---" * (len(FIGURES) + 2) + "|"]
    for corner, fine_result in zip(STEP_CORNERS, results[len(CORNERS):]):
        for label, found in (("50 ps (as in the deck)", drawn[corner]), ("20 ps", fine_result)):
            rows.append(f"| {corner} | {label} | " + " | ".join(cell(value(found, name), "{:.4f}") for name in FIGURES) + " |")
    rows += ["", f"The stress bench of {SIGNOFF}, every leaf extracted, with the step limit of its transient at 50 ps "
             "and at 20 ps."]
    write("switch_timing", rows, SOURCE)


if __name__ == "__main__":
    main("switch timing over the corners, and the stress figures at two step limits", switch_timing)
