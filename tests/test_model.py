import math
import os
import shutil
import subprocess

import numpy as np
import pytest

from measure.spectrum import harmonics_dbc, sfdr_db, sndr_db
from model import simulate
from model.simulate import ModelError, run_model

RATE = 2e6
POINTS = 64
TONE_BIN = 15
FREQUENCY = TONE_BIN * RATE / POINTS
AMPLITUDE = 0.5
VCM = 0.9
SKIP = 2

IDEAL = {
    "c0": 0.0, "c1": 1.0, "c2": 0.0, "c3": 0.0, "m1": 0.0, "m2": 0.0, "m3": 0.0,
    "rsource": 0.0, "r0": 0.0, "r1": 0.0, "r2": 0.0, "rslope": 0.0, "cs": 0.0,
    "a11": 0.0, "a12": 0.0, "a21": 0.0, "a22": 0.0, "b1": 0.0, "b2": 0.0,
    "c_1": 0.0, "c_2": 0.0, "d": 1.0,
    "sr_up": 1e12, "sr_down": 1e12, "sigma": 0.0, "track_offset": 0.0,
    "dt": 1e-9,
}


def held(work, changes=(), frequency=FREQUENCY, points=POINTS, **settings):
    settings.setdefault("amplitude", AMPLITUDE)
    return run_model({**IDEAL, **dict(changes)}, work, frequency,
                     points=points, **settings)


def sampling_times(points, skip=SKIP):
    return np.arange(skip + 1, skip + points + 1) * 500e-9 - 8e-9


def sampled_input(points=POINTS, frequency=FREQUENCY):
    phase = 2 * math.pi * frequency * sampling_times(points)
    return VCM + AMPLITUDE * np.sin(phase)


def input_slope(points=POINTS, frequency=FREQUENCY):
    w = 2 * math.pi * frequency
    return AMPLITUDE * w * np.cos(w * sampling_times(points))


def test_ideal_follows_input(tmp_path):
    samples = held(tmp_path)
    assert samples.shape == (POINTS,)
    np.testing.assert_allclose(samples, sampled_input(), rtol=0, atol=1e-6)


@pytest.mark.parametrize("sign", [1, -1])
def test_static_curve(tmp_path, sign):
    c0, c1, c2, c3 = 2e-3 * sign, 0.995, 4e-3 * sign, -6e-3 * sign
    samples = held(tmp_path, {"c0": c0, "c1": c1, "c2": c2, "c3": c3})
    u = sampled_input() - VCM
    expected = VCM + c0 + c1 * u + c2 * u**2 + c3 * u**3
    np.testing.assert_allclose(samples, expected, rtol=0, atol=1e-6)


@pytest.mark.parametrize("c2", [4e-3, -4e-3])
def test_second_harmonic_from_curve(tmp_path, c2):
    samples = held(tmp_path, {"c2": c2})
    expected = 20 * math.log10(abs(c2) * AMPLITUDE / 2)
    levels = harmonics_dbc(samples, TONE_BIN, range(2, 10))
    assert levels[2] == pytest.approx(expected, abs=0.2)
    assert sfdr_db(samples, TONE_BIN) == pytest.approx(-expected, abs=0.2)

    u = sampled_input() - VCM
    np.testing.assert_allclose(samples - VCM - u, c2 * u**2, rtol=0,
                               atol=1e-6)


@pytest.mark.parametrize("m1, m2", [(3e-3, 5e-3), (-3e-3, -5e-3)])
def test_memory_of_previous_sample(tmp_path, m1, m2):
    # the first sample follows the settled start, whose u is zero
    samples = held(tmp_path, {"m1": m1, "m2": m2}, skip=0)
    u = AMPLITUDE * np.sin(2 * math.pi * FREQUENCY * sampling_times(POINTS, skip=0))
    previous = np.concatenate([[0.0], u[:-1]])
    expected = VCM + u + m1 * previous + m2 * previous**2
    np.testing.assert_allclose(samples, expected, rtol=0, atol=1e-6)


def test_memory_and_curve_cancel_only_at_dc(tmp_path):
    # a curve cancelled by the memory of the previous sample holds dc levels
    # exactly, but a tone sees the memory one sample late
    c2 = 4e-3
    samples = held(tmp_path, {"c2": c2, "m2": -c2})
    phase = 2 * math.pi * TONE_BIN / POINTS
    expected = 20 * math.log10(c2 * AMPLITUDE / 2 * abs(1 - np.exp(-2j * phase)))
    levels = harmonics_dbc(samples, TONE_BIN, range(2, 10))
    assert levels[2] == pytest.approx(expected, abs=0.2)


