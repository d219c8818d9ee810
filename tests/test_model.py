import dataclasses
import math

import numpy as np
import pytest

from pendant_ramp import model, parameters
from pendant_ramp.measure import MeasurementError

BASE = dict(
    vdd=3.3, vinit=0.25, vref=1.25, period=99.94e-6, init_time=0.76e-6, init_residue=0.0, ramp_time=97.28e-6,
    slope=1.35, zero=0.0, curvature=0.0, buffer_offset=0.0, output_conductance=0.0, ramp_capacitance=10e-12,
    hold_capacitance=20e-12, comparator_offset=0.0, noise_sigma=0.0, ramp_white_sigma=0.0,
    ramp_flicker_sigma=0.0, ramp_flicker_exponent=1.0,
    fine_up_ratio=600e-6, fine_up_charge=0.0, fine_down_ratio=500e-6, fine_down_charge=0.0,
    coarse_up_ratio=18e-3, coarse_up_charge=0.0, coarse_down_ratio=15e-3, coarse_down_charge=0.0,
    leak_up_current=0.0, leak_down_current=0.0)


def loop(**changes):
    return model.Parameters(**(BASE | changes))


# shares and holds

def test_fine_steps_known_amounts():
    p = loop()
    assert model.share(p, 0.74, up=True, coarse=False) - 0.74 == pytest.approx(600e-6 * 2.56)
    assert model.share(p, 0.74, up=False, coarse=False) - 0.74 == pytest.approx(-500e-6 * 0.74)


def test_coarse_steps_known_amounts():
    p = loop()
    assert model.share(p, 0.5, up=True, coarse=True) - 0.5 == pytest.approx(18e-3 * 2.8)
    assert model.share(p, 0.5, up=False, coarse=True) - 0.5 == pytest.approx(-15e-3 * 0.5)


def test_injection_adds_its_charge_over_ch():
    p = loop(fine_up_charge=2e-15, fine_down_charge=-4e-15)
    assert model.share(p, 0.74, True, False) - 0.74 == pytest.approx(600e-6 * 2.56 + 1e-4)
    assert model.share(p, 0.74, False, False) - 0.74 == pytest.approx(-500e-6 * 0.74 - 2e-4)


def test_hold_leak_follows_the_share_direction():
    p = loop(leak_up_current=1e-12, leak_down_current=4e-12)
    assert model.hold(p, 0.74, True) - 0.74 == pytest.approx(-1e-12 * 99.94e-6 / 20e-12)
    assert model.hold(p, 0.74, False) - 0.74 == pytest.approx(-4e-12 * 99.94e-6 / 20e-12)


@pytest.mark.parametrize("start, up", [(0.5, True), (1.0, False)])
def test_warm_loop_steps_by_the_known_amount(start, up):
    p = loop()
    record = model.warm(p, start, 5, seed=1)
    assert np.all(record.low == up)
    moves = np.diff(record.vctrl)
    expected = 600e-6 * (3.3 - record.vctrl[:-1]) if up else -500e-6 * record.vctrl[:-1]
    assert moves == pytest.approx(expected, rel=1e-9)


def test_end_point_equation():
    p = loop(zero=0.05, curvature=0.1, buffer_offset=2e-3, output_conductance=2e-12)
    u = 0.70
    bow = 1 - 2e-12 * 97.28e-6 / 20e-12
    assert model.end_point(p, 0.75) == pytest.approx(0.25 + (1.35 * u - 0.1 * u * u) * bow + 2e-3)
    assert model.end_point(p, p.settled_vctrl()) == pytest.approx(1.25)


def test_decision_against_offset():
    p = loop(comparator_offset=1e-3)
    assert model.decides_low(p, 1.2505, 0.0)
    assert not model.decides_low(p, 1.2515, 0.0)
    assert not model.decides_low(p, 1.2505, 1e-3)


# the sequencer's gear rule

def gear_change(decisions):
    coarse = True
    for period, low in enumerate(decisions):
        coarse = model.stays_coarse(coarse, period, low)
        if not coarse:
            return period
    return None


def test_gear_waits_for_a_low_decision_from_64():
    decisions = [period % 2 == 0 for period in range(64)] + [False, False, True] + [False] * 10
    assert gear_change(decisions) == 66


