import math
import re

import control
import numpy as np
import pytest

from measure import timing
from model import fit


def loop_response(frequency, pole_mhz, q, zero_mhz):
    natural = 2 * math.pi * pole_mhz * 1e6
    zero = 2 * math.pi * zero_mhz * 1e6
    s = 2j * math.pi * frequency
    return (1 - s / zero) / (1 + s / (q * natural) + (s / natural) ** 2)


@pytest.mark.parametrize("pole_mhz, q, zero_mhz", [(19.6, 0.57, 48.0), (12.0, 0.8, -90.0)])
def test_loop_fit_recovers_poles_and_zero(pole_mhz, q, zero_mhz):
    frequency = np.logspace(4, 9, 200)
    fitted = fit.fit_loop(frequency, 1.145 * loop_response(frequency, pole_mhz, q, zero_mhz))
    poles = fitted["poles"]
    assert abs(poles[0]) / 2 / math.pi / 1e6 == pytest.approx(pole_mhz, rel=0.01)
    assert abs(poles[0]) / (-2 * poles[0].real) == pytest.approx(q, rel=0.01)
    # a right-half-plane zero comes back positive
    assert fitted["zeros"][0].real / 2 / math.pi / 1e6 == pytest.approx(zero_mhz, rel=0.02)
    assert fitted["dc"] == pytest.approx(1.145, rel=1e-6)
    assert fitted["fit_db"] < 0.01


def test_loop_fit_needs_a_bandwidth():
    frequency = np.logspace(4, 6, 50)
    with pytest.raises(fit.FitError):
        fit.fit_loop(frequency, loop_response(frequency, 20.0, 0.6, 50.0))


def test_discrete_loop_steps_like_the_continuous_one():
    loop = control.tf([-1 / (2 * math.pi * 48e6), 1.0],
                      [1 / (2 * math.pi * 19.6e6) ** 2, 1 / (0.57 * 2 * math.pi * 19.6e6), 1.0])
    matrices = fit.discrete(loop, 1e-9)
    a = np.array([[matrices["a11"], matrices["a12"]], [matrices["a21"], matrices["a22"]]])
    b = np.array([matrices["b1"], matrices["b2"]])
    c = np.array([matrices["c_1"], matrices["c_2"]])
    state = np.zeros(2)
    stepped = []
    for _ in range(200):
        stepped.append(c @ state + matrices["d"])
        state = a @ state + b
    times = np.arange(200) * 1e-9
    _, expected = control.step_response(loop, times)
    np.testing.assert_allclose(stepped, expected, atol=1e-9)
    assert stepped[-1] == pytest.approx(1.0, abs=1e-6)


def test_response_file(tmp_path):
    frequency = np.logspace(4, 9, 40)
    response = loop_response(frequency, 19.6, 0.57, 48.0)
    path = tmp_path / "hold_ac.dat"
    np.savetxt(path, np.column_stack([frequency, response.real, response.imag]))
    read_frequency, read_response = fit.read_response(path)
    np.testing.assert_allclose(read_response, response)

    path.write_text(path.read_text().replace(path.read_text().split()[4], "nan", 1))
    with pytest.raises(fit.FitError):
        fit.read_response(path)
    path.write_text("1 2\n3 4\n")
    with pytest.raises(fit.FitError):
        fit.read_response(path)
    with pytest.raises(fit.FitError):
        fit.read_response(tmp_path / "missing.dat")


def write_tracking(folder, capacitance, terms, static=(0.0, 0.0, 0.0)):
    # bottom minus x follows the source less a static error and the tracking error of the fitted form
    time = np.arange(0, 8.5e-6, 0.5e-9)
    omega = 2 * math.pi * fit.TRACK_FREQUENCY
    u = fit.TRACK_AMPLITUDE * np.sin(omega * time)
    slope = fit.TRACK_AMPLITUDE * omega * np.cos(omega * time)
    resistance = terms[0] + terms[1] * u + terms[2] * u ** 2 + terms[3] * slope
    bottom = fit.VCM + u - static[0] - static[1] * u - static[2] * u ** 2 - resistance * capacitance * slope
    x = np.full_like(time, fit.VCM)
    folder.mkdir(exist_ok=True)
    np.savetxt(folder / "tracking.dat", np.column_stack([time, fit.VCM + u, time, bottom, time, x]))


@pytest.mark.parametrize("slope_term", [3e-7, -3e-7])
def test_tracking_resistance(tmp_path, slope_term):
    terms = (280.0, -4.0, 12.0, slope_term)
    write_tracking(tmp_path, 2.1e-12, terms, static=(2e-5, -8e-4, 5e-6))
    fitted, rms = fit.tracking_resistance(tmp_path, 2.1e-12)
    np.testing.assert_allclose(fitted, terms, rtol=2e-3, atol=1e-10)
    assert rms < 1e-8

    # twice the capacitance halves every term
    halved, _ = fit.tracking_resistance(tmp_path, 4.2e-12)
    np.testing.assert_allclose(halved, np.array(terms) / 2, rtol=2e-3, atol=1e-10)


