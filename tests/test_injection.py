import math
import pathlib

import numpy as np
import pytest

from wenlix import injection
from wenlix.measure import MeasurementError

PERIOD = 125e-12
ZERO = 3e-12
BETA = 0.8
NULL = 5e-12


def correction(error):
    # A periodic curve with its stable zero at ZERO and slope -BETA there.
    return -BETA * PERIOD / (2 * math.pi) * math.sin(2 * math.pi * (error - ZERO) / PERIOD)


def synthetic_ring(rises, phase=0.0, shape=correction, stop_periods=4):
    """Wanted crossings of an ideal ring that one pulse at each strobe shifts by shape(error)."""
    crossings, errors, corrections = [], [], []
    start = phase - 20 * PERIOD
    for index, strobe in enumerate(rises):
        end = rises[index + 1] if index + 1 < len(rises) else strobe + stop_periods * PERIOD
        count = math.ceil((strobe - start) / PERIOD)
        crossings += [start + k * PERIOD for k in range(count)]
        nearest = start + round((strobe - start) / PERIOD) * PERIOD
        error = nearest - strobe
        shift = shape(error)
        errors.append(error)
        corrections.append(shift)
        start = start + count * PERIOD + shift
        del end
    last = rises[-1] + stop_periods * PERIOD
    while start < last:
        crossings.append(start)
        start += PERIOD
    return np.array(crossings), np.array(errors), np.array(corrections), last


def train(count=30, spacing=4 * PERIOD, seed=3):
    generator = np.random.default_rng(seed)
    return np.cumsum(spacing + generator.uniform(0, PERIOD, count)) + 30 * PERIOD


def test_curve_points_recover_known_shift():
    rises = train()
    crossings, errors, corrections, stop = synthetic_ring(rises, phase=1e-12)
    before = injection.wrap(1e-12, PERIOD)
    measured_errors, measured_corrections = injection.curve_points(crossings, rises, PERIOD,
                                                                   stop, before)
    assert np.allclose(measured_errors, errors, atol=1e-15)
    assert np.allclose(measured_corrections, corrections, atol=1e-15)


def test_summary_of_known_curve():
    errors = np.linspace(-PERIOD / 2, PERIOD / 2, 90, endpoint=False) + 0.3e-12
    corrections = np.array([correction(error) for error in errors])
    samples = (errors > NULL).astype(int)
    crossing = ((errors > -PERIOD / 3) & (errors < PERIOD / 6)).astype(int)
    result = injection.summarize(errors, corrections, samples, crossing, PERIOD)
    assert result["zero_ps"] == pytest.approx(ZERO * 1e12, abs=0.05)
    assert result["null_ps"] == pytest.approx(NULL * 1e12, abs=0.8)
    assert result["beta_early"] == pytest.approx(BETA, rel=0.05)
    assert result["beta_late"] == pytest.approx(BETA, rel=0.05)
    assert result["crossing_low_ps"] == pytest.approx(-PERIOD / 3 * 1e12, abs=0.8)
    assert result["crossing_high_ps"] == pytest.approx(PERIOD / 6 * 1e12, abs=0.8)
    assert result["error_ps"] == sorted(result["error_ps"])


def test_slope_halved_is_seen():
    errors = np.linspace(-PERIOD / 2, PERIOD / 2, 90, endpoint=False)
    corrections = np.array([correction(error) / 2 for error in errors])
    samples = (errors > NULL).astype(int)
    crossing = ((errors > -PERIOD / 3) & (errors < PERIOD / 6)).astype(int)
    result = injection.summarize(errors, corrections, samples, crossing, PERIOD)
    assert result["beta_early"] == pytest.approx(BETA / 2, rel=0.05)


def test_swapped_flop_inputs_fail():
    errors = np.linspace(-PERIOD / 2, PERIOD / 2, 60, endpoint=False)
    corrections = np.array([correction(error) for error in errors])
    samples = (errors < NULL).astype(int)
    crossing = ((errors > -PERIOD / 3) & (errors < PERIOD / 6)).astype(int)
    with pytest.raises(MeasurementError, match="early side"):
        injection.summarize(errors, corrections, samples, crossing, PERIOD)


