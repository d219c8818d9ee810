import importlib.util
from pathlib import Path

import pytest

from pendant_ramp.measure import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("switched_load", ROOT / "benches" / "switched_load.py")
switched_load = importlib.util.module_from_spec(spec)
spec.loader.exec_module(switched_load)


def test_phase_in_ns(monkeypatch):
    monkeypatch.setenv("SIGNOFF_PHASE_NS", "250")
    assert switched_load.sampling_phase() == pytest.approx(250e-9)


@pytest.mark.parametrize("value", [None, "", "quarter", "-1", "1000", "nan"])
def test_phase_missing_or_garbled_fails(monkeypatch, value):
    if value is None:
        monkeypatch.delenv("SIGNOFF_PHASE_NS", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_PHASE_NS", value)
    with pytest.raises(MeasurementError):
        switched_load.sampling_phase()
