import math

import pytest

from pendant_ramp.measure import MeasurementError
from pendant_ramp.statistics import figures, summarise


def test_known_spread():
    summary = summarise([1.0, 3.0, 5.0, 7.0])
    assert summary.count == 4
    assert summary.mean == pytest.approx(4.0)
    # sample deviation, n - 1 in the denominator
    assert summary.sigma == pytest.approx(math.sqrt(20 / 3))
    assert summary.high == pytest.approx(4.0 + 3 * math.sqrt(20 / 3))
    assert summary.low == pytest.approx(4.0 - 3 * math.sqrt(20 / 3))


def test_order_does_not_matter():
    assert summarise([7.0, -2.0, 3.5]) == summarise([3.5, 7.0, -2.0])


def test_negative_mean_keeps_its_sign():
    summary = summarise([-4.0, -6.0])
    assert summary.mean == pytest.approx(-5.0)
    assert summary.low < summary.mean < summary.high


@pytest.mark.parametrize("values", [[], [1.0], [1.0, float("nan")], [float("inf"), 2.0]])
def test_too_few_or_broken_values_fail(values):
    with pytest.raises(MeasurementError):
        summarise(values)


def test_figures_of_a_log():
    text = "probe 0: vctrl\ntrip_offset_mv = -0.0210\nerror_mv = 4.5606\nidd_ua = 1.9e1\n"
    assert figures(text) == {"trip_offset_mv": -0.021, "error_mv": 4.5606, "idd_ua": 19.0}


def test_figure_printed_twice_fails():
    with pytest.raises(MeasurementError):
        figures("error_mv = 1.0\nerror_mv = 2.0\n")


def test_garbled_line_is_no_figure():
    assert figures("error_mv = 4.5 mV\nerror_mv: 3\n") == {}
