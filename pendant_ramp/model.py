import dataclasses
import math
from dataclasses import dataclass, field

import numpy as np

from pendant_ramp.measure import MeasurementError

# sequencer rules, as in rtl/sequencer.sv
GEAR_EARLIEST = 64
GEAR_LATEST = 72
READY_PERIOD = 128

# the flicker sequence is a sum of tones on this grid, the lowest frequency of the .noise spectrum, up to 1/T
FLICKER_FROM_HZ = 1.0
# tones summed at once, to bound the memory of the sum
FLICKER_TONES_AT_ONCE = 512


def quantity(unit, about):
    return field(metadata={"unit": unit, "about": about})


@dataclass(frozen=True)
class Parameters:
    """The loop's parameters at one corner, in SI units."""
    vdd: float = quantity("V", "analog rail, the up precharge level")
    vinit: float = quantity("V", "ramp start and reset value of vctrl")
    vref: float = quantity("V", "end-point reference")
    period: float = quantity("s", "ramp period")
    init_time: float = quantity("s", "init phase at the start of a period")
    init_residue: float = quantity("1", "rho, share of the last ramp's height above vinit left on Cr when init ends")
    ramp_time: float = quantity("s", "step phase, the charging time")
    slope: float = quantity("V/V", "a, end-point span per volt of vctrl above v0")
    zero: float = quantity("V", "v0, vctrl at which the span vanishes")
    curvature: float = quantity("1/V", "b, quadratic term of the span")
    buffer_offset: float = quantity("V", "Vos,buf, buffer output against the ramp node at the end point")
    output_conductance: float = quantity("S", "g, the mirror's output conductance on the ramp node")
    ramp_capacitance: float = quantity("F", "Cr, total capacitance on the ramp node")
    hold_capacitance: float = quantity("F", "Ch, total capacitance on vctrl")
    comparator_offset: float = quantity("V", "Vos,comp, strobed trip point of out against vref")
    noise_sigma: float = quantity("V", "comparator input noise, rms, an estimate from .noise")
    ramp_white_sigma: float = quantity("V", "charging current's noise on the end point that is independent every"
                                            " period, rms, an estimate from .noise")
    ramp_flicker_sigma: float = quantity("V", "charging current's flicker noise below 1/T on the end point, rms, one"
                                              " sequence over the record, an estimate from .noise")
    ramp_flicker_exponent: float = quantity("1", "gamma of the flicker density, in 1/f^gamma")
    fine_up_ratio: float = quantity("1", "r of a fine up share")
    fine_up_charge: float = quantity("C", "q of a fine up share")
    fine_down_ratio: float = quantity("1", "r of a fine down share")
    fine_down_charge: float = quantity("C", "q of a fine down share")
    coarse_up_ratio: float = quantity("1", "r of a coarse up share")
    coarse_up_charge: float = quantity("C", "q of a coarse up share")
    coarse_down_ratio: float = quantity("1", "r of a coarse down share")
    coarse_down_charge: float = quantity("C", "q of a coarse down share")
    leak_up_current: float = quantity("A", "Ileak, current leaving vctrl with fine and coarse at vdda, as after an up"
                                           " precharge and in hold, from an operating point")
    leak_down_current: float = quantity("A", "Ileak, current leaving vctrl with fine and coarse at 0 V, as after a down"
                                             " precharge, from an operating point")

    def __post_init__(self):
        for item in dataclasses.fields(self):
            value = getattr(self, item.name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise MeasurementError(f"parameter {item.name} is not a finite number: {value!r}")
        for name in ("period", "init_time", "ramp_time", "ramp_capacitance", "hold_capacitance", "vdd"):
            if not getattr(self, name) > 0:
                raise MeasurementError(f"parameter {name} must be positive")
        for name in ("noise_sigma", "ramp_white_sigma", "ramp_flicker_sigma"):
            if getattr(self, name) < 0:
                raise MeasurementError(f"parameter {name} must not be negative")
        if not 0 < self.ramp_flicker_exponent < 3:
            raise MeasurementError("parameter ramp_flicker_exponent must lie between 0 and 3")
        if not 0 <= self.init_residue < 0.1:
            raise MeasurementError("parameter init_residue must lie between 0 and 0.1")
        if self.init_time + self.ramp_time >= self.period:
            raise MeasurementError("init and ramp do not fit in the period")
        for name in ("fine_up_ratio", "fine_down_ratio", "coarse_up_ratio", "coarse_down_ratio"):
            if not 0 < getattr(self, name) < 1:
                raise MeasurementError(f"parameter {name} must lie between 0 and 1")

    def to_text(self):
        return "".join(f"{item.name}: {getattr(self, item.name):.9g} {item.metadata['unit']}\n"
                       for item in dataclasses.fields(self))

    @classmethod
    def from_text(cls, text):
        units = {item.name: item.metadata["unit"] for item in dataclasses.fields(cls)}
        values = {}
        for number, line in enumerate(text.splitlines(), start=1):
            if not line.strip():
                continue
            name, colon, rest = line.partition(":")
            fields = rest.split()
            name = name.strip()
            if not colon or len(fields) != 2:
                raise MeasurementError(f"parameter line {number} is not 'name: value unit': {line!r}")
            if name not in units:
                raise MeasurementError(f"parameter line {number}: unknown parameter {name}")
            if name in values:
                raise MeasurementError(f"parameter line {number}: {name} is given twice")
            if fields[1] != units[name]:
                raise MeasurementError(f"parameter line {number}: {name} is in {fields[1]}, expected {units[name]}")
            try:
                values[name] = float(fields[0])
            except ValueError as error:
                raise MeasurementError(f"parameter line {number}: {error}") from error
        missing = [name for name in units if name not in values]
        if missing:
            raise MeasurementError(f"parameters missing: {', '.join(missing)}")
        return cls(**values)

    def with_current(self, factor):
        """The same loop with the charging current scaled, so the span scales about the same v0."""
        return dataclasses.replace(self, slope=self.slope * factor, curvature=self.curvature * factor)

    def with_clock(self, factor):
        """The same loop on a clock whose period is scaled; the span follows the charging time."""
        return dataclasses.replace(self, period=self.period * factor, init_time=self.init_time * factor,
                                   ramp_time=self.ramp_time * factor, slope=self.slope * factor,
                                   curvature=self.curvature * factor)

    def settled_vctrl(self):
        """vctrl whose end point equals vref period after period, on the rising branch of the span.

        Each ramp then starts rho of the way from vinit to vref, so the span is short of vref - vinit by that.
        """
        target = (1 - self.init_residue) * (self.vref - self.vinit - self.buffer_offset) / self.bow_factor()
        if self.curvature == 0:
            return self.zero + target / self.slope
        discriminant = self.slope ** 2 - 4 * self.curvature * target
        if discriminant < 0:
            raise MeasurementError("the end point never reaches vref")
        return self.zero + (self.slope - math.sqrt(discriminant)) / (2 * self.curvature)

    def bow_factor(self):
        return 1 - self.output_conductance * self.ramp_time / (2 * self.ramp_capacitance)

    def ramp_noise_sigma(self):
        """Both parts of the charging current's noise on one end point, rms."""
        return math.hypot(self.ramp_white_sigma, self.ramp_flicker_sigma)

    def quiet(self):
        """The same loop without noise, as the transistor transients have none."""
        return dataclasses.replace(self, noise_sigma=0.0, ramp_white_sigma=0.0, ramp_flicker_sigma=0.0)


@dataclass
class Trajectory:
    """One entry per period: vctrl during the ramp, the ramp's start when init ends, the end point with its ramp
    noise, the decision (low is True) and whether the period's share was coarse. ready is the first period,
    counted from 0, that starts with ready high after reset, or -1 if none in the record; the warm start's
    ready rule is not modelled. held marks the periods in hold, which issue no share."""
    vctrl: np.ndarray
    starts: np.ndarray
    end_points: np.ndarray
    low: np.ndarray
    coarse: np.ndarray
    ready: int
    held: np.ndarray = None

    def __post_init__(self):
        if self.held is None:
            self.held = np.zeros(self.end_points.size, dtype=bool)

    def tail(self, first):
        """The periods from first on, as a record of their own."""
        if not 0 <= first < self.end_points.size:
            raise MeasurementError(f"period {first} lies outside the record")
        return Trajectory(self.vctrl[first:], self.starts[first:], self.end_points[first:], self.low[first:],
                          self.coarse[first:], -1, self.held[first:])


def flicker_tones(p):
    """Frequencies of the flicker sequence and each tone's rms on the end point.

    A current tone at f integrates over the ramp to T sinc(f T) times its amplitude, so each tone carries
    f^-gamma sinc^2(f T) of the flicker variance.
    """
    count = int(math.floor(1 / (p.ramp_time * FLICKER_FROM_HZ)))
    if count < 1:
        raise MeasurementError("the ramp is too long for a flicker tone below 1/T")
    frequency = FLICKER_FROM_HZ * np.arange(1, count + 1)
    weight = frequency ** -p.ramp_flicker_exponent * np.sinc(frequency * p.ramp_time) ** 2
    return frequency, p.ramp_flicker_sigma * np.sqrt(weight / weight.sum())


def ramp_noise(p, periods, draws):
    """The charging current's noise on each period's end point: white, drawn afresh every period, plus flicker
    below 1/T as one sequence of tones with random amplitudes, taken at the middle of every ramp."""
    white = draws.normal(0.0, p.ramp_white_sigma, periods)
    frequency, rms = flicker_tones(p)
    cosine, sine = draws.normal(0.0, 1.0, (2, frequency.size))
    middle = np.arange(periods) * p.period + p.init_time + p.ramp_time / 2
    flicker = np.zeros(periods)
    for first in range(0, frequency.size, FLICKER_TONES_AT_ONCE):
        tones = slice(first, first + FLICKER_TONES_AT_ONCE)
        phase = 2 * math.pi * np.outer(middle, frequency[tones])
        flicker += np.cos(phase) @ (rms[tones] * cosine[tones]) + np.sin(phase) @ (rms[tones] * sine[tones])
    return white + flicker


def span(p, vctrl):
    u = vctrl - p.zero
    return (p.slope * u - p.curvature * u * u) * p.bow_factor()


def ramp_start(p, last_end):
    """The ramp node when init ends: the source's time constant on Cr leaves rho of the last ramp's height."""
    return p.vinit + p.init_residue * (last_end - p.buffer_offset - p.vinit)


def end_point(p, vctrl, start=None):
    """Buffer output at the end of the ramp; a ramp from vinit unless its start is given."""
    return (p.vinit if start is None else start) + span(p, vctrl) + p.buffer_offset


def decides_low(p, end, noise):
    return end + noise < p.vref + p.comparator_offset


def share(p, vctrl, up, coarse):
    if coarse:
        ratio, charge = (p.coarse_up_ratio, p.coarse_up_charge) if up else (p.coarse_down_ratio, p.coarse_down_charge)
    else:
        ratio, charge = (p.fine_up_ratio, p.fine_up_charge) if up else (p.fine_down_ratio, p.fine_down_charge)
    precharge = p.vdd if up else 0.0
    return vctrl + ratio * (precharge - vctrl) + charge / p.hold_capacitance


def hold(p, vctrl, up):
    leak = p.leak_up_current if up else p.leak_down_current
    return vctrl - leak * p.period / p.hold_capacitance


def stays_coarse(coarse, period, low):
    """Gear after the compare slot of a period (counted from 0): the same period's share uses it."""
    if coarse and period >= GEAR_EARLIEST and (low or period >= GEAR_LATEST):
        return False
    return coarse


def run(p, vctrl, periods, seed, reset, hold_from=None):
    """Step the loop period by period; from reset, vreset holds vctrl on vinit through the first strobe.

    From the period hold_from on, the loop is held: strobes go on, no share is issued and fine and coarse
    stay parked at vdda, so vctrl only leaks."""
    if periods < 1:
        raise MeasurementError("the model needs at least one period")
    # comparator draws first, so that a seed gives the same comparator noise with or without the ramp's
    draws = np.random.default_rng(seed)
    noise = draws.normal(0.0, p.noise_sigma, periods)
    ramp = ramp_noise(p, periods, draws)
    coarse = reset
    record = Trajectory(np.empty(periods), np.empty(periods), np.empty(periods), np.empty(periods, dtype=bool),
                        np.empty(periods, dtype=bool), -1, np.zeros(periods, dtype=bool))
    # the ramp rests on vinit before the first period
    start = p.vinit
    for period in range(periods):
        if reset and period == 0:
            vctrl = p.vinit
        end = end_point(p, vctrl, start) + ramp[period]
        low = decides_low(p, end, noise[period])
        if reset:
            coarse = stays_coarse(coarse, period, low)
        record.vctrl[period] = vctrl
        record.starts[period] = start
        record.end_points[period] = end
        start = ramp_start(p, end)
        record.low[period] = low
        record.coarse[period] = coarse
        if hold_from is not None and period >= hold_from:
            record.held[period] = True
            vctrl = hold(p, vctrl, True)
        else:
            vctrl = hold(p, share(p, vctrl, low, coarse), low)
    if reset and periods > READY_PERIOD:
        record.ready = READY_PERIOD
    return record


def from_reset(p, periods, seed, hold_from=None):
    """Calibration from reset: vreset in the first period, coarse gear until the gear rule ends it."""
    return run(p, p.vdd, periods, seed, reset=True, hold_from=hold_from)


def warm(p, vctrl, periods, seed):
    """From a preset vctrl in fine gear, as after a warm start."""
    return run(p, vctrl, periods, seed, reset=False)


def last_outside(end_points, vref, window):
    """Last period, counted from 1, whose end point lies more than window from vref; 0 if none."""
    errors = np.abs(np.asarray(end_points, dtype=float) - vref)
    if errors.size == 0 or not np.all(np.isfinite(errors)):
        raise MeasurementError("no finite end points")
    outside = np.nonzero(errors > window)[0]
    return int(outside[-1]) + 1 if outside.size else 0


def ramp_shape(p, fraction):
    """Fraction of the span reached at a fraction of the ramp time; the conductance slows the ramp as it rises."""
    bow = p.output_conductance * p.ramp_time / p.ramp_capacitance
    fraction = np.asarray(fraction, dtype=float)
    if bow < 1e-9:
        return fraction
    return -np.expm1(-bow * fraction) / -math.expm1(-bow)


def output_wave(p, trajectory, times):
    """Buffer output at each instant, time 0 being the start of the trajectory's first period."""
    times = np.asarray(times, dtype=float)
    period = np.floor(times / p.period).astype(int)
    if times.size == 0 or period.min() < 0 or period.max() >= trajectory.end_points.size:
        raise MeasurementError("an instant lies outside the trajectory")
    phase = times - period * p.period
    ends = trajectory.end_points[period]
    starts = trajectory.starts[period]
    fraction = np.clip((phase - p.init_time) / p.ramp_time, 0.0, 1.0)
    ramp = starts + (ends - p.buffer_offset - starts) * ramp_shape(p, fraction)
    return np.where(phase < p.init_time, p.vinit, ramp) + p.buffer_offset


def histogram_dnl(values, low, high, bits):
    """DNL of an ideal ADC's code histogram, in LSB, over every code but the two end codes."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)) or not high > low or bits < 2:
        raise MeasurementError("no finite samples or no ADC range")
    codes = 1 << bits
    index = np.clip(np.floor((values - low) / (high - low) * codes), 0, codes - 1).astype(int)
    counts = np.bincount(index, minlength=codes)[1:codes - 1].astype(float)
    if np.any(counts == 0):
        raise MeasurementError(f"{np.count_nonzero(counts == 0)} codes are missing from the histogram")
    return counts / counts.mean() - 1.0, 1, codes - 2


def coherent(p, periods, samples, rate):
    """The loop on a clock that puts exactly the given number of periods in the record, as a histogram test sets it."""
    if periods < 1 or samples < 1 or not rate > 0:
        raise MeasurementError("the record needs periods, samples and a rate")
    return p.with_clock(samples / rate / (periods * p.period))


def adc_record(p, trajectory, samples, rate):
    return output_wave(p, trajectory, np.arange(samples) / rate)
