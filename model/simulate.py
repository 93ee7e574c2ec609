import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

MODEL = Path(__file__).resolve().parent

# Keys of the parameters dict, each a parameter of the trackhold module
# (SI units):
#   c0 c1 c2 c3          static curve of u = vin - vcm after a mid-scale sample
#                        (V, V/V, 1/V, 1/V^2)
#   m1 m2 m3             added by the previous sample's u (V/V, 1/V, 1/V^2)
#   rsource r0 r1 r2     source resistance and Ron(u) = r0 + r1 u + r2 u^2
#                        (ohm, ohm/V, ohm/V^2)
#   rslope               Ron's change with dvin/dt (ohm s/V)
#   cs                   sampling capacitance (F)
#   a11 a12 a21 a22      hold loop state matrix A
#   b1 b2                input vector B
#   c_1 c_2              output vector C, named apart from the static curve
#   d                    feedthrough D
#   sr_up sr_down        slew rates of the loop reference (V/s)
#   sigma                noise added to every sample (V rms)
#   track_offset         output during track, relative to vcm (V)
#   dt                   time step (s)
KEYS = ("c0", "c1", "c2", "c3", "m1", "m2", "m3", "rsource", "r0", "r1", "r2", "rslope", "cs",
        "a11", "a12", "a21", "a22", "b1", "b2", "c_1", "c_2", "d",
        "sr_up", "sr_down", "sigma", "track_offset", "dt")


class ModelError(RuntimeError):
    pass


def run_model(parameters, work, frequency, amplitude, points, skip=2,
              read_delay=240e-9, offset=0.9, seed=1):
    missing = [key for key in KEYS if key not in parameters]
    unknown = sorted(set(parameters) - set(KEYS))
    if missing or unknown:
        raise KeyError(f"missing parameters {missing}, unknown {unknown}")
    values = {key: float(parameters[key]) for key in KEYS}
    settings = {"frequency": float(frequency), "amplitude": float(amplitude),
                "offset": float(offset), "read_delay": float(read_delay),
                "step": values["dt"]}
    if not all(map(math.isfinite, [*values.values(), *settings.values()])):
        raise ValueError("a parameter or setting is not finite")
    if points < 1 or skip < 0:
        raise ValueError(f"{points} points after {skip} skipped")

    # The stimulus is updated on the dt grid and the model steps half a step
    # off it, so dt must split 1 ns evenly into even picoseconds.
    picoseconds = round(values["dt"] * 1e12)
    if (picoseconds < 2 or picoseconds % 2 or 1000 % picoseconds
            or not math.isclose(values["dt"] * 1e12, picoseconds)):
        raise ValueError(f"dt of {values['dt']} s does not divide 1 ns into "
                         "even picoseconds")

    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    lines = [f"  defparam trackhold_tb.model.{key} = {value!r};"
             for key, value in values.items()]
    lines.append(f"  defparam trackhold_tb.model.seed = {int(seed)};")
    (work / "parameters.sv").write_text(
        "`timescale 1ns/1ps\n\nmodule trackhold_parameters;\n"
        + "\n".join(lines) + "\nendmodule\n")

    samples = work / "samples.txt"
    samples.unlink(missing_ok=True)
    _run(["iverilog", "-g2012", "-o", "trackhold.vvp",
          "-s", "trackhold_tb", "-s", "trackhold_parameters",
          str(MODEL / "trackhold.sv"), str(MODEL / "trackhold_tb.sv"),
          "parameters.sv"], work)
    _run(["vvp", "-n", "trackhold.vvp", f"+file={samples.name}",
          f"+points={int(points)}", f"+skip={int(skip)}",
          *(f"+{name}={value!r}" for name, value in settings.items())], work)
    return read_samples(samples, skip + points)[skip:]


def read_samples(path, count):
    if not path.is_file():
        raise ModelError(f"{path} was not written")
    lines = path.read_text().splitlines()
    if len(lines) != count:
        raise ModelError(f"{path} holds {len(lines)} lines, expected {count}")
    try:
        values = np.array([float(line) for line in lines])
    except ValueError as error:
        raise ModelError(f"{path}: {error}") from error
    if not np.isfinite(values).all():
        raise ModelError(f"{path} holds a value that is not finite")
    return values


def _run(command, work):
    if shutil.which(command[0]) is None:
        raise ModelError(f"{command[0]} is not on PATH")
    result = subprocess.run(command, cwd=work, capture_output=True, text=True,
                            timeout=600)
    output = (result.stdout + result.stderr).strip()
    if result.returncode or re.search(r"\b(error|fatal)\b", output, re.I):
        raise ModelError(f"{command[0]} exited with {result.returncode}: "
                         f"{output}")
