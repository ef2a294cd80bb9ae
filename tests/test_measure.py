import math
import pathlib

import numpy as np
import pytest

from wenlix import measure
from wenlix.measure import MeasurementError

CASES = pathlib.Path(__file__).parent / "cases"
FREF = 250e6
F0 = 8e9
N = 32


def square(frequency, duty, cycles=20, step=0.5e-12, edge=10e-12, swing=0.6):
    """Trapezoid clock whose mid-swing crossings sit at 0 and DUTY of each period."""
    period = 1 / frequency
    corners_t, corners_v = [], []
    for cycle in range(cycles):
        start = 20e-12 + cycle * period
        fall = start + duty * period
        corners_t += [start - edge / 2, start + edge / 2, fall - edge / 2, fall + edge / 2]
        corners_v += [0, swing, swing, 0]
    t = np.arange(0, corners_t[-1] + 50e-12, step)
    return t, np.interp(t, corners_t, corners_v)


def locked_edges(error, cycles=16):
    """Output edges at F0 with ERROR(k) added to edge k, and the reference edges."""
    index = np.arange(cycles * N)
    reference = np.arange(cycles + 1) / FREF
    return index / F0 + error(index), reference


def write_wave(path, names, columns):
    rows = [" " + "  ".join(f"{name:<18}" for name in names)]
    for row in np.column_stack(columns):
        rows.append(" " + "  ".join(f"{value:.12e}" for value in row))
    path.write_text("\n".join(rows) + "\n")


# WAVEFORM FILES

def test_read_waves_names_and_values():
    waves = measure.read_waves(CASES / "ring.txt")
    assert set(waves) == {"time", "v(ring0)", "ring0", "v(ring1)", "ring1"}
    np.testing.assert_array_equal(waves["time"], [0, 1e-12, 2e-12, 3e-12])
    np.testing.assert_array_equal(waves["ring0"], [0.5, 0.4, 0.2, 0.05])
    np.testing.assert_array_equal(waves["v(ring1)"], [0.01, 0.12, 0.31, 0.47])


def test_read_waves_round_trip(tmp_path):
    t, v = square(F0, 0.4)
    path = tmp_path / "out.txt"
    write_wave(path, ["time", "v(ring0)"], [t, v])
    waves = measure.read_waves(path)
    assert measure.frequency(waves["time"], waves["ring0"], 0.3) == pytest.approx(F0, rel=1e-9)


@pytest.mark.parametrize("case", ["missing.txt", "empty.txt", "header_only.txt",
                                  "no_header.txt", "header_short.txt", "short_row.txt",
                                  "text_field.txt", "not_a_number.txt", "time_repeat.txt",
                                  "time_back.txt"])
def test_read_waves_rejects_garbled_input(case):
    with pytest.raises(MeasurementError):
        measure.read_waves(CASES / case)


# CROSSINGS, FREQUENCY AND DUTY CYCLE

def test_crossings_of_a_sine():
    frequency = 1e9
    t = np.linspace(0, 3e-9, 30001)
    v = np.sin(2 * np.pi * frequency * t + 0.1)
    rise = measure.crossings(t, v, 0.5, "rise")
    fall = measure.crossings(t, v, 0.5, "fall")
    phase_rise = (math.asin(0.5) - 0.1) / (2 * np.pi * frequency)
    phase_fall = (math.pi - math.asin(0.5) - 0.1) / (2 * np.pi * frequency)
    np.testing.assert_allclose(rise, phase_rise + np.arange(3) * 1e-9, atol=2e-15)
    np.testing.assert_allclose(fall, phase_fall + np.arange(3) * 1e-9, atol=2e-15)


def test_crossings_rejects_unknown_edge():
    t, v = square(F0, 0.5)
    with pytest.raises(MeasurementError):
        measure.crossings(t, v, 0.3, "both")


@pytest.mark.parametrize("frequency", [4e9, 8e9])
def test_frequency(frequency):
    t, v = square(frequency, 0.5)
    assert measure.frequency(t, v, 0.3) == pytest.approx(frequency, rel=1e-9)


