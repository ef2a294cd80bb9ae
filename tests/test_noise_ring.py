import math

import numpy as np
import pytest

from wenlix import ring_noise, spice
from wenlix.measure import MeasurementError
from wenlix.ring_noise import NoiseError

PERIOD = 125e-12


# DEVICE NOISE FIT

def test_white_and_flicker_known_spectrum():
    frequency = np.geomspace(1e4, 1e10, 13)
    white, flicker = 1e-22, 2e-16
    density = np.sqrt(white + flicker / frequency)
    fitted = ring_noise.white_and_flicker(frequency, density)
    assert fitted == pytest.approx((white, flicker), rel=1e-6)


def test_white_only_spectrum_has_no_flicker():
    frequency = np.geomspace(1e4, 1e10, 13)
    white, flicker = ring_noise.white_and_flicker(frequency, np.full(13, 1e-11))
    assert white == pytest.approx(1e-22, rel=1e-6)
    assert flicker == pytest.approx(0, abs=1e-30)


@pytest.mark.parametrize("frequency, density", [
    ([1e4, 1e5], [1e-11, 1e-11]),
    ([1e4, 1e5, 1e6], [1e-11, 0.0, 1e-11]),
    ([1e4, 1e5, 1e6], [1e-11, 1e-11]),
])
def test_garbled_spectrum_fails(frequency, density):
    with pytest.raises(NoiseError):
        ring_noise.white_and_flicker(frequency, density)


# COMBINATION

def device(white, flicker, count=8):
    return {"white": np.full(count, white), "flicker": np.full(count, flicker)}


def test_combine_constant_sensitivity():
    phases = np.arange(16) * PERIOD / 16
    h = np.full(16, 4e2)
    noise = {"Np0": device(1e-22, 2e-16), "Nn0": device(3e-22, 5e-16)}
    bias = np.arange(8) * PERIOD / 8
    diffusion, flicker = ring_noise.combine(phases, h, noise, bias, PERIOD)
    assert diffusion == pytest.approx(3 * 0.5 * 4e2 ** 2 * 4e-22, rel=1e-9)
    assert flicker == pytest.approx(3 * 4e2 ** 2 * (2e-16 + 5e-16), rel=1e-9)


def test_flicker_needs_a_mean_sensitivity():
    # a sensitivity that averages to zero keeps the white noise and drops the flicker
    phases = np.arange(64) * PERIOD / 64
    h = 4e2 * np.sin(2 * np.pi * phases / PERIOD)
    noise = {"Nn0": device(1e-22, 2e-16)}
    bias = np.arange(8) * PERIOD / 8
    diffusion, flicker = ring_noise.combine(phases, h, noise, bias, PERIOD)
    assert diffusion == pytest.approx(3 * 0.5 * 4e2 ** 2 / 2 * 1e-22, rel=0.01)
    assert flicker == pytest.approx(0, abs=1e-3 * 3 * 4e2 ** 2 * 2e-16)


def test_flicker_of_two_devices_adds_in_power():
    # noise that sits where h is positive for one device and negative for the other must not cancel
    phases = np.arange(64) * PERIOD / 64
    h = np.where(phases < PERIOD / 2, 4e2, -4e2)
    bias = np.arange(64) * PERIOD / 64
    first = (phases < PERIOD / 2).astype(float)
    noise = {"Np0": {"white": np.zeros(64), "flicker": 2e-16 * first},
             "Nn0": {"white": np.zeros(64), "flicker": 2e-16 * (1 - first)}}
    _, flicker = ring_noise.combine(phases, h, noise, bias, PERIOD, grid=4096)
    assert flicker == pytest.approx(3 * 2 * (4e2 / 2) ** 2 * 2e-16, rel=0.05)


def test_coefficients_at_the_carrier():
    a, a3 = ring_noise.coefficients(5e-17, 3e-11, 8e9)
    assert a == pytest.approx(64e18 * 5e-17)
    assert a3 == pytest.approx(64e18 * 3e-11 / 2)


