import argparse
import dataclasses
import datetime
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path
from types import SimpleNamespace

import numpy as np

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from pendant_ramp import bench, datasheet, histogram, measure  # noqa: E402
from pendant_ramp.measure import MeasurementError  # noqa: E402

WIDTH_IN = 6.4
HEIGHT_IN = 4.0
DPI = 100
COLORS = 64
CORNER = "tt"
NETLISTS = {
    "schematic": "schematic with estimated wire loads",
    "extracted": "whole circuit with the extracted core",
    "model": "Python model with parameters from block simulations at the corner",
}

# how far the plot's own reading of a run may stand from the figure the bench printed; converter_loop
# takes its margin against the phase at 0.1 Hz, which already holds some of the dominant pole's lag
PHASE_TOLERANCE_DEG = 0.5
PRINTED_TOLERANCE = 2e-3


@dataclass
class Source:
    """One bench folder of a sign-off run, and how its figures are to be named."""
    configuration: str
    bench: str
    corner: str
    netlist: str
    folder: Path
    run: str
    sampling: bool = False

    def caption(self):
        return (f"Source: {self.bench} bench at {self.corner} ({NETLISTS[self.netlist]}), {self.run},"
                f" spec/{self.bench}/{self.folder.name}")


# reading the run

def required(path):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    if path.stat().st_size == 0:
        raise MeasurementError(f"{path} is empty")
    return path


def printed_figures(path):
    """The "name = number" lines of a bench log; a name printed twice keeps its last value."""
    figures = {}
    for line in required(path).read_text(errors="replace").splitlines():
        match = re.fullmatch(r"\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*", line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    return figures


def printed(figures, name, path):
    if name not in figures:
        raise MeasurementError(f"{path} does not print {name}")
    return figures[name]


def corner_levels(folder):
    """Analog and logic supplies of a run, from the header that signoff wrote for it."""
    path = required(Path(folder) / "header.spice")
    levels = {}
    for line in path.read_text().splitlines():
        match = re.fullmatch(r"\.param\s+(vdd|dvdd)\s*=\s*([-+0-9.eE]+)\s*", line.strip())
        if match:
            levels[match.group(1)] = float(match.group(2))
    if set(levels) != {"vdd", "dvdd"}:
        raise MeasurementError(f"{path} does not give both vdd and dvdd")
    return SimpleNamespace(**levels)


def read_ac(path, count):
    """Frequency and count complex vectors from a wrdata file of an ac analysis."""
    path = required(path)
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasurementError(f"{path}: {error}") from error
    if data.shape[1] != 3 * count or data.shape[0] < 2:
        raise MeasurementError(f"{path}: {data.shape[1]} columns in {data.shape[0]} rows, expected {3 * count}"
                               " columns of frequency, real and imaginary part")
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path} holds a value that is not finite")
    frequency = data[:, 0]
    for column in range(3, 3 * count, 3):
        if not np.array_equal(data[:, column], frequency):
            raise MeasurementError(f"{path}: the vectors have different frequencies")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasurementError(f"{path}: the frequencies must be positive and rise")
    return frequency, [data[:, 3 * k + 1] + 1j * data[:, 3 * k + 2] for k in range(count)]


