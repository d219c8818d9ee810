import pytest

from pendant_ramp.bench import netlist_source
from pendant_ramp.measure import MeasurementError

EXTRACTED = "* {0}, extracted by Magic\n.subckt {0} a b\n.ends\n"
SCHEMATIC = ".subckt {0} a b\n.ends\n"


def netlist(tmp_path, extracted, schematic):
    path = tmp_path / "cells.spice"
    path.write_text("".join(EXTRACTED.format(name) for name in extracted)
                    + "".join(SCHEMATIC.format(name) for name in schematic))
    return path


def test_extracted_and_schematic_blocks(tmp_path):
    path = netlist(tmp_path, ["core", "comparator", "bridge", "level_shifter"], ["bias", "buffer"])
    assert netlist_source(path) == ("extracted core, comparator, bridge and level shifter"
                                    " with schematic bias and buffer")


def test_every_block_schematic(tmp_path):
    path = netlist(tmp_path, [], ["core", "comparator", "bridge", "level_shifter", "bias", "buffer"])
    assert netlist_source(path) == "schematic core, comparator, bridge, level shifter, bias and buffer"


def test_one_extracted_block(tmp_path):
    path = netlist(tmp_path, ["core"], ["comparator", "bridge", "level_shifter", "bias", "buffer"])
    assert netlist_source(path).startswith("extracted core with schematic comparator")


def test_missing_block_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no buffer"):
        netlist_source(netlist(tmp_path, ["core"], ["comparator", "bridge", "level_shifter", "bias"]))


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(MeasurementError):
        netlist_source(tmp_path / "absent.spice")


# the drawn macro as the sign-off netlist

from pendant_ramp import bench  # noqa: E402

MACRO = "* pendant_ramp, extracted by Magic\n.subckt pendant_ramp out vref\n.ends\n"


def corner_on(path):
    return bench.Corner("tt", 3.3, 1.2, path.parent / "header.spice", path, path.parent)


def test_macro_netlist_replaces_the_top(tmp_path):
    path = tmp_path / "macro.spice"
    path.write_text(MACRO)
    corner = corner_on(path)
    assert corner.top_lines() == []
    assert corner.node("xbridge.middle") == "xbridge_middle"
    assert netlist_source(path) == "the extracted macro, its blocks and the wires between them"


def test_block_netlist_keeps_the_top(tmp_path):
    path = netlist(tmp_path, ["core", "bridge"], ["comparator", "level_shifter", "bias", "buffer"])
    corner = corner_on(path)
    assert corner.top_lines() == [f".include {bench.ROOT / 'ip' / 'pendant_ramp.sp'}"]
    assert corner.node("xbridge.middle") == "xbridge.middle"


def test_top_named_in_an_instance_is_not_the_macro(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt pendant_ramp_wrapper a\nxdut a pendant_ramp\n.ends\n")
    assert corner_on(path).top_lines() != []


def test_macro_without_extraction_header_fails(tmp_path):
    path = tmp_path / "macro.spice"
    path.write_text(".subckt pendant_ramp out vref\n.ends\n")
    with pytest.raises(MeasurementError, match="not as Magic's extraction"):
        netlist_source(path)


def test_missing_netlist_fails_for_the_top(tmp_path):
    with pytest.raises(MeasurementError):
        corner_on(tmp_path / "absent.spice").top_lines()
