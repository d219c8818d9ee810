import json
import math
import os

import numpy as np
import pytest

from pendant_ramp import bench, datasheet, measure, plots
from pendant_ramp.measure import MeasurementError

HEADER = "* tt\n.option seed=1\n.temp 27\n.param vdd=3.3\n.param dvdd=1.2\n"


# loop gain

def two_pole(frequency, gain=1e4, first=100.0, second=3e6):
    return gain / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))


def exact_two_pole_margin(gain=1e4, first=100.0, second=3e6):
    low, high = first, 1e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(two_pole(middle, gain, first, second)) > 1:
            low = middle
        else:
            high = middle
    return low, 180 - math.degrees(math.atan(low / first)) - math.degrees(math.atan(low / second))


def test_phase_margin_of_two_poles():
    frequency = np.logspace(-1, 9, 401)
    crossover, margin = plots.phase_margin(frequency, two_pole(frequency))
    expected_crossover, expected_margin = exact_two_pole_margin()
    assert crossover == pytest.approx(expected_crossover, rel=0.01)
    assert margin == pytest.approx(expected_margin, abs=0.2)
    assert 60 < expected_margin < 80


def test_phase_margin_follows_the_second_pole():
    frequency = np.logspace(-1, 9, 401)
    _, near = plots.phase_margin(frequency, two_pole(frequency, second=1e6))
    _, far = plots.phase_margin(frequency, two_pole(frequency, second=1e7))
    assert near == pytest.approx(exact_two_pole_margin(second=1e6)[1], abs=0.2)
    assert far == pytest.approx(exact_two_pole_margin(second=1e7)[1], abs=0.2)
    assert far > near + 20


@pytest.mark.parametrize("loop_gain", [
    lambda f: -two_pole(f),
    lambda f: two_pole(f, gain=0.5),
    lambda f: 1e4 * np.ones_like(f),
])
def test_phase_margin_refuses_a_bad_loop(loop_gain):
    frequency = np.logspace(-1, 9, 401)
    with pytest.raises(MeasurementError):
        plots.phase_margin(frequency, loop_gain(frequency))


def write_ac(path, frequency, vectors):
    columns = []
    for vector in vectors:
        columns += [frequency, vector.real, vector.imag]
    np.savetxt(path, np.column_stack(columns))
    return path


def test_read_ac_columns(tmp_path):
    frequency = np.logspace(0, 3, 7)
    first, second = two_pole(frequency), 1j * frequency
    read_frequency, (out, inn) = plots.read_ac(write_ac(tmp_path / "a.txt", frequency, [first, second]), 2)
    assert np.allclose(read_frequency, frequency)
    assert np.allclose(out, first) and np.allclose(inn, second)


@pytest.mark.parametrize("text", [
    "",
    "1 2 3 1 4 5\n",
    "1 2 3 1 4\n2 2 3 2 4\n",
    "1 2 3 1 4 5\n2 2 nan 2 4 5\n",
    "1 2 3 1 4 5\n2 2 abc 2 4 5\n",
    "1 2 3 1 4 5\n2 2 3 3 4 5\n",
    "2 2 3 2 4 5\n1 2 3 1 4 5\n",
])
def test_read_ac_garbled_fails(tmp_path, text):
    path = tmp_path / "a.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        plots.read_ac(path, 2)


def test_read_ac_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        plots.read_ac(tmp_path / "none.txt", 2)


# the inl bench's record

STEP_ON = 2e-6
STEP_OFF = 99e-6


def inl_record(folder, bow, printed):
    time = np.arange(0, 100e-6, 10e-9)
    fraction = np.clip((time - STEP_ON) / (STEP_OFF - STEP_ON), 0, 1)
    out = 0.25 + fraction + 4 * bow * fraction * (1 - fraction)
    step = np.where((time > STEP_ON) & (time < STEP_OFF), 1.2, 0.0)
    track = np.where((time % 1e-6) < 0.5e-6, 3.3, 0.0)
    lines = [" time v(out) v(track) v(seq_step)"]
    lines += [f" {t:.9e} {v:.12e} {k:.3f} {s:.3f}" for t, v, k, s in zip(time, out, track, step)]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "period.txt").write_text("\n".join(lines) + "\n")
    (folder / "header.spice").write_text(HEADER)
    (folder / "command.log").write_text(f"samples = 96\ninl_uv = {printed:.3f}\n")
    return plots.Source("pendant_ramp", "inl", "tt", "extracted", folder, "a test run")


