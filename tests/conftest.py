import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))


def write_wrdata(path, time, *vectors):
    columns = []
    for values in vectors:
        columns += [time, values]
    np.savetxt(path, np.column_stack(columns), fmt=" %.12e", delimiter=" ")


def run_post(script, folder, *arguments):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run(
        [sys.executable, str(ROOT / "benches" / "post" / f"{script}.py"),
         *arguments],
        cwd=ROOT, env=environment, capture_output=True, text=True, timeout=120)


def figures(stdout):
    values = {}
    for line in stdout.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return values


@pytest.fixture
def wrdata():
    return write_wrdata


@pytest.fixture
def post():
    return run_post


@pytest.fixture
def parse():
    return figures


@pytest.fixture
def cases():
    return ROOT / "tests" / "cases"