# KICKS

def edges(start, stop, offset, shift_at=None, shift=0.0):
    times = np.arange(start, stop, PERIOD) + offset
    if shift_at is not None:
        times = np.where(times > shift_at, times + shift, times)
    return times


@pytest.mark.parametrize("shift", [0.3e-12, -0.2e-12])
def test_kick_shift_reads_delay_with_its_sign(shift):
    centre, following = 1.0e-9, 1.0e-9 + 4 * PERIOD
    sequences = [edges(0.5e-9, 2e-9, offset, centre, shift)
                 for offset in (0, 20e-12, 41e-12, 62e-12, 83e-12, 104e-12)]
    assert ring_noise.kick_shift(sequences, centre, following, PERIOD) == pytest.approx(
        shift, abs=1e-16)


def test_kick_shift_without_edges_fails():
    with pytest.raises(NoiseError):
        ring_noise.kick_shift([np.array([1e-9])], 1.0e-9, 1.5e-9, PERIOD)


def test_kick_phase_after_the_lock_crossing():
    lock = np.arange(0, 2e-9, PERIOD) + 7e-12
    assert ring_noise.kick_phase(lock, 1.0e-9 + 40e-12, PERIOD) == pytest.approx(
        (1.0e-9 + 40e-12 - 7e-12) % PERIOD, abs=1e-18)
    with pytest.raises(NoiseError):
        ring_noise.kick_phase(lock, 0.0, PERIOD)


def test_kicks_step_through_the_cycle():
    times = ring_noise.kick_times(1e-9, PERIOD, count=10, spacing=4)
    steps = np.diff(times) % PERIOD
    assert steps == pytest.approx(np.full(9, PERIOD / 10), rel=1e-9)


def test_kick_source_carries_the_charge():
    line = ring_noise.kick_source([1e-9], charge=0.5e-15, width=2e-12)
    values = [float(value) for value in line[line.index("(") + 1:-1].split()]
    time, current = np.array(values[0::2]), np.array(values[1::2])
    assert line.startswith("Ikick 0 ring1 ")
    assert np.trapezoid(current, time) == pytest.approx(0.5e-15, rel=1e-9)


# NETLIST

def test_stage_devices_from_the_ring():
    devices = ring_noise.stage_devices(spice.cells_netlist())
    assert devices["Np0"]["pmos"] and not devices["Nn0"]["pmos"]
    assert devices["Np0"]["model"] == "pmos_lvt" and devices["Nn0"]["model"] == "nmos_lvt"


@pytest.mark.parametrize("netlist", [
    "",
    ".subckt ring_oscillator a b\nNn0 ring1 ring0 vss vss nmos_lvt l=40n nfin=96\n.ends\n",
    ".subckt ring_oscillator a b\nNp0 ring1 ring0 vddr vddr pmos_lvt l=40n nfin=144\n"
    "Nn0 ring2 ring0 vss vss nmos_lvt l=40n nfin=96\n.ends\n",
])
def test_stage_devices_missing_or_rewired_fails(netlist):
    with pytest.raises(NoiseError):
        ring_noise.stage_devices(netlist)


def test_noise_deck_biases_every_instant():
    devices = ring_noise.stage_devices(spice.cells_netlist())
    bias = {"phase": np.arange(4) * PERIOD / 4, "ring0": np.array([0.1, 0.2, 0.3, 0.4]),
            "ring1": np.array([0.5, 0.4, 0.3, 0.2]), "vddr": np.full(4, 0.59)}
    text, analyses = ring_noise.noise_deck(devices, bias)
    assert len(analyses) == 8
    assert text.count("\nnoise v(o_") == 8
    assert "Vg_nn0_2 g_nn0_2 0 DC 0.300000 AC 1" in text
    assert "Vs_np0_3 s_np0_3 0 DC 0.590000" in text
    assert "setplot noise15" in text


