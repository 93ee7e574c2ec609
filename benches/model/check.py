#!/usr/bin/env python3
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from measure import timing
from measure.sampling import sample
from measure.waveform import read_wrdata
from model.fit import TONE, Corner, FitError, fit, run_tone, spectrum
from model.simulate import ModelError


def transistor_tone(corner):
    folder, _ = corner.simulate("transistors", "tone on transistors",
                                corner.bench_body("benches/tone.sp"))
    time, (out,) = read_wrdata(folder / "tone.dat", 1)
    instants = [timing.read_instant(n) for n in timing.TONE_EDGES]
    return sample(time, out, instants)[timing.TONE_SKIP:]


def main():
    try:
        corner = Corner()
        with ThreadPoolExecutor(max_workers=2) as pool:
            transistors = pool.submit(transistor_tone, corner)
            fitted = pool.submit(fit, corner)
            parameters, _ = fitted.result()
            measured = spectrum(transistors.result(), TONE["bin"])
        modelled = spectrum(run_tone(parameters, corner.folder / "tone", corner.seed), TONE["bin"])
    except (FitError, ModelError, KeyError, ValueError) as error:
        sys.exit(f"model_check: {error}")

    print(f"sfdr_delta_db = {abs(modelled['sfdr'] - measured['sfdr']):.4f}")
    print(f"model_sfdr_db = {modelled['sfdr']:.4f}")
    print(f"transistor_sfdr_db = {measured['sfdr']:.4f}")
    for order in (2, 3):
        print(f"model_hd{order}_dbc = {modelled[f'hd{order}']:.4f}")
        print(f"transistor_hd{order}_dbc = {measured[f'hd{order}']:.4f}")


if __name__ == "__main__":
    main()
