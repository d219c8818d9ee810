import dataclasses
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from pendant_ramp import bench, model, parameters
from pendant_ramp.measure import MeasurementError
from pendant_ramp.model import Parameters

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "tests" / "behavioural_tb.sv", ROOT / "behavioural" / "pendant_ramp.sv",
           ROOT / "rtl" / "sequencer.sv"]
CASE = ROOT / "tests" / "cases" / "model_parameters_tt.txt"

# every end point and ramp sample against the model's
TOLERANCE_V = 0.1e-3

# schedule: hold raised this many strobes after ready, pd after as many held strobes, then the warm run
HOLD_AFTER = 2
HELD = 3
SLEEP_CLOCKS = 1000
WARM_PERIODS = 16
LIMIT_PERIODS = 200

# out is drawn once a clock here, which keeps the run short; the end points do not depend on it
OUTPUT_STEP_NS = bench.CLOCK_NS
# ramp samples a period, at even fractions of the ramp from its start
SAMPLES = 4


def case():
    return Parameters.from_text(CASE.read_text())


def enlarged(p):
    """The case with its small terms raised until each moves the end points by several times the tolerance,
    so that a lost sign or a factor of 2 cannot hide."""
    return dataclasses.replace(p, buffer_offset=2e-3, comparator_offset=-1.5e-3, init_residue=0.01,
                               output_conductance=p.output_conductance * 1e4, leak_up_current=1.5e-11,
                               leak_down_current=1.5e-11, fine_up_charge=2e-14, coarse_down_charge=-4e-14)


def unequal_leaks(p):
    """Leakage that depends on the last precharge, strong enough to steer the loop's decisions."""
    return dataclasses.replace(p, leak_up_current=1.5e-11, leak_down_current=-1e-11)


# The model keeps the last share's leakage until the first held ramp, while the sequencer parks fine and coarse
# at vdda from the start of the held period. With unequal leakage the two part there, so that case is compared
# up to the first held period only.
VARIANTS = {"case": (case, True), "enlarged": (lambda: enlarged(case()), True),
            "unequal_leaks": (lambda: unequal_leaks(case()), False)}


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    folder = tmp_path_factory.mktemp("behavioural")
    image = folder / "behavioural_tb.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-Wall", f"-Pbehavioural_tb.OutputStep={OUTPUT_STEP_NS}",
                             "-o", str(image), *map(str, SOURCES)], capture_output=True, text=True, timeout=120)
    text = result.stdout + result.stderr
    assert result.returncode == 0, text
    assert "warning" not in text.lower(), text
    return image


def simulate(image, p, path=None, extra=()):
    limit_ns = LIMIT_PERIODS * p.period * 1e9
    arguments = [f"+clock_ns={bench.CLOCK_NS}", f"+ramp_ns={parameters.RAMP_CLOCKS * bench.CLOCK_NS}",
                 f"+limit_ns={limit_ns:.0f}", f"+vref={p.vref!r}", f"+vinit={p.vinit!r}",
                 f"+hold_after={HOLD_AFTER}", f"+held={HELD}", f"+sleep_clocks={SLEEP_CLOCKS}",
                 f"+warm_periods={WARM_PERIODS}", f"+samples={SAMPLES}", *extra]
    if path is not None:
        arguments.append(f"+pendant_ramp_parameters={path}")
    return subprocess.run(["vvp", "-n", str(image), *arguments], capture_output=True, text=True, timeout=300)


@dataclasses.dataclass
class Log:
    strobes: np.ndarray
    ends: np.ndarray
    low: np.ndarray
    shares: np.ndarray
    gears: np.ndarray
    samples: np.ndarray
    ready_rises: list
    sleep: list
    asleep: float
    unknown: int


def level(text):
    return {"1": True, "0": False}[text]


