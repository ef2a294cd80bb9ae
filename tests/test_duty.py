import pathlib
import sys

import numpy as np
import pytest

from wenlix import duty, tuning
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


# duty_pct reads whole periods from a rise, node_duty the first period of either sense.
READERS = [(duty.duty_pct, 0.95e-9), (duty.node_duty, 0.5e-9)]


@pytest.mark.parametrize("read, stop", READERS)
def test_swapped_edges_read_the_complement(read, stop):
    time, signal = square(0.42)
    assert read(time, VDD - signal, 0.1e-9, stop, VDD) == pytest.approx(58.0, abs=0.1)


@pytest.mark.parametrize("read, stop", READERS)
@pytest.mark.parametrize("low, high, supply", [(0.05, 0.6, VDD), (0.0, 0.45, 0.5)])
def test_mid_swing_follows_the_levels(read, stop, low, high, supply):
    time, signal = square(0.45, low=low, high=high)
    assert read(time, signal, 0.1e-9, stop, supply) == pytest.approx(45.0, abs=0.1)


def test_flat_output_fails():
    time = np.linspace(0, 1e-9, 1001)
    with pytest.raises(MeasurementError):
        duty.duty_pct(time, np.full(time.size, 0.35), 0.1e-9, 0.95e-9, VDD)


def test_too_few_periods_fail():
    time, signal = square(0.5, periods=3)
    with pytest.raises(MeasurementError):
        duty.duty_pct(time, signal, 0.0, 3 * PERIOD, VDD)


def clock(shares, step=0.25e-12):
    """Clock whose high share in period k is SHARES[k]."""
    time = np.arange(0, len(shares) * PERIOD - step / 2, step)
    index = np.minimum(np.floor(time / PERIOD).astype(int), len(shares) - 1)
    share = np.asarray(shares)[index]
    phase = time - index * PERIOD
    rise = PERIOD * 0.1
    level = np.clip(0.5 + (phase - rise) / EDGE, 0, 1) * np.clip(
        0.5 - (phase - rise - share * PERIOD) / EDGE, 0, 1)
    return time, VDD * level


