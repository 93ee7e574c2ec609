#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from model.fit import RECORD, TONE, Corner, FitError, fit, print_parameters, run_record, run_tone, spectrum
from model.simulate import ModelError


def main():
    try:
        corner = Corner()
        parameters, report = fit(corner)
        tone = spectrum(run_tone(parameters, corner.folder / "tone", corner.seed), TONE["bin"])
        record = spectrum(run_record(parameters, corner.folder / "record", corner.seed), RECORD["bin"])
    except (FitError, ModelError, KeyError, ValueError) as error:
        sys.exit(f"model: {error}")

    print_parameters(parameters, report)
    print(f"sfdr_db = {tone['sfdr']:.4f}")
    print(f"hd2_dbc = {tone['hd2']:.4f}")
    print(f"hd3_dbc = {tone['hd3']:.4f}")
    print(f"record_sfdr_db = {record['sfdr']:.4f}")
    print(f"sndr_db = {record['sndr']:.4f}")


if __name__ == "__main__":
    main()
