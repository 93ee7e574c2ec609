#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import timing
from measure.sampling import sample
from measure.spectrum import amplitude, sfdr_db
from measure.waveform import read_wrdata, run_file

# 312.5 kHz in a 64-point record at 2 MS/s
RIPPLE_BIN = 10


def main():
    time, (out,) = read_wrdata(run_file("tone.dat"), 1)
    samples = sample(time, out, [timing.read_instant(n) for n in timing.TONE_EDGES])[timing.TONE_SKIP:]
    print(f"ripple_uv = {amplitude(samples, RIPPLE_BIN) * 1e6:.2f}")
    print(f"sfdr_db = {sfdr_db(samples, timing.TONE_BIN):.2f}")


if __name__ == "__main__":
    main()
