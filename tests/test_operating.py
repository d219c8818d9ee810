import math

import numpy as np
import pytest

from benches import wake
from pendant_ramp import bench, histogram, model, operating
from pendant_ramp.measure import MeasurementError

from test_model import loop

CORE = """* core, extracted by Magic
.subckt core vctrl fine coarse ramp vinit init step stepb sleep ib_conv ib_mirror vdda vssa
X0 vdda vdda vdda vdda sg13_hv_pmos w=4u l=4u
X3 ramp vssa cap_cmim l=20.35u w=20.35u
X6 vctrl vssa cap_cmim l=20.35u w=20.35u
X9 xconv_out1 xconv_gate cap_cmim l=18.2u w=18.2u
X10 vctrl vssa cap_cmim l=20.35u w=20.35u
X11 vinit init ramp vssa sg13_hv_nmos w=8u l=0.5u
.ends
.subckt bridge vctrl fine coarse vinit pre_up pre_upb pre_dn share gear vreset vdda vssa
X1 vctrl vssa cap_cmim l=2u w=2u
.ends
"""


def test_hold_mims_left_out_of_the_core_only():
    text, removed = operating.without_hold_mims(CORE)
    assert removed == 2
    assert "X6 " not in text and "X10 " not in text
    # the ramp's and the compensation capacitor stay, and so does a capacitor outside the core
    assert "X3 " in text and "X9 " in text and "X1 vctrl" in text


@pytest.mark.parametrize("text", ["", CORE.replace("X6 vctrl", "X6 other").replace("X10 vctrl", "X10 other"),
                                  CORE.replace(".ends\n", "", 1).split(".subckt bridge")[0]])
def test_hold_mims_missing_or_garbled_fail(text):
    with pytest.raises(MeasurementError):
        operating.without_hold_mims(text)


def test_settled_from_a_linear_sweep():
    levels = np.arange(0.2, 1.6, 0.01)
    currents = 1e-7 * (levels - 0.1)
    assert operating.settled_from_sweep(levels, currents, 0.64e-7) == pytest.approx(0.74, abs=1e-9)
    # twice the current halves the distance to the zero
    assert operating.settled_from_sweep(levels, 2 * currents, 0.64e-7) == pytest.approx(0.42, abs=1e-9)


@pytest.mark.parametrize("levels, currents", [([0.5], [1e-7]), ([0.5, 0.4], [1e-7, 2e-7]),
                                              ([0.5, 0.6], [1e-9, 2e-9]), ([0.5, 0.6], [2e-7, 3e-7]),
                                              ([0.5, 0.6], [float("nan"), 2e-7])])
def test_settled_outside_or_garbled_sweep_fails(levels, currents):
    with pytest.raises(MeasurementError):
        operating.settled_from_sweep(levels, currents, 1e-7)


RAW = """Title: a test
Plotname: Operating Point
Flags: real
No. Variables: 4
No. Points: 1
Variables:
\t0\tv(vdda)\tvoltage
\t1\tv(xleak.middle)\tvoltage
\t2\tv(n.xleak.x1#dbody)\tvoltage
\t3\ti(vforce)\tcurrent
Values:
 0\t3.3
\t1.25
\t0.5
\t-2e-15
"""


def test_operating_point_node_voltages(tmp_path):
    path = tmp_path / "op.raw"
    path.write_text(RAW)
    assert operating.read_operating_point(path) == {"vdda": 3.3, "xleak.middle": 1.25}


@pytest.mark.parametrize("text", ["", RAW.replace("Values:", "Numbers:"), RAW.replace("\t1.25\n", ""),
                                  RAW.replace("1.25", "one")])
def test_operating_point_missing_or_garbled_fails(tmp_path, text):
    path = tmp_path / "op.raw"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        operating.read_operating_point(path)
    with pytest.raises(MeasurementError):
        operating.read_operating_point(tmp_path / "none.raw")


def test_leakage_resolved_at_the_tight_tolerance():
    assert operating.resolved_leakage({"leak_1e-14": -2.1e-15, "leak_1e-15": -2.2e-15}) == -2.2e-15
    assert operating.resolved_leakage({"leak_1e-14": 3e-15, "leak_1e-15": 2.5e-15}) == 2.5e-15


