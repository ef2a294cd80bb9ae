import math

import numpy as np
import pytest

from wenlix import noise
from wenlix.noise import NoiseError

RING = {"diffusion": 5e-17, "flicker": 3e-11, "period": 125e-12, "a": 3.2e3, "a3": 1.0e9}
TRACKING = {"gain": 1 / 16, "loop": 0.07, "lsb_hz": 1.6e6}


# INTEGRATION

def test_flat_floor_integrates_to_its_width():
    frequency = noise.frequencies()
    level = np.full(frequency.shape, 1e-13)
    expected = 1e-13 * (noise.STOP_HZ - noise.START_HZ)
    assert noise.integrate(frequency, level) == pytest.approx(expected, rel=1e-4)


def test_floor_and_one_over_f_squared_known_jitter():
    frequency = noise.frequencies()
    floor, a = 1e-14, 1e2
    level = floor + a / frequency ** 2
    area = floor * (noise.STOP_HZ - noise.START_HZ) + a * (1 / noise.START_HZ - 1 / noise.STOP_HZ)
    expected = math.sqrt(2 * area) / (2 * math.pi * 8e9) * 1e12
    assert noise.jitter_ps(frequency, level) == pytest.approx(expected, rel=1e-4)
    assert noise.jitter_from_dbc(frequency, 10 * np.log10(level)) == pytest.approx(expected,
                                                                                   rel=1e-4)


def test_jitter_of_a_known_level():
    # -100 dBc/Hz flat over 10 kHz to 125 MHz at 8 GHz: sqrt(2 * 1e-10 * 124.99e6) / (2 pi 8e9)
    frequency = noise.frequencies()
    assert noise.jitter_from_dbc(frequency, np.full(frequency.shape, -100.0)) == pytest.approx(
        3.1453, rel=1e-3)


@pytest.mark.parametrize("frequency, level", [
    ([1e4, 1e5], [1e-12]),
    ([1e4, 1e5], [1e-12, float("nan")]),
    ([1e4, 1e5], [1e-12, -1e-12]),
    ([1e5, 1e4], [1e-12, 1e-12]),
    ([1e4], [1e-12]),
])
def test_garbled_level_fails(frequency, level):
    with pytest.raises(NoiseError):
        noise.integrate(frequency, level)


# TRANSFER FUNCTIONS

