#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import numpy as np  # noqa: E402

from measure.review import (BUILD, CONFIG, DRAWN, NO_SHIELD, ROOT, RunFailed, capacitance, cell,  # noqa: E402
                            drawn, main, parallel, value, variant, write)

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

# input levels of the function bench, by the edge that takes each
LEVELS = {3: 0.4, 5: 0.65, 7: 0.9, 9: 1.15, 11: 1.4}
DRAWN_LAYOUT = 'layout = "build/runs/variants/$variant/build/gds/trackhold.gds"'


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
    rows += [""] + reset_switch()
    write("coupling", rows, SOURCE)


def without(netlist, first, second, target):
    # the flat extracted netlist with every capacitor between the two nets left out
    kept = []
    for line in netlist.read_text().splitlines():
        words = line.split()
        if len(words) == 4 and words[0].lower().startswith("c") and sorted(words[1:3]) == sorted((first, second)):
            continue
        kept.append(line)
    target.write_text("\n".join(kept) + "\n")


def reset_switch():
    # the whole as drawn, then its own extraction with the capacitance from out to x taken out
    tag = "reset_drawn"
    define = drawn(tag, [])
    [as_drawn] = parallel([(DRAWN, "function", "tt", tag, None, define)], 1)
    netlist = BUILD / "out" / f"{tag}.function.tt" / "netlists" / "trackhold.spice"
    if not netlist.exists():
        raise RunFailed(f"the whole as drawn left no extracted netlist: {as_drawn}")
    folder = BUILD / "variants" / "reset_uncoupled"
    folder.mkdir(parents=True, exist_ok=True)
    uncoupled_netlist = folder / "trackhold.spice"
    without(netlist, "out", "x", uncoupled_netlist)
    config = (ROOT / DRAWN).read_text()
    if config.count(DRAWN_LAYOUT) != 1:
        raise RunFailed(f"{DRAWN} does not name the drawn whole once")
    config = config.replace(DRAWN_LAYOUT, f'{DRAWN_LAYOUT}\nextracted = "{uncoupled_netlist.relative_to(ROOT)}"')
    path = BUILD / "variants" / "reset_uncoupled.toml"
    path.write_text(config)
    [uncoupled] = parallel([(str(path.relative_to(ROOT)), "function", "tt", "reset_uncoupled", None, define)], 1)

    rows = ["| netlist | out to x (fF) | " + " | ".join(f"{level:.2f} V" for level in LEVELS.values()) +
            " | slope (mV/V) |", "|---|---|" + "---|" * len(LEVELS) + "---|"]
    for label, values, source in (("extracted whole, tt, as drawn", as_drawn, netlist),
                                  ("extracted whole, tt, out to x removed", uncoupled, uncoupled_netlist)):
        errors = [value(values, f"edge_{edge}_error_mv") for edge in LEVELS]
        fitted = [error for error in errors if isinstance(error, float)]
        slope = np.polyfit(list(LEVELS.values()), fitted, 1)[0] if len(fitted) == len(LEVELS) else None
        rows.append(f"| {label} | {cell(capacitance(source, 'out', 'x'), '{:.3f}')} | " +
                    " | ".join(cell(error, "{:.3f}") for error in errors) + f" | {cell(slope, '{:.3f}')} |")
    rows += ["", "The reset switch joins out and x. At the end of track it holds out at x, so a capacitance from "
             "out to x carries no charge. In hold it sits beside Cs in the feedback path and scales the held output "
             "by Cs / (Cs + C), which gives a slope of about -0.48 mV/V for each fF on the 2.1 pF Cs. The level "
             "columns are the held output minus the input (mV) at edges 3, 5, 7, 9 and 11 of the function bench, "
             "and the slope is their least-squares fit against the input. The second row is the same extraction "
             "with the capacitors between out and x deleted, passed to signoff as the cell's own extracted "
             "netlist. Most of what is left as drawn lies between the stripes of the switch's two fingers, which "
             "the kit's generator draws, with x on the middle one."]
    return rows


if __name__ == "__main__":
    main("function error against coupling onto x from the hold wire and from out", coupling)