@pytest.mark.parametrize("values", [{"leak_1e-14": 1.5e-12, "leak_1e-15": -2e-15},
                                    {"leak_1e-14": -2e-15, "leak_1e-15": 1.5e-12}, {"leak_1e-15": 1e-15}])
def test_unresolved_leakage_fails(values):
    with pytest.raises((MeasurementError, KeyError)):
        operating.resolved_leakage(values)


def test_bleeds_name_nets_that_exist():
    text = ".subckt bias ibias sleep\nxn1 drain_conv reference vssa vssa n\nxn2 drain_mirror r v v n\n" \
           "xn3 drain_comp r v v n\nxn4 drain_buf r v v n\n.ends\n" \
           ".subckt core vctrl iin\n" + "".join(f"X{index} {net} a b c p\n" for index, net in
                                               enumerate(operating.BLEED_NETS["core"])) + ".ends\n" \
           ".subckt leak_slice vctrl ib_conv ib_mirror ib_comp ib_buf\n.ends\n"
    lines = operating.bleed_lines(text)
    assert "rbleed_core_iin xleak.xcore.iin 0 1e+12" in lines
    assert "rbleed_leak_slice_ib_buf xleak.ib_buf 0 1e+12" in lines
    with pytest.raises(MeasurementError):
        operating.bleed_lines(text.replace("drain_buf", "drain_other"))
    with pytest.raises(MeasurementError):
        operating.bleed_lines(text.replace(".subckt core", ".subckt other"))


def test_leak_states_differ_only_where_they_should():
    hold, pd = operating.STATES["hold"], operating.STATES["pd"]
    assert {name for name in hold if hold[name] != pd[name]} == {"init", "sleep"}
    assert pd["sleep"] == 1 and pd["pre_up"] == 1 and hold["share"] == 0


# periods after a power-down's release

def test_periods_after_release_known_answer():
    release = 1.2e-3
    instants = release + np.array([0.5, 1.9, 2.1, 15.99]) * bench.PERIOD_S
    assert list(wake.periods_after(release, instants)) == [1, 2, 3, 16]


def test_wake_schedule_leaves_a_millisecond_asleep():
    corner = bench.Corner("tt", 3.3, 1.2, None, None, None)
    rise, fall, stop = wake.schedule(corner)
    assert bench.strobe_time(0) < rise < bench.strobe_time(1)
    assert fall - rise == pytest.approx(wake.POWER_DOWN_S + 0.5 * bench.PERIOD_S
                                        + (bench.PERIOD_CLOCKS - bench.STROBE_CLOCK) * bench.CLOCK_NS * 1e-9)
    assert stop - fall == pytest.approx((wake.AFTER_PERIODS + 0.05) * bench.PERIOD_S)


# the held record

def test_hold_stops_the_shares_and_leaves_the_leak():
    p = loop(leak_up_current=1e-12, leak_down_current=5e-12)
    record = model.from_reset(p, 200, 1, hold_from=150)
    assert not record.held[149] and record.held[150] and record.held[-1]
    drift = np.diff(record.vctrl[150:])
    # one period of the up-state leakage on Ch, and no share
    assert np.allclose(drift, -1e-12 * p.period / p.hold_capacitance)
    assert np.ptp(np.diff(record.vctrl[100:150])) > 100 * abs(drift[0])


def test_held_record_starts_after_ready():
    p = loop()
    coherent, record = histogram.held_record(p)
    assert record.end_points.size == histogram.ADC_PERIODS
    assert np.all(record.held)
    assert coherent.period * histogram.ADC_PERIODS == pytest.approx(histogram.ADC_SAMPLES / histogram.ADC_RATE)
    assert histogram.HOLD_FROM == model.READY_PERIOD + 1


def test_held_record_of_a_silent_loop_is_flat():
    p = loop()
    coherent, held = histogram.held_record(p)
    _, running = histogram.running_record(p)
    assert np.ptp(held.end_points) == 0
    assert np.ptp(running.end_points) > 1e-4
    assert histogram.worst(histogram.dnl(coherent, held)[0]) < 0.05


def test_tail_outside_the_record_fails():
    record = model.from_reset(loop(), 10, 1)
    assert record.tail(4).end_points.size == 6
    with pytest.raises(MeasurementError):
        record.tail(10)