def test_gear_changes_at_64_when_it_is_low():
    decisions = [period % 2 == 1 for period in range(64)] + [True, False, False] + [True] * 10
    assert gear_change(decisions) == 64


def test_gear_forced_at_72():
    assert gear_change([True] * 64 + [False] * 20) == 72


def test_reset_run_keeps_coarse_until_the_rule():
    p = loop(vref=1.2)
    record = model.from_reset(p, 200, seed=1)
    assert record.vctrl[0] == p.vinit
    assert record.coarse[:64].all()
    change = int(np.nonzero(~record.coarse)[0][0])
    assert change >= 64 and record.low[change]
    assert not record.low[64:change].any()


def test_reset_run_settles_in_the_window():
    record = model.from_reset(loop(), 1024, seed=1)
    assert model.last_outside(record.end_points, 1.25, 8e-3) < 128


def test_last_outside_known_answer():
    ends = 1.25 + np.array([0.1, -0.02, 0.009, 0.001, -0.0081, 0.002, 0.0])
    assert model.last_outside(ends, 1.25, 8e-3) == 5
    assert model.last_outside(ends[::-1], 1.25, 8e-3) == 7
    assert model.last_outside(ends[3:4], 1.25, 8e-3) == 0


def test_current_error_scales_the_span():
    p = loop(zero=0.02, curvature=0.05)
    high = p.with_current(1.35)
    assert model.span(high, 0.8) == pytest.approx(1.35 * model.span(p, 0.8))
    assert high.zero == p.zero


def test_noise_is_seeded():
    p = loop(noise_sigma=1e-3, ramp_white_sigma=2e-4, ramp_flicker_sigma=1e-4)
    first = model.warm(p, 0.74, 50, seed=3)
    second = model.warm(p, 0.74, 50, seed=3)
    for name in ("vctrl", "end_points", "low", "coarse"):
        assert np.array_equal(getattr(first, name), getattr(second, name))


def test_comparator_noise_keeps_its_sequence():
    p = loop(noise_sigma=1e-3, ramp_white_sigma=2e-4, ramp_flicker_sigma=1e-4)
    record = model.warm(p, p.settled_vctrl(), 50, seed=3)
    noise = np.random.default_rng(3).normal(0.0, 1e-3, 50)
    assert np.array_equal(record.low, record.end_points + noise < p.vref)
    assert 5 < np.count_nonzero(record.low) < 45


def test_white_ramp_noise_scatters_the_end_points():
    p = loop(ramp_white_sigma=1e-3)
    record = model.warm(p, p.settled_vctrl(), 4000, seed=5)
    scatter = record.end_points - model.end_point(p, record.vctrl)
    assert np.std(scatter) == pytest.approx(1e-3, rel=0.05)
    assert abs(np.mean(scatter)) < 1e-4
    assert np.array_equal(record.low, record.end_points < p.vref)


def test_init_residue_starts_the_ramp_above_vinit():
    p = loop(init_residue=1e-3, buffer_offset=2e-3)
    assert model.ramp_start(p, 1.252) == pytest.approx(0.25 + 1e-3 * 1.0)
    assert model.ramp_start(p, 0.252) == pytest.approx(0.25)
    assert model.end_point(p, 0.75, 0.26) - model.end_point(p, 0.75) == pytest.approx(0.01)


def test_init_residue_carries_the_last_end_point():
    p = loop(init_residue=2e-3)
    record = model.warm(p, 0.74, 5, seed=3)
    assert record.starts[0] == p.vinit
    assert record.starts[1:] == pytest.approx(p.vinit + 2e-3 * (record.end_points[:-1] - p.vinit))
    assert record.end_points == pytest.approx(model.end_point(p, record.vctrl, record.starts))


def test_settled_vctrl_holds_vref_with_a_residue():
    p = loop(init_residue=2e-3, curvature=0.05, buffer_offset=1e-3)
    settled = p.settled_vctrl()
    assert model.end_point(p, settled, model.ramp_start(p, p.vref)) == pytest.approx(p.vref, abs=1e-9)
    # without the residue the same vctrl would fall short by about rho (vref - vinit)
    assert p.vref - model.end_point(p, settled) == pytest.approx(2e-3 * (1.25 - 0.25 - 1e-3), rel=1e-6)


