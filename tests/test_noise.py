import math

import pytest

from measure.noise import block_noise, device_totals, ktc, read_values, root_sum_square


def test_block_sums_device_totals_only(cases):
    values = read_values(cases / "noise_summary.txt")
    expected = math.sqrt(30e-6 ** 2 + 40e-6 ** 2 + 12e-6 ** 2)
    assert block_noise(values, "xamp.") == pytest.approx(expected, rel=1e-9)


def test_block_leaves_out_other_devices(cases):
    values = read_values(cases / "noise_summary.txt")
    assert block_noise(values, "xsample.") == pytest.approx(50e-6, rel=1e-9)
    assert "rcm" not in device_totals(values)


def test_parts_are_not_devices(cases):
    devices = device_totals(read_values(cases / "noise_summary.txt"))
    assert set(devices) == {"xamp.xin.xm1", "xamp.xout.xmp",
                            "xamp.xout.xrz1.x0.rbody", "xsample.xreset"}


def test_refuses_unknown_block(cases):
    with pytest.raises(ValueError, match="no device under 'xnone.'"):
        block_noise(read_values(cases / "noise_summary.txt"), "xnone.")


def test_refuses_block_above_total():
    values = {"onoise_total": 1e-5,
              "onoise_total.m.xamp.xm1.msky130_fd_pr__nfet_01v8": 2e-5}
    with pytest.raises(ValueError, match="exceed the total"):
        block_noise(values, "xamp.")


def test_refuses_summary_without_total():
    with pytest.raises(ValueError, match="no onoise_total"):
        block_noise({"onoise_total.m.xamp.xm1.msky130_fd_pr__nfet_01v8": 2e-5}, "xamp.")


def test_refuses_missing(tmp_path):
    with pytest.raises(ValueError, match="missing"):
        read_values(tmp_path / "noise_hold.txt")


def test_refuses_empty(cases):
    with pytest.raises(ValueError, match="empty"):
        read_values(cases / "empty.dat")


def test_refuses_garbled(cases):
    with pytest.raises(ValueError, match="line 2 is not 'name = value'"):
        read_values(cases / "noise_garbled.txt")


def test_refuses_negative(tmp_path):
    path = tmp_path / "summary.txt"
    path.write_text("onoise_total = -1e-5\n")
    with pytest.raises(ValueError, match="invalid value"):
        read_values(path)


def test_ktc_of_two_picofarads_at_105_c():
    assert ktc(2e-12) * 1e6 == pytest.approx(51.09, abs=0.01)
    assert ktc(2e-12, temperature=27.0) * 1e6 == pytest.approx(45.51, abs=0.01)


def test_ktc_refuses_zero():
    with pytest.raises(ValueError, match="not positive"):
        ktc(0.0)


def test_root_sum_square():
    assert root_sum_square(3.0, 4.0) == pytest.approx(5.0)
    assert root_sum_square(51e-6, 75e-6, 75e-6) == pytest.approx(117.8e-6, rel=1e-3)


def test_noise_post_end_to_end(tmp_path, post, parse, cases):
    (tmp_path / "sampling_capacitor.txt").write_text("cs = 2.0e-12\n")
    summary = (cases / "noise_summary.txt").read_text()
    (tmp_path / "noise_hold.txt").write_text(summary)
    (tmp_path / "noise_track.txt").write_text(summary.replace("4.0000000000e-05", "0.0"))
    result = post("noise", tmp_path)
    assert result.returncode == 0, result.stderr
    values = parse(result.stdout)
    hold = math.sqrt(30 ** 2 + 40 ** 2 + 12 ** 2)
    track = math.sqrt(30 ** 2 + 12 ** 2)
    assert values["opamp_hold_uv"] == pytest.approx(hold, abs=1e-3)
    assert values["opamp_track_uv"] == pytest.approx(track, abs=1e-3)
    assert values["ktc_uv"] == pytest.approx(51.09, abs=0.01)
    assert values["noise_uv"] == pytest.approx(math.sqrt(51.09 ** 2 + hold ** 2 + track ** 2), abs=0.02)


def test_noise_post_fails_without_capacitor(tmp_path, post, cases):
    summary = (cases / "noise_summary.txt").read_text()
    (tmp_path / "noise_hold.txt").write_text(summary)
    (tmp_path / "noise_track.txt").write_text(summary)
    result = post("noise", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "sampling_capacitor.txt: missing" in result.stderr


def test_nan_outside_the_block_is_reported_not_counted():
    values = {"onoise_total": 1e-4,
              "onoise_total.m.xamp.xm1.msky130_fd_pr__nfet_01v8": 3e-5,
              "onoise_total.m.xinput.xoff.msky130_fd_pr__nfet_01v8.id": float("nan")}
    assert block_noise(values, "xamp.") == pytest.approx(3e-5)
    from measure.noise import ignored_nan
    assert ignored_nan(values, "xamp.") == ["onoise_total.m.xinput.xoff.msky130_fd_pr__nfet_01v8.id"]


def test_nan_inside_the_block_fails():
    values = {"onoise_total": 1e-4,
              "onoise_total.m.xamp.xm1.msky130_fd_pr__nfet_01v8": 3e-5,
              "onoise_total.m.xamp.xm1.msky130_fd_pr__nfet_01v8.id": float("nan")}
    with pytest.raises(ValueError, match="nan in the noise of onoise_total.m.xamp.xm1"):
        block_noise(values, "xamp.")


def test_nan_total_fails():
    with pytest.raises(ValueError, match="onoise_total is nan"):
        block_noise({"onoise_total": float("nan")}, "xamp.")
