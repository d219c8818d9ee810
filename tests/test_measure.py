import numpy as np
import pytest

from pendant_ramp import measure
from pendant_ramp.measure import MeasurementError


def write(path, text):
    path.write_text(text)
    return path


def test_wrdata_columns(tmp_path):
    path = write(tmp_path / "a.txt", " time v(out) i(vdd)\n 0 1.0 -2e-6\n 1e-6 1.5 -3e-6\n")
    columns = measure.read_wrdata(path, ["v(out)", "i(vdd)"])
    assert columns["time"].tolist() == [0, 1e-6]
    assert columns["v(out)"].tolist() == [1.0, 1.5]
    assert columns["i(vdd)"].tolist() == [-2e-6, -3e-6]


@pytest.mark.parametrize("text", [
    "",
    " time v(out)\n",
    " time v(out)\n 0 1.0\n 1e-6\n",
    " time v(out)\n 0 1.0\n 1e-6 abc\n",
    " time v(out)\n 0 nan\n 1e-6 1.0\n",
    " time v(out)\n 1e-6 1.0\n 0 1.0\n",
    " time v(ramp)\n 0 1.0\n 1e-6 1.0\n",
])
def test_wrdata_garbled_fails(tmp_path, text):
    with pytest.raises(MeasurementError):
        measure.read_wrdata(write(tmp_path / "b.txt", text), ["v(out)"])


def test_wrdata_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        measure.read_wrdata(tmp_path / "none.txt", ["v(out)"])


def test_rising_edges_not_falling():
    time = np.arange(10.0)
    signal = np.array([0, 0, 1, 1, 0, 0, 0, 1, 1, 0], dtype=float)
    assert measure.rising_edges(time, signal, 0.5) == pytest.approx([1.5, 6.5])


def test_endpoint_error_known_answer():
    assert measure.endpoint_error_mv([1.254, 1.251], 1.25) == pytest.approx(4.0)


@pytest.mark.parametrize("points", [[1.2541, 1.2470], [1.2470, 1.2541]])
def test_endpoint_error_worst_in_either_order(points):
    assert measure.endpoint_error_mv(points, 1.25) == pytest.approx(4.1)


def test_endpoint_error_below_reference_counts():
    assert measure.endpoint_error_mv([1.243], 1.25) == pytest.approx(7.0)


def test_endpoint_error_per_point_reference():
    assert measure.endpoint_error_mv([1.26, 1.24], [1.255, 1.245]) == pytest.approx(5.0)


@pytest.mark.parametrize("points", [[], [np.nan]])
def test_endpoint_error_bad_input_fails(points):
    with pytest.raises(MeasurementError):
        measure.endpoint_error_mv(points, 1.25)


def test_value_at_outside_record_fails():
    with pytest.raises(MeasurementError):
        measure.value_at([0, 1], [0, 1], [1.5])


def test_supply_current_sign_and_size():
    time = np.linspace(0, 100e-6, 101)
    current = np.where(time < 50e-6, -10e-6, -30e-6)
    assert measure.supply_current_ua(time, current, 0, 100e-6) == pytest.approx(20.0, rel=0.02)
    assert measure.supply_current_ua(time, current, 60e-6, 100e-6) == pytest.approx(30.0)


def test_supply_current_window_outside_fails():
    with pytest.raises(MeasurementError):
        measure.supply_current_ua([0, 1], [0, 0], 0.5, 2)


def test_inl_parabola_known_answer():
    instants = np.linspace(0, 1, 201)
    bow = 400e-6
    values = 0.25 + instants + 4 * bow * instants * (1 - instants)
    # the middle 90% by value is close to the middle 90% in time, where the bow is 4 bow t (1 - t)
    span = values.max() - values.min()
    kept = instants[(values >= values.min() + 0.05 * span) & (values <= values.max() - 0.05 * span)]
    expected = bow * (kept[-1] - kept[0]) ** 2 * 1e6
    assert measure.inl_uv(instants, values) == pytest.approx(expected, rel=0.01)


def test_inl_sign_of_bow_does_not_matter():
    instants = np.linspace(0, 1, 101)
    up = 0.25 + instants + 1e-3 * np.sin(np.pi * instants)
    down = 0.25 + instants - 1e-3 * np.sin(np.pi * instants)
    assert measure.inl_uv(instants, up) == pytest.approx(measure.inl_uv(instants, down))


def test_inl_ignores_ends_outside_middle_span():
    instants = np.linspace(0, 1, 101)
    values = 0.25 + instants.copy()
    values[0] += 0.02
    values[-1] -= 0.02
    assert measure.inl_uv(instants, values) < 1e-6