def expected_bow_uv(bow, holds):
    fraction = (holds - STEP_ON) / (STEP_OFF - STEP_ON)
    values = 0.25 + fraction
    keep = (values >= values.min() + 0.05 * (values.max() - values.min())) & \
           (values <= values.max() - 0.05 * (values.max() - values.min()))
    half = 0.5 * (fraction[keep][-1] - fraction[keep][0])
    return 4 * bow * half ** 2 * 1e6


def bench_figure(source):
    holds, values = plots.inl_samples(source.folder, plots.corner_levels(source.folder))
    (source.folder / "command.log").write_text(f"inl_uv = {measure.inl_uv(holds, values):.3f}\n")
    return holds


@pytest.mark.parametrize("bow", [20e-6, -20e-6, 50e-6])
def test_inl_of_a_known_bow(tmp_path, bow):
    source = inl_record(tmp_path / "tt", bow, 0)
    holds = bench_figure(source)
    assert len(holds) == 96
    expected = abs(expected_bow_uv(bow, holds))
    _, found = plots.inl_figure(source, tmp_path / "inl.png")
    assert found["inl_uv"] == pytest.approx(expected, rel=0.02)
    assert 0.6 * abs(bow) * 1e6 < found["inl_uv"] < 0.9 * abs(bow) * 1e6
    assert (tmp_path / "inl.png").stat().st_size > 1000


def test_inl_must_agree_with_the_bench(tmp_path):
    source = inl_record(tmp_path / "tt", 20e-6, 0)
    bench_figure(source)
    text = (source.folder / "command.log").read_text().split("=")
    (source.folder / "command.log").write_text(f"inl_uv = {2 * float(text[1]):.3f}\n")
    with pytest.raises(MeasurementError, match="printed"):
        plots.inl_figure(source, tmp_path / "inl.png")


@pytest.mark.parametrize("name", ["period.txt", "header.spice", "command.log"])
def test_inl_missing_input_fails(tmp_path, name):
    source = inl_record(tmp_path / "tt", 20e-6, 16.2)
    os.remove(source.folder / name)
    with pytest.raises(MeasurementError, match="missing"):
        plots.inl_figure(source, tmp_path / "inl.png")


def test_inl_garbled_record_fails(tmp_path):
    source = inl_record(tmp_path / "tt", 20e-6, 16.2)
    text = (source.folder / "period.txt").read_text().splitlines()
    text[500] = text[500].replace("e-", "x-", 1)
    (source.folder / "period.txt").write_text("\n".join(text) + "\n")
    with pytest.raises(MeasurementError):
        plots.inl_figure(source, tmp_path / "inl.png")


@pytest.mark.parametrize("text", [".param vdd=3.3\n", ".param vdd=3.3\n.param dvdd=high\n", ""])
def test_header_without_levels_fails(tmp_path, text):
    (tmp_path / "header.spice").write_text(text)
    with pytest.raises(MeasurementError):
        plots.corner_levels(tmp_path)


# the endpoint bench's record

def endpoint_record(folder, error_mv, printed_mv):
    strobes = [bench.strobe_time(period) for period in range(2)]
    time = np.arange(0, strobes[-1] + 1e-6, 20e-9)
    out = np.full_like(time, 0.25)
    for strobe, error in zip(strobes, (5e-3, error_mv * 1e-3)):
        start = strobe - 98e-6
        inside = (time > start) & (time <= strobe + 0.1e-6)
        out[inside] = 0.25 + np.clip((time[inside] - start) / 97e-6, 0, 1) * (1.0 + error)
    strobe = np.zeros_like(time)
    for edge in strobes:
        strobe[(time >= edge) & (time < edge + 190e-9)] = 1.2
    lines = [" time v(out) v(vref) v(seq_strobe) i(vsupply)"]
    lines += [f" {t:.9e} {v:.9e} 1.25 {s:.3f} -1.9e-05" for t, v, s in zip(time, out, strobe)]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "periods.txt").write_text("\n".join(lines) + "\n")
    (folder / "header.spice").write_text(HEADER)
    (folder / "command.log").write_text(f"end1_mv = 5.0000\nend2_mv = {printed_mv:.4f}\nerror_mv = 5.0000\n")
    return plots.Source("pendant_ramp", "endpoint", "tt", "extracted", folder, "a test run")