def phase_margin(frequency, loop_gain):
    """Unity-gain frequency and phase margin of a loop gain whose phase starts near zero.

    The crossing is interpolated in dB against log frequency, and the margin is 180 degrees plus the
    unwrapped phase there.
    """
    frequency = np.asarray(frequency, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    if frequency.shape != loop_gain.shape or frequency.size < 2:
        raise MeasurementError("frequency and loop gain must be equal arrays of two points or more")
    magnitude = 20 * np.log10(np.abs(loop_gain))
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    if abs(phase[0]) > 45:
        raise MeasurementError(f"the loop gain's phase starts at {phase[0]:.0f} degrees: is its sign right?")
    if magnitude[0] <= 0:
        raise MeasurementError("the loop gain is below unity at the lowest frequency")
    below = np.nonzero((magnitude[:-1] >= 0) & (magnitude[1:] < 0))[0]
    if below.size == 0:
        raise MeasurementError("the loop gain never falls through unity")
    k = below[0]
    x = magnitude[k] / (magnitude[k] - magnitude[k + 1])
    crossover = frequency[k] * (frequency[k + 1] / frequency[k]) ** x
    return float(crossover), float(180 + phase[k] + x * (phase[k + 1] - phase[k]))


def git(folder, *arguments):
    try:
        return subprocess.run(["git", "-C", str(folder), *arguments], capture_output=True, text=True,
                              check=True).stdout
    except (OSError, subprocess.CalledProcessError) as error:
        raise MeasurementError(f"cannot name the commit of {folder}: give --source") from error


def checkout_commit(build, doc):
    """Commit of the checkout that holds the build folder, and whether files outside doc differ from it."""
    top = Path(git(build, "rev-parse", "--show-toplevel").strip())
    commit = git(top, "rev-parse", "--short=7", "HEAD").strip()
    doc = Path(doc).resolve()
    changed = [line[3:] for line in git(top, "status", "--porcelain", "--untracked-files=no").splitlines()]
    changed = [name for name in changed if not (top / name).resolve().is_relative_to(doc)]
    return f"commit {commit}" + (" with local changes" if changed else "")


def run_name(build, configuration, source_text):
    """The sign-off run that wrote a configuration's folder, by the time of its table and its commit."""
    table = required(Path(build) / configuration / "spec" / "table.md")
    stamp = datetime.datetime.fromtimestamp(table.stat().st_mtime, datetime.timezone.utc)
    return f"signoff run signoff/{configuration}.toml of {stamp:%Y-%m-%d %H:%M} UTC, {source_text}"


def bench_folder(build, configuration, bench_name, corner):
    folder = Path(build) / configuration / "spec" / bench_name / corner
    if not folder.is_dir():
        raise MeasurementError(f"{folder} is missing: the run has no {bench_name} bench at {corner}")
    return folder


# figures

def new_figure(rows=1, sharex=True):
    figure, axes = plt.subplots(rows, 1, figsize=(WIDTH_IN, HEIGHT_IN), dpi=DPI, sharex=sharex, squeeze=False)
    return figure, axes[:, 0]


def save(figure, path):
    from PIL import Image

    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)

    # a small palette keeps each picture at a few tens of kB
    with Image.open(path) as image:
        small = image.convert("RGB").quantize(colors=COLORS, method=Image.Quantize.FASTOCTREE)
    small.save(path, optimize=True)
    return required(path)


def ramp_figure(source, path):
    levels = corner_levels(source.folder)
    waves = required(source.folder / "periods.txt")
    figures = printed_figures(source.folder / "command.log")
    count = sum(1 for name in figures if re.fullmatch(r"end\d+_mv", name))
    if count < 2:
        raise MeasurementError(f"{source.folder / 'command.log'} prints fewer than two end points")
    columns, strobes, ends, refs = bench.strobe_end_points(levels, waves, count)
    last_error_mv = (ends[-1] - refs[-1]) * 1e3
    if abs(last_error_mv - printed(figures, f"end{count}_mv", source.folder)) > PRINTED_TOLERANCE:
        raise MeasurementError(f"{waves}: the last end point reads {last_error_mv:.4f} mV, the bench printed"
                               f" {figures[f'end{count}_mv']} mV")

    time = columns["time"]
    start = strobes[-2]
    inside = (time >= start) & (time <= min(strobes[-1] + 1.5e-6, time[-1]))
    zoom = (time >= strobes[-1] - 4e-6) & (time <= strobes[-1] + 0.3e-6)

    figure, (whole, end) = new_figure(2, sharex=False)
    whole.plot((time[inside] - start) * 1e6, columns["v(out)"][inside], color="C0", label="out")
    whole.plot((time[inside] - start) * 1e6, columns["v(vref)"][inside], color="C3", ls="--", label="vref")
    whole.axvline((strobes[-1] - start) * 1e6, color="0.5", lw=0.8)
    whole.set_ylabel("V")
    whole.legend(loc="lower center", fontsize=8)
    end.plot((time[zoom] - start) * 1e6, (columns["v(out)"][zoom] - columns["v(vref)"][zoom]) * 1e3, color="C0")
    end.axvline((strobes[-1] - start) * 1e6, color="0.5", lw=0.8, label="strobe")
    end.plot([(strobes[-1] - bench.BEFORE_STROBE_S - start) * 1e6], [last_error_mv], "o", color="C3", ms=4,
             label=f"end point {last_error_mv:+.2f} mV")
    end.set_ylabel("out - vref (mV)")
    end.set_xlabel("time from the previous strobe (us)")
    end.legend(loc="lower left", fontsize=8)
    for axis in (whole, end):
        axis.grid(alpha=0.3)
    return save(figure, path), {"last_end_point_mv": last_error_mv}


