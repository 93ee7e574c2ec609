import numpy as np
import pytest

from measure import timing


def levels(time, error_mv):
    vin = np.full_like(time, 0.9)
    out = np.where(time > timing.edge(3), 0.9 + error_mv * 1e-3, 0.9)
    return out, vin


@pytest.mark.parametrize("error_mv", [1.5, -0.7])
def test_offset_keeps_its_sign(tmp_path, wrdata, post, parse, error_mv):
    time = np.linspace(0, 1.8e-6, 3601)
    out, vin = levels(time, error_mv)
    wrdata(tmp_path / "levels.dat", time, out, vin)
    result = post("offset", tmp_path)
    assert result.returncode == 0, result.stderr
    assert parse(result.stdout) == {"offset_mv": pytest.approx(error_mv, abs=1e-4)}


def test_offset_reads_the_third_edge(tmp_path, wrdata, post, parse):
    time = np.linspace(0, 1.8e-6, 3601)
    vin = np.full_like(time, 0.9)
    # a wrong value at the second edge's read instant must not show
    out = np.where(np.abs(time - timing.read_instant(2)) < 20e-9, 0.95, 0.9012)
    wrdata(tmp_path / "levels.dat", time, out, vin)
    result = post("offset", tmp_path)
    assert parse(result.stdout)["offset_mv"] == pytest.approx(1.2, abs=1e-4)


def test_offset_fails_on_short_record(tmp_path, wrdata, post):
    time = np.linspace(0, 1.5e-6, 100)
    wrdata(tmp_path / "levels.dat", time, *levels(time, 1.0))
    result = post("offset", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "outside the record" in result.stderr


def test_offset_fails_without_file(tmp_path, post):
    result = post("offset", tmp_path)
    assert result.returncode != 0
    assert "levels.dat: missing" in result.stderr
