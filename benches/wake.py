import math
from dataclasses import dataclass

import numpy as np

from pendant_ramp import bench, measure, operating
from pendant_ramp.bench import Run

# pd rises half way through the second period, so two periods run before the power-down
PD_RISE_PERIOD = 1
POWER_DOWN_S = 1e-3
AFTER_PERIODS = 16
FIRST_COUNTED = 4
WINDOW_MV = 15
WAVES = ("v(ready_a)", "v(xdut.sleep)")


@dataclass
class WakeRun(Run):
    stop: float = 0.0

    def stop_time(self):
        return self.stop


def schedule(corner):
    """Times of pd's rise and fall, and the end of the run."""
    rise = bench.strobe_time(PD_RISE_PERIOD) - 0.5 * bench.PERIOD_S
    asleep = bench.strobe_time(PD_RISE_PERIOD) + (bench.PERIOD_CLOCKS - bench.STROBE_CLOCK) * bench.CLOCK_NS * 1e-9
    fall = asleep + POWER_DOWN_S
    return rise, fall, fall + (AFTER_PERIODS + 0.05) * bench.PERIOD_S


def periods_after(release, instants):
    """Period after the release in which each instant lies, the first whole period being 1."""
    return np.ceil((np.asarray(instants) - release) / bench.PERIOD_S).astype(int)


def wake(corner):
    preset = operating.settled_vctrl(corner)
    rise, fall, stop = schedule(corner)
    high = corner.dvdd
    pd = f"pwl(0 0 {rise:.9g} 0 {rise + 1e-9:.9g} {high} {fall:.9g} {high} {fall + 1e-9:.9g} 0)"
    path = bench.run(corner, WakeRun("wake", preset, periods=0, warm=True, pd=pd, extra=WAVES, stop=stop))
    columns = measure.read_wrdata(path, bench.WAVES + list(WAVES))
    time = columns["time"]

    asleep = measure.rising_edges(time, columns["v(xdut.sleep)"], 0.5 * corner.vdd)
    if asleep.size != 1 or not rise < asleep[0] < fall:
        raise measure.MeasurementError(f"{path}: sleep rose {asleep.size} times, expected once during pd")
    strobes = measure.rising_edges(time, columns["v(seq_strobe)"], 0.5 * corner.dvdd)
    if np.any((strobes > asleep[0]) & (strobes < fall)):
        raise measure.MeasurementError(f"{path}: a strobe came while the circuit was powered down")
    before = strobes[strobes < asleep[0]]
    after = strobes[strobes > fall]
    instants = strobes - bench.BEFORE_STROBE_S
    ends = measure.value_at(time, columns["v(out)"], instants)
    refs = measure.value_at(time, columns["v(vref)"], instants)
    errors = (ends - refs) * 1e3
    for number, error in enumerate(errors[:before.size], start=1):
        print(f"before power-down, period {number}: end point {error:+.4f} mV")
    periods = periods_after(fall, after)
    for period, error in zip(periods, errors[before.size:]):
        print(f"after the release, period {period}: end point {error:+.4f} mV")
    counted = errors[before.size:][periods >= FIRST_COUNTED]
    if counted.size < AFTER_PERIODS - FIRST_COUNTED:
        raise measure.MeasurementError(f"{path}: {counted.size} end points from period {FIRST_COUNTED} on")

    ready = measure.rising_edges(time, columns["v(ready_a)"], 0.5 * corner.dvdd)
    ready = ready[ready > fall]
    ready_periods = math.ceil((ready[0] - fall) / bench.PERIOD_S) if ready.size else AFTER_PERIODS + 1
    print(f"sleep high at {asleep[0] * 1e6:.3f} us, pd released at {fall * 1e6:.3f} us, preset vctrl {preset:.6f} V")
    print(f"wake_ready_periods = {ready_periods}")
    print(f"wake_error_mv = {np.max(np.abs(counted)):.4f}")


if __name__ == "__main__":
    bench.main(wake, "wake")
