import importlib.util
from pathlib import Path

import numpy as np
import pytest

from measure.netlist import is_thick, read_devices, read_subcircuits
from measure.raw import read_raw
from measure.stress import device_junctions, device_peaks, forward_bias, peaks, worst, worst_junction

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


def test_passes_over_ideal_passives(tmp_path):
    # a review run adds an ideal capacitor to a cell; it has no oxide or junction to judge
    text = NETLIST.replace(".ends", "cx_extra in out 10f\n.ends", 1)
    (tmp_path / "cells.spice").write_text(text)
    plain = tmp_path / "plain.spice"
    plain.write_text(NETLIST)
    connections = {"in": "i", "out": "o", "vdd": "vdd", "vss": "0"}
    assert read_devices([tmp_path / "cells.spice"], "outer", "xtop", connections) == \
        read_devices([plain], "outer", "xtop", connections)


def test_refuses_a_source_inside_a_cell(tmp_path):
    (tmp_path / "cells.spice").write_text(NETLIST.replace(".ends", "vextra in 0 1\n.ends", 1))
    with pytest.raises(ValueError, match="is not a subcircuit instance"):
        read_subcircuits([tmp_path / "cells.spice"])


def test_refuses_open_subcircuit(tmp_path):
    (tmp_path / "cells.spice").write_text(NETLIST.rsplit(".ends", 1)[0])
    with pytest.raises(ValueError, match="no .ends"):
        read_subcircuits([tmp_path / "cells.spice"])


# terminal pairs

NFET = {"drain": "d", "gate": "g", "source": "s", "bulk": "0"}


def test_nfet_pairs():
    nets = {"d": np.array([0.4, 0.4, 1.4]), "g": np.array([0.0, 2.3, 0.0]), "s": np.array([0.4, 0.4, 1.4])}
    found = peaks("nfet", NFET, nets, 3)
    assert found["gs"] == pytest.approx(1.9)
    assert found["gd"] == pytest.approx(1.9)
    assert found["ds"] == pytest.approx(0.0)
    # the gate is only ever above the bulk, never on the accumulation side
    assert found["gb"] == 0.0


def test_gate_above_the_bulk_is_judged_against_the_channel():
    # a gate 0.50 and 0.51 V above a 1.39 V channel and 1.9 V above the bulk is judged by gs alone
    for gate, expected in ((1.89, 0.50), (1.90, 0.51)):
        nets = {"d": np.array([1.39, 0.0]), "g": np.array([gate, 0.0]), "s": np.array([1.39, 0.0])}
        found = peaks("nfet", NFET, nets, 2)
        assert found["gb"] == 0.0
        assert worst([("xmain", "nfet", found)]) == ("xmain", "gs", pytest.approx(expected))


def test_nfet_gate_below_the_bulk():
    nets = {"d": np.array([0.5, 0.5]), "g": np.array([0.2, 0.9]), "s": np.array([0.5, 0.5]), "b": np.array([0.5, 0.5])}
    found = peaks("nfet", dict(NFET, bulk="b"), nets, 2)
    assert found["gb"] == pytest.approx(0.3)
    nets = {"d": np.zeros(2), "g": np.array([0.0, -0.3]), "s": np.zeros(2)}
    assert peaks("nfet", NFET, nets, 2)["gb"] == pytest.approx(0.3)


def test_pfet_gate_to_well_has_the_other_sign():
    terminals = {"drain": "d", "gate": "g", "source": "w", "bulk": "w"}
    nets = {"w": np.array([1.8, 1.8]), "g": np.array([2.0, 1.8]), "d": np.array([1.8, 0.0])}
    assert peaks("pfet", terminals, nets, 2)["gb"] == pytest.approx(0.2)
    nets["g"] = np.array([0.5, 1.8])
    found = peaks("pfet", terminals, nets, 2)
    assert found["gb"] == 0.0
    assert found["gs"] == pytest.approx(1.3)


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


