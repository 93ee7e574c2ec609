#!/usr/bin/env python3
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure.review import cell, main, miller, parallel, value, variant, write  # noqa: E402


def resize(cell, instance, width, length):
    # a transistor's width and length, with junctions drawn 0.29 um deep as in the cells
    area, perimeter = 0.29 * width, 2 * width + 0.58
    return (f"{cell}.spice", rf"^({instance} .*sky130_fd_pr__[np]fet_01v8) w=\S+ l=\S+ ad=\S+ as=\S+ pd=\S+ ps=\S+",
            rf"\1 w={width:g} l={length:g} ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}")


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


if __name__ == "__main__":
    main("slew, settling, noise and margins of first-stage and Miller variants at ss_hot", tradeoff)
