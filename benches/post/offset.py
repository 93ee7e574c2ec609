#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from measure.sampling import held_errors_mv
from measure.waveform import read_wrdata, run_file

# the third hold edge, after two periods of settling from the operating point
EDGE = 3


def main():
    try:
        time, (out, vin) = read_wrdata(run_file("levels.dat"), 2)
        error = held_errors_mv(time, out, vin, [EDGE])[EDGE]
    except ValueError as problem:
        sys.exit(f"offset: {problem}")
    print(f"offset_mv = {error:.4f}")


if __name__ == "__main__":
    main()
