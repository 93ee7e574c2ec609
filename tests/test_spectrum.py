import math

import numpy as np
import pytest

from measure import timing
from measure.spectrum import (amplitude, harmonic_bin, harmonics_dbc,
                              power_spectrum, sfdr_db, sndr_db)

POINTS = 64
TONE_BIN = 15


def record(components=(), points=POINTS, tone_bin=TONE_BIN, amplitude=0.5):
    n = np.arange(points)
    values = 0.9 + amplitude * np.sin(2 * np.pi * tone_bin * n / points + 0.3)
    for cycles, dbc in components:
        values += (amplitude * 10 ** (dbc / 20)
                   * np.sin(2 * np.pi * cycles * n / points + 1.1))
    return values


def test_tone_power():
    power = power_spectrum(record())
    assert power[TONE_BIN] == pytest.approx(0.125, rel=1e-9)
    assert power[0] == pytest.approx(0.81, rel=1e-9)


def test_harmonic_bins():
    bins = [harmonic_bin(order, TONE_BIN, POINTS) for order in range(2, 10)]
    assert bins == [30, 19, 4, 11, 26, 23, 8, 7]


def test_second_harmonic():
    samples = record([(2 * TONE_BIN, -70)])
    levels = harmonics_dbc(samples, TONE_BIN, range(2, 10))
    assert sfdr_db(samples, TONE_BIN) == pytest.approx(70.0, abs=0.1)
    assert sndr_db(samples, TONE_BIN) == pytest.approx(70.0, abs=0.1)
    assert levels[2] == pytest.approx(-70.0, abs=0.1)
    assert max(levels[order] for order in range(3, 10)) < -200


@pytest.mark.parametrize("order", [3, 5])
def test_odd_harmonic(order):
    samples = record([(order * TONE_BIN, -65)])
    levels = harmonics_dbc(samples, TONE_BIN, range(2, 10))
    assert sfdr_db(samples, TONE_BIN) == pytest.approx(65.0, abs=0.1)
    assert levels[order] == pytest.approx(-65.0, abs=0.1)
    others = [levels[other] for other in range(2, 10) if other != order]
    assert max(others) < -200


def test_spur_above_harmonic():
    samples = record([(2 * TONE_BIN, -70), (13, -60)])
    levels = harmonics_dbc(samples, TONE_BIN, range(2, 10))
    assert sfdr_db(samples, TONE_BIN) == pytest.approx(60.0, abs=0.1)
    assert levels[2] == pytest.approx(-70.0, abs=0.1)


def test_nyquist_spur():
    amplitude = 0.5 * 10 ** (-66 / 20) / math.sqrt(2)
    samples = record() + amplitude * np.cos(np.pi * np.arange(POINTS))
    assert sfdr_db(samples, TONE_BIN) == pytest.approx(66.0, abs=0.1)


def test_sndr_long_record():
    samples = record([(202, -70), (303, -75), (480, -80)], points=1024,
                     tone_bin=101)
    expected = -10 * math.log10(1e-7 + 10 ** -7.5 + 1e-8)
    assert sndr_db(samples, 101) == pytest.approx(expected, abs=0.01)
    assert sfdr_db(samples, 101) == pytest.approx(70.0, abs=0.01)


def test_refuses_wrong_tone():
    samples = record([(2 * TONE_BIN, -70)], tone_bin=17)
    with pytest.raises(ValueError, match="bin 17"):
        sfdr_db(samples, TONE_BIN)


def test_refuses_spur_above_tone():
    samples = record([(19, 3)])
    for measure in (sfdr_db, sndr_db):
        with pytest.raises(ValueError, match="bin 19"):
            measure(samples, TONE_BIN)


def test_refuses_aliased_harmonic():
    with pytest.raises(ValueError, match="aliases"):
        harmonics_dbc(record(tone_bin=16), 16, [4])


@pytest.mark.parametrize("points", [0, 63])
def test_refuses_odd_or_short(points):
    with pytest.raises(ValueError, match="even count"):
        power_spectrum(np.ones(points))


def _tone_file(path, wrdata, components):
    # edges 1 and 2 carry a start-up value that the record must leave out
    edges = range(1, 67)
    held = dict(zip(edges, np.concatenate([[1.8, 1.8], record(components)])))

    # out walks from vcm and lands on the held value exactly at the read instant
    points = [(0.0, 0.9)]
    for n in edges:
        start = timing.edge(n)
        points += [(start, 0.9), (timing.read_instant(n), held[n]),
                   (start + 245e-9, held[n]), (start + 255e-9, 0.9)]
    points.append((timing.edge(edges[-1] + 1), 0.9))
    time, out = (np.array(column) for column in zip(*points))
    wrdata(path, time, out)


def test_tone_script(post, parse, wrdata, tmp_path):
    _tone_file(tmp_path / "tone.dat", wrdata, [(3 * TONE_BIN, -65),
                                               (7 * TONE_BIN, -72)])
    result = post("tone", tmp_path, "--plot", str(tmp_path / "tone.png"))
    assert result.returncode == 0, result.stderr
    values = parse(result.stdout)
    assert list(values) == ["sfdr_db", "sndr_db"] + [
        f"hd{order}_dbc" for order in range(2, 10)]
    assert values["sfdr_db"] == pytest.approx(65.0, abs=0.1)
    assert values["sndr_db"] == pytest.approx(
        -10 * math.log10(10 ** -6.5 + 10 ** -7.2), abs=0.1)
    assert values["hd3_dbc"] == pytest.approx(-65.0, abs=0.1)
    assert values["hd7_dbc"] == pytest.approx(-72.0, abs=0.1)
    assert values["hd2_dbc"] < -150

    header = (tmp_path / "tone.png").read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    assert (int.from_bytes(header[16:20], "big"),
            int.from_bytes(header[20:24], "big")) == (700, 350)


def test_tone_script_refuses_short_record(post, wrdata, tmp_path):
    time = np.linspace(0, 20e-6, 2001)
    wrdata(tmp_path / "tone.dat", time, 0.9 + 0.5 * np.sin(2e6 * time))
    result = post("tone", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "outside the record" in result.stderr


def test_amplitude_of_a_small_component():
    # 300 uV at bin 10 beside the 0.5 V tone
    samples = record([(10, 20 * math.log10(300e-6 / 0.5))])
    assert amplitude(samples, 10) == pytest.approx(300e-6, rel=1e-6)
    assert amplitude(samples, TONE_BIN) == pytest.approx(0.5, rel=1e-6)
    assert amplitude(samples, 11) < 1e-12


def test_amplitude_refuses_dc_and_nyquist():
    with pytest.raises(ValueError, match="outside"):
        amplitude(record(), 0)
    with pytest.raises(ValueError, match="outside"):
        amplitude(record(), POINTS // 2)