def alternating(first, second, periods=8):
    return clock([first, second] * (periods // 2))


def test_set_count_of_periods_from_the_first_rise():
    time, signal = alternating(0.44, 0.46)
    assert duty.duty_pct(time, signal, 0.0, 0.95e-9, VDD, periods=2) == pytest.approx(45.0,
                                                                                       abs=0.05)
    assert duty.duty_pct(time, signal, 0.0, 0.95e-9, VDD, periods=1) == pytest.approx(44.0,
                                                                                       abs=0.05)
    assert duty.duty_pct(time, signal, 0.1e-9, 0.95e-9, VDD, periods=1) == pytest.approx(
        46.0, abs=0.05)


def test_edges_bound_exactly_the_periods_asked():
    time, signal = square(0.5)
    level, rises = duty.edges(time, signal, 0.1e-9, 0.95e-9, VDD, periods=2)
    assert level == pytest.approx(VDD / 2)
    assert rises.size == 3
    assert rises[0] == pytest.approx(PERIOD * 1.1, abs=0.1e-12)
    assert np.diff(rises) == pytest.approx([PERIOD, PERIOD], abs=0.1e-12)


def test_set_count_needs_that_many_periods():
    time, signal = square(0.5)
    with pytest.raises(MeasurementError):
        duty.duty_pct(time, signal, 0.1e-9, 0.3e-9, VDD, periods=2)
    for periods in (0, 1.5):
        with pytest.raises(MeasurementError):
            duty.duty_pct(time, signal, 0.1e-9, 0.95e-9, VDD, periods=periods)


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


# MEANS OVER A WINDOW

def test_window_mean_reads_between_samples():
    time = np.arange(0, 1e-9, 10e-12)
    ramp = time * 1e9
    assert duty.window_means(time, ramp, 0.123e-9, 0.457e-9) == pytest.approx(0.29)
    both = duty.window_means(time, np.column_stack([ramp, np.full(time.size, 0.6)]),
                             0.123e-9, 0.457e-9)
    assert both == pytest.approx([0.29, 0.6])


def test_window_mean_outside_the_run_fails():
    time = np.arange(0, 1e-9, 10e-12)
    with pytest.raises(MeasurementError):
        duty.window_means(time, time, 0.5e-9, 1.5e-9)
    with pytest.raises(MeasurementError):
        duty.window_means(time, time[:-1], 0.1e-9, 0.5e-9)


# BENCH HELPERS

def test_reaching_code_follows_a_quadratic():
    def curve(code):
        return 7.0e9 + 3.0e6 * code - 1.0e3 * code ** 2

    codes = (0, 512, 1023)
    assert buffer.reaching_code(codes, [curve(code) for code in codes]) == 382
    assert buffer.reaching_code((0, 1023), (7.5e9, 8.5e9)) == 512
    assert buffer.reaching_code(codes, (8.1e9, 8.5e9, 9.0e9)) is None
    assert buffer.reaching_code(codes, (7.0e9, 7.5e9, 7.9e9)) is None


def test_reaching_code_takes_straight_lines_where_the_quadratic_turns():
    assert buffer.reaching_code((0, 512, 1023), (7.0e9, 8.9e9, 9.0e9)) == 269


def test_reaching_code_needs_a_rising_curve():
    with pytest.raises(MeasurementError):
        buffer.reaching_code((0, 512, 1023), (9.0e9, 8.5e9, 7.5e9))
    with pytest.raises(MeasurementError):
        buffer.reaching_code((0, 512), (7.5e9, 8.5e9, 9.0e9))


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


# SETTLED EDGES

def test_settled_edges_compare_whole_turns():
    pattern = [0.44, 0.46, 0.45, 0.45, 0.43, 0.47, 0.45, 0.45]
    time, signal = clock(pattern * 2)
    level, rises = duty.edges(time, signal, 0.0, 2e-9, VDD, periods=10)
    assert buffer.settled_edges(time, signal, level, rises, 2) == pytest.approx((0, 0),
                                                                                abs=1e-3)
    for late in (0.4504, 0.4496):
        time, signal = clock(pattern + [late] * 2 + pattern[2:])
        level, rises = duty.edges(time, signal, 0.0, 2e-9, VDD, periods=10)
        moved, _ = buffer.settled_edges(time, signal, level, rises, 2)
        assert moved == pytest.approx(100 * (late - 0.45) * 2 / 8, abs=2e-3)
    time, signal = clock(pattern + [0.452] * 2 + pattern[2:])
    level, rises = duty.edges(time, signal, 0.0, 2e-9, VDD, periods=10)
    with pytest.raises(MeasurementError):
        buffer.settled_edges(time, signal, level, rises, 2)


def test_settled_edges_need_a_turn_and_the_shift():
    time, signal = clock([0.45] * 12)
    level, rises = duty.edges(time, signal, 0.0, 1.5e-9, VDD, periods=9)
    with pytest.raises(MeasurementError):
        buffer.settled_edges(time, signal, level, rises, 2)


# SAVED STATES

def write_raw(path, names, values, flags="real", points=None):
    header = ["Title: * test", "Date: today", "Plotname: Transient Analysis", f"Flags: {flags}",
              f"No. Variables: {len(names)}", f"No. Points: {points or len(values)}",
              "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}"
               for index, name in enumerate(names)]
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode()
                     + np.asarray(values, dtype="<f8").tobytes())


RAW_NAMES = ["time", "v(ring0)", "v(vddr)", "v(xring.cb0_1)", "v(n.xpost.ni1p#di)", "v(band0)",
             "i(vdd)"]
RAW_VALUES = [[0.0, 0.0, 0.58, 0.1, 0.2, 0.7, -1e-3],
              [1e-12, 0.1, 0.59, 0.15, 0.25, 0.7, -2e-3],
              [2e-12, 0.2, 0.6, 0.2, 0.3, 0.7, -3e-3]]


def test_raw_file_reads_back(tmp_path):
    write_raw(tmp_path / "run.raw", RAW_NAMES, RAW_VALUES)
    names, values = buffer.read_raw(tmp_path / "run.raw")
    assert names == RAW_NAMES
    assert values == pytest.approx(np.array(RAW_VALUES))


@pytest.mark.parametrize("change", ["truncated", "complex", "count", "order", "missing"])
def test_bad_raw_file_fails(tmp_path, change):
    path = tmp_path / "run.raw"
    if change == "truncated":
        write_raw(path, RAW_NAMES, RAW_VALUES, points=4)
    elif change == "complex":
        write_raw(path, RAW_NAMES, RAW_VALUES, flags="complex")
    elif change == "count":
        write_raw(path, RAW_NAMES[:-1], np.array(RAW_VALUES)[:, :-1].tolist() + [[0.0] * 6])
    elif change == "order":
        write_raw(path, RAW_NAMES, RAW_VALUES[::-1])
    with pytest.raises(MeasurementError):
        buffer.read_raw(path)


def test_garbled_raw_header_fails(tmp_path):
    path = tmp_path / "run.raw"
    write_raw(path, RAW_NAMES, RAW_VALUES)
    path.write_bytes(path.read_bytes().replace(b"\t2\tv(vddr)", b"\tx\tv(vddr)"))
    with pytest.raises(MeasurementError):
        buffer.read_raw(path)


def test_state_holds_every_node_but_vddr_sources_and_internals(tmp_path):
    state = buffer.save_state(tmp_path, "run", RAW_NAMES, np.array(RAW_VALUES[-1]))
    assert state["vddr"] == pytest.approx(0.6)
    assert state["time"] == pytest.approx(2e-12)
    text = (tmp_path / state["file"]).read_text()
    assert text.split() == [".ic", "v(ring0)=0.200000", "v(xring.cb0_1)=0.200000"]
    assert buffer.node_columns(RAW_NAMES) == {"ring0": 1, "vddr": 2, "xring.cb0_1": 3,
                                              "band0": 5}


# MERGED DEVICES

CELLS = """.subckt header_dac g vddr vdd
Nu0_0 vddr g vdd vdd pmos_lvt l=60n nfin=1 $ one eighth of a unit
Nu0_1 vddr g vdd vdd pmos_lvt l=60n nfin=1 $ one eighth of a unit
Nu0_2 vddr g vdd vdd pmos_lvt l=60n nfin=1
Nu1_0 vddr h vdd vdd pmos_lvt l=60n nfin=1
Nbig vddr g vdd vdd pmos_lvt l=60n nfin=2
.ends
.subckt output_buffer in out vdd vss
Nb4pa out in vdd vdd pmos_lvt l=20n nfin=32 delvtrand=1e-3
Nb4pb out in vdd vdd pmos_lvt l=20n nfin=32 delvtrand=-1e-3
Nu0_9 vddr g vdd vdd pmos_lvt l=60n nfin=1
.ends
"""


def test_alike_parallel_devices_merge():
    text, devices = buffer.merged(CELLS)
    lines = text.splitlines()
    assert devices == 6
    assert lines[1] == "Nu0_0 vddr g vdd vdd pmos_lvt l=60n nfin=1 m=3 $ one eighth of a unit"
    assert not any(line.startswith(("Nu0_1", "Nu0_2")) for line in lines)
    assert all(" m=" not in line for line in lines if not line.startswith("Nu0_0"))
    assert [line.split()[0] for line in lines if line.startswith("N")] == [
        "Nu0_0", "Nu1_0", "Nbig", "Nb4pa", "Nb4pb", "Nu0_9"]


# RING SHIFTS AND VDDR FIT

def test_ring_shifts_sum_by_polarity():
    text = NETLIST.replace("nfin=144", "nfin=144 delvtrand=2.0e-03").replace(
        "nfin=96", "nfin=96 delvtrand=-5.0e-03").replace("nfin=2\n", "nfin=2 delvtrand=9e-3\n")
    assert buffer.ring_shifts(text) == pytest.approx((2e-3, -5e-3))
    assert buffer.ring_shifts(NETLIST) == (0.0, 0.0)


def test_prediction_follows_the_fit():
    def offset(pmos, nmos):
        return 1e-4 - 0.08 * pmos - 0.06 * nmos

    points = [(0.01, -0.02), (-0.015, 0.005), (0.02, 0.01), (0.0, -0.01)]
    values = [offset(*point) for point in points]
    assert buffer.predicted((0.005, 0.012), points, values) == pytest.approx(offset(0.005, 0.012))
    through_zero = [value - 1e-4 for value in values[:2]]
    assert buffer.predicted((0.005, 0.012), points[:2], through_zero) == pytest.approx(
        offset(0.005, 0.012) - 1e-4)
    assert buffer.predicted((0.005, 0.012), points[:1], values[:1]) == 0.0


# RING TABLE

def test_table_starts_at_the_probe_code_and_sweeps_from_the_slowest_band():
    plan = {3: [0], 4: [0, 512, 1023], 5: [1023]}
    segments = buffer.table_plan(plan, lambda band: 8e9)
    settles = [segment for segment in segments if segment.get("settle")]
    assert [segment["code"] for segment in settles] == list(buffer.TABLE_CODES)
    assert settles[0]["code"] == buffer.PROBE_CODE
    assert [segment["dwell"] for segment in settles] == list(buffer.TABLE_SETTLES)
    assert [segment["band"] for segment in settles] == [4, 5, 4]
    measured = [(segment["band"], segment["code"]) for segment in segments
                if not segment.get("settle")]
    assert measured == [(4, 512), (5, 1023), (4, 1023), (4, 0), (3, 0)]
    for index, segment in enumerate(segments[:-1]):
        if segment.get("settle"):
            assert segments[index + 1]["band"] == segment["band"]


def test_largest_step_of_vddr_comes_last_and_waits_longest():
    assert buffer.TABLE_CODES[-2:] in ((1023, 0), (0, 1023))
    assert buffer.TABLE_SETTLES[-1] == max(buffer.TABLE_SETTLES)


def test_deck_from_a_state_has_no_uic():
    setting = [{"band": 4, "code": 416, "dwell": 1e-9}]
    cold = buffer.deck("run", "cells.sp", setting, 2.5e-12, 0.59)
    warm = buffer.deck("run", "cells.sp", setting, 2.5e-12, 0.59, state="state.ic")
    assert " uic" in cold and "v(ring1)={vdd}" in cold
    assert " uic" not in warm and ".include state.ic" in warm and ".ic v(vddr)=0.590000" in warm
    for net in buffer.NETS:
        assert f"Cw_{net} {net} 0 {{0.15f*wire_scale*cap_scale}}" in warm
    stepped = buffer.deck("run", "cells.sp", setting + [{"band": 5, "code": 0, "dwell": 1e-9}],
                          2.5e-12, 0.59)
    assert "Vband0 band0 0 PWL(" in stepped and "tran 2.5000e-12 2.000000e-09" in stepped


# RING NODE DUTY

def test_node_duty_known_answer():
    time, signal = square(0.47)
    assert duty.node_duty(time, signal, 0.1e-9, 0.1e-9 + 1.5 * PERIOD, VDD) == pytest.approx(
        47.0, abs=0.1)


@pytest.mark.parametrize("offset", [0.0, 0.5])
def test_node_duty_from_either_edge(offset):
    # A window that opens on a fall reads the same period from its low half.
    time, signal = square(0.42)
    start = 0.1e-9 + offset * PERIOD
    assert duty.node_duty(time, signal, start, start + 1.5 * PERIOD, VDD) == pytest.approx(
        42.0, abs=0.1)


def test_node_duty_needs_a_whole_period():
    time, signal = square(0.5)
    with pytest.raises(MeasurementError, match="whole period"):
        duty.node_duty(time, signal, 0.1e-9, 0.1e-9 + 0.6 * PERIOD, VDD)


def test_node_duty_flat_node_fails():
    time = np.linspace(0, 1e-9, 1001)
    with pytest.raises(MeasurementError, match="swings"):
        duty.node_duty(time, np.full(time.size, 0.3), 0.1e-9, 0.9e-9, VDD)


def test_node_duty_garbled_input_fails():
    time, signal = square(0.5)
    with pytest.raises(MeasurementError):
        duty.node_duty(time, signal[:-1], 0.1e-9, 0.5e-9, VDD)
    garbled = signal.copy()
    garbled[100] = np.nan
    with pytest.raises(MeasurementError):
        duty.node_duty(time, garbled, 0.0, 0.5e-9, VDD)