def test_swapped_crossing_flop_flips_its_window():
    errors = np.linspace(-PERIOD / 2, PERIOD / 2, 60, endpoint=False)
    corrections = np.array([correction(error) for error in errors])
    samples = (errors > NULL).astype(int)
    crossing = 1 - ((errors > -PERIOD / 3) & (errors < PERIOD / 6)).astype(int)
    result = injection.summarize(errors, corrections, samples, crossing, PERIOD)
    assert result["crossing_low_ps"] == pytest.approx(PERIOD / 6 * 1e12, abs=1.5)
    assert result["crossing_high_ps"] == pytest.approx(-PERIOD / 3 * 1e12, abs=1.5)


def test_reversed_correction_has_no_stable_zero():
    errors = np.linspace(-PERIOD / 2, PERIOD / 2, 60, endpoint=False) + PERIOD / 120
    corrections = np.array([-correction(error) for error in errors])
    samples = (errors > NULL).astype(int)
    crossing = ((errors > -PERIOD / 3) & (errors < PERIOD / 6)).astype(int)
    with pytest.raises(MeasurementError, match="no zero"):
        injection.summarize(errors, corrections, samples, crossing, PERIOD)


def test_nearest_zero_wins_in_either_order():
    errors = np.array([-20, -14, -8, -2, 4, 10, 16, 22]) * 1e-12
    corrections = np.array([5, -3, 4, 2, -2, -4, -6, -8]) * 1e-12
    forward = injection.stable_zero(errors, corrections, PERIOD)
    backward = injection.stable_zero(errors[::-1], corrections[::-1], PERIOD)
    assert forward == pytest.approx(1e-12, abs=1e-15)
    assert backward == forward


def test_missing_inputs_fail():
    with pytest.raises(MeasurementError):
        injection.summarize([1e-12] * 4, [0.0] * 4, [0, 1, 0, 1], [0, 1, 0, 1], PERIOD)
    with pytest.raises(MeasurementError):
        injection.summarize(np.zeros(10), np.zeros(10), np.zeros(9), np.zeros(10), PERIOD)
    with pytest.raises(MeasurementError, match="no strobe"):
        injection.curve_points(np.arange(10) * PERIOD, [], PERIOD, 20 * PERIOD, 0.0)
    rises = train(count=4)
    crossings, *_ = synthetic_ring(rises)
    gap = (crossings > rises[1]) & (crossings < rises[2])
    with pytest.raises(MeasurementError, match="no clean ring crossing"):
        injection.curve_points(crossings[~gap], rises, PERIOD, rises[-1] + 4 * PERIOD, 0.0)


def test_one_sided_flop_fails():
    errors = np.linspace(-PERIOD / 2, PERIOD / 2, 60, endpoint=False)
    corrections = np.array([correction(error) for error in errors])
    crossing = ((errors > -PERIOD / 3) & (errors < PERIOD / 6)).astype(int)
    with pytest.raises(MeasurementError, match="one sign"):
        injection.summarize(errors, corrections, np.ones(60), crossing, PERIOD)


def test_vddr_settling_known_answer():
    time_axis = np.arange(0, 3e-9, 0.5e-12)
    tau = 0.4e-9
    vddr = 0.6 - 0.05 * np.exp(-time_axis / tau)
    distance, final = injection.vddr_settling(time_axis, vddr, PERIOD, 1.5e-9)
    assert final == pytest.approx(0.6, abs=5e-5)
    expected = 0.05 * np.exp(-1.5e-9 / tau) * tau / PERIOD * (np.exp(PERIOD / tau) - 1)
    assert distance == pytest.approx(expected * 1e3, rel=0.1)
    distance, _ = injection.vddr_settling(time_axis, vddr, PERIOD, 0.6e-9)
    assert distance > 1.0