def test_without_ramp_noise_the_end_points_are_exact():
    p = loop(noise_sigma=1e-3)
    record = model.warm(p, 0.74, 50, seed=3)
    assert np.array_equal(record.end_points, model.end_point(p, record.vctrl))


def flicker_draws(p, periods, seeds):
    return np.array([model.ramp_noise(p, periods, np.random.default_rng(seed)) for seed in seeds])


def test_flicker_sequence_has_its_variance_and_wanders_slowly():
    p = loop(ramp_flicker_sigma=1e-3, ramp_flicker_exponent=1.1)
    draws = flicker_draws(p, 40, range(400))
    assert np.var(draws[:, 0]) == pytest.approx(1e-6, rel=0.15)
    assert np.var(draws[:, -1]) == pytest.approx(1e-6, rel=0.15)
    # neighbouring periods move together, so their difference is far smaller than a fresh draw's
    assert np.var(draws[:, 1] - draws[:, 0]) < 0.2 * 2e-6
    assert np.corrcoef(draws[:, 0], draws[:, 1])[0, 1] > 0.8


def test_white_ramp_noise_is_fresh_every_period():
    p = loop(ramp_white_sigma=1e-3)
    draws = flicker_draws(p, 40, range(400))
    assert np.var(draws[:, 1] - draws[:, 0]) == pytest.approx(2e-6, rel=0.15)
    assert abs(np.corrcoef(draws[:, 0], draws[:, 1])[0, 1]) < 0.15


def test_steeper_flicker_wanders_more_slowly():
    gentle = flicker_draws(loop(ramp_flicker_sigma=1e-3, ramp_flicker_exponent=0.6), 40, range(300))
    steep = flicker_draws(loop(ramp_flicker_sigma=1e-3, ramp_flicker_exponent=1.6), 40, range(300))
    assert np.var(steep[:, 1] - steep[:, 0]) < 0.5 * np.var(gentle[:, 1] - gentle[:, 0])


def test_flicker_tones_reach_1_over_t():
    p = loop(ramp_flicker_sigma=1e-3)
    frequency, rms = model.flicker_tones(p)
    assert frequency[0] == model.FLICKER_FROM_HZ
    assert frequency[-1] <= 1 / p.ramp_time < frequency[-1] + model.FLICKER_FROM_HZ
    assert np.sum(rms ** 2) == pytest.approx(1e-6, rel=1e-9)
    assert rms[0] > rms[-1]


# histogram dnl

def dense_ramp(p, count=2_000_000):
    record = model.warm(p, p.settled_vctrl(), 1, seed=1)
    times = p.init_time + np.linspace(0, p.ramp_time, count)
    return model.output_wave(p, record, times)


def test_dnl_of_a_straight_ramp_is_near_zero():
    dnl, first, last = model.histogram_dnl(dense_ramp(loop()), 0.30, 1.20, 10)
    assert (first, last) == (1, 1022)
    assert np.max(np.abs(dnl)) < 0.005


def test_dnl_of_a_bowed_ramp_known_answer():
    # bow g T / Cr = 0.4: the slope falls as exp(-0.4 t / T), so codes near the top are wider
    bow = 0.4
    p = loop(output_conductance=bow * 10e-12 / 97.28e-6)
    ramp = dense_ramp(p)
    dnl, _, _ = model.histogram_dnl(ramp, 0.30, 1.20, 10)
    span = ramp.max() - 0.25
    c = -math.expm1(-bow) / span
    lsb = 0.9 / 1024
    low, high = 0.30 + lsb - 0.25, 0.30 + 1023 * lsb - 0.25
    mean = -math.log((1 - c * high) / (1 - c * low)) / (c * (high - low))
    assert dnl[0] == pytest.approx(1 / (1 - c * (low + lsb / 2)) / mean - 1, abs=0.01)
    assert dnl[-1] == pytest.approx(1 / (1 - c * (high - lsb / 2)) / mean - 1, abs=0.01)
    assert dnl[0] < -0.1 and dnl[-1] > 0.15


def test_dnl_missing_codes_fail():
    with pytest.raises(MeasurementError):
        model.histogram_dnl(np.full(1000, 0.7), 0.30, 1.20, 10)


