#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure.review import (BUILD, DRAWN, NO_SHIELD, RunFailed, capacitance, cell, drawn, main,  # noqa: E402
                            parallel, value, write)

SOURCE = "simulations of the extracted whole track-and-hold"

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
             "the top-level layout script (NO_SHIELD in measure/review.py, SLOTTED in runs/shield.py). The limits "
             "are 5 mV, 0.5 mV at 180 ns and 62 dB."]
    write("shield", rows, SOURCE)


if __name__ == "__main__":
    main("rows of the extracted whole track-and-hold with and without the metal 5 shield over x", shield)
