#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure.review import CONFIG, main, miller, parallel, variant, write  # noqa: E402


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


if __name__ == "__main__":
    main("output noise in hold against the Miller capacitance", noise)