def test_dnl_garbled_input_fails():
    with pytest.raises(MeasurementError):
        model.histogram_dnl([0.5, np.nan], 0.30, 1.20, 10)


# parameter text

def test_parameter_text_round_trip():
    p = loop(zero=0.0123456, noise_sigma=2.5e-4, ramp_white_sigma=1.3e-4, ramp_flicker_sigma=0.7e-4,
             ramp_flicker_exponent=1.137)
    assert model.Parameters.from_text(p.to_text()) == p


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("slope: 1.35 V/V\n", ""),
    lambda text: text.replace("slope: 1.35 V/V", "slope: 1.35 mV/V"),
    lambda text: text.replace("slope: 1.35 V/V", "slope: 1,35 V/V"),
    lambda text: text.replace("slope: 1.35 V/V", "slope: nan V/V"),
    lambda text: text.replace("slope: 1.35 V/V", "slope 1.35 V/V"),
    lambda text: text + "slope: 1.35 V/V\n",
    lambda text: text + "gain: 2 V/V\n",
    lambda text: text.replace("fine_up_ratio: 0.0006 1", "fine_up_ratio: 1.6 1"),
    lambda text: "",
])
def test_garbled_parameters_fail(edit):
    with pytest.raises(MeasurementError):
        model.Parameters.from_text(edit(loop().to_text()))


@pytest.mark.parametrize("change", [dict(hold_capacitance=0.0), dict(noise_sigma=-1e-6),
                                    dict(ramp_white_sigma=-1e-6), dict(ramp_flicker_sigma=-1e-6),
                                    dict(init_residue=-1e-3), dict(init_residue=0.5),
                                    dict(ramp_flicker_exponent=0.0), dict(ramp_flicker_exponent=3.5)])
def test_parameter_out_of_range_fails(change):
    with pytest.raises(MeasurementError):
        dataclasses.replace(loop(), **change)


# extraction from probe results

def test_span_fit_three_points_known_answer():
    levels = [0.52, 0.74, 1.04]
    spans = [1.3 * (v - 0.03) - 0.08 * (v - 0.03) ** 2 for v in levels]
    slope, zero, curvature = parameters.fit_span(levels, spans)
    assert (slope, zero, curvature) == pytest.approx((1.3, 0.03, 0.08), abs=1e-9)


def test_span_fit_two_points_known_answer():
    slope, zero, curvature = parameters.fit_span([0.6, 0.9], [1.3 * 0.58, 1.3 * 0.88])
    assert (slope, zero, curvature) == pytest.approx((1.3, 0.02, 0.0))


@pytest.mark.parametrize("levels, spans", [([0.7, 0.7], [0.9, 1.0]), ([0.5, 0.9], [1.0, 0.8]),
                                           ([0.5, 0.7, 0.9], [0.6, np.nan, 1.1]), ([0.5], [0.6])])
def test_span_fit_bad_points_fail(levels, spans):
    with pytest.raises(MeasurementError):
        parameters.fit_span(levels, spans)


@pytest.mark.parametrize("precharge, ratio, offset", [(3.3, 600e-6, 20e-6), (0.0, 18e-3, -150e-6)])
def test_share_fit_known_answer(precharge, ratio, offset):
    before = np.array([0.4, 1.2])
    after = before + ratio * (precharge - before) + offset
    assert parameters.fit_share(before, after, precharge) == pytest.approx((ratio, offset), rel=1e-6, abs=1e-12)


def test_share_fit_close_levels_fail():
    with pytest.raises(MeasurementError):
        parameters.fit_share([0.74, 0.75], [0.741, 0.751], 3.3)


def test_echoed_values(tmp_path):
    log = tmp_path / "deck.log"
    log.write_text("noise\npreamp_gain = 5.87\n  pair_current = 1.2e-4\n")
    assert parameters.echoed(log, ["preamp_gain", "pair_current"]) == {"preamp_gain": 5.87, "pair_current": 1.2e-4}


@pytest.mark.parametrize("text", ["preamp_gain =\n", "other = 1\n", "preamp_gain = 1\npreamp_gain = 2\n",
                                  "preamp_gain = nan\n"])
def test_echoed_missing_or_garbled_fails(tmp_path, text):
    log = tmp_path / "deck.log"
    log.write_text(text)
    with pytest.raises(MeasurementError):
        parameters.echoed(log, ["preamp_gain"])


