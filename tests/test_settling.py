import math

import numpy as np
import pytest

from measure import timing
from measure.sampling import sample, worst
from measure.settling import (settling_error_mv, settling_time_ns, slew_v_per_us,
                              step_errors_mv, step_slews_v_per_us, step_times_ns)

VCM = 0.9
LONG_EDGES = (8, 18)
HOLD_EDGES = [n for n in range(1, 19) if not 8 < n < 13]


def settling_tail(error_mv, tau):
    return lambda t: error_mv / 1e3 * np.exp(-(t - timing.SETTLE_DELAY) / tau)


def step_record(up_tail, down_tail, stop=11.2e-6):
    time = np.arange(round(stop / 1e-9) + 1) * 1e-9
    out = np.full(time.size, VCM)
    for n in HOLD_EDGES:
        start = timing.edge(n)
        length = timing.LONG_HOLD if n in LONG_EDGES else 245e-9
        level, tail = (1.4, up_tail) if 4 <= n <= 13 else (0.4, down_tail)
        window = (time >= start) & (time < start + length)
        out[window] = level + tail(time[window] - start)
    return time, out


def test_fast_tail_fails():
    time, out = step_record(settling_tail(0.55, 26e-9), settling_tail(0.1, 26e-9))
    error = settling_error_mv(time, out, timing.STEP_UP_EDGE,
                              timing.STEP_UP_LONG_EDGE)
    assert error == pytest.approx(0.55, abs=0.002)
    assert error > 0.5

    # a reference taken at the read instant would pass this waveform
    early, late = sample(time, out, [timing.STEP_UP_EDGE + timing.SETTLE_DELAY,
                                     timing.STEP_UP_EDGE + timing.READ_DELAY])
    assert abs(early - late) * 1e3 < 0.5


def test_slow_tail_fails():
    def tail(t):
        return 1e-3 * np.exp(-t / 300e-9)

    time, out = step_record(settling_tail(0.1, 26e-9), tail)
    error = settling_error_mv(time, out, timing.STEP_DOWN_EDGE,
                              timing.STEP_DOWN_LONG_EDGE)
    assert error == pytest.approx(math.exp(-0.6), abs=0.003)
    assert error > 0.5

    early, late = sample(time, out, [timing.STEP_DOWN_EDGE + timing.SETTLE_DELAY,
                                     timing.STEP_DOWN_EDGE + timing.READ_DELAY])
    assert abs(early - late) * 1e3 < 0.2


def test_small_error_passes():
    time, out = step_record(settling_tail(0.45, 26e-9), settling_tail(0.45, 26e-9))
    errors = step_errors_mv(time, out)
    assert errors["up"] == pytest.approx(0.45, abs=0.002)
    assert errors["down"] == pytest.approx(0.45, abs=0.002)
    assert worst(errors)[1] < 0.5


def test_undershoot_reads_positive():
    time, out = step_record(settling_tail(-0.3, 40e-9), settling_tail(0.2, 40e-9))
    errors = step_errors_mv(time, out)
    assert errors["up"] == pytest.approx(0.3, abs=0.002)
    assert errors["down"] == pytest.approx(0.2, abs=0.002)


@pytest.mark.parametrize("up, down, expected", [
    (0.3, 0.2, "up"),
    (0.2, 0.3, "down"),
])
def test_worst_direction(up, down, expected):
    time, out = step_record(settling_tail(up, 40e-9), settling_tail(down, 40e-9))
    direction, error = worst(step_errors_mv(time, out))
    assert direction == expected
    assert error == pytest.approx(0.3, abs=0.002)


def test_refuses_short_record():
    time, out = step_record(settling_tail(0.3, 40e-9), settling_tail(0.3, 40e-9),
                            stop=10.5e-6)
    with pytest.raises(ValueError, match="outside the record"):
        step_errors_mv(time, out)


def test_refuses_long_hold_first():
    time, out = step_record(settling_tail(0.3, 40e-9), settling_tail(0.3, 40e-9))
    with pytest.raises(ValueError, match="does not follow"):
        settling_error_mv(time, out, timing.STEP_UP_LONG_EDGE,
                          timing.STEP_UP_EDGE)


