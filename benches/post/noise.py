#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from measure.noise import block_noise, ignored_nan, ktc, read_values, root_sum_square
from measure.waveform import run_file

OPAMP = "xamp."


def main():
    try:
        capacitance = read_values(run_file("sampling_capacitor.txt"))
        if "cs" not in capacitance:
            raise ValueError("sampling_capacitor.txt has no cs")
        sampled = ktc(capacitance["cs"])
        summaries = {name: read_values(run_file(f"noise_{name}.txt")) for name in ("hold", "track")}
        hold = block_noise(summaries["hold"], OPAMP)
        track = block_noise(summaries["track"], OPAMP)
    except ValueError as problem:
        sys.exit(f"noise: {problem}")

    for name, values in summaries.items():
        for part in ignored_nan(values, OPAMP):
            print(f"noise: {name}: {part} is nan and lies outside the op-amp, so it is not counted", file=sys.stderr)

    print(f"noise_uv = {root_sum_square(sampled, hold, track) * 1e6:.4f}")
    print(f"ktc_uv = {sampled * 1e6:.4f}")
    print(f"opamp_hold_uv = {hold * 1e6:.4f}")
    print(f"opamp_track_uv = {track * 1e6:.4f}")


if __name__ == "__main__":
    main()