@pytest.mark.parametrize("error_mv", [3.0, -2.0])
def test_ramp_reads_the_last_end_point(tmp_path, error_mv):
    source = endpoint_record(tmp_path / "tt", error_mv, error_mv)
    _, found = plots.ramp_figure(source, tmp_path / "ramp.png")
    assert found["last_end_point_mv"] == pytest.approx(error_mv, abs=0.01)


def test_ramp_must_agree_with_the_bench(tmp_path):
    source = endpoint_record(tmp_path / "tt", 3.0, -3.0)
    with pytest.raises(MeasurementError, match="printed"):
        plots.ramp_figure(source, tmp_path / "ramp.png")


# the results table

LIMITS = """
kind = "models"
[[spec]]
name = "error"
figure = "endpoint.error_mv"
max = 15
unit = "mV"
about = "end-point error"
[[spec]]
name = "margin"
figure = "buffer_loop.pm_deg"
min = 55
unit = "deg"
about = "buffer margin"
[[spec]]
name = "entry"
figure = "model.enter_periods_15mv"
max = 128
unit = "periods"
about = "model entry"
[[spec]]
name = "slack"
figure = "flow.setup_slack_ns"
min = 0
unit = "ns"
about = "setup slack"
"""

CONFIGURATION = """
include = "signoff/{name}.limits.toml"
[[cell]]
name = "core"
layout = "build/layout/core.gds"
[[bench]]
name = "endpoint"
command = "true"
cell = ["core", "buffer"]
[[bench]]
name = "buffer_loop"
deck = "benches/buffer_loop.sp"
"""

CORE_LIMITS = """
kind = "analog"
[[spec]]
name = "core_inl"
figure = "core_ramp.inl_uv"
max = 250
unit = "uV"
about = "core INL"
"""

TABLE_HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"


def results_project(tmp_path, values, table_rows, core_values="core_inl,tt,20.1,uV,layout\n"):
    root = tmp_path / "project"
    (root / "signoff").mkdir(parents=True)
    (root / "signoff" / "pendant_ramp.limits.toml").write_text(LIMITS)
    (root / "signoff" / "pendant_ramp.toml").write_text(CONFIGURATION.format(name="pendant_ramp"))
    (root / "signoff" / "core.limits.toml").write_text(CORE_LIMITS)
    (root / "signoff" / "core.toml").write_text('include = "signoff/core.limits.toml"\n[library]\n'
                                                'cells = ["core"]\nlayout = "build/layout/{cell}.gds"\n')
    build = tmp_path / "build"
    core_table = "| core INL | at most 250 | 20.1 | uV | tt | 20.1 | 20.1 | met |\n"
    for name, csv_text, table in (("pendant_ramp", values, table_rows), ("core", core_values, core_table)):
        spec = build / name / "spec"
        spec.mkdir(parents=True)
        (spec / "values.csv").write_text("row,where,value,unit,netlist\n" + csv_text)
        (spec / "table.md").write_text(TABLE_HEADER + table)
    return root, build


GOOD_TABLE = (
    "| end-point error | at most 15 | 6.3 | mV | fast | 3.3 | 6.3 | met on the schematic |\n"
    "| buffer margin | at least 55 | 64.9 | deg | fast | 64.9 | 79.3 | met on the schematic |\n"
    "| model entry | at most 128 | 66 | periods | tt | 66 | 66 | met |\n"
    "| setup slack | at least 0 | 12.5 | ns | tt | 12.5 | 12.5 | met |\n"
)


def results_text(root, build):
    runs = {"pendant_ramp": "run A", "core": "run B"}
    return "\n".join(datasheet.results(build, runs, root))