def test_step_script(post, parse, wrdata, tmp_path):
    time, out = step_record(settling_tail(0.3, 40e-9), settling_tail(-0.45, 40e-9))
    wrdata(tmp_path / "step.dat", time, out)
    result = post("step", tmp_path)
    assert result.returncode == 0, result.stderr
    values = parse(result.stdout)
    assert list(values) == ["settle_error_mv", "settle_up_error_mv",
                            "settle_down_error_mv", "settle_up_time_ns",
                            "settle_down_time_ns", "slew_up_v_per_us",
                            "slew_down_v_per_us"]
    assert values["settle_error_mv"] == pytest.approx(0.45, abs=0.002)
    assert values["settle_up_error_mv"] == pytest.approx(0.3, abs=0.002)
    assert values["settle_down_error_mv"] == pytest.approx(0.45, abs=0.002)


def slewed_step(slew_up, slew_down, tau, delay=10e-9):
    # a linear ramp from vcm at the given rate, then an exponential approach
    # that starts with the ramp's slope
    def shape(rate, level):
        swing = level - VCM
        knee = abs(swing) - rate * tau
        ramp_end = delay + knee / rate

        def out(t):
            ramp = VCM + np.sign(swing) * rate * np.clip(t - delay, 0, None)
            tail = level - np.sign(swing) * rate * tau * np.exp(-(t - ramp_end) / tau)
            return np.where(t < ramp_end, ramp, tail) - level
        return out, ramp_end

    up, up_end = shape(slew_up * 1e6, 1.4)
    down, down_end = shape(slew_down * 1e6, 0.4)
    time, out = step_record(up, down)
    return time, out, up_end, down_end


def analytic_time_ns(rate, tau, ramp_end):
    return (ramp_end + tau * math.log(rate * 1e6 * tau / timing.SETTLE_BAND)) * 1e9


@pytest.mark.parametrize("slew_up, slew_down", [(8.0, 5.0), (5.0, 8.0)])
def test_slew_and_settling_time(slew_up, slew_down):
    tau = 12e-9
    time, out, up_end, down_end = slewed_step(slew_up, slew_down, tau)
    slews = step_slews_v_per_us(time, out)
    assert slews["up"] == pytest.approx(slew_up, rel=0.01)
    assert slews["down"] == pytest.approx(slew_down, rel=0.01)

    times = step_times_ns(time, out)
    assert times["up"] == pytest.approx(analytic_time_ns(slew_up, tau, up_end), abs=1.0)
    assert times["down"] == pytest.approx(analytic_time_ns(slew_down, tau, down_end), abs=1.0)
    slower = "up" if slew_up < slew_down else "down"
    assert times[slower] > times["down" if slower == "up" else "up"]


def test_unsettled_step_has_no_time():
    time, out = step_record(settling_tail(0.3, 40e-9), lambda t: 1.5e-3 * np.exp(-t / 400e-9))
    times = step_times_ns(time, out)
    assert times["down"] is None
    assert times["up"] is not None and times["up"] < timing.SETTLE_DELAY * 1e9


def test_settled_step_reads_zero():
    time, out = step_record(settling_tail(0.0, 40e-9), settling_tail(0.0, 40e-9))
    assert settling_time_ns(time, out, timing.STEP_UP_EDGE, timing.STEP_UP_LONG_EDGE) == 0.0


def test_slew_refuses_missing_step():
    time, out = step_record(settling_tail(0.0, 40e-9), settling_tail(0.0, 40e-9))
    out = np.full(time.size, VCM)
    with pytest.raises(ValueError, match="only"):
        slew_v_per_us(time, out, timing.STEP_UP_EDGE, timing.STEP_UP_LONG_EDGE)


def test_slew_refuses_short_record():
    time, out = step_record(settling_tail(0.3, 40e-9), settling_tail(0.3, 40e-9),
                            stop=10.5e-6)
    with pytest.raises(ValueError, match="outside the record"):
        step_slews_v_per_us(time, out)