def inl_samples(folder, levels):
    """Buffer output at the end of every track phase inside the ramp, as the inl bench samples it."""

    columns = measure.read_wrdata(required(folder / "period.txt"), ["v(out)", "v(track)", "v(seq_step)"])
    time = columns["time"]
    step_on = measure.rising_edges(time, columns["v(seq_step)"], 0.5 * levels.dvdd)
    step_off = measure.rising_edges(time, -columns["v(seq_step)"], -0.5 * levels.dvdd)
    if len(step_on) < 1 or len(step_off) < 1:
        raise MeasurementError(f"{folder / 'period.txt'} holds no ramp phase")
    holds = measure.rising_edges(time, -columns["v(track)"], -0.5 * levels.vdd) - bench.BEFORE_HOLD_S
    holds = holds[(holds > step_on[0] + 1e-6) & (holds < step_off[0])]
    return holds, measure.value_at(time, columns["v(out)"], holds)


def inl_figure(source, path):
    levels = corner_levels(source.folder)
    holds, values = inl_samples(source.folder, levels)
    _, kept, deviation = measure.inl_deviation(holds, values)
    inl = measure.inl_uv(holds, values)
    reported = printed(printed_figures(source.folder / "command.log"), "inl_uv", source.folder)
    if abs(inl - reported) > PRINTED_TOLERANCE:
        raise MeasurementError(f"{source.folder}: the samples give {inl:.3f} uV, the bench printed {reported} uV")

    figure, (axis,) = new_figure()
    axis.plot(kept, deviation * 1e6, "o-", ms=3, lw=0.8, color="C0")
    axis.axhline(0, color="0.5", lw=0.8)
    worst = int(np.argmax(np.abs(deviation)))
    axis.annotate(f"{inl:.1f} uV", (kept[worst], deviation[worst] * 1e6), textcoords="offset points",
                  xytext=(8, 8), fontsize=8)
    axis.set_xlabel("buffer output at the end of the track phase (V)")
    axis.set_ylabel("INL (uV)")
    axis.grid(alpha=0.3)
    return save(figure, path), {"inl_uv": inl, "samples": len(values), "fitted": len(kept)}


def deck_levels(deck, names):
    """DC levels of the named sources in a deck, as written in it."""
    text = required(deck).read_text()
    levels = {}
    for name in names:
        match = re.search(rf"^{re.escape(name)}\s+\S+\s+\S+\s+([-+0-9.eE]+)\s*$", text, flags=re.M)
        if not match:
            raise MeasurementError(f"{deck} has no source {name}")
        levels[name] = float(match.group(1))
    return levels


def buffer_run_margins(folder):
    """Phase margin at each point, as the buffer_loop deck printed it."""
    text = required(folder / "run.log").read_text(errors="replace")
    margins = dict((point, float(value)) for point, value in
                   re.findall(r"^point (\w+): .* margin ([-+0-9.eE]+) deg", text, flags=re.M))
    if set(margins) != {"low", "mid", "high"}:
        raise MeasurementError(f"{folder / 'run.log'} does not print the margin at each point")
    return margins


