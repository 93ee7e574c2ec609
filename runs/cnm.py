#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure.review import cell, main, parallel, value, variant, write  # noqa: E402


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


if __name__ == "__main__":
    main("capacitance at x, hold margin and settling against the negative Miller capacitors", cnm)