def test_kick_shift_with_an_edge_half_a_period_from_the_kick():
    centre = 1.0e-9
    shift = 0.4e-12
    offset = (centre + PERIOD / 2 - 0.2e-12) % PERIOD
    sequences = [edges(0.5e-9, 2e-9, offset + extra, centre, shift)
                 for extra in (0, 20e-12, 41e-12)]
    assert ring_noise.kick_shift(sequences, centre, centre + 3 * PERIOD, PERIOD) == pytest.approx(
        shift, abs=1e-16)


def test_lock_slew_of_known_waves():
    time = np.arange(0, 1e-9, 0.05e-12)
    phase = 2 * np.pi * time / PERIOD
    waves = {"time": time, "ring1": 0.3 + 0.3 * np.cos(phase),
             "ring2": 0.3 + 0.3 * np.cos(phase - 2 * np.pi / 3)}
    # ring1 - ring2 = -0.3 sqrt(3) sin(phase - pi / 3), which falls at 2 pi * 0.3 sqrt(3) / T
    expected = -2 * np.pi * 0.3 * np.sqrt(3) / PERIOD
    assert ring_noise.lock_slew(waves, 0.1e-9, 0.9e-9) == pytest.approx(expected, rel=1e-3)
    with pytest.raises(NoiseError):
        ring_noise.lock_slew(waves, 0.95e-9, 0.96e-9)


# SETTLING BEFORE THE KICKS

def test_band_capacitors_of_the_units_switched_in():
    assert ring_noise.band_capacitors(0) == []
    assert ring_noise.band_capacitors(2) == [
        "xring.cb0_1", "xring.cb1_1", "xring.cb2_1", "xring.cp0_1", "xring.cp1_1", "xring.cp2_1",
        "xring.cb0_2", "xring.cb1_2", "xring.cb2_2", "xring.cp0_2", "xring.cp1_2", "xring.cp2_2"]


def test_kick_deck_records_the_band_capacitors():
    text = ring_noise.kick_deck(2, 300, [1e-9], 1.5e-9, PERIOD, 50)
    assert "v(xring.cb0_2)" in text and "v(xring.cb2_1)" in text and "v(xring.cp1_2)" in text
    assert "v(xring.cb0_3)" not in text
    assert "v(xring.cb" not in ring_noise.kick_deck(0, 300, [1e-9], 1.5e-9, PERIOD, 50)


def running_ring(slow):
    """A ring at PERIOD with a flat vddr and SLOW nodes, each a function of time."""
    time = np.arange(0, 2e-9, 0.5e-12)
    phase = 2 * np.pi * time / PERIOD
    waves = {"time": time, "vddr": np.full_like(time, 0.6),
             "ring1": 0.3 + 0.3 * np.cos(phase),
             "ring2": 0.3 + 0.3 * np.cos(phase - 2 * np.pi / 3)}
    waves.update({node: shape(time) for node, shape in slow.items()})
    return waves


def test_settled_ring_reads_a_capacitor_still_charging():
    # Aitken's rule finds the final value of an exponential, here 2 mV off it at 1.6 ns
    def charging(time):
        return 0.3 - 2e-3 * np.exp(-(time - 1.6e-9) / 0.3e-9)

    def flat(time):
        return np.full_like(time, 0.3)

    for slow in ({"xring.cb0_1": charging, "xring.cb1_1": flat},
                 {"xring.cb0_1": flat, "xring.cb1_1": charging}):
        waves = running_ring(slow)
        period, vddr_mv, final, moved_mv = ring_noise.settled_ring(waves, 1.6e-9, list(slow))
        assert period == pytest.approx(PERIOD, rel=1e-4)
        assert vddr_mv == pytest.approx(0.0, abs=1e-9) and final == pytest.approx(0.6)
        # the mean over the last period before the kick sits this far from 0.3 V
        last = 2e-3 * 0.3e-9 / PERIOD * (np.exp(PERIOD / 0.3e-9) - 1) * np.exp(
            ring_noise.KICK_WIDTH / 0.3e-9)
        assert moved_mv == pytest.approx(last * 1e3, rel=0.05)