def bode(axes, frequency, loop_gain, label, style):
    magnitude, phase = axes
    magnitude.semilogx(frequency, 20 * np.log10(np.abs(loop_gain)), label=label, **style)
    phase.semilogx(frequency, np.degrees(np.unwrap(np.angle(loop_gain))), **style)


def finish_bode(figure, axes, path):
    magnitude, phase = axes
    magnitude.axhline(0, color="0.5", lw=0.8)
    phase.axhline(-180, color="0.5", lw=0.8)
    magnitude.set_ylabel("loop gain (dB)")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    magnitude.legend(fontsize=7, ncol=2, loc="lower left")
    for axis in axes:
        axis.grid(alpha=0.3, which="both", lw=0.4)
    return save(figure, path)


def buffer_figure(sources, path):
    figure, axes = new_figure(2)
    margins = {}
    for source in sources:
        state = "closed" if source.sampling else "open"
        deck = deck_levels(source.folder / "run.sp", ["vin_low", "vin_mid", "vin_high"])
        printed_margins = buffer_run_margins(source.folder)
        frequency, vectors = read_ac(source.folder / "loop_gain.txt", 6)
        for number, point in enumerate(("low", "mid", "high")):
            loop_gain = -vectors[2 * number] / vectors[2 * number + 1]
            _, margin = phase_margin(frequency, loop_gain)
            if abs(margin - printed_margins[point]) > PHASE_TOLERANCE_DEG:
                raise MeasurementError(f"{source.folder}: the margin at {point} reads {margin:.2f} deg, the deck"
                                       f" printed {printed_margins[point]} deg")
            margins[(state, deck[f"vin_{point}"])] = margin
            style = {"color": f"C{number}", "ls": "--" if source.sampling else "-", "lw": 1}
            bode(axes, frequency, loop_gain, f"{deck[f'vin_{point}']:g} V, switch {state}: {margin:.1f} deg",
                 style)
    return finish_bode(figure, axes, path), margins


def converter_figure(source, path):
    figures = printed_figures(source.folder / "run.log")
    files = sorted(source.folder.glob("loop_gain_*.txt"), key=lambda item: float(item.stem.split("_")[-1]))
    if len(files) != 3:
        raise MeasurementError(f"{source.folder} holds {len(files)} loop_gain_*.txt files, expected 3")
    figure, axes = new_figure(2)
    margins = {}
    for number, (name, data) in enumerate(zip(("pm_low_deg", "pm_mid_deg", "pm_high_deg"), files)):
        vctrl = float(data.stem.split("_")[-1])
        frequency, (src, fb) = read_ac(data, 2)
        _, margin = phase_margin(frequency, -src / fb)
        expected = printed(figures, name, source.folder / "run.log")
        if abs(margin - expected) > PHASE_TOLERANCE_DEG:
            raise MeasurementError(f"{data}: the margin reads {margin:.2f} deg, the deck printed {expected} deg")
        margins[vctrl] = margin
        bode(axes, frequency, -src / fb, f"vctrl {vctrl:g} V: {margin:.1f} deg", {"color": f"C{number}", "lw": 1})
    return finish_bode(figure, axes, path), margins


def model_parameters(folder):
    from pendant_ramp import model

    path = required(folder / "command.log")
    prefix = "model parameter "
    lines = [line[len(prefix):] for line in path.read_text().splitlines() if line.startswith(prefix)]
    if not lines:
        raise MeasurementError(f"{path} prints no model parameters")
    return model.Parameters.from_text("\n".join(lines))