@pytest.mark.parametrize("order", [1, -1])
def test_results_pick_the_worst_in_either_order(tmp_path, order):
    values = ["error,tt,3.3,mV,schematic", "error,fast,6.3,mV,schematic"][::order]
    values += ["margin,tt,79.3,deg,schematic", "margin,fast,64.9,deg,schematic"][::order]
    values += ["entry,tt,66,periods,schematic", "slack,tt,12.5,ns,schematic"]
    root, build = results_project(tmp_path, "\n".join(values) + "\n", GOOD_TABLE)
    text = results_text(root, build)
    error = text.split("* - end-point error")[1].split("* -")[0].split("\n")
    margin = text.split("* - buffer margin")[1].split("* -")[0].split("\n")
    entry = text.split("* - model entry")[1].split("* -")[0].split("\n")
    core = text.split("* - core INL")[1].split("* -")[0].split("\n")

    # columns: limit, schematic, extracted, model, where, status
    assert [cell.strip(" -") for cell in error[1:6]] == ["at most 15 mV", "", "6.3 mV", "", "endpoint, fast"]
    assert [cell.strip(" -") for cell in margin[1:6]] == ["at least 55 deg", "64.9 deg", "", "", "buffer_loop, fast"]
    assert [cell.strip(" -") for cell in entry[1:6]] == ["at most 128 periods", "", "", "66 periods", "model, tt"]
    assert [cell.strip(" -") for cell in core[1:6]] == ["at most 250 uV", "", "20.1 uV", "", "core_ramp, tt"]
    assert "* - setup slack" in text.split("The logic rows")[1]
    assert "run A" in text and "run B" in text


def test_results_refuse_a_table_of_another_run(tmp_path):
    values = "error,fast,6.4,mV,schematic\nmargin,fast,64.9,deg,schematic\nentry,tt,66,periods,schematic\n" \
             "slack,tt,12.5,ns,schematic\n"
    root, build = results_project(tmp_path, values, GOOD_TABLE)
    with pytest.raises(MeasurementError, match="different runs"):
        results_text(root, build)


def test_results_refuse_a_value_the_table_lacks(tmp_path):
    values = "error,fast,6.3,mV,schematic\nmargin,fast,64.9,deg,schematic\nentry,tt,66,periods,schematic\n" \
             "slack,tt,12.5,ns,schematic\n"
    table = GOOD_TABLE.replace("| 66 | periods | tt | 66 | 66 | met |", "|  | periods |  |  |  | not measured |")
    root, build = results_project(tmp_path, values, table)
    with pytest.raises(MeasurementError, match="different runs"):
        results_text(root, build)


@pytest.mark.parametrize("values", [
    "error,fast,six,mV,schematic\n",
    "error,fast,6.3,mV\n",
    "other,fast,6.3,mV,schematic\n",
])
def test_results_garbled_values_fail(tmp_path, values):
    root, build = results_project(tmp_path, values, GOOD_TABLE)
    with pytest.raises(MeasurementError):
        results_text(root, build)


def test_results_missing_row_in_table_fails(tmp_path):
    root, build = results_project(tmp_path, "error,fast,6.3,mV,schematic\n", GOOD_TABLE.split("\n", 1)[1])
    with pytest.raises(MeasurementError, match="no line"):
        results_text(root, build)


def test_results_missing_file_fails(tmp_path):
    root, build = results_project(tmp_path, "error,fast,6.3,mV,schematic\n", GOOD_TABLE)
    os.remove(build / "pendant_ramp" / "spec" / "values.csv")
    with pytest.raises(MeasurementError, match="cannot read"):
        results_text(root, build)


# the datasheet's generated sections

def test_sections_are_replaced():
    text = "Title\n\n.. begin generated: a\nold\n.. end generated: a\n\nend\n"
    new = datasheet.replace_sections(text, {"a": ["new"]})
    assert "new" in new and "old" not in new and new.endswith("end\n")


