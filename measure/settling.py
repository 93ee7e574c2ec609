import numpy as np

from measure import timing
from measure.sampling import sample


def final_value(time, out, long_edge):
    return sample(time, out, [long_edge + timing.LONG_HOLD - timing.FINAL_LEAD])[0]


def settling_error_mv(time, out, edge, long_edge):
    if long_edge <= edge:
        raise ValueError(f"long hold edge {long_edge * 1e6:.4f} us does not "
                         f"follow the hold edge {edge * 1e6:.4f} us")
    early = sample(time, out, [edge + timing.SETTLE_DELAY])[0]
    return abs(early - final_value(time, out, long_edge)) * 1e3


def _hold_window(time, out, edge):
    time = np.asarray(time, dtype=float)
    out = np.asarray(out, dtype=float)
    sample(time, out, [edge, edge + timing.READ_DELAY])
    inside = (time >= edge) & (time <= edge + timing.READ_DELAY)
    return time[inside] - edge, out[inside]


def settling_time_ns(time, out, edge, long_edge):
    # the last instant before the read at which the error still lies outside
    # the band; None when it lies outside at the read itself
    final = final_value(time, out, long_edge)
    since, values = _hold_window(time, out, edge)
    outside = np.abs(values - final) > timing.SETTLE_BAND
    if outside[-1]:
        return None
    if not outside.any():
        return 0.0
    last = np.nonzero(outside)[0][-1]
    # interpolate the crossing into the band
    error = np.abs(values[last:last + 2] - final)
    fraction = (error[0] - timing.SETTLE_BAND) / (error[0] - error[1])
    return (since[last] + fraction * (since[last + 1] - since[last])) * 1e9


def slew_v_per_us(time, out, edge, long_edge):
    return slew_to_final(time, out, edge, final_value(time, out, long_edge))


def slew_to_final(time, out, edge, final):
    since, values = _hold_window(time, out, edge)
    start = values[0]
    if abs(final - start) < 50 * timing.SETTLE_BAND:
        raise ValueError(f"the step at {edge * 1e6:.4f} us is only "
                         f"{abs(final - start) * 1e3:.1f} mV")
    progress = (values - start) / (final - start)
    crossings = []
    for level in (timing.SLEW_LOW, timing.SLEW_HIGH):
        above = np.nonzero(progress >= level)[0]
        if above.size == 0 or above[0] == 0:
            raise ValueError(f"the step at {edge * 1e6:.4f} us never passes "
                             f"{level:.0%} of its swing")
        k = above[0]
        share = (level - progress[k - 1]) / (progress[k] - progress[k - 1])
        crossings.append(since[k - 1] + share * (since[k] - since[k - 1]))
    swing = (timing.SLEW_HIGH - timing.SLEW_LOW) * abs(final - start)
    return swing / (crossings[1] - crossings[0]) / 1e6


STEPS = {"up": (timing.STEP_UP_EDGE, timing.STEP_UP_LONG_EDGE),
         "down": (timing.STEP_DOWN_EDGE, timing.STEP_DOWN_LONG_EDGE)}


def step_errors_mv(time, out):
    return {direction: settling_error_mv(time, out, *edges)
            for direction, edges in STEPS.items()}


def step_times_ns(time, out):
    return {direction: settling_time_ns(time, out, *edges)
            for direction, edges in STEPS.items()}


def step_slews_v_per_us(time, out):
    return {direction: slew_v_per_us(time, out, *edges)
            for direction, edges in STEPS.items()}