def test_refuses_a_waveform_of_the_wrong_length():
    with pytest.raises(ValueError, match="net b has 3 points, not 2"):
        peaks("cap", {"top": "a", "bottom": "b"}, {"a": np.zeros(2), "b": np.zeros(3)}, 2)


# junctions

PFET = {"drain": "d", "gate": "g", "source": "s", "bulk": "w"}


def test_nfet_source_below_its_bulk():
    nets = {"d": np.array([0.3, 0.3]), "g": np.zeros(2), "s": np.array([0.0, -0.5])}
    found = forward_bias("nfet", NFET, nets, 2)
    assert found["source"] == (pytest.approx(0.5), 1)
    assert found["drain"][0] == pytest.approx(-0.3)
    assert "well" not in found


def test_pfet_drain_above_its_well():
    nets = {"d": np.array([1.5, 1.9]), "g": np.zeros(2), "s": np.array([1.5, 1.5]), "w": np.array([1.5, 1.5])}
    found = forward_bias("pfet", PFET, nets, 2)
    assert found["drain"] == (pytest.approx(0.4), 1)
    assert found["source"][0] == pytest.approx(0.0)
    assert found["well"][0] == pytest.approx(-1.5)


def test_well_below_the_substrate():
    nets = {"d": np.array([-0.2, 0.0]), "g": np.zeros(2), "s": np.array([-0.2, 0.0]), "w": np.array([-0.2, 0.0])}
    assert forward_bias("pfet", PFET, nets, 2)["well"] == (pytest.approx(0.2), 0)


def test_reverse_bias_reads_the_largest_value():
    nets = {"d": np.array([1.0, 1.2]), "g": np.zeros(2), "s": np.zeros(2)}
    table = device_junctions([("xn", "nfet", NFET)], nets, 2)
    assert worst_junction(table) == ("xn", "source", 0.0, 0)
    nets["s"] = np.array([0.7, 0.4])
    assert worst_junction(device_junctions([("xn", "nfet", NFET)], nets, 2)) == ("xn", "source", pytest.approx(-0.4), 1)


def test_worst_junction_in_both_orders():
    low = ("low", "nfet", {"source": (0.1, 3), "drain": (0.25, 4)})
    high = ("high", "pfet", {"source": (-0.2, 0), "drain": (0.1, 1), "well": (0.3, 2)})
    assert worst_junction([low, high]) == ("high", "well", 0.3, 2)
    assert worst_junction([high, low]) == ("high", "well", 0.3, 2)
    swapped = ("low", "nfet", {"drain": (0.25, 4), "source": (0.1, 3)})
    assert worst_junction([swapped]) == worst_junction([low]) == ("low", "drain", 0.25, 4)
    with pytest.raises(ValueError):
        worst_junction([])


def test_junctions_of_mos_devices_only():
    devices = [("c", "cap", {"top": "a", "bottom": "b"}), ("r", "res", {"first": "a", "second": "b", "bulk": "0"})]
    assert device_junctions(devices, {}, 2) == []
    with pytest.raises(ValueError, match="no junction rule"):
        forward_bias("cap", {"top": "a", "bottom": "b"}, {"a": np.zeros(2), "b": np.zeros(2)}, 2)


def test_junction_refuses_garbled_input():
    nets = {"d": np.zeros(2), "g": np.zeros(2), "s": np.zeros(2), "w": np.zeros(2)}
    with pytest.raises(ValueError, match="no waveform of net w"):
        forward_bias("pfet", PFET, {name: nets[name] for name in "dgs"}, 2)
    with pytest.raises(ValueError, match="net s has 3 points, not 2"):
        forward_bias("pfet", PFET, dict(nets, s=np.zeros(3)), 2)
    with pytest.raises(ValueError, match="net d has a value that is not finite"):
        forward_bias("pfet", PFET, dict(nets, d=np.array([0.0, np.nan])), 2)


# the bench's post script on a synthetic record of every judged net

def judged_nets(post):
    return post.needed_nets(post.judged_devices(ROOT / "cells"))