def calibration_figure(source, path):
    from pendant_ramp import model

    p = model_parameters(source.folder)
    figures = printed_figures(source.folder / "command.log")
    figure, (control, error) = new_figure(2)
    shown = model.READY_PERIOD + 32
    entries = {}
    for number, (name, factor) in enumerate(histogram.CURRENTS.items()):
        record = model.from_reset(p.with_current(factor), histogram.CALIBRATION_PERIODS, histogram.SEED)
        for window in histogram.WINDOWS_MV:
            last = model.last_outside(record.end_points, p.vref, window * 1e-3)
            expected = printed(figures, f"enter_periods_{window}mv_{name}", source.folder / "command.log")
            if last != expected:
                raise MeasurementError(f"{source.folder}: the model leaves the {window} mV window for the last time"
                                       f" in period {last}, the bench printed {expected:g}")
            entries[(name, window)] = last
        fine = np.nonzero(~record.coarse)[0]
        if fine.size == 0:
            raise MeasurementError(f"the model never leaves coarse gear with the current {factor:g} times nominal")
        entries[(name, "fine")] = int(fine[0]) + 1
        periods = np.arange(1, shown + 1)
        label = f"current {factor:g} x, fine from period {fine[0] + 1}"
        control.plot(periods, record.vctrl[:shown], color=f"C{number}", lw=1, label=label)
        error.plot(periods, (record.end_points[:shown] - p.vref) * 1e3, color=f"C{number}", lw=1)
    for window in histogram.WINDOWS_MV:
        for sign in (-1, 1):
            error.axhline(sign * window, color="0.5", lw=0.8, ls="--" if window == min(histogram.WINDOWS_MV) else ":")
    for axis in (control, error):
        axis.axvline(model.READY_PERIOD, color="C3", lw=0.8)
        axis.grid(alpha=0.3)
    control.annotate("ready", (model.READY_PERIOD, 1), xycoords=("data", "axes fraction"), xytext=(3, -12),
                     textcoords="offset points", fontsize=8, color="C3")
    largest = max(histogram.WINDOWS_MV)
    error.set_ylim(-3 * largest, 3 * largest)
    control.set_ylabel("vctrl (V)")
    error.set_ylabel("end point - vref (mV)")
    error.set_xlabel("period")
    control.legend(fontsize=8, loc="lower right")
    return save(figure, path), entries


def dnl_figure(source, path, limit):
    coherent, record = histogram.held_record(model_parameters(source.folder))
    dnl, first, last = histogram.dnl(coherent, record)
    worst = float(np.max(np.abs(dnl)))
    expected = printed(printed_figures(source.folder / "command.log"), "dnl_lsb", source.folder / "command.log")
    if abs(worst - expected) > 6e-5:
        raise MeasurementError(f"{source.folder}: the model's histogram gives {worst:.4f} LSB, the bench printed"
                               f" {expected} LSB")

    figure, (axis,) = new_figure()
    codes = np.arange(first, last + 1)
    axis.plot(codes, dnl, lw=0.6, color="C0")
    if limit is not None:
        for sign in (-1, 1):
            axis.axhline(sign * limit, color="C3", lw=0.8, ls="--")
    axis.set_xlim(0, 1 << histogram.ADC_BITS)
    axis.set_xlabel("code")
    axis.set_ylabel("DNL (LSB)")
    axis.grid(alpha=0.3)
    return save(figure, path), {"dnl_lsb": worst}


# the datasheet

def figure_block(name, caption):
    return [f".. figure:: {name}", "", f"   {caption}"]


def parameter_table(p, source):
    rows = [[item.name, f"{getattr(p, item.name):.6g}", item.metadata["unit"], item.metadata["about"]]
            for item in dataclasses.fields(p)]
    return [datasheet.GENERATED, "", f"Parameters printed by the model bench. {source.caption()}.", "",
            *datasheet.list_table(["Parameter", "Value", "Unit", "Meaning"], rows, [22, 14, 8, 56])]


def calibration_table(entries, currents, windows):
    rows = []
    for name, factor in currents.items():
        rows.append([f"{factor:g} x nominal", str(entries[(name, "fine")]),
                     *[str(entries[(name, window)]) for window in windows]])
    return datasheet.list_table(["Charging current", "First fine share (period)",
                                 *[f"Last period outside {window} mV" for window in windows]], rows)


