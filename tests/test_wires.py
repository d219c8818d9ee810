import math

import pytest

from pendant_ramp import wires
from pendant_ramp.measure import MeasurementError

TOP = """\
.subckt pendant_ramp a b vssa
xone a
+ b vssa one
xtwo b vssa two
xwire_a a vssa cparasitic c=4f
xwire_b b vssa cparasitic c=10f
.ends
"""

ONE = """\
* one, extracted by Magic
.subckt one p q vssa
X0 p q vssa vssa sg13_hv_nmos w=1u l=1u
Cw0 p vssa 1e-15
Cw1 p q 0.5e-15
Cw2 inner q 2e-15
.ends
"""

TWO = """\
* two, extracted by Magic
.subckt two r vssa
Cw0 r vssa 3e-15
.ends
"""

# a: 1 + 0.5 in one, macro 3.5, so 2 fF drawn; b: 0.5 + 2 in one and 3 in two, macro 7.5, so 2 fF drawn
MACRO = """\
* pendant_ramp, extracted by Magic
.subckt pendant_ramp a b vssa
Cw0 a vssa 3e-15
Cw1 a b 0.5e-15
Cw2 xone_inner b 2e-15
Cw3 b vssa 5e-15
.ends
"""


def compare(top=TOP, macro=MACRO, blocks=None):
    return wires.compare(top, macro, blocks if blocks is not None else {"one": ONE, "two": TWO})


# known answers

def test_drawn_wire_is_the_macro_less_its_blocks():
    a, b = compare()
    assert (a.net, b.net) == ("a", "b")
    assert a.drawn == pytest.approx(2e-15)
    assert b.drawn == pytest.approx(2e-15)
    assert a.ratio == pytest.approx(2.0)
    assert b.ratio == pytest.approx(5.0)


def test_factor_of_two_stands_and_more_is_off():
    a, b = compare()
    assert not a.off
    assert b.off


def test_estimate_under_half_is_off():
    wire = wires.Wire("n", 0.9e-15, 2e-15)
    assert wire.ratio == pytest.approx(0.45)
    assert wire.off
    assert not wires.Wire("n", 1.1e-15, 2e-15).off


def test_spice_numbers():
    assert wires.spice_number("15f") == pytest.approx(15e-15)
    assert wires.spice_number("2.347e-16") == pytest.approx(2.347e-16)
    assert wires.spice_number("0.5P") == pytest.approx(0.5e-12)
    assert wires.spice_number("1meg") == pytest.approx(1e6)


# the worst either way, in both orders

def test_worst_under_estimate_beats_smaller_over_estimate():
    low = wires.Wire("low", 0.3e-15, 1e-15)     # a factor of 3.3 under
    high = wires.Wire("high", 2.5e-15, 1e-15)   # a factor of 2.5 over
    assert wires.worst([low, high]).net == "low"
    assert wires.worst([high, low]).net == "low"


def test_worst_over_estimate_beats_smaller_under_estimate():
    low = wires.Wire("low", 0.6e-15, 1e-15)
    high = wires.Wire("high", 3e-15, 1e-15)
    assert wires.worst([low, high]).net == "high"
    assert wires.worst([high, low]).net == "high"


def test_no_drawn_wire_is_the_worst():
    none = wires.Wire("none", 1e-15, 0.0)
    assert math.isinf(none.ratio)
    assert none.off
    assert wires.worst([wires.Wire("far", 10e-15, 1e-15), none]).net == "none"


# missing or garbled inputs

def test_missing_block_extraction_fails():
    with pytest.raises(MeasurementError, match="no extraction of two"):
        compare(blocks={"one": ONE})


def test_net_absent_from_the_macro_fails():
    with pytest.raises(MeasurementError, match="no capacitance on b"):
        compare(macro=MACRO.replace(" b ", " c ").replace("b vssa", "c vssa"))


def test_macro_below_its_blocks_fails():
    with pytest.raises(MeasurementError, match="less on a"):
        compare(macro=MACRO.replace("Cw0 a vssa 3e-15", "Cw0 a vssa 0.5e-15"))


def test_garbled_capacitor_fails():
    with pytest.raises(MeasurementError):
        compare(macro=MACRO.replace("Cw3 b vssa 5e-15", "Cw3 b vssa five"))
    with pytest.raises(MeasurementError):
        compare(macro=MACRO.replace("Cw3 b vssa 5e-15", "Cw3 b 5e-15"))


def test_garbled_estimate_fails():
    with pytest.raises(MeasurementError, match="wire estimate"):
        compare(top=TOP.replace("c=4f", "4f"))
    with pytest.raises(MeasurementError, match="wire estimate"):
        compare(top=TOP.replace("xwire_a a vssa", "xwire_a a vdda"))


def test_port_count_mismatch_fails():
    with pytest.raises(MeasurementError, match="ports of two"):
        compare(top=TOP.replace("xtwo b vssa two", "xtwo b two"))


def test_missing_top_fails():
    with pytest.raises(MeasurementError, match="no subcircuit pendant_ramp"):
        compare(macro=MACRO.replace("pendant_ramp", "other"))


def test_no_estimate_fails():
    top = "\n".join(line for line in TOP.splitlines() if not line.startswith("xwire_"))
    with pytest.raises(MeasurementError, match="no wire estimate"):
        compare(top=top)


def test_empty_list_has_no_worst():
    with pytest.raises(MeasurementError):
        wires.worst([])


def test_command_exits_non_zero_on_a_missing_file(tmp_path):
    with pytest.raises(SystemExit):
        wires.main([str(tmp_path / "top.sp"), str(tmp_path / "macro.spice"), str(tmp_path / "one.spice")])