def test_vddr_settling_needs_the_window():
    time_axis = np.arange(0, 0.3e-9, 0.5e-12)
    with pytest.raises(MeasurementError):
        injection.vddr_settling(time_axis, np.full(time_axis.size, 0.6), PERIOD, 0.3e-9)


def test_held_null_in_either_order():
    errors = np.array([4.0, 2.5, 1.5, 0.5, -0.5]) * 1e-12
    samples = np.array([1, 1, 0, 0, 0])
    null, low, high = injection.held_null(errors, samples)
    assert null == pytest.approx(2e-12)
    assert (low, high) == (pytest.approx(1.5e-12), pytest.approx(2.5e-12))
    assert injection.held_null(errors[::-1], samples[::-1])[0] == pytest.approx(2e-12)


def test_held_null_one_side_and_bad_input():
    assert injection.held_null([1e-12, 2e-12], [0, 0]) == (None, 2e-12, None)
    with pytest.raises(MeasurementError, match="monotonic"):
        injection.held_null([1e-12, 2e-12], [1, 0])
    with pytest.raises(MeasurementError):
        injection.held_null([], [])
    with pytest.raises(MeasurementError):
        injection.held_null([1e-12, 2e-12], [0, 2])


def test_unsettled_vddr_fails(capsys):
    injection.report_settling(0.2, 0.6135, 4, 427)
    assert "0.200 mV" in capsys.readouterr().out
    with pytest.raises(MeasurementError, match="1.50 mV"):
        injection.report_settling(1.5, 0.6135, 4, 427)


def ring_waves(period, stop, step=0.5e-12):
    time_axis = np.arange(0, stop, step)
    phase = 2 * np.pi * time_axis / period
    return {"time": time_axis, "xcore.ring1": 0.3 + 0.3 * np.cos(phase),
            "xcore.ring2": 0.3 + 0.3 * np.cos(phase - 2 * np.pi / 3)}


def test_settled_period_of_a_slow_ring():
    period, crossings = injection.settled_period(ring_waves(250e-12, 3e-9), 3e-9)
    assert period == pytest.approx(250e-12, rel=1e-3)
    assert len(crossings) == 5
    period, _ = injection.settled_period(ring_waves(90e-12, 3e-9), 3e-9)
    assert period == pytest.approx(90e-12, rel=1e-3)


def test_settled_period_fails_on_a_stopped_ring():
    with pytest.raises(MeasurementError, match="stopped"):
        injection.settled_period(ring_waves(125e-12, 1e-9), 2e-9)
    with pytest.raises(MeasurementError, match="not running"):
        injection.settled_period(ring_waves(125e-12, 0.4e-9), 0.4e-9)


def test_held_points_take_the_true_period():
    # Strobes 32 periods apart on a ring 0.15 ps slower than the period given.
    rises = np.array([0.7e-9 + index * 32 * PERIOD for index in range(5)])
    crossings = 2e-12 + np.arange(5 * 32 + 40) * (PERIOD + 0.15e-12)
    measured_errors, measured_corrections, periods = injection.held_points(
        crossings, rises, PERIOD, 0.0, rises[-1] + 8 * PERIOD)
    assert np.allclose(periods, PERIOD + 0.15e-12, atol=1e-17)
    assert np.allclose(measured_corrections, 0.0, atol=1e-15)
    nearest = [crossings[np.argmin(np.abs(crossings - rise))] - rise for rise in rises]
    assert np.allclose(measured_errors, nearest, atol=1e-15)
    shifted = crossings + np.where(crossings > rises[2] + 20e-12, -3e-12, 0.0)
    _, corrections, _ = injection.held_points(shifted, rises, PERIOD, 0.0,
                                              rises[-1] + 8 * PERIOD)
    assert corrections[2] == pytest.approx(-3e-12, abs=1e-15)
    assert np.allclose(np.delete(corrections, 2), 0.0, atol=1e-15)


