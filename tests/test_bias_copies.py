import importlib.util
from pathlib import Path

import pytest

from pendant_ramp.measure import MeasurementError

spec = importlib.util.spec_from_file_location(
    "bias_copies", Path(__file__).resolve().parent.parent / "benches" / "bias_copies.py")
bias_copies = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bias_copies)


def write_currents(path, currents):
    path.write_text("".join(f"{name}_ua = {value:.10e}\n" for name, value in currents))


def test_known_answer(tmp_path):
    write_currents(tmp_path / "copies.txt", [("ibias", 1.0), ("ib_conv", 1.01), ("ib_mirror", 0.97),
                                             ("ib_comp", 1.02), ("ib_buf", 0.995)])
    errors = bias_copies.copy_errors_pct(bias_copies.read_currents(tmp_path / "copies.txt"))
    assert errors["ib_conv"] == pytest.approx(1.0)
    assert errors["ib_mirror"] == pytest.approx(-3.0)
    assert bias_copies.worst_copy(errors) == ("ib_mirror", pytest.approx(3.0))


def test_error_is_against_ibias_not_a_nominal_microamp(tmp_path):
    write_currents(tmp_path / "copies.txt", [("ibias", 2.0), ("ib_conv", 2.0), ("ib_mirror", 2.0),
                                             ("ib_comp", 2.1), ("ib_buf", 2.0)])
    errors = bias_copies.copy_errors_pct(bias_copies.read_currents(tmp_path / "copies.txt"))
    assert bias_copies.worst_copy(errors) == ("ib_comp", pytest.approx(5.0))


@pytest.mark.parametrize("first, second", [(1.03, 0.96), (0.96, 1.03)])
def test_worst_in_both_orders(first, second):
    currents = {"ibias": 1.0, "ib_conv": first, "ib_mirror": 1.0, "ib_comp": 1.0, "ib_buf": second}
    name, error = bias_copies.worst_copy(bias_copies.copy_errors_pct(currents))
    assert name == ("ib_buf" if second == 0.96 else "ib_conv")
    assert error == pytest.approx(4.0)


def test_low_copy_is_positive_figure():
    currents = {"ibias": 1.0, "ib_conv": 0.99, "ib_mirror": 0.99, "ib_comp": 0.99, "ib_buf": 0.98}
    assert bias_copies.worst_copy(bias_copies.copy_errors_pct(currents)) == ("ib_buf", pytest.approx(2.0))


def test_missing_copy_fails():
    with pytest.raises(MeasurementError):
        bias_copies.copy_errors_pct({"ibias": 1.0, "ib_conv": 1.0, "ib_mirror": 1.0, "ib_comp": 1.0})


def test_dead_ibias_fails():
    with pytest.raises(MeasurementError):
        bias_copies.copy_errors_pct({"ibias": 0.0, "ib_conv": 1.0, "ib_mirror": 1.0, "ib_comp": 1.0,
                                     "ib_buf": 1.0})


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        bias_copies.read_currents(tmp_path / "copies.txt")


@pytest.mark.parametrize("text", ["ibias_ua = 1.0\nib_conv_ua = abc\n", "ibias_ua 1.0\n", "ibias = 1.0\n",
                                  "ibias_ua = nan\n", "ibias_ua = 1.0\nibias_ua = 1.1\n", "ibias_ua = 1.0 2.0\n"])
def test_garbled_file_fails(tmp_path, text):
    (tmp_path / "copies.txt").write_text(text)
    with pytest.raises(MeasurementError):
        bias_copies.read_currents(tmp_path / "copies.txt")


def test_main_prints_figure_and_copy(tmp_path, monkeypatch, capsys):
    write_currents(tmp_path / "copies.txt", [("ibias", 1.0), ("ib_conv", 1.0), ("ib_mirror", 1.0),
                                             ("ib_comp", 1.015), ("ib_buf", 1.0)])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert bias_copies.main() == 0
    output = capsys.readouterr().out
    assert "worst copy: ib_comp" in output
    assert output.rstrip().endswith("copy_error_pct = 1.5000")


def test_main_fails_without_copies(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert bias_copies.main() == 1
