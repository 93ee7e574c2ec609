import numpy as np

from measure import timing

# instants up to 1 ps past either end are taken, because wrdata rounds the
# time column
END_TOLERANCE = 1e-12


def sample(time, values, instants):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    instants = np.atleast_1d(np.asarray(instants, dtype=float))
    if time.ndim != 1 or time.size < 2 or values.shape != time.shape:
        raise ValueError(f"waveform of {time.size} time points and "
                         f"{values.size} values cannot be sampled")

    outside = ((instants < time[0] - END_TOLERANCE)
               | (instants > time[-1] + END_TOLERANCE))
    if outside.any():
        instant = instants[outside][0]
        raise ValueError(f"instant {instant * 1e6:.4f} us lies outside the record "
                         f"({time[0] * 1e6:.4f} to {time[-1] * 1e6:.4f} us)")

    return np.interp(instants, time, values)


def held_errors_mv(time, out, vin, edges):
    edges = list(edges)
    if not edges:
        raise ValueError("no hold edges given")
    held = sample(time, out, [timing.read_instant(n) for n in edges])
    taken = sample(time, vin, [timing.sample_instant(n) for n in edges])
    return {n: (held[i] - taken[i]) * 1e3 for i, n in enumerate(edges)}


def worst(errors):
    key = max(errors, key=lambda name: abs(errors[name]))
    return key, abs(errors[key])
