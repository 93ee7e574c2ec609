#!/usr/bin/env python3
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import timing
from measure.sampling import sample
from measure.waveform import read_wrdata
from model.fit import Corner, FitError, fit, run_tone, spectrum
from model.simulate import ModelError

TONE_LINE = "vsig sig 0 sin(0.9 0.5 468.75k)"
TONES = {"low": (468.75e3, 0.5, 15), "high": (968.75e3, 0.45, 31)}


def transistor_tone(corner, name):
    frequency, amplitude, _ = TONES[name]
    body = corner.bench_body("benches/tone.sp")
    if TONE_LINE not in body:
        raise FitError("the tone bench's signal line has changed")
    body = body.replace(TONE_LINE, f"vsig sig 0 sin(0.9 {amplitude} {frequency})")
    folder, _ = corner.simulate(f"transistors_{name}", f"tone at {frequency} Hz", body)
    time, (out,) = read_wrdata(folder / "tone.dat", 1)
    return sample(time, out, [timing.read_instant(n) for n in timing.TONE_EDGES])[timing.TONE_SKIP:]


def main():
    try:
        corner = Corner()
        with ThreadPoolExecutor(max_workers=3) as pool:
            runs = {name: pool.submit(transistor_tone, corner, name) for name in TONES}
            parameters, _ = pool.submit(fit, corner).result()
            transistors = {name: spectrum(run.result(), TONES[name][2]) for name, run in runs.items()}
        model = {}
        for name, (frequency, amplitude, tone_bin) in TONES.items():
            samples = run_tone(parameters, corner.folder / f"model_{name}", corner.seed,
                               frequency=frequency, amplitude=amplitude)
            model[name] = spectrum(samples, tone_bin)
    except (FitError, ModelError, KeyError, ValueError) as error:
        sys.exit(f"r3: {error}")

    for source, results in (("transistor", transistors), ("model", model)):
        for name, values in results.items():
            print(f"{source}_{name}_hd2_dbc = {values['hd2']:.4f}")
            print(f"{source}_{name}_sfdr_db = {values['sfdr']:.4f}")
        print(f"{source}_hd2_rise_db = {results['high']['hd2'] - results['low']['hd2']:.4f}")
    print(f"high_hd2_delta_db = {abs(model['high']['hd2'] - transistors['high']['hd2']):.4f}")


if __name__ == "__main__":
    main()