@pytest.mark.parametrize("rslope", [2e-6, -2e-6])
def test_second_harmonic_from_slope_term(tmp_path, rslope):
    # rslope cs (dvin/dt)^2 = rslope cs A^2 w^2 (1 + cos 2wt) / 2
    cs = 2e-12
    samples = held(tmp_path, {"rslope": rslope, "cs": cs})
    w = 2 * math.pi * FREQUENCY
    expected = 20 * math.log10(abs(rslope) * cs * AMPLITUDE * w * w / 2)
    levels = harmonics_dbc(samples, TONE_BIN, range(2, 10))
    assert levels[2] == pytest.approx(expected, abs=0.5)
    error = samples - sampled_input()
    assert np.sign(np.mean(error)) == -np.sign(rslope)


def test_second_harmonic_from_switch(tmp_path):
    # at dt = 1 ns the backward difference loses w^2 dt^2 / 24 (below 1e-6)
    # of the slope, and its lag of 1.5 steps only turns the phase of HD2
    r1, cs = 40.0, 2e-12
    samples = held(tmp_path, {"r1": r1, "cs": cs, "dt": 1e-9})
    w = 2 * math.pi * FREQUENCY
    expected = 20 * math.log10(r1 * cs * AMPLITUDE * w / 2)
    levels = harmonics_dbc(samples, TONE_BIN, range(2, 10))
    assert levels[2] == pytest.approx(expected, abs=0.5)
    assert max(levels[order] for order in range(3, 10)) < expected - 40


def test_tracking_error(tmp_path):
    # the slope lags by 1.5 steps, so at dt = 0.1 ns the error falls below
    # 0.3 uV against the exact derivative
    resistance = {"rsource": 100.0, "r0": 50.0, "r1": 40.0, "r2": 30.0}
    cs = 2e-12
    samples = held(tmp_path, {**resistance, "cs": cs, "dt": 1e-10})
    u = sampled_input() - VCM
    ron = resistance["r0"] + resistance["r1"] * u + resistance["r2"] * u**2
    error = -(resistance["rsource"] + ron) * cs * input_slope()
    np.testing.assert_allclose(samples - sampled_input(), error, rtol=0,
                               atol=1e-6)


@pytest.mark.parametrize("level, sr_up, sr_down, read_delay, expected", [
    (1.4, 1e6, 1e9, 240e-9, 1.14),
    (1.4, 1e9, 1e6, 240e-9, 1.4),
    (1.4, 1e6, 1e9, 100e-9, 1.0),
    (0.4, 1e9, 1e6, 240e-9, 0.66),
    (0.4, 1e6, 1e9, 240e-9, 0.4),
])
def test_slew_limit(tmp_path, level, sr_up, sr_down, read_delay, expected):
    samples = held(tmp_path, {"sr_up": sr_up, "sr_down": sr_down},
                   points=4, amplitude=0.0, offset=level,
                   read_delay=read_delay)
    np.testing.assert_allclose(samples, expected, rtol=0, atol=1e-9)


def loop_matrices(pole_1=0.97, pole_2=0.9, direct=0.2):
    # two real poles in cascade with a direct path, mixed by a similarity
    # transform so that every entry of A, B and C is used
    a = np.array([[pole_1, 0.0], [1 - pole_2, pole_2]])
    b = np.array([1 - pole_1, 0.0])
    c = np.array([0.0, 1 - direct])
    transform = np.array([[1.0, 0.5], [-0.3, 1.0]])
    inverse = np.linalg.inv(transform)
    return transform @ a @ inverse, transform @ b, c @ inverse, direct


def loop_reference(a, b, c, d, level, track_offset, points):
    # one step every nanosecond, half a nanosecond in
    reset = VCM + track_offset
    x = np.linalg.solve(np.eye(2) - a, b * reset)
    outputs = []
    for step in range((SKIP + points + 1) * 500):
        time = step + 0.5
        hold = time % 500 < 245
        target = level if hold and time > 492 else reset
        outputs.append(c @ x + d * target)
        x = a @ x + b * target
    edges = np.arange(SKIP + 1, SKIP + points + 1)
    return np.array(outputs)[edges * 500 + 239]