def test_frequency_window():
    t, v = square(F0, 0.5, cycles=20)
    assert measure.frequency(t, v, 0.3, start=0.5e-9, stop=1.5e-9) == pytest.approx(F0, rel=1e-9)
    with pytest.raises(MeasurementError):
        measure.frequency(t, v, 0.3, start=0.5e-9, stop=0.7e-9)


def test_frequency_needs_three_crossings():
    t, v = square(F0, 0.5, cycles=2)
    with pytest.raises(MeasurementError):
        measure.frequency(t, v, 0.3)


@pytest.mark.parametrize("duty", [0.4, 0.55])
def test_duty_cycle(duty):
    t, v = square(F0, duty)
    assert measure.duty_cycle(t, v, 0.3, 0, 3e-9) == pytest.approx(100 * duty, abs=1e-6)


def test_duty_cycle_needs_a_whole_period():
    t, v = square(F0, 0.4)
    with pytest.raises(MeasurementError):
        measure.duty_cycle(t, v, 0.3, 0.5e-9, 0.6e-9)


# DELAYS AND HOLD

def test_delays():
    reference = [1e-9, 2e-9, 3e-9]
    output = [0.9e-9, 1.02e-9, 1.5e-9, 2.03e-9, 3.0e-9, 3.1e-9]
    np.testing.assert_allclose(measure.delays(reference, output), [20e-12, 30e-12, 0],
                               atol=1e-21)


def test_delays_fail_without_a_following_edge():
    with pytest.raises(MeasurementError):
        measure.delays([1e-9, 2e-9, 3e-9], [1.1e-9, 2.1e-9])