def read_log(text):
    strobes, shares, samples, ready_rises, sleep = [], [], [], [], []
    asleep, unknown = None, None
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "strobe":
            strobes.append((float(fields[1]) * 1e-9, float(fields[2]), level(fields[3])))
        elif fields[0] == "share":
            shares.append((float(fields[1]) * 1e-9, level(fields[2])))
        elif fields[0] == "sample":
            samples.append((float(fields[1]) * 1e-9, float(fields[2]), float(fields[3])))
        elif fields[0] == "ready" and fields[2] == "1":
            ready_rises.append(float(fields[1]) * 1e-9)
        elif fields[0] == "sleep":
            sleep.append((float(fields[1]) * 1e-9, fields[2], float(fields[3])))
        elif fields[0] == "asleep":
            asleep = float(fields[2])
        elif line.startswith("unknown_outputs = "):
            unknown = int(line.split("=")[1])
    if unknown is None or asleep is None or not strobes or not shares:
        raise AssertionError(f"the testbench's log is incomplete:\n{text[-3000:]}")
    strobes, shares = np.array(strobes), np.array(shares)
    return Log(strobes[:, 0], strobes[:, 1], strobes[:, 2].astype(bool), shares[:, 0], shares[:, 1].astype(bool),
               np.array(samples), ready_rises, sleep, asleep, unknown)


def periods_between(log, first, last):
    """Strobes between two instants, with the gear of each one's share, or None in a held period."""
    chosen = np.nonzero((log.strobes > first) & (log.strobes < last))[0]
    gears = []
    for index in chosen:
        window = (log.shares > log.strobes[index]) & (log.shares < log.strobes[index] + 10 * bench.CLOCK_NS * 1e-9)
        after = np.nonzero(window)[0]
        assert after.size <= 1
        gears.append(bool(log.gears[after[0]]) if after.size else None)
    return chosen, gears


def expected_samples(p, record, log, chosen):
    """The view's ramp samples in the chosen periods and the model's out at the same fractions, as output_wave
    draws it."""
    seen, expected = [], []
    before_strobe = (parameters.RAMP_CLOCKS + parameters.STROBE_AFTER_STEP_CLOCKS) * bench.CLOCK_NS * 1e-9
    for period, index in enumerate(chosen):
        step_rise = log.strobes[index] - before_strobe
        mine = np.abs(log.samples[:, 0] - step_rise - log.samples[:, 1] * p.ramp_time) < 1e-9
        assert np.count_nonzero(mine) == SAMPLES
        start, end = record.starts[period], record.end_points[period]
        fraction = log.samples[mine, 1]
        expected.extend(start + (end - p.buffer_offset - start) * model.ramp_shape(p, fraction) + p.buffer_offset)
        seen.extend(log.samples[mine, 2])
    return np.array(seen), np.array(expected)


def agree(p, record, log, chosen, where):
    differ = np.nonzero(record.low != log.low[chosen])[0]
    if differ.size:
        period = differ[0]
        margin = record.end_points[period] - p.vref - p.comparator_offset
        apart = log.ends[chosen][period] - record.end_points[period]
        raise AssertionError(f"{where}: the decision of period {period} differs, with the model's end point"
                             f" {margin * 1e6:+.2f} uV from the trip point and the view's {apart * 1e6:+.3f} uV"
                             " from the model's")
    error = np.abs(log.ends[chosen] - record.end_points)
    assert error.max() < TOLERANCE_V, f"{where}: end point of period {error.argmax()} {error.max() * 1e3:.4f} mV off"
    seen, expected = expected_samples(p, record, log, chosen)
    assert np.max(np.abs(seen - expected)) < TOLERANCE_V, f"{where}: ramp samples differ"


