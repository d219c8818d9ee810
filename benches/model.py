import os

import numpy as np

from pendant_ramp import bench, model, parameters

PERIODS = 1024
SEED = 1
CURRENTS = {"high": 1.35, "low": 0.65}
WINDOWS_MV = (15, 8)

# ideal adc for the histogram
ADC_LOW = 0.30
ADC_HIGH = 1.20
ADC_BITS = 10
ADC_SAMPLES = 64261
ADC_RATE = 1e6
ADC_PERIODS = 643


def calibration(p):
    worst = {window: 0 for window in WINDOWS_MV}
    for name, factor in CURRENTS.items():
        record = model.from_reset(p.with_current(factor), PERIODS, SEED)
        fine = np.nonzero(~record.coarse)[0]
        last_coarse = "never" if fine.size == 0 else f"{fine[0]}"
        print(f"current {name} ({factor:g} x): first fine share in period {last_coarse} (counted from 0),"
              f" end point {(record.end_points[-1] - p.vref) * 1e3:+.3f} mV after {PERIODS} periods")
        for window in WINDOWS_MV:
            last = model.last_outside(record.end_points, p.vref, window * 1e-3)
            print(f"enter_periods_{window}mv_{name} = {last}")
            worst[window] = max(worst[window], last)
    return worst


def histogram(p):
    # the sequencer's clock is set so that the record holds exactly ADC_PERIODS periods
    p = model.coherent(p, ADC_PERIODS, ADC_SAMPLES, ADC_RATE)
    print(f"histogram clock period {p.period / bench.PERIOD_CLOCKS * 1e9:.6f} ns, ramp period {p.period * 1e6:.6f} us")
    record = model.from_reset(p, PERIODS + ADC_PERIODS + 1, SEED)
    settled = model.Trajectory(*(getattr(record, name)[PERIODS:] for name in ("vctrl", "end_points", "low", "coarse")),
                               -1)
    values = model.adc_record(p, settled, ADC_SAMPLES, ADC_RATE)
    dnl, first, last = model.histogram_dnl(values, ADC_LOW, ADC_HIGH, ADC_BITS)
    worst = int(np.argmax(np.abs(dnl)))
    print(f"histogram of {ADC_SAMPLES} samples at {ADC_RATE / 1e6:g} MHz over periods {PERIODS} to"
          f" {PERIODS + ADC_PERIODS - 1}, end points {(settled.end_points.min() - p.vref) * 1e3:+.3f} to"
          f" {(settled.end_points.max() - p.vref) * 1e3:+.3f} mV, worst DNL at code {first + worst}")
    print(f"dnl_first_code = {first}")
    print(f"dnl_last_code = {last}")
    return float(np.max(np.abs(dnl)))


def model_bench(corner):
    started = os.times()
    source = parameters.core_source(corner)
    p = parameters.extract(corner)
    finished = os.times()
    cpu = finished.children_user + finished.children_system - started.children_user - started.children_system
    print(f"block simulations at {corner.name} with the {source}: {cpu:.1f} s of CPU")
    for line in p.to_text().splitlines():
        print(f"model parameter {line}")
    print(f"model settled vctrl {p.settled_vctrl():.5f} V")
    print(f"model noise, estimates from .noise: comparator {p.noise_sigma * 1e3:.4f} mV rms at its input, charging"
          f" current {p.ramp_noise_sigma * 1e3:.4f} mV rms on the end point, independent every period")

    print(f"figures below come from the model, with parameters from the block simulations at {corner.name}"
          f" ({source})")
    worst = calibration(p)
    for window in WINDOWS_MV:
        print(f"enter_periods_{window}mv = {worst[window]}")
    print(f"dnl_lsb = {histogram(p):.4f}")


if __name__ == "__main__":
    bench.main(model_bench, "model")
