import sys

from pendant_ramp import bench, measure
from pendant_ramp.bench import Corner, Run

PERIODS = 6


def main():
    corner = Corner.from_environment()
    settled, probes = bench.trim(corner, bench.VREF)

    # two fine up steps above the settled value, the worse side
    preset = settled
    for _ in range(2):
        preset += bench.FINE_RATIO * (corner.vdd - preset)

    path = bench.run(corner, Run("periods", preset, periods=PERIODS))
    columns, strobes, ends, refs = bench.strobe_end_points(corner, path, PERIODS)
    idd = measure.supply_current_ua(columns["time"], columns["i(vsupply)"], strobes[-2], strobes[-1])

    for number, (end, ref) in enumerate(zip(ends, refs), start=1):
        print(f"end{number}_mv = {(end - ref) * 1e3:.4f}")
    print(f"settled_vctrl_v = {settled:.6f}")
    print(f"preset_vctrl_v = {preset:.6f}")
    print(f"probes = {probes}")
    print(f"idd_ua = {idd:.4f}")
    print(f"error_mv = {measure.endpoint_error_mv(ends, refs):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasurementError, OSError) as error:
        print(f"endpoint bench failed: {error}", file=sys.stderr)
        sys.exit(1)