@pytest.mark.parametrize("text", [
    "Title\n",
    "Title\n.. begin generated: a\n.. end generated: a\n.. begin generated: a\n.. end generated: a\n",
    "Title\n.. begin generated: a\n.. end generated: a\n.. begin generated: b\n.. end generated: b\n",
])
def test_sections_missing_or_stray_fail(text):
    with pytest.raises(MeasurementError):
        datasheet.replace_sections(text, {"a": ["new"]})


def test_missing_figure_fails(tmp_path):
    (tmp_path / "ramp.png").write_bytes(b"png")
    text = ".. figure:: ramp.png\n\n   a\n\n.. figure:: inl.png\n\n   b\n"
    with pytest.raises(MeasurementError, match="inl.png"):
        datasheet.check_figures(text, tmp_path)


def test_command_line_fails_on_a_missing_build(tmp_path, capsys):
    (tmp_path / "datasheet.rst").write_text("Title\n")
    with pytest.raises(SystemExit) as stop:
        plots.main([str(tmp_path / "no_build"), str(tmp_path)])
    assert stop.value.code == 1
    assert "no_build" in capsys.readouterr().err


# the model bench's log

PARAMETERS = """vdd: 3.3 V
vinit: 0.25 V
vref: 1.25 V
period: 9.994e-05 s
init_time: 7.6e-07 s
init_residue: 0.0008 1
ramp_time: 9.728e-05 s
slope: 1.33 V/V
zero: 0.0 V
curvature: 0.003 1/V
buffer_offset: -1e-05 V
output_conductance: 2e-12 S
ramp_capacitance: 1.1e-11 F
hold_capacitance: 2.2e-11 F
comparator_offset: 0.0005 V
noise_sigma: 0.0002 V
ramp_white_sigma: 0.00011 V
ramp_flicker_sigma: 7e-05 V
ramp_flicker_exponent: 1.14 1
fine_up_ratio: 0.0006 1
fine_up_charge: 8e-16 C
fine_down_ratio: 0.0006 1
fine_down_charge: -1e-17 C
coarse_up_ratio: 0.018 1
coarse_up_charge: 8e-16 C
coarse_down_ratio: 0.018 1
coarse_down_charge: 3e-15 C
leak_up_current: 2.6e-12 A
leak_down_current: 2.9e-12 A
"""


def model_log(folder, shift=0):
    from pendant_ramp import histogram
    from pendant_ramp import model

    p = model.Parameters.from_text(PARAMETERS)
    lines = [f"model parameter {line}" for line in PARAMETERS.splitlines()]
    for name, factor in histogram.CURRENTS.items():
        record = model.from_reset(p.with_current(factor), histogram.CALIBRATION_PERIODS, histogram.SEED)
        for window in histogram.WINDOWS_MV:
            last = model.last_outside(record.end_points, p.vref, window * 1e-3) + shift
            lines.append(f"enter_periods_{window}mv_{name} = {last}")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "command.log").write_text("\n".join(lines) + "\n")
    return plots.Source("pendant_ramp", "model", "tt", "model", folder, "a test run")


def test_calibration_from_the_printed_parameters(tmp_path):
    source = model_log(tmp_path / "tt")
    _, entries = plots.calibration_figure(source, tmp_path / "calibration.png")
    assert 40 < entries[("high", 15)] <= entries[("high", 8)] < 128
    assert 40 < entries[("low", 15)] <= entries[("low", 8)] < 128
    assert 64 < entries[("high", "fine")] <= 73


def test_calibration_must_agree_with_the_bench(tmp_path):
    source = model_log(tmp_path / "tt", shift=1)
    with pytest.raises(MeasurementError, match="printed"):
        plots.calibration_figure(source, tmp_path / "calibration.png")


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("model parameter ", "parameter "),
    lambda text: text.replace("slope: 1.33 V/V", "slope: 1.33 V"),
    lambda text: text.replace("model parameter vdd: 3.3 V\n", ""),
])
def test_garbled_model_parameters_fail(tmp_path, edit):
    source = model_log(tmp_path / "tt")
    path = source.folder / "command.log"
    path.write_text(edit(path.read_text()))
    with pytest.raises(MeasurementError):
        plots.model_parameters(source.folder)