def test_held_points_need_crossings():
    rises = np.array([0.7e-9, 0.7e-9 + 32 * PERIOD])
    crossings = np.arange(0, 0.6e-9, PERIOD)
    with pytest.raises(MeasurementError, match="fewer than three"):
        injection.held_points(crossings, rises, PERIOD, 0.0, rises[-1] + 8 * PERIOD)


def test_widest_gap_finds_the_stretch_and_its_start():
    period = 100e-12
    errors = np.array([-40, -30, -20, 10, 20, 30]) * 1e-12
    low, gap = injection.widest_gap(errors, period)
    assert gap == pytest.approx(30e-12)
    assert low == pytest.approx(-20e-12)
    low, gap = injection.widest_gap(errors[::-1], period)
    assert low == pytest.approx(-20e-12)


def test_widest_gap_across_the_wrap():
    period = 100e-12
    errors = np.array([-20, -10, 0, 10, 15]) * 1e-12
    low, gap = injection.widest_gap(errors, period)
    assert gap == pytest.approx(65e-12)
    assert low == pytest.approx(15e-12)


def test_neighbours_of_an_edge_known_answer():
    errors = np.array([-40.0, -5.0, 2.0, 9.0, 30.0]) * 1e-12
    low, high = injection.neighbours(errors, 5e-12, 100e-12)
    assert (low, high) == pytest.approx((2e-12, 9e-12))


def test_neighbours_go_round_the_period():
    errors = np.array([-45.0, 0.0, 10.0, 44.0]) * 1e-12
    low, high = injection.neighbours(errors, 48e-12, 100e-12)
    assert (low, high) == pytest.approx((44e-12, 55e-12))  # -45 ps is 55 ps going round


def test_neighbours_need_both_sides():
    with pytest.raises(injection.measure.MeasurementError):
        injection.neighbours(np.array([5e-12]), 5e-12, 100e-12)


# AIMED EDGES

def ring_errors(rises, period, strobe_delay, crossing, correction):
    """Errors met by edges at RISES on a ring whose wanted crossing is at CROSSING, each pulse
    moving the later crossings by CORRECTION(error)."""
    met = []
    for rise in rises:
        error = injection.wrap(crossing - (rise + strobe_delay), period)
        met.append(float(error))
        crossing += correction(error)
    return np.array(met)


def test_aimed_rises_meet_their_aims():
    period, delay, crossing = 125e-12, 47e-12, 2.2e-9
    first = crossing - delay
    correction = lambda error: -0.8 * (error - 3e-12)  # noqa: E731
    aims = [14e-12, 24e-12, -6e-12, 40e-12]
    rises = injection.aimed_rises(first, aims, period, 3 * period, correction)
    np.testing.assert_allclose(ring_errors(rises, period, delay, crossing, correction), aims,
                               atol=1e-16)
    assert np.all(np.diff(rises) >= 3 * period - 1e-18)

    # A correction taken with the wrong sign misses every edge after the first
    wrong = injection.aimed_rises(first, aims, period, 3 * period, lambda error: -correction(error))
    missed = ring_errors(wrong, period, delay, crossing, correction) - aims
    assert missed[0] == pytest.approx(0, abs=1e-16)
    assert np.all(np.abs(missed[1:]) > 5e-12)


def test_aimed_rises_spacing_in_whole_periods():
    period = 100e-12
    rises = injection.aimed_rises(1e-9, [0.0, 0.0, 0.0], period, 350e-12, lambda error: 0.0)
    np.testing.assert_allclose(np.diff(rises), 400e-12)


# RESTART FROM THE FREE RUN

def captured_deck(monkeypatch, **options):
    from wenlix import measure, parallel, spice

    decks = []
    monkeypatch.setattr(spice, "run", lambda text, folder, name: decks.append(text) or ("", 1.0))
    monkeypatch.setattr(measure, "read_waves", lambda path: {})
    monkeypatch.setattr(spice, "header", lambda: "* header\n")
    monkeypatch.setattr(spice, "cells_netlist", lambda: "* cells")
    # The stand-in cells hold no ring or header, so the deck keeps them as written.
    monkeypatch.setenv(parallel.APART, "1")
    injection.simulate(pathlib.Path("folder"), "probe", 4, 409, 3, 32, [1e-9], 0.2e-9, 2e-9, 100,
                       **options)
    return decks[0]