def test_hold_error_of_known_delays():
    offsets = np.array([0.0, 0.3, -0.2, 0.5, 0.1, 0.0, -0.1, 0.2]) * 1e-12
    output, reference = locked_edges(lambda k: 20e-12 + offsets[k // N], cycles=8)
    stop = reference[-1]
    assert measure.hold_error(reference, output, 0, stop) == pytest.approx(0.7e-12, abs=1e-15)
    assert measure.hold_error(reference, output, 12.5e-9, stop) == pytest.approx(0.3e-12,
                                                                                  abs=1e-15)


def test_hold_error_across_the_reference_edge():
    offsets = np.array([0.2, -0.3, 0.1, -0.1, 0.2, -0.2, 0.0, -0.3]) * 1e-12
    output, reference = locked_edges(lambda k: offsets[k // N], cycles=8)
    raw = measure.delays(reference[:-1], output)
    assert np.ptp(raw) > 100e-12
    assert measure.hold_error(reference, output, 0, reference[-1]) == pytest.approx(
        0.5e-12, abs=0.01e-12)


def test_hold_error_needs_two_reference_edges():
    output, reference = locked_edges(lambda k: 0 * k, cycles=4)
    with pytest.raises(MeasurementError):
        measure.hold_error(reference, output, 1e-9, 1.5e-9)


# EDGE COUNT

def test_count_error():
    output, _ = locked_edges(lambda k: 10e-12 + 0 * k, cycles=4)
    stop = 4 / FREF
    assert measure.count_error(output, 0, stop, 128) == 0
    assert measure.count_error(np.delete(output, 50), 0, stop, 128) == -1
    assert measure.count_error(np.sort(np.append(output, 1.001e-9)), 0, stop, 128) == 1
    assert measure.count_error(output, 0, stop, 127) == 1
    assert measure.count_error(output, 0, stop, 129) == -1


def test_count_error_window_is_half_open():
    edges = np.arange(10) * 1e-9
    assert measure.count_error(edges, 2e-9, 5e-9, 3) == 0


def test_count_error_rejects_bad_input():
    with pytest.raises(MeasurementError):
        measure.count_error([1e-9, 2e-9], 3e-9, 1e-9, 0)
    with pytest.raises(MeasurementError):
        measure.count_error([1e-9, 2e-9], 0, 3e-9, 1.5)
    with pytest.raises(MeasurementError):
        measure.count_error([2e-9, 1e-9], 0, 3e-9, 2)


# REFERENCE SPUR

@pytest.mark.parametrize("amplitude", [1e-12, 2e-12])
@pytest.mark.parametrize("phase", [0.0, 1.3])
def test_spur_of_sinusoidal_modulation(amplitude, phase):
    output, _ = locked_edges(lambda k: amplitude * np.sin(2 * np.pi * FREF * k / F0 + phase))
    expected = 20 * math.log10(math.pi * F0 * amplitude)
    assert measure.spur_dbc(output, FREF, 0, 16 / FREF) == pytest.approx(expected, abs=0.1)


@pytest.mark.parametrize("walk", [2.25e-12, -2.25e-12, 1e-12])
def test_spur_of_sawtooth_walk(walk):
    output, _ = locked_edges(lambda k: walk * ((k % N) / N - 0.5) + 3e-12)
    expected = 20 * math.log10(F0 * abs(walk))
    assert measure.spur_dbc(output, FREF, 0, 16 / FREF) == pytest.approx(expected, abs=0.1)
    if walk == 2.25e-12:
        assert expected == pytest.approx(-34.9, abs=0.05)


def test_spur_ignores_other_tones():
    output, _ = locked_edges(lambda k: 1e-12 * np.sin(2 * np.pi * 2 * FREF * k / F0))
    assert measure.spur_dbc(output, FREF, 0, 16 / FREF) < -80


def test_spur_floor_without_modulation():
    output, _ = locked_edges(lambda k: 0 * k)
    assert measure.spur_dbc(output, FREF, 0, 16 / FREF) == measure.SPUR_FLOOR_DBC


def test_spur_needs_reference_cycles():
    output, _ = locked_edges(lambda k: 0 * k)
    with pytest.raises(MeasurementError):
        measure.spur_dbc(output, FREF, 0, 1 / FREF)


# SETTLING AND WORST CASE

def test_settling_cycle():
    delays = np.concatenate([[30e-12, 25e-12, 22e-12, 20.6e-12, 19.7e-12],
                             20e-12 + 0.02e-12 * (-1) ** np.arange(20)])
    assert measure.settling_cycle(delays, 0.1e-12) == 5
    assert measure.settling_cycle(delays, 0.5e-12) == 4


def test_settling_cycle_fails_when_never_settled():
    with pytest.raises(MeasurementError):
        measure.settling_cycle(np.linspace(30e-12, 20e-12, 40), 0.1e-12)
    with pytest.raises(MeasurementError):
        measure.settling_cycle(np.full(10, 20e-12), 0.1e-12)


@pytest.mark.parametrize("values, sense, expected", [
    ([1.0, 3.0, 2.0], "max", (3.0, 1)),
    ([2.0, 3.0, 1.0], "max", (3.0, 1)),
    ([3.0, 1.0], "max", (3.0, 0)),
    ([1.0, 3.0], "max", (3.0, 1)),
    ([3.0, 1.0], "min", (1.0, 1)),
    ([1.0, 3.0], "min", (1.0, 0)),
    ([-2.0, -5.0], "min", (-5.0, 1)),
])
def test_worst(values, sense, expected):
    assert measure.worst(values, sense) == expected


@pytest.mark.parametrize("values, sense", [([], "max"), ([1.0, float("nan")], "max"),
                                           ([1.0, 2.0], "worst")])
def test_worst_rejects_bad_input(values, sense):
    with pytest.raises(MeasurementError):
        measure.worst(values, sense)


def test_read_waves_sweep_scale():
    waves = measure.read_waves(CASES / "dc_sweep.txt", scale="v-sweep")
    assert waves["v-sweep"][1] == pytest.approx(0.572)
    assert waves["i(vr)"][2] == pytest.approx(3.246766747907e-03)
    with pytest.raises(measure.MeasurementError):
        measure.read_waves(CASES / "dc_sweep.txt")
