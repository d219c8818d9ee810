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