# charging current noise over the ramp

RAMP_TIME = 97.28e-6
CR = 10e-12
SHOT = 2 * 1.602176634e-19 * 103e-9
SPECTRUM = np.logspace(0, 9, 271)


def test_ramp_noise_of_a_white_spectrum():
    variance = parameters.end_point_variance(SPECTRUM, np.full(SPECTRUM.size, SHOT), RAMP_TIME, CR)
    assert variance == pytest.approx(SHOT * RAMP_TIME / (2 * CR ** 2), rel=0.01)
    assert math.sqrt(variance) == pytest.approx(math.sqrt(1.602176634e-19 * 103e-9 * RAMP_TIME) / CR, rel=0.01)


def test_ramp_noise_of_a_rising_spectrum():
    # above a few times 1/T the window averages to 1/(2 pi^2 f^2), so a density in f^2 integrates to a line
    density = SHOT * (SPECTRUM / 1e6) ** 2
    variance = parameters.end_point_variance(SPECTRUM, density, RAMP_TIME, CR)
    assert variance == pytest.approx(SHOT / 1e12 * (SPECTRUM[-1] - SPECTRUM[0]) / (2 * math.pi ** 2 * CR ** 2),
                                     rel=0.01)


def flicker_reference(corner, low):
    """The 1/f part by a dense sum in x = pi f T, with the window's average beyond the last point."""
    x = np.geomspace(math.pi * low * RAMP_TIME, 1e5, 2_000_000)
    integrand = np.sin(x) ** 2 / x ** 3
    integral = np.sum(0.5 * (integrand[1:] + integrand[:-1]) * np.diff(x)) + 1 / (4 * x[-1] ** 2)
    return SHOT * corner * RAMP_TIME ** 2 * integral / CR ** 2


def test_ramp_noise_of_a_flicker_spectrum():
    corner = 2e3
    white = SHOT * RAMP_TIME / (2 * CR ** 2)
    variance = parameters.end_point_variance(SPECTRUM, SHOT * (1 + corner / SPECTRUM), RAMP_TIME, CR)
    assert math.isfinite(variance) and variance > 1.5 * white
    assert variance == pytest.approx(white + flicker_reference(corner, SPECTRUM[0]), rel=0.01)


def flicker_band(corner, low):
    """The 1/f excess from low to 1/T, by a dense sum in x = pi f T."""
    x = np.geomspace(math.pi * low * RAMP_TIME, math.pi, 2_000_000)
    integrand = np.sin(x) ** 2 / x ** 3
    integral = np.sum(0.5 * (integrand[1:] + integrand[:-1]) * np.diff(x))
    return SHOT * corner * RAMP_TIME ** 2 * integral / CR ** 2


@pytest.mark.parametrize("exponent", [1.0, 1.4])
def test_noise_split_of_a_flicker_spectrum(exponent):
    corner = 2e3
    density = SHOT * (1 + (corner / SPECTRUM) ** exponent)
    white, flicker, fitted = parameters.split_noise(SPECTRUM, density, RAMP_TIME, CR)
    assert white + flicker == pytest.approx(parameters.end_point_variance(SPECTRUM, density, RAMP_TIME, CR),
                                            rel=1e-9)
    assert fitted == pytest.approx(exponent, abs=0.02)
    # the floor alone, plus the small excess above 1/T
    assert SHOT * RAMP_TIME / (2 * CR ** 2) < white < 1.1 * SHOT * RAMP_TIME / (2 * CR ** 2)
    if exponent == 1.0:
        assert flicker == pytest.approx(flicker_band(corner, SPECTRUM[0]), rel=0.02)


def test_noise_split_scales_with_the_flicker():
    low = parameters.split_noise(SPECTRUM, SHOT * (1 + 2e3 / SPECTRUM), RAMP_TIME, CR)
    high = parameters.split_noise(SPECTRUM, SHOT * (1 + 4e3 / SPECTRUM), RAMP_TIME, CR)
    assert high[1] == pytest.approx(2 * low[1], rel=0.03)
    assert high[0] == pytest.approx(low[0], rel=0.03)