def sources(build, runs):
    _, benches, drawn = datasheet.configuration("pendant_ramp")

    def source(bench_name, folder=None, sampling=False):
        folder = folder or bench_folder(build, "pendant_ramp", bench_name, CORNER)
        kind = datasheet.netlist_kind(bench_name, benches, drawn)
        return Source("pendant_ramp", bench_name, CORNER, kind, folder, runs["pendant_ramp"], sampling)

    loop = Path(build) / "pendant_ramp" / "spec" / "buffer_loop"
    states = {}
    for folder in sorted(loop.glob(f"{CORNER}_sampling_*")):
        try:
            states[float(folder.name.split("_")[-1])] = folder
        except ValueError as error:
            raise MeasurementError(f"{folder}: unexpected folder name") from error
    if sorted(states) != [0.0, 1.0]:
        raise MeasurementError(f"{loop} must hold the buffer loop at {CORNER} with the switch open (0) and closed"
                               f" (1), found {sorted(states)}")
    return {
        "endpoint": source("endpoint"),
        "inl": source("inl"),
        "buffer_loop": [source("buffer_loop", states[state], bool(state)) for state in (0.0, 1.0)],
        "converter_loop": source("converter_loop"),
        "model": source("model"),
    }


def stretch_limit(row_name):
    rows, _, _ = datasheet.configuration("pendant_ramp")
    for row in rows:
        if row.name == row_name:
            return row.high
    raise MeasurementError(f"signoff/pendant_ramp.toml has no row {row_name}")