@pytest.mark.parametrize("variant", VARIANTS)
def test_view_follows_the_model(image, tmp_path, variant):
    make, through_hold = VARIANTS[variant]
    p = make()
    path = tmp_path / "model_parameters.txt"
    path.write_text(p.to_text())
    result = simulate(image, p, path)
    text = result.stdout + result.stderr
    assert result.returncode == 0, text[-3000:]
    for word in ("ERROR", "FATAL", "UNKNOWN"):
        assert word not in text, text[-3000:]
    log = read_log(result.stdout)
    assert log.unknown == 0

    # reset to ready, then hold until pd
    sleep_rises = [time for time, high, _ in log.sleep if high == "1"]
    assert len(log.ready_rises) == 2 and len(sleep_rises) == 1
    wake_at = log.sleep[-1][0]
    assert log.sleep[-1][1] == "0" and wake_at > sleep_rises[0]
    first, gears = periods_between(log, 0.0, sleep_rises[0])
    assert np.count_nonzero(log.strobes[first] < log.ready_rises[0]) == model.READY_PERIOD
    held = np.array([gear is None for gear in gears])
    first_held = int(np.argmax(held))
    assert first_held == model.READY_PERIOD + HOLD_AFTER + 1
    assert np.all(held[first_held:]) and not np.any(held[:first_held])
    assert first.size == first_held + HELD

    quiet = p.quiet()
    record = model.from_reset(quiet, first.size, seed=0, hold_from=first_held)
    assert [bool(coarse) for coarse in record.coarse[:first_held]] == gears[:first_held]
    if not through_hold:
        loop = model.from_reset(quiet, first_held, seed=0)
        agree(quiet, loop, log, first[:first_held], "before hold")
        return
    agree(quiet, record, log, first, "from reset through hold")

    # power-down keeps out where it was, and Ch leaks with fine and coarse parked at vdda
    assert log.asleep == next(out for _, high, out in log.sleep if high == "1")
    warm_periods, warm_gears = periods_between(log, wake_at, np.inf)
    assert warm_periods.size == WARM_PERIODS
    assert not any(warm_gears)
    idle = dataclasses.replace(quiet, period=log.strobes[warm_periods[0]] - log.strobes[first[-1]])
    warm = model.warm(quiet, model.hold(idle, record.vctrl[-1], True), WARM_PERIODS, seed=0)
    agree(quiet, warm, log, warm_periods, "after the warm release")

    # ready returns after the warm restart
    assert log.ready_rises[1] > wake_at


# failure paths: the view must stop at time 0

def fails(image, text=None, tmp_path=None, path=None):
    if text is not None:
        path = tmp_path / "model_parameters.txt"
        path.write_text(text)
    result = simulate(image, case(), path)
    output = result.stdout + result.stderr
    assert result.returncode != 0, output[-2000:]
    assert "FATAL" in output and "strobe" not in output, output[-2000:]
    return output


def test_missing_file_fails(image, tmp_path):
    assert "cannot open" in fails(image, path=tmp_path / "none.txt")


def test_no_file_given_fails(image):
    assert "no parameters file" in fails(image)


def replaced(old, new):
    text = CASE.read_text()
    assert old in text
    return text.replace(old, new, 1)


GARBLED = {
    "no_colon": lambda: replaced("slope:", "slope"),
    "extra_field": lambda: replaced(" V/V\n", " V/V extra\n"),
    "no_unit": lambda: replaced(" V/V\n", "\n"),
    "word_for_value": lambda: replaced("slope: ", "slope: one"),
    "value_with_tail": lambda: replaced("slope: 1.34", "slope: 1.34x"),
    "not_finite": lambda: re.sub(r"^slope: \S+", "slope: nan", CASE.read_text(), count=1, flags=re.M),
    "wrong_unit": lambda: replaced(" V/V\n", " V\n"),
    "twice": lambda: CASE.read_text() + "slope: 1.3 V/V\n",
    "unknown_name": lambda: CASE.read_text() + "gain: 1.3 V/V\n",
    "truncated": lambda: "".join(CASE.read_text().splitlines(keepends=True)[:10]),
    "empty": lambda: "",
}


@pytest.mark.parametrize("garble", GARBLED)
def test_garbled_file_fails(image, tmp_path, garble):
    text = GARBLED[garble]()
    with pytest.raises(MeasurementError):
        Parameters.from_text(text)
    fails(image, text, tmp_path)


@pytest.mark.parametrize("name", [item.name for item in dataclasses.fields(Parameters)])
def test_every_parameter_is_required(image, tmp_path, name):
    lines = [line for line in CASE.read_text().splitlines(keepends=True) if not line.startswith(f"{name}:")]
    assert len(lines) == len(dataclasses.fields(Parameters)) - 1
    assert f"lacks {name}" in fails(image, "".join(lines), tmp_path)


def test_wrong_reference_makes_outputs_unknown(image, tmp_path):
    p = case()
    path = tmp_path / "model_parameters.txt"
    path.write_text(p.to_text())
    result = simulate(image, dataclasses.replace(p, vref=p.vref + 1e-3), path)
    output = result.stdout + result.stderr
    assert "vref is" in output
    counts = re.findall(r"^unknown_outputs = (\d+)$", result.stdout, re.M)
    assert result.returncode != 0 or (len(counts) == 1 and int(counts[0]) > 0), output[-2000:]
