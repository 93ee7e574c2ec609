#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure.review import (BUILD, CONFIG, DRAWN, NO_SHIELD, RunFailed, capacitance, cell, drawn,  # noqa: E402
                            main, parallel, value, variant, write)

SOURCE = "simulations of the schematic and of the extracted whole track-and-hold"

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
             "(runs/coupling.py, HOLD_WIRE). The error is the worst of the five levels of the function bench; "
             "x to hold is Magic's C-only extraction of each layout."]
    write("coupling", rows, SOURCE)


if __name__ == "__main__":
    main("function error against coupling from x to the hold wire", coupling)
