from measure import timing
from measure.sampling import sample


def settling_error_mv(time, out, edge, long_edge):
    if long_edge <= edge:
        raise ValueError(f"long hold edge {long_edge * 1e6:.4f} us does not "
                         f"follow the hold edge {edge * 1e6:.4f} us")
    early, final = sample(time, out, [
        edge + timing.SETTLE_DELAY,
        long_edge + timing.LONG_HOLD - timing.FINAL_LEAD,
    ])
    return abs(early - final) * 1e3


def step_errors_mv(time, out):
    return {
        "up": settling_error_mv(time, out, timing.STEP_UP_EDGE,
                                timing.STEP_UP_LONG_EDGE),
        "down": settling_error_mv(time, out, timing.STEP_DOWN_EDGE,
                                  timing.STEP_DOWN_LONG_EDGE),
    }