def test_post_reports_each_switch(tmp_path, post, parse):
    module = load_post()
    nets = judged_nets(module)
    time = np.linspace(0, 1e-6, 11)
    columns = {net: np.full(time.size, 0.9) for net in nets}
    columns["vdd"] = np.full(time.size, 1.8)
    # a boosted reset gate 2.3 V above a 0.4 V output after 500 ns; the same peak before it is not judged
    columns["xsample.reset_gate"] = np.where(time > 0.55e-6, 2.7, np.where(time < 0.2e-6, 3.5, 0.9))
    columns["out"] = np.where(time > 0.55e-6, 0.4, 0.9)
    # the input switch boosted 1.7 V above its channel and the flip switch 1.5 V; the thick-oxide
    # reset pull-down, its enable closed, holds the 2.7 V gate against vss
    columns["xsample.reset_pull_stack"] = np.zeros(time.size)
    columns["xinput.gate"] = np.where(time > 0.55e-6, 2.6, 0.9)
    columns["xsample.xflip.gate"] = np.where(time > 0.55e-6, 2.4, 0.9)
    names = ["time"] + [f"v({net})" for net in nets]
    write_raw(tmp_path / "stress.raw", names, [time] + [columns[net] for net in nets])

    result = post("stress", tmp_path, "--from", "500e-9")
    assert result.returncode == 0, result.stderr
    values = parse(result.stdout)
    assert values["stress_reset_v"] == pytest.approx(2.3, abs=1e-4)
    assert values["stress_input_v"] == pytest.approx(1.7, abs=1e-4)
    assert values["stress_flip_v"] == pytest.approx(1.5, abs=1e-4)
    assert values["stress_thick_v"] == pytest.approx(2.7, abs=1e-4)
    assert values["stress_v"] == pytest.approx(2.3, abs=1e-4)
    assert "xsample.xreset" in (tmp_path / "stress.md").read_text()


def test_post_reads_flattened_names(tmp_path, post, parse):
    module = load_post()
    nets = judged_nets(module)
    time = np.linspace(0, 1e-6, 11)
    names = ["time"] + [f"v({net.replace('xsample.xflip.', 'xsample.xflip_')})" for net in nets]
    columns = [np.full(time.size, 1.6 if net == "xsample.xflip.gate" else 0.9) for net in nets]
    write_raw(tmp_path / "stress.raw", names, [time] + columns)
    result = post("stress", tmp_path, "--from", "0")
    assert result.returncode == 0, result.stderr
    assert parse(result.stdout)["stress_flip_v"] == pytest.approx(0.7, abs=1e-9)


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
    columns["xsample.reset_pull_stack"] = np.zeros(time.size)
    columns["out"] = np.where(time > 0.55e-6, 0.4, 0.9)
    write_raw(tmp_path / "stress.raw", ["time"] + [f"v({net})" for net in nets], [time] + [columns[net] for net in nets])
    result = post("stress", tmp_path, "--from", "500e-9", "--cells", str(cells))
    assert result.returncode == 0, result.stderr
    values = parse(result.stdout)
    assert values["stress_thick_v"] == pytest.approx(2.7, abs=1e-4)
    # of the reset devices only the boost limiter stays thin: out at 0.4 V under its 0.9 V channel
    assert values["stress_reset_v"] == pytest.approx(0.5, abs=1e-4)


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


def junction_record(path, nets, time, early=None):
    # every judged net at mid-rail under vdd and boosted tops at vdd, so no junction is forward biased
    columns = {net: np.full(time.size, 0.9) for net in nets}
    for net in ("vdd", "xinput.boost_top", "xsample.xflip.boost_top", "xsample.reset_top"):
        columns[net] = np.full(time.size, 1.8)
    late = time > 0.55e-6
    columns["xinput.boost_top"][late] = 1.4
    columns["xsample.xflip.boost_top"][late] = 1.55
    columns["xsample.reset_bottom"][late] = -0.5
    if early is not None:
        columns["xsample.reset_bottom"][0] = early
    write_raw(path, ["time"] + [f"v({net})" for net in nets], [time] + [columns[net] for net in nets])