def test_histogram_dnl_from_the_printed_parameters(tmp_path):
    source = model_log(tmp_path / "tt")
    path = source.folder / "command.log"
    path.write_text(path.read_text() + "dnl_lsb = 9.9999\n")
    with pytest.raises(MeasurementError, match="printed") as error:
        plots.dnl_figure(source, tmp_path / "dnl.png", 0.15)
    worst = float(str(error.value).split("gives ")[1].split(" LSB")[0])
    assert 0 < worst < 1
    path.write_text(path.read_text().replace("dnl_lsb = 9.9999", f"dnl_lsb = {worst:.4f}"))
    _, found = plots.dnl_figure(source, tmp_path / "dnl.png", 0.15)
    assert found["dnl_lsb"] == pytest.approx(worst, abs=1e-4)


# the loop benches' folders

def buffer_folder(folder, margins_printed):
    frequency = np.logspace(-2, 9, 441)
    vectors = []
    for second in (1e6, 2e6, 4e6):
        inn = np.ones_like(frequency, dtype=complex)
        vectors += [-two_pole(frequency, second=second) * inn, inn]
    folder.mkdir(parents=True)
    write_ac(folder / "loop_gain.txt", frequency, vectors)
    (folder / "run.sp").write_text("title\nvin_low in_low 0 0.25\nvin_mid in_mid 0 0.75\nvin_high in_high 0 1.25\n")
    (folder / "run.log").write_text("".join(f"point {point}: gain 80 dB unity gain 1e6 Hz margin {margin} deg\n"
                                            for point, margin in zip(("low", "mid", "high"), margins_printed)))
    return folder


def test_buffer_margins_read_off_the_loop_gain(tmp_path):
    expected = [exact_two_pole_margin(second=second)[1] for second in (1e6, 2e6, 4e6)]
    sources = [plots.Source("pendant_ramp", "buffer_loop", "tt", "schematic",
                            buffer_folder(tmp_path / f"tt_sampling_{state}", expected), "a test run", bool(state))
               for state in (0, 1)]
    _, margins = plots.buffer_figure(sources, tmp_path / "buffer.png")
    assert margins[("open", 0.25)] == pytest.approx(expected[0], abs=0.2)
    assert margins[("closed", 1.25)] == pytest.approx(expected[2], abs=0.2)
    assert margins[("open", 0.25)] < margins[("open", 0.75)] < margins[("open", 1.25)]


def test_buffer_margins_must_agree_with_the_deck(tmp_path):
    expected = [exact_two_pole_margin(second=second)[1] for second in (1e6, 2e6, 4e6)]
    expected[1] += 2
    source = plots.Source("pendant_ramp", "buffer_loop", "tt", "schematic",
                          buffer_folder(tmp_path / "tt_sampling_0", expected), "a test run")
    with pytest.raises(MeasurementError, match="printed"):
        plots.buffer_figure([source], tmp_path / "buffer.png")


@pytest.mark.parametrize("names", [["tt_sampling_0"], ["tt_sampling_0", "tt_sampling_x"], []])
def test_both_buffer_load_states_are_needed(tmp_path, names):
    for name in names:
        (tmp_path / "pendant_ramp" / "spec" / "buffer_loop" / name).mkdir(parents=True)
    with pytest.raises(MeasurementError):
        plots.sources(tmp_path, {"pendant_ramp": "a test run"})


def test_commit_outside_a_checkout_fails(tmp_path):
    with pytest.raises(MeasurementError, match="--source"):
        plots.checkout_commit(tmp_path, tmp_path / "doc")


def test_commit_ignores_changes_in_the_doc_folder(tmp_path):
    import subprocess

    def git(*arguments):
        subprocess.run(["git", "-C", str(tmp_path), "-c", "user.name=test", "-c", "user.email=test@localhost",
                        *arguments], check=True, capture_output=True)

    (tmp_path / "doc").mkdir()
    (tmp_path / "build" / "signoff").mkdir(parents=True)
    (tmp_path / "doc" / "datasheet.rst").write_text("a\n")
    (tmp_path / "Makefile").write_text("a\n")
    git("init", "-q")
    git("add", "doc", "Makefile")
    git("commit", "-q", "-m", "first")
    build = tmp_path / "build" / "signoff"
    assert plots.checkout_commit(build, tmp_path / "doc").startswith("commit ")
    (tmp_path / "doc" / "datasheet.rst").write_text("b\n")
    assert "local changes" not in plots.checkout_commit(build, tmp_path / "doc")
    (tmp_path / "Makefile").write_text("b\n")
    assert plots.checkout_commit(build, tmp_path / "doc").endswith("with local changes")


