#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure.review import CONFIG, cell, main, parallel, value, write  # noqa: E402


def fold_edge():
    corners = ["ss_hot", "ss_cold"]
    results = parallel([(CONFIG, "fold_edge", corner, "fold") for corner in corners])
    names = ["fold_a_min_v", "fold_b_min_v", "branch_a_min_ua", "branch_b_min_ua",
             "pfet_min_up_hold_ua", "pfet_min_down_hold_ua", "nfet_min_up_hold_ua", "nfet_min_down_hold_ua",
             "pfet_min_ua", "nfet_min_ua", "pfet_max_ua", "nfet_max_ua"]
    rows = ["| corner | " + " | ".join(names) + " |", "|---" * (len(names) + 1) + "|"]
    for corner, values in zip(corners, results):
        rows.append(f"| {corner} | " + " | ".join(cell(value(values, name), "{:.3f}") for name in names) + " |")
    write("fold_edge", rows)


if __name__ == "__main__":
    main("fold node headroom and output stage currents at ss_hot and ss_cold", fold_edge)
