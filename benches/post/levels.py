#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

# started as a script from the project root, which is then not on the path
sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from measure.sampling import held_errors_mv, worst
from measure.waveform import read_wrdata, run_file


def main():
    parser = argparse.ArgumentParser(
        description="held output minus sampled input at the given hold edges")
    parser.add_argument("--edges", type=int, nargs="+", required=True,
                        metavar="N", help="hold edge indices")
    arguments = parser.parse_args()

    try:
        time, (out, vin) = read_wrdata(run_file("levels.dat"), 2)
        errors = held_errors_mv(time, out, vin, arguments.edges)
    except ValueError as error:
        sys.exit(f"levels: {error}")

    print(f"error_mv = {worst(errors)[1]:.4f}")
    for edge, error in errors.items():
        print(f"edge_{edge}_error_mv = {error:.4f}")


if __name__ == "__main__":
    main()