def recursion_response(beta, cycles_per_period, periods=400):
    """Amplitude and phase of x[k] = (1 - beta) x[k-1] + beta y[k-1] for a sine y, settled."""
    count = cycles_per_period * periods
    k = np.arange(count)
    omega = 2 * np.pi / cycles_per_period
    y = np.cos(omega * k)
    x = np.zeros(count)
    for index in range(1, count):
        x[index] = (1 - beta) * x[index - 1] + beta * y[index - 1]
    tail = slice(count // 2, count)
    phasor = 2 * np.mean(x[tail] * np.exp(-1j * omega * k[tail]))
    return phasor


def test_transfer_matches_the_cycle_recursion():
    beta = 0.7
    for cycles in (5, 16, 40):
        frequency = noise.FREF_HZ / cycles
        assert noise.transfer(frequency, beta) == pytest.approx(
            recursion_response(beta, cycles), abs=1e-3)


def test_transfer_analytic_magnitude_at_one_beta():
    beta = 0.8
    frequency = np.array([1e6, 30e6, 100e6, 125e6])
    omega = 2 * np.pi * frequency / noise.FREF_HZ
    denominator = 1 + (1 - beta) ** 2 - 2 * (1 - beta) * np.cos(omega)
    gain = noise.transfer(frequency, beta)
    assert np.abs(gain) ** 2 == pytest.approx(beta ** 2 / denominator, rel=1e-9)
    assert np.abs(1 - gain) ** 2 == pytest.approx(2 * (1 - np.cos(omega)) / denominator,
                                                  rel=1e-9)


def test_ring_is_held_and_reference_passes_at_low_frequency():
    beta = 0.5
    frequency = 100e3
    assert abs(noise.pulse_path(frequency, beta)) == pytest.approx(1, abs=1e-3)
    omega = 2 * np.pi * frequency / noise.FREF_HZ
    assert abs(1 - noise.transfer(frequency, beta)) == pytest.approx(omega / beta, rel=1e-3)
    # averaged over the cycle, the ring's phase sits half a cycle's drift nearer the reference
    held = noise.ring_output(lambda f: np.ones_like(f), np.array([frequency]), beta, aliases=0)
    assert held[0] == pytest.approx((omega * (1 / beta - 0.5)) ** 2, rel=1e-3)


@pytest.mark.parametrize("beta", [-0.8, 0.0, 2.0, 2.5, float("nan"), "fast", None])
def test_beta_outside_the_converging_range_fails(beta):
    with pytest.raises(NoiseError):
        noise.transfer(1e6, beta)
    with pytest.raises(NoiseError):
        noise.jitter_by_source(beta, 32, RING, TRACKING)


def test_swapped_beta_sign_is_not_taken_as_its_magnitude():
    noise.jitter_by_source(0.8, 32, RING, TRACKING)
    with pytest.raises(NoiseError):
        noise.jitter_by_source(-0.8, 32, RING, TRACKING)


# SCALING

def test_reference_scales_with_n_squared():
    _, low = noise.output_levels(0.8, 16, RING, True, TRACKING)
    _, high = noise.output_levels(0.8, 32, RING, True, TRACKING)
    assert high["reference"] == pytest.approx(4 * low["reference"], rel=1e-12)
    assert high["pulse_generator"] == pytest.approx(4 * low["pulse_generator"], rel=1e-12)
    # the same timing jitter, because f0 doubles with N
    low_ps = noise.jitter_by_source(0.8, 16, RING, TRACKING)["reference"]
    high_ps = noise.jitter_by_source(0.8, 32, RING, TRACKING)["reference"]
    assert high_ps == pytest.approx(low_ps, rel=1e-9)


def test_reference_level_at_its_floor_and_corner():
    assert 10 * math.log10(noise.reference_spectrum(100e6) / 2) == pytest.approx(
        noise.REFERENCE_FLOOR_DBC, abs=1e-6)
    assert 10 * math.log10(noise.reference_spectrum(noise.REFERENCE_CORNER_HZ) / 2) == \
        pytest.approx(noise.REFERENCE_FLOOR_DBC + 10 * math.log10(2), abs=1e-6)


def test_ring_jitter_grows_with_its_noise_and_falls_with_beta():
    louder = dict(RING, a=4 * RING["a"], a3=4 * RING["a3"])
    base = noise.jitter_by_source(0.8, 32, RING, TRACKING)["ring"]
    assert noise.jitter_by_source(0.8, 32, louder, TRACKING)["ring"] == pytest.approx(
        2 * base, rel=1e-9)
    assert noise.jitter_by_source(0.4, 32, RING, TRACKING)["ring"] > base


def test_total_is_the_root_sum_of_squares():
    each = noise.jitter_by_source(0.8, 32, RING, TRACKING)
    parts = [each[name] for name in ("reference", "pulse_generator", "ring", "tracking")]
    assert each["total"] == pytest.approx(math.sqrt(sum(part ** 2 for part in parts)), rel=1e-9)


def test_crossing_beta_balances_the_two_sides():
    beta = noise.crossing_beta(32, RING, TRACKING)
    assert beta is not None and 0 < beta < 2
    reference, own = noise.side_jitter(beta, 32, RING, TRACKING)
    assert reference == pytest.approx(own, rel=1e-3)
    reference, own = noise.side_jitter(beta * 0.8, 32, RING, TRACKING)
    assert reference < own


def test_crossing_beta_halvings_reach_the_printed_precision():
    fine = noise.crossing_beta(32, RING, TRACKING, steps=40)
    assert noise.crossing_beta(32, RING, TRACKING) == pytest.approx(fine, abs=5e-5)


def test_no_crossing_when_the_ring_is_silent():
    silent = dict(RING, a=0.0, a3=0.0)
    assert noise.crossing_beta(32, silent, TRACKING) is None


# TRACKING

def test_code_dither_of_a_first_order_loop():
    # c[k+1] = (1 - a) c[k] + g s[k] has variance g^2 / (1 - (1 - a)^2)
    gain, loop = 1 / 16, 0.05
    frequency = np.linspace(0, noise.FREF_HZ / 2, 200001)
    spectrum = noise.code_spectrum(frequency, gain, loop)
    variance = np.trapezoid(spectrum, frequency) - noise.QUANTIZATION_LSB2
    assert variance == pytest.approx(gain ** 2 / (1 - (1 - loop) ** 2), rel=1e-3)


@pytest.mark.parametrize("loop", [0.0, -0.1, 1.5])
def test_tracking_loop_outside_range_fails(loop):
    with pytest.raises(NoiseError):
        noise.code_spectrum(1e6, 1 / 16, loop)


# MISSING OR GARBLED INPUT

@pytest.mark.parametrize("change", [
    {"a": "loud"}, {"a": -1.0}, {"a3": float("inf")}, {"diffusion": None},
])
def test_garbled_ring_input_fails(change):
    with pytest.raises(NoiseError):
        noise.jitter_by_source(0.8, 32, dict(RING, **change), TRACKING)


@pytest.mark.parametrize("missing", ["a", "a3", "diffusion", "flicker", "period"])
def test_missing_ring_input_fails(missing):
    ring = {key: value for key, value in RING.items() if key != missing}
    with pytest.raises(NoiseError):
        noise.jitter_by_source(0.8, 32, ring, TRACKING)


@pytest.mark.parametrize("missing", ["gain", "loop", "lsb_hz"])
def test_missing_tracking_input_fails(missing):
    tracking = {key: value for key, value in TRACKING.items() if key != missing}
    with pytest.raises(NoiseError):
        noise.jitter_by_source(0.8, 32, RING, tracking)


def test_ring_walk_of_white_diffusion():
    assert noise.ring_walk_ps(5e-17, 0.0) == pytest.approx(
        math.sqrt(5e-17 * 4e-9) * 1e12, rel=1e-9)


@pytest.mark.parametrize("beta", [1.0, 0.5, 1.5])
def test_ring_output_holds_the_cycle_averaged_variance(beta):
    # A ring whose timing walks with diffusion D and loses beta of its error at every pulse:
    # just before a pulse its variance is v = D T / (1 - (1 - beta)^2), and over the cycle
    # that follows it averages (1 - beta)^2 v + D T / 2.
    diffusion, period = 1e-17, 1 / noise.FREF_HZ
    # the axis stops short of 30 fref, where the folded term has a removable 0 / 0
    frequency = np.geomspace(1e3, 29.9 * noise.FREF_HZ, 100001)

    def walk(f):
        return diffusion / (2 * np.pi ** 2 * f ** 2)

    output = noise.ring_output(walk, frequency, beta, aliases=60)
    variance = np.trapezoid(output * frequency, np.log(frequency))
    before = diffusion * period / (1 - (1 - beta) ** 2)
    assert variance == pytest.approx((1 - beta) ** 2 * before + diffusion * period / 2, rel=0.02)
