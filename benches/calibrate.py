import csv
import datetime

import numpy as np

from pendant_ramp import bench, measure
from pendant_ramp.bench import Run

PERIODS = 130
WINDOW_MV = 8.0
WAVES = ("v(xdut.vctrl)", "v(seq_gear)")
TABLE = bench.ROOT / "doc" / "calibrate.csv"
SUMMARY = bench.ROOT / "doc" / "calibrate.md"




def calibrate(corner):
    started = datetime.datetime.now(datetime.timezone.utc)
    revision = bench.describe_commit()
    # a hang still fails, but a loaded machine must not
    path = bench.run(corner, Run("calibrate", corner.vdd, periods=PERIODS, warm=False, extra=WAVES),
                     timeout_s=PERIODS * 120)
    report(corner, path, started, revision)


def report(corner, path, started, revision):
    columns, strobes, ends, refs = bench.strobe_end_points(corner, path, PERIODS, WAVES)
    time = columns["time"]
    vctrl = measure.value_at(time, columns["v(xdut.vctrl)"], strobes - bench.BEFORE_STROBE_S)
    gear = measure.value_at(time, columns["v(seq_gear)"], strobes - bench.BEFORE_STROBE_S) > 0.5 * corner.dvdd
    errors_mv = (ends - refs) * 1e3

    # the gear changes at a compare slot, so the first strobe that sees fine gear is one period later
    fine = np.nonzero(~gear)[0]
    if fine.size == 0 or fine[0] == 0:
        raise measure.MeasurementError("the gear did not change from coarse to fine")
    gear_period = int(fine[0])
    inside = np.nonzero(np.abs(errors_mv) <= WINDOW_MV)[0]
    first_inside = int(inside[0]) + 1 if inside.size else None
    outside = np.nonzero(np.abs(errors_mv) > WINDOW_MV)[0]
    last_outside = int(outside[-1]) + 1 if outside.size else 0

    with open(TABLE, "w", newline="") as handle:
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(["period", "gear", "vctrl_v", "end_point_v", "vref_v", "error_mv"])
        for number in range(PERIODS):
            writer.writerow([number + 1, "fine" if not gear[number] else "coarse", f"{vctrl[number]:.6f}",
                             f"{ends[number]:.6f}", f"{refs[number]:.6f}", f"{errors_mv[number]:.3f}"])

    lines = [
        "# Calibration from reset on transistors",
        "",
        f"This file and calibrate.csv are written by `make calibrate` (benches/calibrate.py). The run of"
        f" {started:%Y-%m-%d %H:%M} UTC simulated the whole circuit at the {corner.name} corner"
        f" ({corner.vdd} V, dvdd {corner.dvdd} V) on {bench.netlist_source(corner.netlist)}, at commit {revision}, from reset"
        f" with Ch preset to vdda, for {PERIODS} periods with the sequencer in Icarus Verilog.",
        "",
        "| result | value |",
        "|---|---|",
        f"| period whose share was the first fine one | {gear_period} |",
        f"| first period within {WINDOW_MV:g} mV of vref | {first_inside if first_inside else 'none'} |",
        f"| last period outside {WINDOW_MV:g} mV | {last_outside} |",
        f"| end-point error over the last 10 periods | {errors_mv[-10:].min():.2f} to {errors_mv[-10:].max():.2f} mV |",
        f"| vctrl at the last strobe | {vctrl[-1]:.4f} V |",
        "",
        "Periods are counted from 1, so the sequencer's period counter is the period number less one. The end"
        " point is the buffer output 10 ns before each strobe, against vref at the same instant.",
        "",
    ]
    SUMMARY.write_text("\n".join(lines))

    print(f"gear_period = {gear_period}")
    print(f"first_inside_period = {first_inside if first_inside else -1}")
    print(f"last_outside_period = {last_outside}")
    print(f"final_error_mv = {errors_mv[-1]:.4f}")


if __name__ == "__main__":
    bench.main(calibrate, "calibrate")
