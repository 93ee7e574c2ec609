#!/usr/bin/env python3
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure.waveform import run_file

ROOT = re.compile(r"^\s*(pole|zero)\(\d+\)\s*=\s*(\S+),\s*(\S+)\s*$")


def main():
    roots = {"pole": [], "zero": []}
    for line in run_file("hold_pz.txt").read_text().splitlines():
        match = ROOT.match(line)
        if match:
            roots[match.group(1)].append(complex(float(match.group(2)), float(match.group(3))))
    if not roots["pole"]:
        sys.exit("pz: hold_pz.txt holds no pole")

    poles = roots["pole"]
    band = [pole for pole in poles if 2 * math.pi * 1e6 <= abs(pole) <= 2 * math.pi * 1e8]
    print(f"poles = {len(poles)}")
    print(f"zeros = {len(roots['zero'])}")
    print(f"right_half_plane_poles = {sum(pole.real > 0 for pole in poles)}")
    print(f"complex_poles = {sum(abs(pole.imag) > 0 for pole in poles)}")
    print(f"poles_1_to_100_mhz = {len(band)}")


if __name__ == "__main__":
    main()
