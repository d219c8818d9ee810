import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

spec = importlib.util.spec_from_file_location("flow_power", ROOT / "flow" / "power.py")
power = importlib.util.module_from_spec(spec)
spec.loader.exec_module(power)

TABLE = """\
Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential           1.4886e-05 2.2374e-07 2.4869e-08 1.5134e-05  76.3%
Combinational        2.8898e-07 5.5605e-07 2.7839e-08 8.7287e-07   4.4%
Clock                1.7401e-06 2.0867e-06 3.0362e-09 3.8298e-06  19.3%
Macro                0.0000e+00 0.0000e+00 0.0000e+00 0.0000e+00   0.0%
Pad                  0.0000e+00 0.0000e+00 0.0000e+00 0.0000e+00   0.0%
----------------------------------------------------------------
{total}
                          85.3%      14.5%       0.3%
"""
TOTAL = "Total                1.6915e-05 2.8665e-06 5.5744e-08 1.9837e-05 100.0%"


def report(total=TOTAL, annotated=1034, from_vcd=1034, unannotated=0, extra=""):
    return (f"OpenROAD 26Q2\n{extra}Annotated {annotated} pin activities.\n"
            f"vcd          {from_vcd}\nunannotated     {unannotated}\n" + TABLE.format(total=total))


def test_current_known_answer():
    assert power.current_ua(report()) == pytest.approx(1.9837e-05 / 1.2 * 1e6, rel=1e-6)
    assert power.current_ua(report()) == pytest.approx(16.531, abs=1e-3)


def test_figures_keep_their_stretch(tmp_path, capsys):
    running = tmp_path / "running.log"
    sleep = tmp_path / "sleep.log"
    running.write_text(report())
    sleep.write_text(report("Total  1.5817e-05 2.0867e-06 5.5205e-08 1.7959e-05 100.0%"))
    power.main(running, sleep)
    assert capsys.readouterr().out == "running_current_ua = 16.531\nsleep_current_ua = 14.966\n"
    power.main(sleep, running)
    assert capsys.readouterr().out == "running_current_ua = 14.966\nsleep_current_ua = 16.531\n"


@pytest.mark.parametrize("total", [
    "",
    "Total                1.6915e-05 2.8665e-06 5.5744e-08 3.9674e-05 100.0%",
    "Total                1.6915e-05 2.8665e-06 5.5744e-08 abc 100.0%",
    "Total                1.6915e-05 2.8665e-06 5.5744e-08 nan 100.0%",
    "Total                1.6915e-05 2.8665e-06 5.5744e-08 1.9837e-05",
    "Total                -1.6915e-05 2.8665e-06 5.5744e-08 -1.3993e-05 100.0%",
    TOTAL + "\n" + TOTAL,
])
def test_garbled_total_fails(total):
    with pytest.raises(ValueError):
        power.current_ua(report(total))


@pytest.mark.parametrize("arguments", [
    {"annotated": 0, "from_vcd": 0},
    {"from_vcd": 1000},
    {"unannotated": 34},
    {"extra": "[WARNING STA-1452] clock clk vcd period 380.000 differs from SDC clock period\n"},
    {"extra": "[WARNING STA-1450] VCD max time is zero.\n"},
])
def test_activity_not_from_the_vcd_fails(arguments):
    with pytest.raises(ValueError):
        power.current_ua(report(**arguments))


def test_missing_annotation_fails():
    with pytest.raises(ValueError):
        power.current_ua(TABLE.format(total=TOTAL))
    with pytest.raises(OSError):
        power.main("/nonexistent/running.log", "/nonexistent/sleep.log")