def test_settled_ring_without_its_capacitor_waves_fails():
    waves = running_ring({})
    with pytest.raises(NoiseError, match="xring.cb0_1"):
        ring_noise.settled_ring(waves, 1.6e-9, ["xring.cb0_1"])


def test_span_movement_of_a_slow_linear_drift():
    # 3.5 uV a period, read over 49 periods: 0.17 mV, where Aitken's rule divides by nearly 0.
    # The samples sit off the window edges, so every window holds the same number.
    time = np.arange(0, 2e-9, 0.5e-12) + 0.125e-12
    values = 0.243 + 3.5e-6 * time / PERIOD
    moved = ring_noise.span_movement(time, values, PERIOD, 1.6e-9, 49)
    assert moved == pytest.approx(49 * 3.5e-6, rel=1e-3)
    falling = ring_noise.span_movement(time, 0.5 - (values - 0.243), PERIOD, 1.6e-9, 49)
    assert falling == pytest.approx(moved, rel=1e-6)


def test_span_movement_of_an_exponential_stops_at_its_final_value():
    time = np.arange(0, 2e-9, 0.5e-12) + 0.125e-12
    tau = 0.3e-9
    values = 0.3 - 2e-3 * np.exp(-(time - 1.6e-9) / tau)
    short = ring_noise.span_movement(time, values, PERIOD, 1.6e-9, 1)
    long = ring_noise.span_movement(time, values, PERIOD, 1.6e-9, 200)
    ratio = math.exp(-PERIOD / tau)
    assert long / short == pytest.approx(1 / (1 - ratio), rel=1e-3)
    # the last period's mean lies this far from the final value, all of it still to move
    assert long == pytest.approx(2e-3 * tau / PERIOD * (math.exp(PERIOD / tau) - 1), rel=0.01)


def test_span_movement_counts_a_turning_node_whole():
    time = np.arange(0, 2e-9, 0.5e-12)
    values = 0.3 + 1e-3 * np.sin(2 * np.pi * time / (3 * PERIOD))
    moved = ring_noise.span_movement(time, values, PERIOD, 1.6e-9, 49)
    assert 0 < moved < 4e-3


def test_span_movement_needs_three_periods_of_points():
    time = np.arange(0, 0.3e-9, 0.5e-12)
    with pytest.raises(MeasurementError):
        ring_noise.span_movement(time, np.full_like(time, 0.3), PERIOD, 0.3e-9, 49)


def test_span_movement_of_growing_steps_repeats_the_last():
    time = np.arange(0, 2e-9, 0.5e-12) + 0.125e-12
    values = 0.243 + 1e-6 * (time / PERIOD) ** 2
    end = 1.6e-9
    last_step = 1e-6 * ((end / PERIOD - 0.5) ** 2 - (end / PERIOD - 1.5) ** 2)
    moved = ring_noise.span_movement(time, values, PERIOD, end, 49)
    assert moved == pytest.approx(49 * last_step, rel=0.01)


def test_stage_devices_sum_parallel_copies():
    netlist = (".subckt ring_oscillator a b\n"
               "Np0_1 ring1 ring0 vddr vddr pmos_lvt l=40n nfin=24\n"
               "Np0_2 ring1 ring0 vddr vddr pmos_lvt l=40n nfin=24\n"
               "Nn0_1 ring1 ring0 vss vss nmos_lvt l=40n nfin=16\n"
               "Nn1_1 ring2 ring1 vss vss nmos_lvt l=40n nfin=16\n.ends\n")
    devices = ring_noise.stage_devices(netlist)
    assert devices["Np0"]["nfin"] == "48" and devices["Nn0"]["nfin"] == "16"
    with pytest.raises(NoiseError):
        ring_noise.stage_devices(netlist.replace("Np0_2 ring1 ring0 vddr vddr pmos_lvt l=40n",
                                                 "Np0_2 ring1 ring0 vddr vddr pmos_lvt l=20n"))
