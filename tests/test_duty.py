import pathlib
import sys

import numpy as np
import pytest

from wenlix import duty
from wenlix.measure import MeasurementError

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))

import buffer  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"
PERIOD = 125e-12
EDGE = 12e-12
VDD = 0.7


def square(high_share, periods=8, step=0.25e-12, low=0.0, high=VDD):
    """Trapezoid clock whose mid-swing crossings are HIGH_SHARE of a period apart."""
    time = np.arange(0, periods * PERIOD, step)
    phase = np.mod(time, PERIOD)
    rise = PERIOD * 0.1
    fall = rise + high_share * PERIOD
    level = np.clip(0.5 + (phase - rise) / EDGE, 0, 1) * np.clip(0.5 - (phase - fall) / EDGE,
                                                                   0, 1)
    return time, low + (high - low) * level


def write_waves(path, time, signal):
    lines = ["time v(clk_out)"] + [f"{t:.12e} {v:.12e}" for t, v in zip(time, signal)]
    path.write_text("\n".join(lines) + "\n")


# DUTY OF ONE WAVEFORM

def test_known_duty():
    time, signal = square(0.45)
    assert duty.duty_pct(time, signal, 0.1e-9, 0.95e-9, VDD) == pytest.approx(45.0, abs=0.1)


def test_swapped_edges_read_the_complement():
    time, signal = square(0.45)
    assert duty.duty_pct(time, VDD - signal, 0.1e-9, 0.95e-9, VDD) == pytest.approx(55.0,
                                                                                   abs=0.1)


def test_mid_swing_follows_the_levels():
    time, signal = square(0.45, low=0.05, high=0.6)
    assert duty.duty_pct(time, signal, 0.1e-9, 0.95e-9, VDD) == pytest.approx(45.0, abs=0.1)


def test_flat_output_fails():
    time = np.linspace(0, 1e-9, 1001)
    with pytest.raises(MeasurementError):
        duty.duty_pct(time, np.full(time.size, 0.35), 0.1e-9, 0.95e-9, VDD)


def test_too_few_periods_fail():
    time, signal = square(0.5, periods=3)
    with pytest.raises(MeasurementError):
        duty.duty_pct(time, signal, 0.0, 3 * PERIOD, VDD)


def test_file_known_duty(tmp_path):
    time, signal = square(0.53)
    write_waves(tmp_path / "seed.txt", time, signal)
    value = duty.read_duty(tmp_path / "seed.txt", "clk_out", 0.1e-9, 0.95e-9, VDD)
    assert value == pytest.approx(53.0, abs=0.1)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        duty.read_duty(tmp_path / "absent.txt", "clk_out", 0.1e-9, 0.95e-9, VDD)


def test_garbled_file_fails():
    with pytest.raises(MeasurementError):
        duty.read_duty(CASES / "duty_garbled.txt", "clk_out", 0.1e-9, 0.95e-9, VDD)


def test_missing_column_fails(tmp_path):
    time, signal = square(0.5)
    write_waves(tmp_path / "seed.txt", time, signal)
    with pytest.raises(MeasurementError):
        duty.read_duty(tmp_path / "seed.txt", "post_out", 0.1e-9, 0.95e-9, VDD)


# SPREAD OVER SEEDS

def test_mean_and_three_sigma():
    stats = duty.spread([48.0, 50.0, 52.0, 50.0])
    sigma = np.sqrt(8 / 3)
    assert stats["mean"] == pytest.approx(50.0)
    assert stats["sigma"] == pytest.approx(sigma)
    assert stats["low"] == pytest.approx(50.0 - 3 * sigma)
    assert stats["high"] == pytest.approx(50.0 + 3 * sigma)


def test_spread_needs_two_finite_values():
    for values in ([50.0], [50.0, np.nan]):
        with pytest.raises(MeasurementError):
            duty.spread(values)


@pytest.mark.parametrize("values, index", [([52.0, 47.5], 1), ([47.5, 52.0], 0),
                                           ([46.0, 53.0], 0), ([53.0, 46.0], 1)])
def test_worst_seed_in_both_orders(values, index):
    assert duty.worst(values) == index


# BENCH HELPERS

