import pytest

from measure.extraction import model_value, number, read, remove_excess, unit_excess, units_of

LONE = """* mim_unit, extracted by Magic
.subckt mim_unit top bottom
X0 top bottom sky130_fd_pr__cap_mim_m3_1 l=25 w=25
Cw0 bottom top 5.53154e-14
Cw1 bottom untied_substrate 1.36939e-14
.ends mim_unit
"""


def test_numbers():
    assert number("5.53154e-14") == pytest.approx(5.53154e-14)
    assert number("2.59358f") == pytest.approx(2.59358e-15)
    assert number("10meg") == pytest.approx(1e7)
    assert number("1m") == pytest.approx(1e-3)
    with pytest.raises(ValueError):
        number("fast")


def test_lone_unit():
    size, excess = unit_excess(LONE)
    assert size == (25, 25)
    assert excess == pytest.approx(55.3154e-15)


def test_lone_unit_without_coupling_fails():
    with pytest.raises(ValueError, match="no capacitor between"):
        unit_excess(LONE.replace("Cw0 bottom top 5.53154e-14\n", ""))


def test_lone_unit_needs_one_device():
    with pytest.raises(ValueError, match="2 MIM devices"):
        unit_excess(LONE.replace("X0 top", "X1 top bottom sky130_fd_pr__cap_mim_m3_1 l=2 w=2\nX0 top"))


def test_each_unit_is_removed_once(cases):
    text, removed = remove_excess((cases / "extracted_mim.spice").read_text(),
                                  {(25, 25): 50e-15, (7, 7): 4e-15})
    _, capacitors, units = read(text)
    assert len(units) == 3
    # two units on top and bottom, in both orders, take twice the excess off both cards together
    assert removed[("bottom", "top")] == pytest.approx(100e-15)
    assert capacitors[("bottom", "top")] == pytest.approx(22e-15)
    assert capacitors[("other", "vss")] == pytest.approx(2e-15)
    assert capacitors[("bottom", "vss")] == pytest.approx(30e-15)
    cards = [line for line in text.splitlines() if line.startswith("Cw")]
    assert len(cards) == 3


def test_missing_size_fails(cases):
    with pytest.raises(ValueError, match="7 x 7 um"):
        remove_excess((cases / "extracted_mim.spice").read_text(), {(25, 25): 50e-15})


def test_excess_above_extraction_fails(cases):
    with pytest.raises(ValueError, match="exceeds"):
        remove_excess((cases / "extracted_mim.spice").read_text(), {(25, 25): 70e-15, (7, 7): 4e-15})


def test_garbled_capacitor_fails(cases):
    text = (cases / "extracted_mim.spice").read_text().replace("6.0e-15", "six")
    with pytest.raises(ValueError, match="not a SPICE number"):
        remove_excess(text, {(25, 25): 50e-15, (7, 7): 4e-15})


def test_empty_netlist_fails():
    with pytest.raises(ValueError, match="no subcircuit"):
        read("")


def test_model_value():
    # 2 fF/um2 and 0.19 fF/um on a 25 um unit, 0.025 um narrower on each side
    value = model_value(25, 25, 2e-15, 0.19e-15, shrink=0.025)
    assert value == pytest.approx(2e-15 * 24.975 ** 2 + 0.19e-15 * 4 * 24.975)
    assert value == pytest.approx(1.2665e-12, rel=1e-3)


def test_units_of_a_schematic():
    text = """.subckt one a b vss
xc1 a b sky130_fd_pr__cap_mim_m3_1 w=15.73 l=15.73 $ part of cs
xc2 b vss sky130_fd_pr__cap_mim_m3_1 w=2 l=3
xm1 a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
"""
    assert units_of(text) == [("xc1", "a", "b", 15.73, 15.73), ("xc2", "b", "vss", 2.0, 3.0)]


def test_unit_without_size_fails():
    with pytest.raises(ValueError, match="without w and l"):
        units_of("xc1 a b sky130_fd_pr__cap_mim_m3_1 w=2\n")
