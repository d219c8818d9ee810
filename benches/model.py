import os

import numpy as np

from pendant_ramp import bench, histogram, model, parameters

# the behavioural view reads this file
PARAMETERS_FILE = "model_parameters.txt"


def calibration(p):
    worst = {window: 0 for window in histogram.WINDOWS_MV}
    for name, factor in histogram.CURRENTS.items():
        record = model.from_reset(p.with_current(factor), histogram.CALIBRATION_PERIODS, histogram.SEED)
        fine = np.nonzero(~record.coarse)[0]
        last_coarse = "never" if fine.size == 0 else f"{fine[0]}"
        print(f"current {name} ({factor:g} x): first fine share in period {last_coarse} (counted from 0),"
              f" end point {(record.end_points[-1] - p.vref) * 1e3:+.3f} mV after {histogram.CALIBRATION_PERIODS}"
              " periods")
        for window in histogram.WINDOWS_MV:
            last = model.last_outside(record.end_points, p.vref, window * 1e-3)
            print(f"enter_periods_{window}mv_{name} = {last}")
            worst[window] = max(worst[window], last)
    return worst


def describe(name, p, record, first_period):
    dnl, first, last = histogram.dnl(p, record)
    worst = int(np.argmax(np.abs(dnl)))
    print(f"{name} histogram of {histogram.ADC_SAMPLES} samples at {histogram.ADC_RATE / 1e6:g} MHz over periods"
          f" {first_period} to {first_period + histogram.ADC_PERIODS - 1}, end points"
          f" {(record.end_points.min() - p.vref) * 1e3:+.3f} to {(record.end_points.max() - p.vref) * 1e3:+.3f} mV,"
          f" vctrl moved {(record.vctrl[-1] - record.vctrl[0]) * 1e6:+.2f} uV, worst DNL at code {first + worst}")
    return histogram.worst(dnl), first, last


def model_bench(corner):
    started = os.times()
    source = parameters.core_source(corner)
    p = parameters.extract(corner)
    finished = os.times()
    cpu = finished.children_user + finished.children_system - started.children_user - started.children_system
    print(f"block simulations at {corner.name} with the {source}: {cpu:.1f} s of CPU")
    for line in p.to_text().splitlines():
        print(f"model parameter {line}")
    (corner.folder / PARAMETERS_FILE).write_text(p.to_text())
    print(f"model settled vctrl {p.settled_vctrl():.5f} V")
    print(f"model noise, estimates from .noise: comparator {p.noise_sigma * 1e3:.4f} mV rms at its input, charging"
          f" current {p.ramp_noise_sigma() * 1e3:.4f} mV rms on the end point, {p.ramp_white_sigma * 1e3:.4f} mV"
          f" independent every period and {p.ramp_flicker_sigma * 1e3:.4f} mV of flicker as one sequence")
    print(f"ramp_noise_mv = {p.ramp_noise_sigma() * 1e3:.4f}")

    print(f"figures below come from the model, with parameters from the block simulations at {corner.name}"
          f" ({source})")
    worst = calibration(p)
    for window in histogram.WINDOWS_MV:
        print(f"enter_periods_{window}mv = {worst[window]}")

    # the test procedure: calibrate from reset, wait for ready, raise hold, record
    coherent, record = histogram.held_record(p)
    print(f"histogram clock period {coherent.period / bench.PERIOD_CLOCKS * 1e9:.6f} ns, ramp period"
          f" {coherent.period * 1e6:.6f} us, hold from period {histogram.HOLD_FROM}")
    held, first, last = describe("held", coherent, record, histogram.HOLD_FROM)
    coherent, record = histogram.running_record(p)
    running, _, _ = describe("running", coherent, record, histogram.CALIBRATION_PERIODS)
    print(f"dnl_first_code = {first}")
    print(f"dnl_last_code = {last}")
    print(f"dnl_running_lsb = {running:.4f}")
    print(f"dnl_lsb = {held:.4f}")


if __name__ == "__main__":
    bench.main(model_bench, "model")