def generate(build, doc, source_text=None):

    build, doc = Path(build), Path(doc)
    if not build.is_dir():
        raise MeasurementError(f"{build} is not a folder")
    sheet = required(doc / "datasheet.rst")
    source_text = source_text or checkout_commit(build, doc)
    runs = {name: run_name(build, name, source_text) for name in datasheet.CONFIGURATIONS}
    found = sources(build, runs)

    _, ramp = ramp_figure(found["endpoint"], doc / "ramp.png")
    _, inl = inl_figure(found["inl"], doc / "inl.png")
    _, buffer_margins = buffer_figure(found["buffer_loop"], doc / "buffer_loop.png")
    _, converter_margins = converter_figure(found["converter_loop"], doc / "converter_loop.png")
    _, entries = calibration_figure(found["model"], doc / "calibration.png")
    _, dnl = dnl_figure(found["model"], doc / "dnl.png", stretch_limit("histogram_dnl"))
    p = model_parameters(found["model"].folder)
    buffer_worst = min(buffer_margins.items(), key=lambda item: item[1])
    macro_name, macro_cell = datasheet.MACRO
    macro = datasheet.macro_lef(build, macro_name, macro_cell)
    macro_area = datasheet.cell_area(build, macro_name, macro_cell)
    converter_worst = min(converter_margins.items(), key=lambda item: item[1])

    sections = {
        "results": datasheet.results(build, runs),
        "parameters": parameter_table(p, found["model"]),
        "calibration": [
            datasheet.GENERATED, "",
            f"Entry into the windows from reset. {found['model'].caption()}.", "",
            *calibration_table(entries, histogram.CURRENTS, histogram.WINDOWS_MV), "",
            *figure_block("calibration.png",
                          "vctrl (top) and end-point error (bottom) from reset with the charging current 35% high"
                          " and 35% low, with the windows dashed. " + found["model"].caption() + "."),
        ],
        "ramp": [datasheet.GENERATED, "", *figure_block(
            "ramp.png",
            "Buffer output over the last of six periods with a static 1 pF load (top), and its distance from vref"
            f" before the strobe (bottom), where the end point reads {ramp['last_end_point_mv']:+.2f} mV. "
            + found["endpoint"].caption() + ".")],
        "inl": [datasheet.GENERATED, "", *figure_block(
            "inl.png",
            f"INL of {inl['fitted']} of the {inl['samples']} track-phase samples within the middle 90% of the span,"
            f" against their end-point line, with the ADC's 1 pF sampling capacitor switched at 1 MHz,"
            f" {inl['inl_uv']:.1f} uV at worst. " + found["inl"].caption() + ".")],
        "loops": [datasheet.GENERATED, "",
                  *figure_block(
                      "buffer_loop.png",
                      "Buffer loop gain at inputs of 0.25, 0.75 and 1.25 V, sampling switch open (solid) and"
                      f" closed (dashed). The smallest margin is {buffer_worst[1]:.1f} degrees, at"
                      f" {buffer_worst[0][1]:g} V with the switch {buffer_worst[0][0]}. "
                      + found["buffer_loop"][0].caption() + " and " + found["buffer_loop"][1].folder.name + "."),
                  "",
                  *figure_block(
                      "converter_loop.png",
                      "Voltage-to-current converter loop gain at three control voltages. The smallest margin is"
                      f" {converter_worst[1]:.1f} degrees, at vctrl {converter_worst[0]:g} V. "
                      + found["converter_loop"].caption() + ".")],
        "dnl": [datasheet.GENERATED, "", *figure_block(
            "dnl.png",
            f"Histogram DNL of {histogram.ADC_SAMPLES} samples at {histogram.ADC_RATE / 1e6:g} MHz over"
            f" {histogram.ADC_PERIODS} periods held from period {histogram.HOLD_FROM} after reset into an ideal"
            f" {histogram.ADC_BITS}-bit ADC over"
            f" {histogram.ADC_LOW:.2f} to {histogram.ADC_HIGH:.2f} V, end codes left out, {dnl['dnl_lsb']:.3f}"
            " LSB at worst, with the stretch limit dashed. " + found["model"].caption() + ".")],
        "layout": [datasheet.GENERATED, "",
                   *datasheet.list_table(
                       ["Block", "Area (um2)", "Layout script", "Run"],
                       [[name, f"{datasheet.cell_area(build, name):,.0f}", f"layout/{name}.tcl",
                         f"{name}.area_um2 of {runs[name]}"] for name in datasheet.DRAWN]
                       + [[f"{macro_cell} (macro)", f"{macro_area:,.0f}", f"layout/{macro_cell}.tcl",
                           f"{macro_cell}.area_um2 of {runs[macro_name]}"]], [14, 12, 22, 52]),
                   "",
                   datasheet.area_sentence(macro.width, macro.height, macro_area, datasheet.MACRO_AREA_GOAL_UM2,
                                           datasheet.cell_area(build, "core")),
                   "",
                   *figure_block("macro_layout.png", "The macro, drawn by layout/pendant_ramp.tcl over the blocks'"
                                                     " layouts and rendered by layout/render.py, with its pins on"
                                                     " the lower and left edges."),
                   "",
                   f"The macro's pins, from build/layout/{macro_cell}.lef as {runs[macro_name]} judged it."
                   " Positions are from the lower left corner of the outline.",
                   "",
                   *datasheet.pin_table(macro),
                   "",
                   *figure_block("core_layout.png", "The core's layout, drawn by layout/core.tcl and rendered by"
                                                    " layout/render.py from the GDS that make layout builds."),
                   "",
                   *figure_block("blocks_layout.png", "The comparator, the bridge, one level shifter tile, the"
                                                      " buffer and the bias, left to right at one scale, rendered"
                                                      " by layout/render.py.")],
    }
    text = datasheet.replace_sections(sheet.read_text(), sections)
    datasheet.check_figures(text, doc)
    sheet.write_text(text)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m pendant_ramp.plots",
                                     description="Draw the datasheet's plots and tables from a sign-off run.")
    parser.add_argument("build", help="the run's build/signoff folder")
    parser.add_argument("doc", help="the folder that holds datasheet.rst")
    parser.add_argument("--source", help="names the commit or run where the checkout's commit does not apply")
    args = parser.parse_args(argv)
    try:
        generate(args.build, args.doc, args.source)
    except (MeasurementError, OSError) as error:
        print(f"plots: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
