import pytest

from pendant_ramp import lef
from pendant_ramp.measure import MeasurementError

LEF = """\
VERSION 5.7 ;
MACRO top
  CLASS BLOCK ;
  FOREIGN top ;
  ORIGIN 10.000 5.000 ;
  SIZE 100.000 BY 50.000 ;
  PIN out
    DIRECTION OUTPUT ;
    USE ANALOG ;
    ANTENNADIFFAREA 1.000000 ;
    PORT
      LAYER Metal3 ;
        RECT 20.000 -5.000 20.300 -2.000 ;
    END
  END out
  PIN vssa
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal5 ;
        RECT -10.000 -5.000 -8.000 45.000 ;
    END
  END vssa
  PIN rail
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal4 ;
        RECT -10.000 -5.000 90.000 -3.000 ;
      LAYER Metal5 ;
        RECT 0.000 0.000 1.000 1.000 ;
    END
  END rail
  OBS
      LAYER Metal1 ;
        RECT -5.000 0.000 80.000 40.000 ;
  END
END top
END LIBRARY
"""


def read(text=LEF):
    return lef.read_macro(text, "top")


def test_known_pins_from_the_outline_corner():
    macro = read()
    assert (macro.width, macro.height) == (100.0, 50.0)
    out, vssa, rail = macro.pins
    assert out.name == "out" and out.direction == "output" and out.use == "analog"
    assert out.layer == "Metal3"
    # the ORIGIN is added, not taken away
    assert out.rect == pytest.approx((30.0, 0.0, 30.3, 3.0))
    assert out.edge == "bottom"
    assert vssa.use == "ground" and vssa.layer == "Metal5"


def test_a_tall_strip_on_two_edges_lies_along_the_left():
    assert read().pins[1].edge == "left"


def test_a_wide_strip_on_two_edges_lies_along_the_bottom():
    rail = read().pins[2]
    assert rail.edge == "bottom"
    # the first port's layer and rectangle stand for the pin
    assert rail.layer == "Metal4"


def test_right_and_top_edges():
    assert lef.edge_of((99.0, 10.0, 100.0, 12.0), 100.0, 50.0) == "right"
    assert lef.edge_of((10.0, 49.0, 12.0, 50.0), 100.0, 50.0) == "top"


def test_pin_inside_the_outline_fails():
    text = LEF.replace("RECT 20.000 -5.000 20.300 -2.000", "RECT 20.000 -4.000 20.300 -2.000")
    with pytest.raises(MeasurementError, match="does not reach the outline"):
        read(text)


def test_missing_macro_fails():
    with pytest.raises(MeasurementError, match="no MACRO other"):
        lef.read_macro(LEF, "other")


@pytest.mark.parametrize("old, new, message", [
    ("    DIRECTION OUTPUT ;\n", "", "no DIRECTION"),
    ("    USE GROUND ;\n", "", "no USE"),
    ("RECT 20.000 -5.000 20.300 -2.000 ;", "RECT 20.000 -5.000 20.300 ;", "cannot read"),
    ("    USE ANALOG ;\n", "    USE ANALOG ;\n    TAPERRULE x ;\n", "cannot read"),
    ("  SIZE 100.000 BY 50.000 ;\n", "", "before ORIGIN and SIZE"),
    ("  ORIGIN 10.000 5.000 ;\n", "  ORIGIN 10.000 ;\n", "cannot read"),
    ("END top\n", "", "not closed"),
    ("  END out\n", "", "cannot read"),
])
def test_garbled_lef_fails(old, new, message):
    assert old in LEF
    with pytest.raises(MeasurementError, match=message):
        read(LEF.replace(old, new))


def test_macro_without_pins_fails():
    text = LEF[:LEF.index("  PIN out")] + LEF[LEF.index("  OBS"):]
    with pytest.raises(MeasurementError, match="no PIN"):
        read(text)


def test_sha256_of_a_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="cannot read"):
        lef.sha256(tmp_path / "absent.lef")