def test_post_reports_junctions(tmp_path, post, parse):
    # the charge devices' vdd sources 0.4 and 0.25 V above their wells, the reset capacitor bottom
    # 0.5 V under vss at the thick pull-down's drain and the thin follower's source
    nets = judged_nets(load_post())
    time = np.linspace(0, 1e-6, 11)
    junction_record(tmp_path / "stress.raw", nets, time, early=-0.8)
    result = post("stress", tmp_path, "--from", "500e-9")
    assert result.returncode == 0, result.stderr
    values = parse(result.stdout)
    assert values["junction_input_v"] == pytest.approx(0.4, abs=1e-4)
    assert values["junction_flip_v"] == pytest.approx(0.25, abs=1e-4)
    assert values["junction_reset_v"] == pytest.approx(0.5, abs=1e-4)
    assert values["junction_v"] == pytest.approx(0.5, abs=1e-4)
    table = (tmp_path / "stress.md").read_text()
    assert "| reset | xsample.xreset_bottom | drain | 0.5000 | 600.00 |" in table
    assert "| reset | xsample.xreset_follow | source | 0.5000 | 600.00 |" in table
    assert "| input | xinput.xcharge | source | 0.4000 | 600.00 |" in table


def test_post_judges_junctions_from_time_zero(tmp_path, post, parse):
    nets = judged_nets(load_post())
    time = np.linspace(0, 1e-6, 11)
    junction_record(tmp_path / "stress.raw", nets, time, early=-0.8)
    result = post("stress", tmp_path, "--from", "0")
    assert result.returncode == 0, result.stderr
    values = parse(result.stdout)
    assert values["junction_reset_v"] == pytest.approx(0.8, abs=1e-4)
    assert values["junction_input_v"] == pytest.approx(0.4, abs=1e-4)
    assert "| reset | xsample.xreset_bottom | drain | 0.8000 | 0.00 |" in (tmp_path / "stress.md").read_text()


# saved nets

SAVES = ROOT / "benches" / "fixture" / "stress_nets.spice"


def save_line(deck):
    lines = []
    for line in deck.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    saves = [line.split()[1:] for line in lines if line.split()[:1] == [".save"]]
    assert len(saves) == 1, f"{deck.name} has {len(saves)} save lines"
    return set(saves[0])


def read_nets(post, folder):
    result = post("stress", folder, "--nets", str(folder / "nets.txt"))
    assert result.returncode == 0, result.stderr
    return sorted(save_line(folder / "nets.txt"))


def test_post_lists_the_nets_it_reads(tmp_path, post):
    listed = read_nets(post, tmp_path)
    assert listed == sorted(set(listed))
    assert {"v(vdd)", "v(out)", "v(xinput.gate)", "v(xsample.xflip.boost_top)", "v(xsample.reset_top)"} <= set(listed)
    # ground, and vin, which only the series resistor touches, are not read
    assert "v(0)" not in listed
    assert "v(vin)" not in listed
    assert listed == [f"v({net})" for net in judged_nets(load_post())]


def test_stress_decks_save_their_nets():
    for deck in ("stress.sp", "stress_rails.sp", "powerup.sp"):
        text = (ROOT / "benches" / deck).read_text()
        assert ".include benches/fixture/stress_nets.spice" in text, deck
        assert "\nsave " not in text and "\n.save " not in text, f"{deck} saves nets of its own"


def test_saved_nets_are_those_read(tmp_path, post):
    read = set(read_nets(post, tmp_path))
    saved = save_line(SAVES)
    assert not read - saved, f"{SAVES.name} does not save {sorted(read - saved)}"
    assert not saved - read, f"{SAVES.name} saves {sorted(saved - read)}, which no figure reads"


def test_saved_nets_are_the_post_scripts_card(tmp_path, post):
    read_nets(post, tmp_path)
    assert (tmp_path / "nets.txt").read_text() == SAVES.read_text()