def test_reaching_code_interpolates():
    assert buffer.reaching_code((0, 512, 1023), (7.5e9, 8.5e9, 9.0e9)) == 256
    assert buffer.reaching_code((0, 512, 1023), (8.1e9, 8.5e9, 9.0e9)) is None
    assert buffer.reaching_code((0, 512, 1023), (7.0e9, 7.5e9, 7.9e9)) is None


def test_reaching_code_needs_a_rising_curve():
    with pytest.raises(MeasurementError):
        buffer.reaching_code((0, 512, 1023), (9.0e9, 8.5e9, 7.5e9))


NETLIST = """.subckt ring_oscillator inject ring0 ring1 ring2 vddr vss
Np0 ring1 ring0 vddr vddr pmos_lvt l=40n nfin=144 $ stage
Nn0 ring1 ring0 vss vss nmos_lvt l=40n nfin=96 $ stage
Ninj ring1 inject ring2 vss nmos_lvt l=20n nfin=48 $ switch
Nb0_1 ring0 unit1 cb0_1 vss nmos_lvt l=20n nfin=24
.ends
.subckt sense_flop strobe inp inn vss
Np_inp1 left inp tail vddr pmos_lvt l=20n nfin=2
.ends
.subckt output_buffer in out vdd vss
Nb1p b1 in vdd vdd pmos_lvt l=20n nfin=2 $ small load
Nb1n b1 in vss vss nmos_lvt l=20n nfin=2
.ends
"""


def test_mismatch_reaches_only_the_edge_devices():
    text, count = buffer.mismatched(NETLIST, 1)
    marked = [line.split()[0] for line in text.splitlines() if "delvtrand" in line]
    assert marked == ["Np0", "Nn0", "Nb1p", "Nb1n"]
    assert count == 4
    assert "delvtrand" in text.splitlines()[1].split("$")[0]


def test_mismatch_is_fixed_by_the_seed():
    first, _ = buffer.mismatched(NETLIST, 3)
    again, _ = buffer.mismatched(NETLIST, 3)
    other, _ = buffer.mismatched(NETLIST, 4)
    assert first == again
    assert first != other


def test_mismatch_sigma():
    netlist = ".subckt output_buffer in out vdd vss\n" + "\n".join(
        f"Nd{index} out in vss vss nmos_lvt l=20n nfin=1" for index in range(4000)) + "\n.ends\n"
    text, _ = buffer.mismatched(netlist, 1)
    values = [float(line.split("delvtrand=")[1]) for line in text.splitlines()
              if "delvtrand" in line]
    assert np.std(values) == pytest.approx(0.010, rel=0.05)


def test_mismatch_refuses_a_netlist_without_edge_devices():
    with pytest.raises(ValueError):
        buffer.mismatched(".subckt sense_flop a b\nNx a b 0 0 nmos_lvt\n.ends\n", 1)


# SETTLING

def settling_waves(step_mv, tau=0.15e-9):
    time = np.arange(0, 2e-9, 0.5e-12)
    vddr = 0.59 - step_mv * 1e-3 * np.exp(-time / tau)
    ring = vddr / 2 * (1 + np.sin(2 * np.pi * 8e9 * time))
    return {"time": time, "ring0": ring, "vddr": vddr}


def test_settled_vddr_reads_the_ring_frequency():
    off, vddr, frequency = buffer.settled_vddr(settling_waves(5.0), 0.8e-9)
    assert off < 0.05e-3
    assert vddr == pytest.approx(0.59, abs=0.1e-3)
    assert frequency == pytest.approx(8e9, rel=1e-3)


def test_unsettled_vddr_fails():
    with pytest.raises(MeasurementError):
        buffer.settled_vddr(settling_waves(5.0), 0.1e-9)


def test_settling_time_follows_the_time_constant():
    # 20 mV decays to the 0.25 mV margin after ln(80) time constants, 0.66 ns here.
    settle = buffer.settling_time(settling_waves(20.0))
    assert 0.66e-9 < settle < 0.66e-9 + 2 / 8e9 + 1 / 8e9
    assert buffer.settling_time(settling_waves(0.0)) == buffer.SEED_SETTLE