@pytest.mark.parametrize("density", [
    np.full(SPECTRUM.size, SHOT),
    SHOT * (1 + SPECTRUM / 1e3) / (1 + SPECTRUM / 1e5) ** 2,
    SHOT * (1 + 2e3 / SPECTRUM) * (1 + 0.9 * np.sin(np.log(SPECTRUM) * 4)),
    SHOT * (1 + 2e3 / SPECTRUM ** 4),
])
def test_noise_split_of_a_spectrum_without_a_power_law_fails(density):
    with pytest.raises(MeasurementError):
        parameters.split_noise(SPECTRUM, density, RAMP_TIME, CR)


@pytest.mark.parametrize("frequency, density", [
    (SPECTRUM, np.full(SPECTRUM.size, -SHOT)),
    (SPECTRUM, np.where(SPECTRUM > 1e3, SHOT, np.nan)),
    (SPECTRUM[::-1], np.full(SPECTRUM.size, SHOT)),
    (SPECTRUM[70:], np.full(SPECTRUM.size - 70, SHOT)),
    (SPECTRUM[:200], np.full(200, SHOT)),
    (SPECTRUM, np.full(SPECTRUM.size - 1, SHOT)),
])
def test_ramp_noise_bad_spectrum_fails(frequency, density):
    with pytest.raises(MeasurementError):
        parameters.end_point_variance(frequency, density, RAMP_TIME, CR)


def write_spectrum(path, amplitude):
    rows = "".join(f" {f:.12e}  {a:.12e}\n" for f, a in zip(SPECTRUM, amplitude))
    path.write_text(" frequency  onoise_spectrum\n" + rows)


def test_spectrum_file_is_the_root_of_the_density(tmp_path):
    path = tmp_path / "ramp_noise.txt"
    write_spectrum(path, np.full(SPECTRUM.size, math.sqrt(SHOT)))
    frequency, density = parameters.read_spectrum(path)
    assert frequency == pytest.approx(SPECTRUM, rel=1e-11)
    assert density == pytest.approx(np.full(SPECTRUM.size, SHOT), rel=1e-9)


@pytest.mark.parametrize("content", [
    None,
    "",
    " frequency  onoise_spectrum\n 1.0  1e-13\n 10.0  garbled\n",
    " frequency  onoise_spectrum\n 1.0  1e-13\n 10.0\n",
    " frequency  inoise_spectrum\n 1.0  1e-13\n 10.0  1e-13\n",
    " frequency  onoise_spectrum\n 1.0  1e-13\n 10.0  0\n",
    " frequency  onoise_spectrum\n 0.0  1e-13\n 10.0  1e-13\n",
])
def test_missing_or_garbled_spectrum_file_fails(tmp_path, content):
    path = tmp_path / "ramp_noise.txt"
    if content is not None:
        path.write_text(content)
    with pytest.raises(MeasurementError):
        parameters.read_spectrum(path)


def noise_corner(tmp_path):
    return parameters.bench.Corner("tt", 3.3, 1.2, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)


def fake_run(current, amplitude):
    def run(corner, deck):
        (corner.folder / f"{deck.name}.log").write_text(f"charging_current = {current:.6e}\n")
        if amplitude is not None:
            write_spectrum(corner.folder / "ramp_noise.txt", amplitude)
        return corner.folder / f"{deck.name}.txt"
    return run


def test_ramp_noise_from_a_run(tmp_path, monkeypatch):
    corner = 2e3
    density = SHOT * (1 + corner / SPECTRUM)
    monkeypatch.setattr(parameters.bench, "run", fake_run(103e-9, np.sqrt(density)))
    white, flicker, exponent = parameters.ramp_noise(noise_corner(tmp_path), 0.74, CR, RAMP_TIME)
    assert white ** 2 + flicker ** 2 == pytest.approx(parameters.end_point_variance(SPECTRUM, density, RAMP_TIME, CR),
                                                      rel=1e-9)
    assert flicker ** 2 == pytest.approx(flicker_band(corner, SPECTRUM[0]), rel=0.02)
    assert exponent == pytest.approx(1.0, abs=0.01)


def test_ramp_noise_of_a_white_run_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(parameters.bench, "run", fake_run(103e-9, np.full(SPECTRUM.size, math.sqrt(SHOT))))
    with pytest.raises(MeasurementError):
        parameters.ramp_noise(noise_corner(tmp_path), 0.74, CR, RAMP_TIME)


