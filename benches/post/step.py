#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

# started as a script from the project root, which is then not on the path
sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from measure.sampling import worst
from measure.settling import step_errors_mv, step_slews_v_per_us, step_times_ns
from measure.waveform import read_wrdata, run_file


def main():
    argparse.ArgumentParser(
        description="settling error of the step bench, worst direction").parse_args()

    try:
        time, (out,) = read_wrdata(run_file("step.dat"), 1)
        errors = step_errors_mv(time, out)
        times = step_times_ns(time, out)
        slews = step_slews_v_per_us(time, out)
    except ValueError as error:
        sys.exit(f"step: {error}")

    print(f"settle_error_mv = {worst(errors)[1]:.4f}")
    for direction, error in errors.items():
        print(f"settle_{direction}_error_mv = {error:.4f}")
    for direction, since in times.items():
        if since is None:
            print(f"settle_{direction}_time_ns: outside 0.5 mV at the read instant")
        else:
            print(f"settle_{direction}_time_ns = {since:.1f}")
    for direction, slew in slews.items():
        print(f"slew_{direction}_v_per_us = {slew:.2f}")


if __name__ == "__main__":
    main()