def test_cell_area_reads_its_own_run(tmp_path):
    (tmp_path / "bridge").mkdir()
    (tmp_path / "bridge" / "report.json").write_text('{"figures": {"bridge.area_um2": 177.81, "core.area_um2": 1}}')
    assert datasheet.cell_area(tmp_path, "bridge") == pytest.approx(177.81)


@pytest.mark.parametrize("text", ['{"figures": {"core.area_um2": 1}}', '{"figures": {"bridge.area_um2": "wide"}}',
                                  "not json"])
def test_cell_area_without_its_figure_fails(tmp_path, text):
    (tmp_path / "bridge").mkdir()
    (tmp_path / "bridge" / "report.json").write_text(text)
    with pytest.raises(MeasurementError):
        datasheet.cell_area(tmp_path, "bridge")


def test_cell_area_of_a_run_not_made_fails(tmp_path):
    with pytest.raises(MeasurementError):
        datasheet.cell_area(tmp_path, "comparator")


def test_cell_area_of_a_cell_named_apart_from_its_run(tmp_path):
    (tmp_path / "macro").mkdir()
    (tmp_path / "macro" / "report.json").write_text('{"figures": {"pendant_ramp.area_um2": 104173.4}}')
    assert datasheet.cell_area(tmp_path, "macro", "pendant_ramp") == pytest.approx(104173.4)
    with pytest.raises(MeasurementError):
        datasheet.cell_area(tmp_path, "macro")


def test_area_sentence_over_and_within_the_goal():
    over = datasheet.area_sentence(259.48, 401.47, 104173.4, 80000.0, 88834.0)
    assert "30% over the plan's area goal of 80,000 um2" in over
    assert "259.48 um by 401.47 um (104,173 um2)" in over and "88,834 um2" in over
    within = datasheet.area_sentence(200.0, 300.0, 60000.0, 80000.0, 50000.0)
    assert "within the plan's area goal" in within and "over" not in within


MACRO_LEF = """\
MACRO top
  ORIGIN 1.000 2.000 ;
  SIZE 10.000 BY 20.000 ;
  PIN out
    DIRECTION OUTPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 3.000 -2.000 3.300 0.000 ;
    END
  END out
END top
"""


def macro_build(tmp_path, judged):
    build = tmp_path / "build" / "signoff"
    (build / "macro").mkdir(parents=True)
    (tmp_path / "build" / "layout").mkdir()
    (tmp_path / "build" / "layout" / "top.lef").write_text(MACRO_LEF)
    (build / "macro" / "report.json").write_text(json.dumps({"inputs": {"build/layout/top.lef": judged}}))
    return build


def test_macro_pins_from_the_judged_lef(tmp_path):
    import hashlib
    build = macro_build(tmp_path, hashlib.sha256(MACRO_LEF.encode()).hexdigest())
    macro = datasheet.macro_lef(build, "macro", "top")
    lines = datasheet.pin_table(macro)
    assert "   * - out" in lines
    assert "     - 4.00 to 4.30" in lines and "     - 0.00 to 2.00" in lines and "     - bottom" in lines


def test_macro_lef_other_than_the_judged_one_fails(tmp_path):
    build = macro_build(tmp_path, "0" * 64)
    with pytest.raises(MeasurementError, match="differs"):
        datasheet.macro_lef(build, "macro", "top")


def test_macro_lef_without_a_judged_input_fails(tmp_path):
    build = macro_build(tmp_path, "0" * 64)
    (build / "macro" / "report.json").write_text('{"inputs": {}}')
    with pytest.raises(MeasurementError, match="records no input"):
        datasheet.macro_lef(build, "macro", "top")