def test_a_probe_run_starts_from_the_free_runs_state(monkeypatch):
    state = {"xcore.ring0": 0.1, "xcore.vddr": 0.5921, "ref_source": 0.0, "vdd": 0.7,
             "therm3": 0.7, "ref": 0.001}
    text = captured_deck(monkeypatch, state=state)
    assert "uic" not in text
    assert ".ic v(xcore.ring0)=0 v(xcore.ring1)" not in text
    ic = [line for line in text.splitlines() if line.startswith(".ic")]
    assert ic == [".ic v(xcore.ring0)=0.100000000 v(xcore.vddr)=0.592100000 v(ref)=0.001000000"]


def test_the_free_run_starts_from_uic_and_writes_its_state(monkeypatch):
    text = captured_deck(monkeypatch, state_data=injection.STATE)
    assert ".ic v(xcore.ring0)=0 v(xcore.ring1)={vdd}" in text
    tran = [line for line in text.splitlines() if line.startswith("tran")]
    assert tran == ["tran 2.000000e-09 2.000000e-09 0 1.2500e-12 uic"]
    assert f"wrdata {injection.STATE} all" in text


def test_period_means_of_a_large_swing_hold_its_mean():
    # 350 mV of swing sampled at 1.25 ps against a 124.55 ps period: windows cut at the time
    # points would move the mean by mV from one period to the next
    period = 124.55e-12
    time_axis = np.arange(0, 2e-9, 1.25e-12)
    values = 0.24 + 0.175 * np.sin(2 * np.pi * time_axis / period) ** 3
    means = injection.period_means(time_axis, values, period, 1.63e-9, 3)
    assert means == pytest.approx([0.24] * 3, abs=2e-6)
    ramp = injection.period_means(time_axis, 0.5 + 1e3 * time_axis, period, 1.63e-9, 2)
    assert ramp[1] - ramp[0] == pytest.approx(1e3 * period, rel=1e-9)
    assert ramp[1] == pytest.approx(0.5 + 1e3 * (1.63e-9 - period / 2), rel=1e-9)


# Crossing flop read by the curve of tt, doubled wire load, -3 sigma (schematic), where the
# pulse pulls ring1 hard near the window's edges.
MISREAD_ERRORS = [-46.39, -28.46, -25.52, -22.47, -15.86, -1.35, 0.0, 5.91, 9.64, 12.34, 14.43,
                  17.62, 22.88, 36.26, 39.25, 58.72, 61.95]
MISREAD_BITS = [0, 1, 0, 1, 1, 1, 1, 1, 1, 1, 1, 1, 1, 0, 1, 0, 0]


@pytest.mark.parametrize("order", [1, -1])
def test_crossing_window_about_the_zero_ends_at_the_first_misread(order):
    errors = np.array(MISREAD_ERRORS[::order]) * 1e-12
    bits = MISREAD_BITS[::order]
    period = 125e-12
    with pytest.raises(MeasurementError, match="3 times up"):
        injection.window_edges(errors, bits, period)
    low, high = injection.window_edges(errors, bits, period, centre=12e-12)
    assert low * 1e12 == pytest.approx(-23.995)
    assert high * 1e12 == pytest.approx(29.57)
    assert injection.window_misreads(errors, bits, period, (low, high)) == 2


def test_crossing_window_with_the_zero_read_low_keeps_the_single_change_rule():
    errors = np.array([-40.0, -20.0, 0.0, 20.0, 40.0]) * 1e-12
    bits = [1, 1, 0, 0, 1]
    low, high = injection.window_edges(errors, bits, 125e-12, centre=0.0)
    assert (low * 1e12, high * 1e12) == pytest.approx((30.0, -10.0))
    with pytest.raises(MeasurementError):
        injection.window_edges(errors, [1, 1, 1, 1, 1], 125e-12, centre=0.0)
