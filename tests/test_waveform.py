import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure.waveform import read_wrdata, run_file

SCRIPTS = {
    "tone": ("tone.dat", []),
    "step": ("step.dat", []),
    "levels": ("levels.dat", ["--edges", "3", "5"]),
}


def test_reads_columns(cases):
    time, (out, vin) = read_wrdata(cases / "good.dat", 2)
    assert np.allclose(time, [0, 1e-9, 2e-9, 3e-9], rtol=0, atol=1e-18)
    assert np.allclose(out, [0.90, 0.91, 0.92, 0.93])
    assert np.allclose(vin, [0.400, 0.400, 0.405, 0.410])


def test_skips_vector_names(cases):
    time, (out, vin) = read_wrdata(cases / "named.dat", 2)
    assert time.size == 4
    assert out[3] == pytest.approx(0.93)
    assert vin[2] == pytest.approx(0.405)


def test_refuses_wrong_vector_count(cases):
    with pytest.raises(ValueError, match="4 columns, expected 2"):
        read_wrdata(cases / "good.dat", 1)


def test_refuses_missing(tmp_path):
    with pytest.raises(ValueError, match="missing"):
        read_wrdata(tmp_path / "tone.dat", 1)


@pytest.mark.parametrize("name, message", [
    ("empty.dat", "empty"),
    ("blank.dat", "empty"),
    ("short.dat", "short"),
    ("garbled.dat", r"line 3 has a non-numeric field '9\.2O000000e-01'"),
    ("ragged.dat", "line 4 has 3 columns"),
    ("backwards.dat", "time does not increase at line 4"),
    ("stalled.dat", "time does not increase at line 3"),
    ("skewed.dat", "line 3 has unequal time columns"),
    ("nan.dat", "line 2 has a value that is not finite"),
])
def test_refuses_bad_file(cases, name, message):
    with pytest.raises(ValueError, match=message):
        read_wrdata(cases / name, 2)


def test_run_file_needs_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(ValueError, match="SIGNOFF_DIR is not set"):
        run_file("tone.dat")


def _assert_refused(result, message):
    assert result.returncode != 0
    assert result.stdout == ""
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1
    assert message in lines[0]


@pytest.mark.parametrize("script", SCRIPTS)
def test_script_refuses_missing(post, tmp_path, script):
    name, arguments = SCRIPTS[script]
    _assert_refused(post(script, tmp_path, *arguments), f"{name}: missing")


@pytest.mark.parametrize("script", SCRIPTS)
def test_script_refuses_garbled(post, cases, tmp_path, script):
    name, arguments = SCRIPTS[script]
    shutil.copy(cases / "garbled.dat", tmp_path / name)
    _assert_refused(post(script, tmp_path, *arguments), name)


@pytest.mark.parametrize("script", SCRIPTS)
def test_script_refuses_empty(post, cases, tmp_path, script):
    name, arguments = SCRIPTS[script]
    shutil.copy(cases / "empty.dat", tmp_path / name)
    _assert_refused(post(script, tmp_path, *arguments), "empty")


def test_script_needs_folder():
    environment = {key: value for key, value in os.environ.items()
                   if key != "SIGNOFF_DIR"}
    script = Path(__file__).resolve().parents[1] / "benches" / "post" / "step.py"
    result = subprocess.run([sys.executable, str(script)], env=environment,
                            capture_output=True, text=True, timeout=120)
    _assert_refused(result, "SIGNOFF_DIR is not set")