def test_inl_straight_line_is_zero():
    instants = np.linspace(0, 97e-6, 98)
    assert measure.inl_uv(instants, 0.25 + instants * 1e4) == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("instants, values", [
    ([0, 1], [0, 1]),
    ([0, 2, 1, 3], [0, 1, 2, 3]),
    ([0, 1, 2, 3], [0, 1, np.nan, 3]),
    ([0, 1, 2], [0, 1]),
])
def test_inl_bad_input_fails(instants, values):
    with pytest.raises(MeasurementError):
        measure.inl_uv(instants, values)


def test_secant_known_answer():
    assert measure.secant(0.7, 1.20, 0.8, 1.30, 1.25) == pytest.approx(0.75)
    assert measure.secant(0.8, 1.30, 0.7, 1.20, 1.25) == pytest.approx(0.75)


def test_secant_flat_fails():
    with pytest.raises(MeasurementError):
        measure.secant(0.7, 1.2, 0.8, 1.2, 1.25)


def test_trip_point_known_answer():
    levels = [1.240, 1.245, 1.250, 1.255]
    assert measure.trip_point(levels, [1, 1, 0, 0]) == pytest.approx(1.2475)


@pytest.mark.parametrize("decisions", [[0, 0, 1, 1], [1, 0, 1, 0], [1, 1, 1, 1], [0, 0, 0, 0]])
def test_trip_point_wrong_sense_or_no_flip_fails(decisions):
    with pytest.raises(MeasurementError):
        measure.trip_point([1.240, 1.245, 1.250, 1.255], decisions)


@pytest.mark.parametrize("levels, decisions", [([1.25], [1]), ([1.25, 1.24], [1, 0]), ([1.2, 1.3], [1])])
def test_trip_point_bad_input_fails(levels, decisions):
    with pytest.raises(MeasurementError):
        measure.trip_point(levels, decisions)


def halving_search(trip, start=1.25, first_step=0.01, strobes=9):
    """Levels and decisions of an ideal comparator searched as the trip bench searches it."""
    levels, decisions, level = [], [], start
    for number in range(strobes):
        low = level < trip
        levels.append(level)
        decisions.append(low)
        level += (1 if low else -1) * first_step / 2 ** number
    return levels, decisions


@pytest.mark.parametrize("trip", [1.2431, 1.25, 1.2507, 1.2612])
def test_search_trip_point_finds_known_trip(trip):
    levels, decisions = halving_search(trip)
    assert measure.search_trip_point(levels, decisions) == pytest.approx(trip, abs=0.05e-3)


def test_search_trip_point_does_not_swap_sense():
    levels, decisions = halving_search(1.2531)
    swapped = [not decision for decision in decisions]
    with pytest.raises(MeasurementError):
        measure.search_trip_point(levels, swapped)


@pytest.mark.parametrize("trip", [1.20, 1.30])
def test_search_trip_point_outside_range_fails(trip):
    levels, decisions = halving_search(trip)
    with pytest.raises(MeasurementError):
        measure.search_trip_point(levels, decisions)


@pytest.mark.parametrize("levels, decisions", [([1.25, float("nan")], [1, 0]), ([1.25, 1.26], [1]), ([], [])])
def test_search_trip_point_bad_input_fails(levels, decisions):
    with pytest.raises(MeasurementError):
        measure.search_trip_point(levels, decisions)


RATIO = 0.018
RAIL = 3.3


def share_trace(first, second, scale=(1.0, 1.0)):
    """vctrl with one share after each of two strobes at 10 and 20, in the given directions."""
    time = np.arange(0, 30, 0.01)
    vctrl = np.full_like(time, 0.25)
    up = np.zeros_like(time)
    down = np.zeros_like(time)
    level = 0.25
    for strobe, kind, factor in ((10.0, first, scale[0]), (20.0, second, scale[1])):
        pulse = (time > strobe + 0.5) & (time < strobe + 1.5)
        (up if kind == "up" else down)[pulse] = 1.2
        move = RATIO * (RAIL - level) if kind == "up" else -RATIO * level
        level += factor * move
        vctrl[time > strobe + 2] = level
    return time, vctrl, up, down


def moves_of(time, vctrl, up, down):
    return measure.share_moves(time, vctrl, up, down, [10.0, 20.0], 0.6, 1.0, 1.7, 3.0)


@pytest.mark.parametrize("order", [("up", "down"), ("down", "up")])
def test_share_moves_known_answer_in_both_orders(order):
    moves = moves_of(*share_trace(*order))
    assert [kind for kind, _, _ in moves] == list(order)
    assert moves[0][1] == pytest.approx(0.25)
    assert measure.share_error_pct(moves, "up", RATIO, RAIL) == pytest.approx(0, abs=1e-9)
    assert measure.share_error_pct(moves, "down", RATIO, RAIL) == pytest.approx(0, abs=1e-9)


