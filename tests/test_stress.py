import importlib.util
from pathlib import Path

import numpy as np
import pytest

from measure.netlist import is_thick, read_devices, read_subcircuits
from measure.raw import read_raw
from measure.stress import INVERSION_V, device_peaks, peaks, worst

ROOT = Path(__file__).resolve().parents[1]


def write_raw(path, names, columns, points=None):
    table = np.column_stack(columns)
    points = table.shape[0] if points is None else points
    lines = ["Title: stress", "Date: today", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    path.write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + table.astype("<f8").tobytes())


def load_post():
    spec = importlib.util.spec_from_file_location("stress_post", ROOT / "benches" / "post" / "stress.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# raw files

def test_reads_raw(tmp_path):
    time = np.array([0.0, 1e-9, 2e-9])
    write_raw(tmp_path / "a.raw", ["time", "v(a)", "v(b)"], [time, time * 1e9, -time * 1e9])
    names, columns = read_raw(tmp_path / "a.raw")
    assert names == ["time", "v(a)", "v(b)"]
    assert np.allclose(columns[1], [0, 1, 2])
    assert np.allclose(columns[2], [0, -1, -2])


def test_refuses_short_raw(tmp_path):
    time = np.array([0.0, 1e-9, 2e-9])
    write_raw(tmp_path / "a.raw", ["time", "v(a)"], [time, time], points=4)
    with pytest.raises(ValueError, match="declared"):
        read_raw(tmp_path / "a.raw")


def test_refuses_text_raw(tmp_path):
    (tmp_path / "a.raw").write_text("Title: x\nValues:\n 0 0\n")
    with pytest.raises(ValueError, match="no binary section"):
        read_raw(tmp_path / "a.raw")


def test_refuses_missing_raw(tmp_path):
    with pytest.raises(ValueError, match="missing"):
        read_raw(tmp_path / "a.raw")


# netlists

NETLIST = """.subckt inner a b vdd vss
xn a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ comment
xc mid vss sky130_fd_pr__cap_mim_m3_1 w=2
+ l=2
xp mid a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
.subckt outer in out vdd vss
* two copies
xone in out vdd vss inner
xtwo out in vdd vss inner
.ends
"""


def test_resolves_nets_through_levels(tmp_path):
    (tmp_path / "cells.spice").write_text(NETLIST)
    found = read_devices([tmp_path / "cells.spice"], "outer", "xtop", {"in": "i", "out": "o", "vdd": "vdd", "vss": "0"})
    by_name = {name: (kind, terminals) for name, kind, _, terminals in found}
    assert by_name["xtop.xone.xn"] == ("nfet", {"drain": "i", "gate": "o", "source": "0", "bulk": "0"})
    assert by_name["xtop.xtwo.xn"][1]["drain"] == "o"
    assert by_name["xtop.xtwo.xc"] == ("cap", {"top": "xtop.xtwo.mid", "bottom": "0"})
    assert by_name["xtop.xone.xp"][1] == {"drain": "xtop.xone.mid", "gate": "i", "source": "vdd", "bulk": "vdd"}


def test_tells_thick_oxide_apart():
    assert is_thick("sky130_fd_pr__nfet_g5v0d10v5")
    assert is_thick("sky130_fd_pr__pfet_g5v0d10v5")
    assert not is_thick("sky130_fd_pr__nfet_01v8")
    assert not is_thick("sky130_fd_pr__nfet_01v8_lvt")
    assert not is_thick("sky130_fd_pr__cap_mim_m3_1")


def test_refuses_unknown_subcircuit(tmp_path):
    (tmp_path / "cells.spice").write_text(NETLIST.replace(" inner\n", " missing\n", 1))
    with pytest.raises(ValueError, match="no subcircuit missing"):
        read_devices([tmp_path / "cells.spice"], "outer", "xtop", {"in": "i", "out": "o", "vdd": "vdd", "vss": "0"})


def test_refuses_open_subcircuit(tmp_path):
    (tmp_path / "cells.spice").write_text(NETLIST.rsplit(".ends", 1)[0])
    with pytest.raises(ValueError, match="no .ends"):
        read_subcircuits([tmp_path / "cells.spice"])


# terminal pairs

def test_nfet_pairs():
    nets = {"d": np.array([0.4, 0.4, 1.4]), "g": np.array([0.0, 2.3, 0.0]), "s": np.array([0.4, 0.4, 1.4])}
    found = peaks("nfet", {"drain": "d", "gate": "g", "source": "s", "bulk": "0"}, nets, 3)
    assert found["gs"] == pytest.approx(1.9)
    assert found["gd"] == pytest.approx(1.9)
    assert found["ds"] == pytest.approx(0.0)
    # the gate is 2.3 V above the bulk only while the channel is inverted
    assert found["gb"] == pytest.approx(0.0)


def test_gate_to_bulk_outside_inversion():
    # gate 2.3 V and both channel ends 2.0 V: not inverted, so the oxide faces the bulk
    nets = {"d": np.array([2.0, 0.0]), "g": np.array([2.3, 0.0]), "s": np.array([2.0, 0.0])}
    found = peaks("nfet", {"drain": "d", "gate": "g", "source": "s", "bulk": "0"}, nets, 2)
    assert found["gb"] == pytest.approx(2.3)
    nets["g"] = np.array([2.0 + INVERSION_V + 0.01, 0.0])
    assert peaks("nfet", {"drain": "d", "gate": "g", "source": "s", "bulk": "0"}, nets, 2)["gb"] == 0.0


def test_pfet_inversion_has_the_other_sign():
    # a pfet with its well on a boosted node and its gate low is inverted
    nets = {"top": np.array([3.0, 1.9]), "g": np.array([0.8, 1.9]), "d": np.array([3.0, 1.9])}
    found = peaks("pfet", {"drain": "d", "gate": "g", "source": "top", "bulk": "top"}, nets, 2)
    assert found["gs"] == pytest.approx(2.2)
    assert found["gb"] == 0.0
    nets["g"] = np.array([2.9, 1.9])
    assert peaks("pfet", {"drain": "d", "gate": "g", "source": "top", "bulk": "top"}, nets, 2)["gb"] == pytest.approx(0.1)


def test_capacitor_plates():
    nets = {"a": np.array([3.1, 1.0]), "b": np.array([1.4, 1.0])}
    assert peaks("cap", {"top": "a", "bottom": "b"}, nets, 2) == {"plates": pytest.approx(1.7)}


def test_refuses_missing_net():
    with pytest.raises(ValueError, match="no waveform of net b"):
        peaks("cap", {"top": "a", "bottom": "b"}, {"a": np.zeros(2)}, 2)


def test_worst_in_both_orders():
    low = ("low", "nfet", {"gs": 1.2, "gd": 1.5, "ds": 0.1, "gb": 0.0})
    high = ("high", "pfet", {"gs": 1.95, "gd": 0.3, "ds": 1.0, "gb": 0.0})
    assert worst([low, high]) == ("high", "gs", 1.95)
    assert worst([high, low]) == ("high", "gs", 1.95)
    with pytest.raises(ValueError):
        worst([])


def test_resistors_are_not_judged():
    table = device_peaks([("r", "res", {"first": "a", "second": "b", "bulk": "0"})], {}, 2)
    assert table == []


# the bench's post script on a synthetic record of every judged net

def judged_nets(post):
    cells = sorted((ROOT / "cells").glob("*.spice"))
    nets = set()
    for instance, (cell, connections) in post.LEAVES.items():
        for name, kind, _, terminals in read_devices(cells, cell, instance, connections):
            if post.group(name, kind):
                nets.update(net for net in terminals.values() if net != "0")
    return sorted(nets)


def test_post_reports_each_switch(tmp_path, post, parse):
    module = load_post()
    nets = judged_nets(module)
    time = np.linspace(0, 1e-6, 11)
    columns = {net: np.full(time.size, 0.9) for net in nets}
    columns["vdd"] = np.full(time.size, 1.8)
    # a boosted reset gate 2.3 V above a 0.4 V output after 500 ns; the same peak before it is not judged
    columns["xsample.reset_gate"] = np.where(time > 0.55e-6, 2.7, np.where(time < 0.2e-6, 3.5, 0.9))
    columns["out"] = np.where(time > 0.55e-6, 0.4, 0.9)
    # the input switch boosted 1.7 V above its channel; the thick-oxide reset pull-down holds the
    # 2.7 V gate against vss
    columns["xinput.gate"] = np.where(time > 0.55e-6, 2.6, 0.9)
    names = ["time"] + [f"v({net})" for net in nets]
    write_raw(tmp_path / "stress.raw", names, [time] + [columns[net] for net in nets])

    result = post("stress", tmp_path, "--from", "500e-9")
    assert result.returncode == 0, result.stderr
    values = parse(result.stdout)
    assert values["stress_reset_v"] == pytest.approx(2.3, abs=1e-4)
    assert values["stress_input_v"] == pytest.approx(1.7, abs=1e-4)
    assert values["stress_flip_v"] == pytest.approx(0.9, abs=1e-4)
    assert values["stress_thick_v"] == pytest.approx(2.7, abs=1e-4)
    assert values["stress_v"] == pytest.approx(2.3, abs=1e-4)
    assert "xsample.xreset" in (tmp_path / "stress.md").read_text()


def test_post_reads_flattened_names(tmp_path, post, parse):
    module = load_post()
    nets = judged_nets(module)
    time = np.linspace(0, 1e-6, 11)
    names = ["time"] + [f"v({net.replace('xsample.xflip.', 'xsample.xflip_')})" for net in nets]
    write_raw(tmp_path / "stress.raw", names, [time] + [np.full(time.size, 0.9) for _ in nets])
    result = post("stress", tmp_path, "--from", "0")
    assert result.returncode == 0, result.stderr
    assert parse(result.stdout)["stress_flip_v"] == pytest.approx(0.9, abs=1e-9)


def test_post_judges_boost_capacitors_only():
    module = load_post()
    assert module.group("xinput.xcboost2", "cap") == "input"
    assert module.group("xsample.xcreset_boost", "cap") == "reset"
    assert module.group("xinput.xctrack_b", "cap") is None
    assert module.group("xsample.xcsample1", "cap") is None
    assert module.group("xsample.xflip.xmain", "nfet") == "flip"


def test_post_judges_thick_oxide_apart(tmp_path, post, parse):
    # the same record with the reset switch itself in thick oxide: its 2.3 V from gate to out leaves
    # the thin figure, and the thick one holds the 2.7 V gate against vss across the pull-down
    module = load_post()
    cells = tmp_path / "cells"
    cells.mkdir()
    for path in (ROOT / "cells").glob("*.spice"):
        text = path.read_text()
        if path.name == "sampling_network.spice":
            lines = text.splitlines()
            number = next(index for index, line in enumerate(lines) if line.startswith("xreset "))
            lines[number] = lines[number].replace("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_g5v0d10v5")
            text = "\n".join(lines) + "\n"
        (cells / path.name).write_text(text)
    nets = judged_nets(module)
    time = np.linspace(0, 1e-6, 11)
    columns = {net: np.full(time.size, 0.9) for net in nets}
    columns["vdd"] = np.full(time.size, 1.8)
    columns["xsample.reset_gate"] = np.where(time > 0.55e-6, 2.7, 0.9)
    columns["out"] = np.where(time > 0.55e-6, 0.4, 0.9)
    write_raw(tmp_path / "stress.raw", ["time"] + [f"v({net})" for net in nets], [time] + [columns[net] for net in nets])
    result = post("stress", tmp_path, "--from", "500e-9", "--cells", str(cells))
    assert result.returncode == 0, result.stderr
    values = parse(result.stdout)
    assert values["stress_thick_v"] == pytest.approx(2.7, abs=1e-4)
    assert values["stress_reset_v"] == pytest.approx(1.8, abs=1e-4)


def test_post_fails_on_a_missing_net(tmp_path, post):
    module = load_post()
    nets = judged_nets(module)[1:]
    time = np.linspace(0, 1e-6, 11)
    write_raw(tmp_path / "stress.raw", ["time"] + [f"v({net})" for net in nets],
              [time] + [np.full(time.size, 0.9) for _ in nets])
    result = post("stress", tmp_path, "--from", "0")
    assert result.returncode != 0
    assert "no waveform of net" in result.stderr


def test_post_fails_without_a_record(tmp_path, post):
    result = post("stress", tmp_path, "--from", "0")
    assert result.returncode != 0
    assert "missing" in result.stderr
