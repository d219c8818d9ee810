import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout/bare_top.py"

spec = importlib.util.spec_from_file_location("bare_top", SCRIPT)
bare_top = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bare_top)

NETLIST = """\
.subckt top a b
+ c vssa

* blocks
xfirst a b c vssa block
xwire_a a vssa cparasitic c=15f
xsecond b
+ c vssa block
xwire_c c
+ vssa cparasitic c=0.5f
.ends
"""


def strip(text):
    return bare_top.strip_estimates(text.splitlines())


# known answer

def test_estimates_left_out_with_their_continuations():
    kept, removed = strip(NETLIST)
    assert removed == 2
    assert kept == [
        ".subckt top a b",
        "+ c vssa",
        "",
        "* blocks",
        "xfirst a b c vssa block",
        "xsecond b",
        "+ c vssa block",
        ".ends",
    ]


def test_top_schematic_keeps_every_block():
    lines = (ROOT / "ip/pendant_ramp.sp").read_text().splitlines()
    kept, removed = bare_top.strip_estimates(lines)
    instances = [line.split()[0] for line in kept if line.lower().startswith("x")]
    assert removed == 13
    assert not [name for name in instances if name.lower().startswith("xwire_")]
    assert len(instances) == 9 + 5
    assert kept[0].startswith(".subckt pendant_ramp out vref")


# inputs that must fail

def test_no_estimate_fails():
    text = NETLIST.replace("xwire_a", "xthird").replace("xwire_c", "xfourth")
    with pytest.raises(bare_top.NetlistError, match="no xwire_"):
        strip(text)


@pytest.mark.parametrize("line", ["r1 a b 1k", ".param c=1f", "c1 a vssa 1f", "+ a b"])
def test_unread_line_fails(line):
    text = NETLIST.replace("* blocks", line) if not line.startswith("+") else "+ a b\n" + NETLIST
    with pytest.raises(bare_top.NetlistError):
        strip(text)


def test_instance_outside_subckt_fails():
    with pytest.raises(bare_top.NetlistError, match="cannot read"):
        strip("xwire_a a vssa cparasitic c=1f\n" + NETLIST)


def test_missing_ends_fails():
    with pytest.raises(bare_top.NetlistError, match="no .ends"):
        strip(NETLIST.replace(".ends\n", ""))


def test_missing_source_fails(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.sp"), str(tmp_path / "out.sp")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert not (tmp_path / "out.sp").exists()


def test_command_writes_the_bare_top(tmp_path):
    output = tmp_path / "pendant_ramp.sp"
    subprocess.run([sys.executable, str(SCRIPT), str(ROOT / "ip/pendant_ramp.sp"), str(output)], check=True,
                   capture_output=True)
    text = output.read_text()
    assert "xwire_" not in text
    assert "xcore vctrl fine coarse ramp" in text
