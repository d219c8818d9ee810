import math

import numpy as np


class MeasurementError(ValueError):
    pass


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    if len(lines) < 2:
        raise MeasurementError(f"{path} holds no data")
    header = [name.lower() for name in lines[0]]
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise MeasurementError(f"{path}:{number}: {len(fields)} fields, expected {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise MeasurementError(f"{path}:{number}: {error}") from error
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path} holds a value that is not finite")
    columns = {"time": data[:, 0]}
    for name in names:
        if name.lower() not in header:
            raise MeasurementError(f"{path} has no column {name}")
        columns[name] = data[:, header.index(name.lower())]
    if np.any(np.diff(columns["time"]) < 0):
        raise MeasurementError(f"{path}: time runs backwards")
    return columns


def rising_edges(time, signal, threshold):
    """Times at which signal crosses threshold upwards, interpolated."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape or time.size < 2:
        raise MeasurementError("time and signal must be equal arrays of two points or more")
    above = signal >= threshold
    index = np.nonzero(~above[:-1] & above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def value_at(time, signal, instants):
    """Signal interpolated at each instant, which must lie inside the record."""
    time = np.asarray(time, dtype=float)
    instants = np.atleast_1d(np.asarray(instants, dtype=float))
    if instants.size == 0:
        raise MeasurementError("no instants to sample")
    if instants.min() < time[0] or instants.max() > time[-1]:
        raise MeasurementError("an instant lies outside the record")
    return np.interp(instants, time, signal)


def endpoint_error_mv(end_points, reference):
    """Worst distance of the end points from the reference, in mV."""
    end_points = np.atleast_1d(np.asarray(end_points, dtype=float))
    reference = np.broadcast_to(np.asarray(reference, dtype=float), end_points.shape)
    if end_points.size == 0:
        raise MeasurementError("no end points")
    if not np.all(np.isfinite(end_points)) or not np.all(np.isfinite(reference)):
        raise MeasurementError("an end point or reference is not finite")
    return float(np.max(np.abs(end_points - reference)) * 1e3)


def supply_current_ua(time, branch_current, start, stop):
    """Average current drawn from a supply source over [start, stop], in uA.

    ngspice gives a source's branch current flowing into its positive node,
    so a supply that delivers current reads negative.
    """
    time = np.asarray(time, dtype=float)
    branch_current = np.asarray(branch_current, dtype=float)
    if not stop > start:
        raise MeasurementError("the window is empty")
    if start < time[0] or stop > time[-1]:
        raise MeasurementError("the window lies outside the record")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(grid, time, branch_current)
    charge = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(grid))
    return float(-charge / (stop - start) * 1e6)


def inl_deviation(instants, values, fraction=0.9):
    """Samples inside the middle fraction of the span and their distance from the end-point line, in V.

    The samples are taken in time order on a rising ramp. Returns the instants, values and deviations
    of the samples kept.
    """
    instants = np.asarray(instants, dtype=float)
    values = np.asarray(values, dtype=float)
    if instants.shape != values.shape or instants.ndim != 1:
        raise MeasurementError("instants and values must be equal one-dimensional arrays")
    if not np.all(np.isfinite(values)) or not np.all(np.isfinite(instants)):
        raise MeasurementError("a sample is not finite")
    if np.any(np.diff(instants) <= 0):
        raise MeasurementError("instants must rise")
    low, high = values.min(), values.max()
    margin = 0.5 * (1.0 - fraction) * (high - low)
    keep = (values >= low + margin) & (values <= high - margin)
    if np.count_nonzero(keep) < 3:
        raise MeasurementError("fewer than three samples in the fitted span")
    t, v = instants[keep], values[keep]
    line = v[0] + (v[-1] - v[0]) * (t - t[0]) / (t[-1] - t[0])
    return t, v, v - line


def inl_uv(instants, values, fraction=0.9):
    """INL against the end-point line over the middle fraction of the span, in uV."""
    _, _, deviation = inl_deviation(instants, values, fraction)
    return float(np.max(np.abs(deviation)) * 1e6)


def secant(x0, y0, x1, y1, target):
    """Next probe of a secant search for y(x) = target."""
    if x1 == x0 or y1 == y0 or not all(map(math.isfinite, (x0, y0, x1, y1, target))):
        raise MeasurementError("the secant has no slope")
    return x1 + (target - y1) * (x1 - x0) / (y1 - y0)


def trip_point(levels, decisions):
    """Level at which a rising sweep turns the decision from low (1) to high (0).

    The decision must be 1 for every level below the trip and 0 for every level above it.
    """
    levels = np.asarray(levels, dtype=float)
    decisions = np.asarray(decisions, dtype=bool)
    if levels.shape != decisions.shape or levels.size < 2:
        raise MeasurementError("levels and decisions must be equal arrays of two or more")
    if np.any(np.diff(levels) <= 0):
        raise MeasurementError("the sweep must rise")
    flips = np.nonzero(decisions[:-1] != decisions[1:])[0]
    if len(flips) != 1 or not decisions[0] or decisions[-1]:
        raise MeasurementError(f"the decisions do not change once from low to high: {decisions.astype(int)}")
    index = flips[0]
    return float(0.5 * (levels[index] + levels[index + 1]))


def search_trip_point(levels, decisions):
    """Trip point from the levels and decisions of a search, in the order they were tried.

    Sorted by level, the decisions must be low (1) below the trip and high (0) above it, with both seen.
    """
    levels = np.asarray(levels, dtype=float)
    decisions = np.asarray(decisions, dtype=bool)
    if levels.shape != decisions.shape or levels.ndim != 1:
        raise MeasurementError("levels and decisions must be equal arrays")
    if not np.all(np.isfinite(levels)):
        raise MeasurementError("a search level is not a number")
    order = np.argsort(levels, kind="stable")
    return trip_point(levels[order], decisions[order])


def share_moves(time, vctrl, pre_up, pre_dn, strobes, threshold, precharge_after, start_after, settled_after):
    """Direction of the precharge after each strobe, with vctrl before and after the share that follows.

    Exactly one of pre_up and pre_dn must be high precharge_after the strobe. vctrl is read start_after
    and settled_after the strobe, which must bracket the share.
    """
    if not start_after < settled_after:
        raise MeasurementError("the share lies outside the window")
    time = np.asarray(time, dtype=float)
    strobes = np.atleast_1d(np.asarray(strobes, dtype=float))
    if strobes.size == 0:
        raise MeasurementError("no strobes")
    for name, signal in (("vctrl", vctrl), ("pre_up", pre_up), ("pre_dn", pre_dn)):
        if np.shape(signal) != time.shape or not np.all(np.isfinite(signal)):
            raise MeasurementError(f"{name} is not a finite record on the time axis")
    moves = []
    for strobe in strobes:
        up = value_at(time, pre_up, strobe + precharge_after)[0] > threshold
        down = value_at(time, pre_dn, strobe + precharge_after)[0] > threshold
        if up == down:
            raise MeasurementError(f"no single precharge after the strobe at {strobe:.9g} s")
        start = value_at(time, vctrl, strobe + start_after)[0]
        end = value_at(time, vctrl, strobe + settled_after)[0]
        moves.append(("up" if up else "down", float(start), float(end)))
    return moves


def share_error_pct(moves, direction, ratio, rail):
    """Error of the first share in the given direction against ratio times its drive, in percent.

    An up share is expected to move vctrl by ratio (rail - vctrl), a down share by -ratio vctrl, so
    a move the wrong way reads above 100%.
    """
    if direction not in ("up", "down"):
        raise MeasurementError(f"unknown share direction {direction}")
    if not ratio > 0 or not rail > 0:
        raise MeasurementError("the ratio and the rail must be positive")
    for kind, start, end in moves:
        if kind == direction:
            expected = ratio * (rail - start) if direction == "up" else -ratio * start
            if expected == 0 or not math.isfinite(expected):
                raise MeasurementError(f"the {direction} share has no drive")
            return float(abs((end - start) / expected - 1.0) * 100.0)
    raise MeasurementError(f"no {direction} share in the record")


def check_both_directions(moves):
    """Each share direction must occur, and vctrl must move up after an up share and down after a down share."""
    kinds = {kind for kind, _, _ in moves}
    for kind in ("up", "down"):
        if kind not in kinds:
            raise MeasurementError(f"no {kind} share in the run")
    for number, (kind, start, stop) in enumerate(moves, start=1):
        if not (np.isfinite(start) and np.isfinite(stop)):
            raise MeasurementError(f"share {number}: vctrl is not finite")
        if (stop > start) != (kind == "up") or stop == start:
            raise MeasurementError(f"share {number} is {kind}, but vctrl went from {start:.6f} V to {stop:.6f} V")


def average_difference_mv(first, second, count=4):
    """Difference of the averages of the last count end points of two records, in mV."""
    first = np.asarray(first, dtype=float)
    second = np.asarray(second, dtype=float)
    if first.ndim != 1 or second.ndim != 1 or min(first.size, second.size) < count or count < 1:
        raise MeasurementError(f"both records need at least {count} end points")
    if not (np.all(np.isfinite(first[-count:])) and np.all(np.isfinite(second[-count:]))):
        raise MeasurementError("an end point is not finite")
    return float(abs(np.mean(first[-count:]) - np.mean(second[-count:])) * 1e3)
