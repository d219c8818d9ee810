import dataclasses

from pendant_ramp import bench, measure, model, parameters
from pendant_ramp.bench import Run
from pendant_ramp.measure import MeasurementError

PERIODS = 6
SEED = 1
PRECHARGE_AFTER_S = 1.5 * bench.CLOCK_NS * 1e-9
START_AFTER_S = 2.5 * bench.CLOCK_NS * 1e-9
SETTLED_AFTER_S = 4 * bench.CLOCK_NS * 1e-9 + 130e-9
WAVES = ("v(xdut.vctrl)", "v(seq_pre_up)", "v(seq_pre_dn)", "v(decision)")


def below_up_share(p, vctrl):
    """vctrl from which one fine up share and the hold that follows it land on the given vctrl."""
    low, high = vctrl - 0.1, vctrl
    for _ in range(60):
        middle = 0.5 * (low + high)
        if model.hold(p, model.share(p, middle, True, False), True) < vctrl:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def agreement(corner):
    p = parameters.extract(corner)
    print("model parameters from block simulations at this corner (noise an estimate from .noise):")
    print(p.to_text(), end="")

    # two and a half fine up steps below the trip point that the block simulations give, so that no end
    # point lands on the trip point, where a few microvolts decide the direction
    trip = dataclasses.replace(p, vref=p.vref + p.comparator_offset).settled_vctrl()
    steps = [trip]
    for _ in range(3):
        steps.append(below_up_share(p, steps[-1]))
    preset = 0.5 * (steps[2] + steps[3])
    print(f"trip_vctrl_v = {trip:.6f}")
    print(f"preset_vctrl_v = {preset:.6f}")

    path = bench.run(corner, Run("periods", preset, periods=PERIODS, extra=WAVES))
    columns, strobes, ends, refs = bench.strobe_end_points(corner, path, PERIODS, WAVES)
    moves = measure.share_moves(columns["time"], columns["v(xdut.vctrl)"], columns["v(seq_pre_up)"],
                                columns["v(seq_pre_dn)"], strobes, 0.5 * corner.dvdd, PRECHARGE_AFTER_S,
                                START_AFTER_S, SETTLED_AFTER_S)
    # the transient's devices are silent, so the model's end points and decisions carry no noise here
    predicted = model.warm(p.quiet(), preset, PERIODS, SEED)

    for number, (end, ref, (kind, start, stop)) in enumerate(zip(ends, refs, moves), start=1):
        guess = predicted.end_points[number - 1]
        print(f"period {number}: transistors {end:.5f} V ({kind}, vctrl {start:.6f} V to {stop:.6f} V),"
              f" model {guess:.5f} V ({'up' if predicted.low[number - 1] else 'down'}), vref {ref:.5f} V")
    measure.check_both_directions(moves)
    if not (predicted.low.any() and not predicted.low.all()):
        raise MeasurementError("the model did not decide both ways from the same preset")

    print(f"difference_mv = {measure.average_difference_mv(ends, predicted.end_points):.4f}")


if __name__ == "__main__":
    bench.main(agreement, "agreement")
