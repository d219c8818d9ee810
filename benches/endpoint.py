from pendant_ramp import bench, measure
from pendant_ramp.bench import Run

PERIODS = 6


def endpoint(corner):
    # settle on this circuit's own trip point, so the comparator's offset stays in the error
    trip, bias = bench.find_trip(corner)
    settled, probes = bench.trim(corner, trip, bias=bias)

    # two fine up steps above the settled value, the worse side
    preset = settled
    for _ in range(2):
        preset += bench.FINE_RATIO * (corner.vdd - preset)

    path = bench.run(corner, Run("periods", preset, periods=PERIODS))
    columns, strobes, ends, refs = bench.strobe_end_points(corner, path, PERIODS)
    idd = measure.supply_current_ua(columns["time"], columns["i(vsupply)"], strobes[-2], strobes[-1])

    for number, (end, ref) in enumerate(zip(ends, refs), start=1):
        print(f"end{number}_mv = {(end - ref) * 1e3:.4f}")
    print(f"trip_offset_mv = {(trip - bench.VREF) * 1e3:.4f}")
    print(f"settled_vctrl_v = {settled:.6f}")
    print(f"preset_vctrl_v = {preset:.6f}")
    print(f"probes = {probes}")
    print(f"idd_ua = {idd:.4f}")
    print(f"error_mv = {measure.endpoint_error_mv(ends, refs):.4f}")


if __name__ == "__main__":
    bench.main(endpoint, "endpoint")
