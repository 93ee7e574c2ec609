#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure.review import EXTRACTED, cell, main, parallel, value, write  # noqa: E402

SOURCE = "simulations with every leaf extracted from its layout, and the model fitted to them"


def r3():
    corners = ["tt", "ss_hot"]
    results = parallel([(EXTRACTED, "r3_tone", corner, "r3") for corner in corners])
    rows = ["| corner | source | HD2 at 468.75 kHz, 1 Vpp (dBc) | HD2 at 968.75 kHz, 0.9 Vpp (dBc) | rise (dB) |",
            "|---|---|---|---|---|"]
    for corner, values in zip(corners, results):
        for source in ("transistor", "model"):
            if isinstance(values, Exception):
                rows.append(f"| {corner} | {source} | failed: {values} | | |")
                continue
            rows.append(f"| {corner} | {source} | {values[f'{source}_low_hd2_dbc']:.1f} | "
                        f"{values[f'{source}_high_hd2_dbc']:.1f} | {values[f'{source}_hd2_rise_db']:+.1f} |")
    rows += ["", "| corner | model minus transistor HD2 at 968.75 kHz, magnitude (dB) |", "|---|---|"]
    for corner, values in zip(corners, results):
        rows.append(f"| {corner} | {cell(value(values, 'high_hd2_delta_db'))} |")
    write("r3", rows, SOURCE)


if __name__ == "__main__":
    main("HD2 of the transistors and of the model at two tones", r3)
