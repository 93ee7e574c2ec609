#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure.review import EXTRACTED, cell, main, parallel, value, write  # noqa: E402

SOURCE = "simulations with every leaf extracted from its layout"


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
    write("crossings", rows, SOURCE)


if __name__ == "__main__":
    main("the main rows at the crossed corners, every leaf extracted", crossings)