def state_space(a, b, c, d):
    return {"a11": a[0, 0], "a12": a[0, 1], "a21": a[1, 0], "a22": a[1, 1],
            "b1": b[0], "b2": b[1], "c_1": c[0], "c_2": c[1], "d": d}


def test_hold_loop(tmp_path):
    a, b, c, d = loop_matrices()
    changes = {**state_space(a, b, c, d), "track_offset": 0.01}
    samples = held(tmp_path, changes, points=4, amplitude=0.0, offset=1.4)
    expected = loop_reference(a, b, c, d, 1.4, 0.01, 4)
    assert abs(expected[0] - 1.4) > 1e-4
    np.testing.assert_allclose(samples, expected, rtol=0, atol=1e-9)


def test_settled_start(tmp_path):
    # slow poles keep a wrong initial state visible at the first reads
    changes = {**state_space(*loop_matrices(0.999, 0.99)),
               "track_offset": 0.01}
    samples = held(tmp_path, changes, points=2, skip=0, amplitude=0.0,
                   offset=VCM + 0.01)
    np.testing.assert_allclose(samples, VCM + 0.01, rtol=0, atol=1e-9)


def test_noise(tmp_path):
    points, cycles, sigma = 1024, 239, 1e-4
    frequency = cycles * RATE / points
    changes = {"sigma": sigma}
    first = held(tmp_path / "first", changes, frequency, points, seed=1)
    again = held(tmp_path / "again", changes, frequency, points, seed=1)
    other = held(tmp_path / "other", changes, frequency, points, seed=2)

    expected = 20 * math.log10(AMPLITUDE / math.sqrt(2) / sigma)
    assert sndr_db(first, cycles) == pytest.approx(expected, abs=1.0)
    noise = first - sampled_input(points, frequency)
    assert np.std(noise) == pytest.approx(sigma, rel=0.1)
    assert abs(np.mean(noise)) < 4 * sigma / math.sqrt(points)

    np.testing.assert_array_equal(again, first)
    assert np.std(other - first) == pytest.approx(sigma * math.sqrt(2),
                                                  rel=0.1)


def test_missing_parameter(tmp_path):
    parameters = dict(IDEAL)
    del parameters["sr_down"]
    with pytest.raises(KeyError, match="sr_down"):
        run_model(parameters, tmp_path, FREQUENCY, AMPLITUDE, POINTS)


@pytest.mark.parametrize("changes, error", [
    ({"c1": "one"}, ValueError),
    ({"sigma": float("nan")}, ValueError),
    ({"c4": 0.0}, KeyError),
    ({"dt": 3e-10}, ValueError),
    ({"dt": 2e-9}, ValueError),
])
def test_garbled_parameter(tmp_path, changes, error):
    with pytest.raises(error):
        held(tmp_path, changes)


@pytest.mark.parametrize("garble", [
    lambda lines: lines[:-1],
    lambda lines: lines + ["0.9"],
    lambda lines: lines[:5] + ["0.9x"] + lines[6:],
    lambda lines: lines[:5] + [""] + lines[6:],
    lambda lines: lines[:5] + ["nan"] + lines[6:],
])
def test_garbled_output(tmp_path, monkeypatch, garble):
    run = subprocess.run

    def garbled_run(command, **options):
        result = run(command, **options)
        if command[0] == "vvp":
            path = options["cwd"] / "samples.txt"
            lines = path.read_text().splitlines()
            path.write_text("\n".join(garble(lines)) + "\n")
        return result

    monkeypatch.setattr(simulate.subprocess, "run", garbled_run)
    with pytest.raises(ModelError):
        held(tmp_path)


def test_missing_simulator(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ModelError, match="iverilog"):
        held(tmp_path)


@pytest.mark.parametrize("status", ["exit 3", "echo 'ERROR: stop' >&2"])
def test_simulator_failure(tmp_path, monkeypatch, status):
    # the stand-in runs the real vvp first, so only the status is wrong
    fake = tmp_path / "bin" / "vvp"
    fake.parent.mkdir()
    fake.write_text(f'#!/bin/sh\n{shutil.which("vvp")} "$@"\n{status}\n')
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{fake.parent}:{os.environ['PATH']}")
    with pytest.raises(ModelError, match="vvp"):
        held(tmp_path / "work")
