import importlib.util
from pathlib import Path

import numpy as np
import pytest

from pendant_ramp.measure import MeasurementError

spec = importlib.util.spec_from_file_location(
    "core_ramp_inl", Path(__file__).resolve().parent.parent / "benches" / "core_ramp_inl.py")
core_ramp_inl = importlib.util.module_from_spec(spec)
spec.loader.exec_module(core_ramp_inl)


def write_ramp(path, time, ramp):
    with open(path, "w") as handle:
        handle.write(" time v(ramp)\n")
        for t, v in zip(time, ramp):
            handle.write(f" {t:.9e} {v:.9e}\n")


def bowed_ramp(bow, count=4001):
    time = np.linspace(99.94e-6, 199.88e-6, count)
    fraction = np.clip((time - 100.70e-6) / 97.28e-6, 0, 1)
    return time, 0.25 + fraction + 4 * bow * fraction * (1 - fraction)


def test_bowed_ramp_known_answer(tmp_path):
    time, ramp = bowed_ramp(200e-6)
    write_ramp(tmp_path / "ramp.txt", time, ramp)
    # the fitted span is the middle 90%, where a 200 uV bow leaves 0.81 of it
    assert core_ramp_inl.ramp_inl_uv(tmp_path / "ramp.txt") == pytest.approx(162, rel=0.03)


def test_straight_ramp_is_zero(tmp_path):
    time, ramp = bowed_ramp(0)
    write_ramp(tmp_path / "ramp.txt", time, ramp)
    assert core_ramp_inl.ramp_inl_uv(tmp_path / "ramp.txt") < 1


def test_bow_sign_does_not_matter(tmp_path):
    write_ramp(tmp_path / "up.txt", *bowed_ramp(300e-6))
    write_ramp(tmp_path / "down.txt", *bowed_ramp(-300e-6))
    up = core_ramp_inl.ramp_inl_uv(tmp_path / "up.txt")
    down = core_ramp_inl.ramp_inl_uv(tmp_path / "down.txt")
    assert up == pytest.approx(down, rel=0.01)
    assert up == pytest.approx(243, rel=0.03)


def test_falling_record_fails(tmp_path):
    time, ramp = bowed_ramp(0)
    write_ramp(tmp_path / "ramp.txt", time, 1.5 - ramp)
    with pytest.raises(MeasurementError):
        core_ramp_inl.ramp_inl_uv(tmp_path / "ramp.txt")


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        core_ramp_inl.ramp_inl_uv(tmp_path / "ramp.txt")


def test_garbled_file_fails(tmp_path):
    (tmp_path / "ramp.txt").write_text(" time v(ramp)\n 1e-4 0.3\n 1.1e-4 abc\n")
    with pytest.raises(MeasurementError):
        core_ramp_inl.ramp_inl_uv(tmp_path / "ramp.txt")


def test_short_record_fails(tmp_path):
    time, ramp = bowed_ramp(0)
    keep = time < 150e-6
    write_ramp(tmp_path / "ramp.txt", time[keep], ramp[keep])
    with pytest.raises(MeasurementError):
        core_ramp_inl.ramp_inl_uv(tmp_path / "ramp.txt")


def test_main_prints_figure(tmp_path, monkeypatch, capsys):
    write_ramp(tmp_path / "ramp.txt", *bowed_ramp(200e-6))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert core_ramp_inl.main() == 0
    assert capsys.readouterr().out.startswith("inl_uv = 16")


def test_main_fails_without_record(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert core_ramp_inl.main() == 1