def test_tracking_resistance_needs_its_file(tmp_path):
    with pytest.raises(ValueError):
        fit.tracking_resistance(tmp_path, 2.1e-12)
    (tmp_path / "tracking.dat").write_text("0 0.9 0 0.9\n")
    with pytest.raises(ValueError):
        fit.tracking_resistance(tmp_path, 2.1e-12)


def source_points(line):
    tokens = re.search(r"pwl\((.*)\)", line).group(1).split()
    times = [float(token[:-1]) * 1e-9 if token.endswith("n") else float(token) for token in tokens[0::2]]
    return np.array(times), np.array([float(token) for token in tokens[1::2]])


def test_static_source_sets_each_level_before_its_edge():
    line = fit.static_source()
    times, levels = source_points(line)
    assert np.all(np.diff(times) > 0)

    def level_at(instant):
        return np.interp(instant, times, levels)

    for k, level in enumerate(fit.LEVELS):
        mid = timing.edge(fit.FIRST_EDGE + 3 * k)
        first = timing.edge(fit.FIRST_EDGE + 3 * k + 1)
        again = first + timing.PERIOD
        assert level_at(mid - timing.SAMPLE_LEAD) == pytest.approx(fit.VCM)
        assert level_at(first - timing.SAMPLE_LEAD) == pytest.approx(level)
        assert level_at(again - timing.SAMPLE_LEAD) == pytest.approx(level)
        # the level holds through the whole track phase before the edge
        assert level_at(first - 250e-9) == pytest.approx(level)


def synthetic_static(tmp_path, memory=0.0):
    # out steps from 0.9 V to each held value at its edge at 5 V/us, and returns to 0.9 V in track;
    # a held value carries memory times the previous sample's offset from 0.9 V
    source_line = fit.static_source()
    source_times, source_levels = source_points(source_line)
    time = np.arange(0, 15.75e-6, 0.5e-9)
    source = np.interp(time, source_times, source_levels)
    out = np.full_like(time, fit.VCM)
    previous = 0.0
    for n in range(1, 32):
        edge = timing.edge(n)
        taken = np.interp(edge - timing.SAMPLE_LEAD, time, source)
        held = fit.VCM + 0.999 * (taken - fit.VCM) + 2e-4 * (taken - fit.VCM) ** 2 + memory * previous
        previous = taken - fit.VCM
        inside = (time >= edge) & (time < edge + 245e-9)
        since = time[inside] - edge
        move = held - fit.VCM
        out[inside] = fit.VCM + np.sign(move) * np.minimum(abs(move), 5e6 * since)
    folder = tmp_path / "static"
    folder.mkdir()
    columns = np.column_stack([time, out, time, source])
    np.savetxt(folder / "static.dat", columns)
    return folder


@pytest.mark.parametrize("memory", [0.0, 3e-4, -3e-4])
def test_static_curve_and_memory(tmp_path, memory):
    curves, waveform = fit.static_curve(synthetic_static(tmp_path, memory))
    edges, taken, held, track = curves["after_mid"]
    terms, rms = fit.fit_polynomial(taken - fit.VCM, held - fit.VCM, 3)
    assert terms[1] == pytest.approx(0.999, abs=1e-6)
    assert terms[2] == pytest.approx(2e-4, abs=1e-6)
    _, taken_self, held_self, _ = curves["after_self"]
    extra = held_self - (fit.VCM + np.polynomial.polynomial.polyval(taken_self - fit.VCM, terms))
    memory_terms, _ = fit.fit_polynomial(taken_self - fit.VCM, extra, 3)
    assert memory_terms[1] == pytest.approx(memory, abs=1e-6)
    np.testing.assert_allclose(track, fit.VCM, atol=1e-9)

    up, down = fit.slew_rates(waveform, edges, held)
    assert up == pytest.approx(5e6, rel=0.01) and down == pytest.approx(5e6, rel=0.01)


def test_slew_rates_take_the_extreme_levels_in_either_order():
    time = np.arange(0, 2e-6, 0.5e-9)
    out = np.full_like(time, 0.9)
    edges = np.array([0.5e-6, 1.0e-6])
    for edge, target, rate in ((0.5e-6, 1.4, 4e6), (1.0e-6, 0.4, 8e6)):
        inside = (time >= edge) & (time < edge + 245e-9)
        since = time[inside] - edge
        out[inside] = 0.9 + np.sign(target - 0.9) * np.minimum(abs(target - 0.9), rate * since)
    up, down = fit.slew_rates((time, out), edges, np.array([1.4, 0.4]))
    assert up == pytest.approx(4e6, rel=0.01) and down == pytest.approx(8e6, rel=0.01)
    up, down = fit.slew_rates((time, out), edges[::-1], np.array([0.4, 1.4]))
    assert up == pytest.approx(4e6, rel=0.01) and down == pytest.approx(8e6, rel=0.01)


def test_corner_needs_signoff(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(fit.FitError):
        fit.Corner()