def test_share_error_catches_a_factor_of_two():
    moves = moves_of(*share_trace("up", "down", scale=(2.0, 0.5)))
    assert measure.share_error_pct(moves, "up", RATIO, RAIL) == pytest.approx(100.0)
    assert measure.share_error_pct(moves, "down", RATIO, RAIL) == pytest.approx(50.0)


def test_share_error_catches_a_move_the_wrong_way():
    moves = moves_of(*share_trace("up", "down", scale=(-1.0, 1.0)))
    assert measure.share_error_pct(moves, "up", RATIO, RAIL) == pytest.approx(200.0)


def test_share_error_uses_the_first_share_of_its_direction():
    time, vctrl, up, down = share_trace("up", "up", scale=(1.0, 2.0))
    moves = moves_of(time, vctrl, up, down)
    assert measure.share_error_pct(moves, "up", RATIO, RAIL) == pytest.approx(0, abs=1e-9)
    with pytest.raises(MeasurementError):
        measure.share_error_pct(moves, "down", RATIO, RAIL)


def test_share_moves_without_a_single_precharge_fails():
    time, vctrl, up, down = share_trace("up", "down")
    with pytest.raises(MeasurementError):
        moves_of(time, vctrl, np.zeros_like(time), down)
    with pytest.raises(MeasurementError):
        moves_of(time, vctrl, up + down, down + up)


@pytest.mark.parametrize("damage", ["nan", "short", "late"])
def test_share_moves_garbled_input_fails(damage):
    time, vctrl, up, down = share_trace("up", "down")
    if damage == "nan":
        vctrl[1500] = np.nan
    elif damage == "short":
        vctrl = vctrl[:-10]
    with pytest.raises(MeasurementError):
        strobes = [10.0, 29.5] if damage == "late" else [10.0, 20.0]
        measure.share_moves(time, vctrl, up, down, strobes, 0.6, 1.0, 1.7, 3.0)


def test_share_moves_window_must_bracket_the_share():
    time, vctrl, up, down = share_trace("up", "down")
    with pytest.raises(MeasurementError):
        measure.share_moves(time, vctrl, up, down, [10.0, 20.0], 0.6, 1.0, 3.0, 1.7)


def test_share_error_bad_arguments_fail():
    moves = [("up", 0.25, 0.30)]
    with pytest.raises(MeasurementError):
        measure.share_error_pct(moves, "sideways", RATIO, RAIL)
    with pytest.raises(MeasurementError):
        measure.share_error_pct(moves, "up", 0.0, RAIL)


def test_both_directions_pass():
    measure.check_both_directions([("up", 0.740, 0.7415), ("down", 0.7415, 0.7411)])


@pytest.mark.parametrize("moves", [
    [("up", 0.740, 0.7415), ("up", 0.7415, 0.7430)],
    [("down", 0.740, 0.7395), ("down", 0.7395, 0.7390)],
    [("up", 0.740, 0.7395), ("down", 0.7395, 0.7390)],
    [("down", 0.7395, 0.7390), ("up", 0.740, 0.7395)],
    [("up", 0.740, 0.740), ("down", 0.7395, 0.7390)],
    [("up", 0.740, float("nan")), ("down", 0.7395, 0.7390)],
    [],
])
def test_both_directions_missing_or_wrong_way_fails(moves):
    with pytest.raises(MeasurementError):
        measure.check_both_directions(moves)


def test_average_difference_known_answer_both_orders():
    transistor = [1.2600, 1.2500, 1.2521, 1.2515, 1.2509, 1.2503]
    model = [1.2600, 1.2500, 1.2500, 1.2494, 1.2488, 1.2482]
    assert measure.average_difference_mv(transistor, model) == pytest.approx(2.1)
    assert measure.average_difference_mv(model, transistor) == pytest.approx(2.1)


def test_average_difference_uses_last_four():
    assert measure.average_difference_mv([9.0, 0, 0, 0, 0], [0, 0, 0, 0, 0]) == pytest.approx(0)
    assert measure.average_difference_mv([0, 0, 0, 0, 0.004], [0, 0, 0, 0, 0]) == pytest.approx(1.0)


@pytest.mark.parametrize("first, second", [([1.25] * 3, [1.25] * 6), ([1.25] * 6, [1.25, float("nan")] * 3), ([], [])])
def test_average_difference_bad_input_fails(first, second):
    with pytest.raises(MeasurementError):
        measure.average_difference_mv(first, second)
