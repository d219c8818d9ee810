from dataclasses import dataclass

from pendant_ramp import bench, measure
from pendant_ramp.bench import Run

PERIODS = 2
LOW_VREF = 0.40
PRECHARGE_AFTER_S = 1.5 * bench.CLOCK_NS * 1e-9
START_AFTER_S = 2.5 * bench.CLOCK_NS * 1e-9
SETTLED_AFTER_S = 4 * bench.CLOCK_NS * 1e-9 + 130e-9
WAVES = ("v(xdut.vctrl)", "v(vinit)", "v(seq_pre_up)", "v(seq_pre_dn)", "v(decision)")


@dataclass
class ColdStart(Run):
    """From reset with Ch at vdda; vref drops in the second period to force a down share."""

    def vref_wave(self):
        start = bench.RESET_S + 1.5 * bench.PERIOD_S
        return f"pwl(0 {bench.VREF} {start:.9g} {bench.VREF} {start + 1e-6:.9g} {LOW_VREF})"


def cold_start(corner):
    path = bench.run(corner, ColdStart("cold", corner.vdd, periods=PERIODS, warm=False, extra=WAVES))
    columns, strobes, ends, refs = bench.strobe_end_points(corner, path, PERIODS, WAVES)
    time = columns["time"]
    vctrl = columns["v(xdut.vctrl)"]
    moves = measure.share_moves(time, vctrl, columns["v(seq_pre_up)"], columns["v(seq_pre_dn)"], strobes,
                                0.5 * corner.dvdd, PRECHARGE_AFTER_S, START_AFTER_S, SETTLED_AFTER_S)

    decisions = measure.value_at(time, columns["v(decision)"], strobes + bench.DECISION_AFTER_S)
    for number, (end, ref, decision, (kind, start, stop)) in enumerate(zip(ends, refs, decisions, moves), start=1):
        print(f"period {number}: end point {end:.5f} V, vref {ref:.5f} V, decision {decision:.3f} V,"
              f" {kind} share, vctrl {start:.6f} V to {stop:.6f} V ({(stop - start) * 1e3:+.3f} mV)")

    # vreset lets go of Ch at the first strobe, so vctrl is read in the gap before the first share
    vinit = measure.value_at(time, columns["v(vinit)"], strobes[0] + START_AFTER_S)[0]
    print(f"vreset_mv = {abs(moves[0][1] - vinit) * 1e3:.4f}")
    print(f"coarse_up_pct = {measure.share_error_pct(moves, 'up', bench.COARSE_RATIO, corner.vdd):.3f}")
    print(f"coarse_down_pct = {measure.share_error_pct(moves, 'down', bench.COARSE_RATIO, corner.vdd):.3f}")


if __name__ == "__main__":
    bench.main(cold_start, "cold_start")
