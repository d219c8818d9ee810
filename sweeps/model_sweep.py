import csv
import dataclasses
import datetime
import itertools
import os
import re

import numpy as np

from pendant_ramp import bench, model, parameters
from pendant_ramp.measure import MeasurementError

PERIODS = 1024
SEEDS = (1, 2, 3)
WINDOWS_MV = (15, 8)
CURRENT_ERRORS_PCT = (-35, -30, -25, -20, -15, -10, -5, 0, 5, 10, 15, 20, 25, 30, 35)
COARSE_ERRORS_PCT = (-10, 0, 10)
OFFSETS_MV = (-4.5, 0, 4.5)
READY_PERIOD = 128

TRANSISTOR_RUN = bench.ROOT / "doc" / "calibrate.csv"
TRANSISTOR_SUMMARY = "doc/calibrate.md"
SWEEP_DOC = bench.ROOT / "doc" / "model_sweep.rst"
COMPARISON = bench.ROOT / "doc" / "calibrate_model.csv"




def varied(p, current, coarse, offset):
    p = p.with_current(1 + current / 100)
    p = dataclasses.replace(p, coarse_up_ratio=p.coarse_up_ratio * (1 + coarse / 100),
                            coarse_down_ratio=p.coarse_down_ratio * (1 + coarse / 100),
                            comparator_offset=p.comparator_offset + offset * 1e-3)
    return p


def sweep(p):
    rows = []
    for current, coarse, offset in itertools.product(CURRENT_ERRORS_PCT, COARSE_ERRORS_PCT, OFFSETS_MV):
        point = varied(p, current, coarse, offset)
        worst = {window: 0 for window in WINDOWS_MV}
        for seed in SEEDS:
            record = model.from_reset(point, PERIODS, seed)
            for window in WINDOWS_MV:
                last = model.last_outside(record.end_points, point.vref, window * 1e-3)
                worst[window] = max(worst[window], last)
        rows.append((current, coarse, offset, point.settled_vctrl(), worst[15], worst[8]))
    return rows


def read_transistor_run():
    try:
        with open(TRANSISTOR_RUN, newline="") as handle:
            table = list(csv.DictReader(handle))
    except OSError as error:
        raise MeasurementError(f"cannot read {TRANSISTOR_RUN}: {error}") from error
    try:
        periods = np.array([int(row["period"]) for row in table])
        gears = np.array([row["gear"] for row in table])
        vctrl = np.array([float(row["vctrl_v"]) for row in table])
        ends = np.array([float(row["end_point_v"]) for row in table])
        refs = np.array([float(row["vref_v"]) for row in table])
    except (KeyError, ValueError) as error:
        raise MeasurementError(f"{TRANSISTOR_RUN}: {error}") from error
    if periods.size == 0 or not np.array_equal(periods, np.arange(1, periods.size + 1)) \
            or not set(gears) <= {"coarse", "fine"}:
        raise MeasurementError(f"{TRANSISTOR_RUN} is not a table of consecutive periods")
    return gears, vctrl, ends, refs


def transistor_run():
    """How calibrate.md names the transistor run."""
    try:
        text = (bench.ROOT / TRANSISTOR_SUMMARY).read_text()
    except OSError as error:
        raise MeasurementError(f"cannot read {TRANSISTOR_SUMMARY}: {error}") from error
    found = re.search(r"The run of (.+?) UTC simulated the whole circuit at the (\S+) corner .*? on (.+?), at commit"
                      r" (\S+),", text, flags=re.S)
    if not found:
        raise MeasurementError(f"{TRANSISTOR_SUMMARY} does not name its run")
    date, corner, core, revision = found.groups()
    return f"made on {date} UTC at the {corner} corner on {core} at commit {revision}"


def compare(p):
    """The model from reset against the transistor run from reset with Ch at vdda, period by period."""
    gears, vctrl, ends, refs = read_transistor_run()
    # the transient has no noise, so neither has the model here
    record = model.from_reset(p.quiet(), vctrl.size, SEEDS[0])
    with open(COMPARISON, "w", newline="") as handle:
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(["period", "transistor_gear", "model_gear", "transistor_vctrl_v", "model_vctrl_v",
                         "transistor_error_mv", "model_error_mv", "difference_mv"])
        for index in range(vctrl.size):
            writer.writerow([index + 1, gears[index], "coarse" if record.coarse[index] else "fine",
                             f"{vctrl[index]:.6f}", f"{record.vctrl[index]:.6f}",
                             f"{(ends[index] - refs[index]) * 1e3:.3f}",
                             f"{(record.end_points[index] - p.vref) * 1e3:.3f}",
                             f"{(record.end_points[index] - ends[index]) * 1e3:.3f}"])

    # the transistor table marks a period by the gear its strobe saw, so its first fine row follows the change
    transistor_change = int(np.nonzero(gears == "fine")[0][0]) if np.any(gears == "fine") else -1
    model_change = int(np.nonzero(~record.coarse)[0][0]) + 1 if np.any(~record.coarse) else -1
    difference = (record.end_points - ends) * 1e3
    last_ten = slice(vctrl.size - 10, vctrl.size)
    return {
        "periods": vctrl.size,
        "transistor_change": transistor_change,
        "model_change": model_change,
        "first_difference_mv": difference[0],
        "worst_walk_mv": np.max(np.abs(difference[1:])),
        "transistor_last_outside": model.last_outside(ends, p.vref, 8e-3),
        "model_last_outside": model.last_outside(record.end_points, p.vref, 8e-3),
        "transistor_last_ten": (np.mean(ends[last_ten]) - p.vref) * 1e3,
        "model_last_ten": (np.mean(record.end_points[last_ten]) - p.vref) * 1e3,
        "transistor_vctrl": vctrl[-1],
        "model_vctrl": record.vctrl[-1],
    }


