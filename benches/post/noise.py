#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from measure.noise import block_noise, ktc, read_values, root_sum_square
from measure.waveform import run_file

OPAMP = "xamp."


def main():
    try:
        capacitance = read_values(run_file("sampling_capacitor.txt"))
        if "cs" not in capacitance:
            raise ValueError("sampling_capacitor.txt has no cs")
        sampled = ktc(capacitance["cs"])
        hold = block_noise(read_values(run_file("noise_hold.txt")), OPAMP)
        track = block_noise(read_values(run_file("noise_track.txt")), OPAMP)
    except ValueError as problem:
        sys.exit(f"noise: {problem}")

    print(f"noise_uv = {root_sum_square(sampled, hold, track) * 1e6:.4f}")
    print(f"ktc_uv = {sampled * 1e6:.4f}")
    print(f"opamp_hold_uv = {hold * 1e6:.4f}")
    print(f"opamp_track_uv = {track * 1e6:.4f}")


if __name__ == "__main__":
    main()
