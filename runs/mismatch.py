#!/usr/bin/env python3
import math
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure.review import BUILD, ROOT, WORKERS, RunFailed, figures, main, write  # noqa: E402

SOURCE = "simulations with every leaf extracted from its layout"


def mismatch():
    # the function bench over the offset row's 30 seeds; injection depends on the input, so the
    # mid-scale offset row alone does not show the spread at the ends of the range
    corners = ["ss_hot", "ff_cold"]
    levels = {3: 0.4, 7: 0.9, 11: 1.4}
    out = BUILD / "out" / "mismatch"
    command = ["signoff", "sim", "runs/mismatch.toml", "function", "--corner", ",".join(corners),
               "--samples", "30", "-j", str(WORKERS), "--out", str(out)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise RunFailed(f"mismatch run failed: {(result.stdout + result.stderr).strip()[-300:]}")
    rows = ["| corner | input (V) | samples | mean error (mV) | sigma (mV) | worst (mV) |", "|---|---|---|---|---|---|"]
    for corner in corners:
        folders = sorted((out / "spec" / "function").glob(f"{corner}_sample_*"))
        if len(folders) != 30:
            raise RunFailed(f"mismatch at {corner}: {len(folders)} sample folders, not 30")
        values = [figures(folder) for folder in folders]
        for edge, level in levels.items():
            name = f"edge_{edge}_error_mv"
            errors = [found[name] for found in values if name in found]
            if len(errors) != len(folders):
                raise RunFailed(f"mismatch at {corner}: {name} missing in {len(folders) - len(errors)} samples")
            mean = sum(errors) / len(errors)
            sigma = math.sqrt(sum((error - mean) ** 2 for error in errors) / (len(errors) - 1))
            worst_error = max(errors, key=abs)
            rows.append(f"| {corner} | {level:.1f} | {len(errors)} | {mean:.3f} | {sigma:.3f} | {worst_error:.3f} |")
    rows += ["", "The error is the held output at the read instant minus the input at the sampling instant."]
    write("mismatch", rows, SOURCE)


if __name__ == "__main__":
    main("held error over 30 mismatch samples at three input levels", mismatch)