def table(header, rows):
    widths = [max(len(str(item)) for item in column) for column in zip(header, *rows)]
    rule = "   " + "  ".join("=" * width for width in widths)
    lines = [rule, "   " + "  ".join(str(item).ljust(width) for item, width in zip(header, widths)).rstrip(), rule]
    lines += ["   " + "  ".join(str(item).ljust(width) for item, width in zip(row, widths)).rstrip() for row in rows]
    return lines + [rule]


def write(corner, source, revision, started, cpu, p, rows, comparison):
    worst15 = max(rows, key=lambda row: row[4])
    worst8 = max(rows, key=lambda row: row[5])
    by_current = []
    for current in CURRENT_ERRORS_PCT:
        mine = [row for row in rows if row[0] == current]
        by_current.append((f"{current:+d}", f"{mine[0][3]:.3f}", max(row[4] for row in mine),
                           max(row[5] for row in mine)))
    late = [(f"{row[0]:+d}", f"{row[1]:+d}", f"{row[2]:+g}", row[5]) for row in rows if row[5] > READY_PERIOD]
    parameter_rows = [(item.name, f"{getattr(p, item.name):.6g}", item.metadata["unit"])
                      for item in dataclasses.fields(p)]
    c = comparison
    lines = [
        "Model sweep",
        "===========",
        "",
        f"This file and calibrate_model.csv are written by ``make model-sweep`` (sweeps/model_sweep.py). The run of"
        f" {started:%Y-%m-%d %H:%M} UTC took the model's parameters from the block simulations at the"
        f" {corner.name} corner ({corner.vdd} V, dvdd {corner.dvdd} V) with the {source}, at commit {revision},"
        f" in {cpu:.0f} s of CPU. Every figure below comes from the model.",
        "",
        "Calibration from reset",
        "----------------------",
        "",
        f"The loop runs {PERIODS} periods from reset for every combination of the charging current's error, the"
        f" coarse ratio's error (both directions scaled alike) and an added comparator offset, with noise seeds"
        f" {', '.join(map(str, SEEDS))}. The figure is the last period, counted from 1, whose end point lies"
        f" outside the window about vref, the worst over the seeds. Ready rises after"
        f" period {READY_PERIOD}.",
        "",
        *table(["current error (%)", "settled vctrl (V)", "last outside 15 mV", "last outside 8 mV"], by_current),
        "",
        f"The worst entry into 15 mV is period {worst15[4]}, at a current error of {worst15[0]:+d}%, a coarse ratio"
        f" error of {worst15[1]:+d}% and an added offset of {worst15[2]:+g} mV. The worst entry into 8 mV is period"
        f" {worst8[5]}, at {worst8[0]:+d}%, {worst8[1]:+d}% and {worst8[2]:+g} mV. Of the {len(rows)} combinations,"
        f" {sum(row[4] > READY_PERIOD for row in rows)} leave the 15 mV window and {len(late)} the 8 mV window"
        f" after period {READY_PERIOD}{', listed below' if late else ''}.",
        "",
        *(table(["current error (%)", "coarse ratio error (%)", "added offset (mV)", "last outside 8 mV"], late)
          if late else []),
        "",
        "Against the transistors",
        "-----------------------",
        "",
        f"The model without noise runs from reset beside ``make calibrate``'s {c['periods']}-period transistor run,"
        f" {transistor_run()}. calibrate_model.csv holds both per period. The model's first"
        f" end point lies {c['first_difference_mv']:+.1f} mV from the transistors' because the transistor run"
        f" starts with Ch at vdda and charges its first ramp while vreset pulls vctrl down, where the model holds"
        f" vinit from the start.",
        "",
        *table(["result", "transistors", "model"], [
            ("period whose share was the first fine one", c["transistor_change"], c["model_change"]),
            ("last period outside 8 mV", c["transistor_last_outside"], c["model_last_outside"]),
            ("mean end-point error over the last 10 periods (mV)", f"{c['transistor_last_ten']:.2f}",
             f"{c['model_last_ten']:.2f}"),
            ("vctrl at the last strobe (V)", f"{c['transistor_vctrl']:.4f}", f"{c['model_vctrl']:.4f}"),
        ]),
        "",
        f"From the second period on, the end points differ by at most {c['worst_walk_mv']:.1f} mV.",
        "",
        "Parameters",
        "----------",
        "",
        *table(["parameter", "value", "unit"], parameter_rows),
        "",
    ]
    SWEEP_DOC.write_text("\n".join(lines))


def model_sweep(corner):
    started = datetime.datetime.now(datetime.timezone.utc)
    revision = bench.describe_commit()
    source = parameters.core_source(corner)
    before = os.times()
    p = parameters.extract(corner)
    after = os.times()
    cpu = after.children_user + after.children_system - before.children_user - before.children_system
    for line in p.to_text().splitlines():
        print(f"model parameter {line}")
    rows = sweep(p)
    comparison = compare(p)
    write(corner, source, revision, started, cpu, p, rows, comparison)
    print(f"worst_enter_15mv = {max(row[4] for row in rows)}")
    print(f"worst_enter_8mv = {max(row[5] for row in rows)}")
    print(f"calibrate_walk_difference_mv = {comparison['worst_walk_mv']:.3f}")


if __name__ == "__main__":
    bench.main(model_sweep, "model_sweep")