@pytest.mark.parametrize("current, amplitude", [
    (103e-9, None),
    (103e-9, np.full(SPECTRUM.size, 1e3 * math.sqrt(SHOT))),
    (103e-9, np.full(SPECTRUM.size, SHOT)),
    (-103e-9, np.full(SPECTRUM.size, math.sqrt(SHOT))),
])
def test_ramp_noise_implausible_run_fails(tmp_path, monkeypatch, current, amplitude):
    # a spectrum from an earlier run is in the folder and must not be read
    write_spectrum(tmp_path / "ramp_noise.txt", np.full(SPECTRUM.size, math.sqrt(SHOT)))
    monkeypatch.setattr(parameters.bench, "run", fake_run(current, amplitude))
    with pytest.raises(MeasurementError):
        parameters.ramp_noise(noise_corner(tmp_path), 0.74, CR, RAMP_TIME)


def test_ramp_noise_deck_leaves_klu_out(tmp_path):
    text = parameters.ramp_noise_deck(noise_corner(tmp_path), 0.74).deck(None)
    lines = [line.lower() for line in text.splitlines() if not line.startswith("*")]
    assert not any("klu" in line for line in lines)
    assert "noise v(sense) vctrl dec 30 1 1e+09" in lines
    assert "hsense sense 0 vramp 1" in lines


# the bridge is taken from the top level as wired there

TOP = """.subckt pendant_ramp out vref
+ seq_gear vdda vssa
xls_gear gear_d gear gearb dvdd vdda vssa level_shifter
* the bridge
xbridge vctrl fine coarse vinit pre_up pre_upb pre_dn share gear gearb
+ vreset vdda vssa bridge
.ends
"""


def test_slice_keeps_the_top_level_wiring(tmp_path):
    path = tmp_path / "top.sp"
    path.write_text(TOP)
    text = parameters.slice_subckt("bridge_slice", ["vctrl", "gear_d"], ["xls_gear", "xbridge"], path)
    assert "xbridge vctrl fine coarse vinit pre_up pre_upb pre_dn share gear gearb vreset vdda vssa bridge" in text
    assert text.startswith(".subckt bridge_slice vctrl gear_d\n")


def test_slice_of_the_product_has_the_bridge():
    text = parameters.slice_subckt(*parameters.BRIDGE_SLICE)
    assert " share gear vreset vdda vssa bridge" in text


@pytest.mark.parametrize("piece", [parameters.RAMP_SLICE, parameters.COMPARE_SLICE])
def test_other_slices_of_the_product(piece):
    text = parameters.slice_subckt(*piece)
    assert text.count("\n") == len(piece[2]) + 1


def test_replica_from_the_comparator():
    lines = parameters.replica_lines("rn", 2.95, 1.4, False)
    assert lines[1].startswith("xnsa_p_rn rn_drain_p rn_gate_p rn_common 0 sg13_hv_nmos w=4u l=1u ")
    assert lines[0].startswith("xntail_rn rn_common vdda 0 0 sg13_hv_nmos ")


@pytest.mark.parametrize("names, ports", [(["xbridge", "xcomparator"], ["vctrl"]), (["xbridge"], ["nonet"])])
def test_slice_missing_instance_or_net_fails(tmp_path, names, ports):
    path = tmp_path / "top.sp"
    path.write_text(TOP)
    with pytest.raises(MeasurementError):
        parameters.slice_subckt("bad", ports, names, path)


def test_slice_without_top_level_fails(tmp_path):
    path = tmp_path / "top.sp"
    path.write_text(".subckt other a b\n.ends\n")
    with pytest.raises(MeasurementError):
        parameters.top_instances(path)


def test_coherent_record_of_a_fixed_ramp():
    p = model.coherent(loop(), 643, 64261, 1e6)
    assert p.period * 643 == pytest.approx(64261e-6)
    assert p.ramp_time / p.period == pytest.approx(97.28 / 99.94)
    record = model.warm(p, p.settled_vctrl(), 644, seed=1)
    record.end_points[:] = record.end_points[0]
    dnl, _, _ = model.histogram_dnl(model.adc_record(p, record, 64261, 1e6), 0.30, 1.20, 10)
    assert np.max(np.abs(dnl)) < 0.05
