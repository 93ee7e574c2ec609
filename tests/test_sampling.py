import numpy as np
import pytest

from measure import timing
from measure.sampling import held_errors_mv, sample, worst

VCM = 0.9
INPUTS = {3: 0.4, 5: 0.65, 7: 0.9, 9: 1.15, 11: 1.4}
LAST_EDGE = 12


def levels_record(offsets_mv):
    level = {n: INPUTS.get(n, VCM) for n in range(1, LAST_EDGE + 2)}

    # vin moves to the next level 100 ns into each hold, well after sampling
    vin_points = [(0.0, level[1])]
    out_points = [(0.0, VCM)]
    for n in range(1, LAST_EDGE + 1):
        start = timing.edge(n)
        held = level[n] + offsets_mv.get(n, 0.0) / 1e3
        vin_points += [(start + 100e-9, level[n]), (start + 110e-9, level[n + 1])]
        out_points += [(start, VCM), (start + 20e-9, held),
                       (start + 245e-9, held), (start + 255e-9, VCM)]
    stop = timing.edge(LAST_EDGE + 1)
    vin_points.append((stop, level[LAST_EDGE + 1]))
    out_points.append((stop, VCM))

    time = np.unique([t for t, _ in vin_points + out_points])
    vin = np.interp(time, *zip(*vin_points))
    out = np.interp(time, *zip(*out_points))
    return time, out, vin


def test_timing_instants():
    assert timing.edge(3) == pytest.approx(1.5e-6, abs=1e-15)
    assert timing.read_instant(3) == pytest.approx(1.74e-6, abs=1e-15)
    assert timing.sample_instant(3) == pytest.approx(1.492e-6, abs=1e-15)


def test_interpolates_linearly():
    time = np.array([0.0, 1e-6, 3e-6])
    values = np.array([0.4, 1.4, 0.4])
    got = sample(time, values, [0.0, 0.25e-6, 2e-6, 3e-6])
    assert got == pytest.approx([0.4, 0.65, 0.9, 0.4], abs=1e-12)


@pytest.mark.parametrize("instant", [-1e-9, 3.001e-6])
def test_refuses_outside_record(instant):
    time = np.array([0.0, 1e-6, 3e-6])
    with pytest.raises(ValueError, match="outside the record"):
        sample(time, np.zeros(3), [1e-6, instant])


def test_refuses_single_point():
    with pytest.raises(ValueError, match="cannot be sampled"):
        sample([0.0], [0.9], [0.0])


def test_held_errors_signed():
    time, out, vin = levels_record({3: 1.5, 5: -3.2, 11: 0.7})
    errors = held_errors_mv(time, out, vin, INPUTS)
    assert errors == pytest.approx({3: 1.5, 5: -3.2, 7: 0.0, 9: 0.0, 11: 0.7},
                                   abs=1e-6)


@pytest.mark.parametrize("offsets, expected", [
    ({3: 2.0, 11: -1.0}, (3, 2.0)),
    ({3: 1.0, 11: -2.0}, (11, 2.0)),
])
def test_worst_edge(offsets, expected):
    time, out, vin = levels_record(offsets)
    edge, error = worst(held_errors_mv(time, out, vin, INPUTS))
    assert edge == expected[0]
    assert error == pytest.approx(expected[1], abs=1e-6)


def test_refuses_edge_outside_record():
    time, out, vin = levels_record({})
    with pytest.raises(ValueError, match="outside the record"):
        held_errors_mv(time, out, vin, [3, LAST_EDGE + 1])


def test_levels_script(post, parse, wrdata, tmp_path):
    time, out, vin = levels_record({3: -1.25, 7: 4.5, 9: 0.5})
    wrdata(tmp_path / "levels.dat", time, out, vin)
    result = post("levels", tmp_path, "--edges", "3", "5", "7", "9", "11")
    assert result.returncode == 0, result.stderr
    values = parse(result.stdout)
    assert list(values) == ["error_mv"] + [f"edge_{n}_error_mv" for n in INPUTS]
    assert values["error_mv"] == pytest.approx(4.5, abs=1e-3)
    assert values["edge_3_error_mv"] == pytest.approx(-1.25, abs=1e-3)
    assert values["edge_9_error_mv"] == pytest.approx(0.5, abs=1e-3)
