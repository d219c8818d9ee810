import os

from pendant_ramp import bench, measure
from pendant_ramp.bench import Run
from pendant_ramp.measure import MeasurementError

PERIODS = 6
SAMPLING_PERIOD_S = 1e-6


def sampling_phase():
    try:
        phase = float(os.environ["SIGNOFF_PHASE_NS"]) * 1e-9
    except (KeyError, ValueError) as error:
        raise MeasurementError(f"the sampling phase is not given (--at phase_ns=...): {error}") from error
    if not 0 <= phase < SAMPLING_PERIOD_S:
        raise MeasurementError(f"the sampling phase {phase * 1e9:g} ns lies outside one sampling period")
    return phase


def switched_load(corner):
    phase = sampling_phase()

    # the endpoint bench's procedure, with the adc's sampling capacitor switched at 1 MHz
    trip, bias = bench.find_trip(corner)
    settled, probes = bench.trim(corner, trip, sampling=True, bias=bias, phase=phase)
    preset = settled
    for _ in range(2):
        preset += bench.FINE_RATIO * (corner.vdd - preset)

    path = bench.run(corner, Run("periods", preset, periods=PERIODS, sampling=True, phase=phase))
    columns, strobes, ends, refs = bench.strobe_end_points(corner, path, PERIODS)

    for number, (strobe, end, ref) in enumerate(zip(strobes, ends, refs), start=1):
        since_track = (strobe - phase) % SAMPLING_PERIOD_S
        print(f"period {number}: strobe {since_track * 1e9:.0f} ns after the track edge,"
              f" end point {(end - ref) * 1e3:+.4f} mV")
    print(f"phase_ns = {phase * 1e9:.0f}")
    print(f"trip_offset_mv = {(trip - bench.VREF) * 1e3:.4f}")
    print(f"settled_vctrl_v = {settled:.6f}")
    print(f"preset_vctrl_v = {preset:.6f}")
    print(f"probes = {probes}")
    print(f"error_mv = {measure.endpoint_error_mv(ends, refs):.4f}")


if __name__ == "__main__":
    bench.main(switched_load, "switched_load")
