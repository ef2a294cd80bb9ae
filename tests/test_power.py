import importlib.util
import pathlib

import numpy as np
import pytest

from wenlix import measure, power, spice
from wenlix.measure import MeasurementError

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
PERIOD = 4e-9


def load_bench():
    spec = importlib.util.spec_from_file_location("power_bench", ROOT / "benches" / "power.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def core_top():
    return power.split_top((ROOT / "spice" / "wenlix_core.sp").read_text(),
                           spice.cells_netlist())


def uneven_time(stop, points=4001, seed=3):
    """A time axis with uneven steps, as the solver gives."""
    steps = np.random.default_rng(seed).uniform(0.2, 1.8, points)
    time = np.concatenate([[0], np.cumsum(steps)]) * stop / np.sum(steps)
    time[-1] = stop
    return time


# AVERAGE OVER WHOLE CYCLES

def test_mean_of_sine_over_whole_cycles():
    time = uneven_time(5 * PERIOD)
    signal = 2.0 + 1.5 * np.sin(2 * np.pi * time / PERIOD + 0.4)
    mean = power.window_mean(time, signal, 0.3 * PERIOD, 2.3 * PERIOD, PERIOD)
    assert mean == pytest.approx(2.0, abs=2e-4)


def test_mean_of_pulse_train_is_its_duty_times_height():
    time = np.linspace(0, 4 * PERIOD, 40001)
    signal = np.where((time % PERIOD) < PERIOD / 4, 3.0, 0.0)
    mean = power.window_mean(time, signal, 0.5 * PERIOD, 3.5 * PERIOD, PERIOD)
    assert mean == pytest.approx(0.75, rel=2e-3)


def test_window_of_a_part_cycle_fails():
    time = uneven_time(5 * PERIOD)
    signal = np.sin(2 * np.pi * time / PERIOD)
    with pytest.raises(MeasurementError, match="whole number"):
        power.window_mean(time, signal, 0.0, 2.5 * PERIOD, PERIOD)


def test_window_shorter_than_a_cycle_fails():
    with pytest.raises(MeasurementError):
        power.whole_cycles(0.0, 0.2 * PERIOD, PERIOD)


def test_whole_cycles_counts():
    assert power.whole_cycles(1e-9, 1e-9 + 3 * PERIOD, PERIOD) == 3
    with pytest.raises(MeasurementError):
        power.whole_cycles(0.0, PERIOD, 0.0)


def test_window_outside_the_run_fails():
    time = np.linspace(0, 2 * PERIOD, 101)
    with pytest.raises(MeasurementError, match="outside"):
        power.window_mean(time, np.ones_like(time), PERIOD, 3 * PERIOD, PERIOD)


def test_garbled_signal_fails():
    time = np.linspace(0, 2 * PERIOD, 101)
    signal = np.ones_like(time)
    signal[40] = np.nan
    with pytest.raises(MeasurementError):
        power.window_mean(time, signal, 0.0, PERIOD, PERIOD)
    with pytest.raises(MeasurementError):
        power.window_mean(time, signal[:-1], 0.0, PERIOD, PERIOD)


# SPLIT TOP

def test_every_block_gets_its_own_supply():
    deck, blocks = core_top()
    instances = {block["instance"]: block for block in blocks}
    assert {"pulse", "dac", "ring", "flop", "crossing", "divider", "post",
            "buffer"} <= set(instances)
    assert instances["buffer"]["supply"] == "Vdd_buffer"
    assert instances["buffer"]["branch"] is None
    assert instances["ring"]["supply"] is None
    assert instances["flop"]["group"] == instances["crossing"]["group"] == "sense_flops"
    assert "Vr_dac vddr_dac vddr 0" in deck
    assert "Vr_divider vddr vddr_divider 0" in deck
    for line in deck:
        words = line.split("$")[0].split()
        if words and words[0][0] in "XN":
            assert "vdd" not in words[1:] and "vddr" not in words[1:]


def test_ring_node_dummies_are_charged_to_the_ring():
    deck, blocks = core_top()
    dummies = [line.split() for line in deck if line.startswith("Ndummy")]
    gates = [words for words in dummies if words[0].startswith("Ndummy_in")]
    assert gates and all("vddr_core_devices" in words for words in gates)
    pairs = [words for words in dummies if words[0].startswith("Ndummy_pair")]
    assert pairs and all("vdd_core_devices" in words for words in pairs)
    assert all("vdd" not in words and "vddr" not in words for words in dummies)
    assert any("vdd_core_devices" in words for words in dummies)
    assert blocks[-1]["group"] == "ring_header"
    assert blocks[-1]["supply"] == "Vdd_core_devices"
    assert blocks[-1]["branch"] == "Vr_core_devices"


def test_core_without_its_subcircuit_fails():
    with pytest.raises(MeasurementError, match="wenlix_core"):
        power.split_top("* nothing here\n", spice.cells_netlist())


def test_instance_of_an_unknown_cell_fails():
    core = ".subckt wenlix_core a vdd vss\nXodd a vdd vss odd_cell\n.ends\n"
    with pytest.raises(MeasurementError, match="odd_cell"):
        power.split_top(core, ".subckt odd_cell a vdd vss\n.ends\n")


def test_instance_with_a_missing_net_fails():
    core = ".subckt wenlix_core a vdd vss\nXbuffer a vdd vss output_buffer\n.ends\n"
    with pytest.raises(MeasurementError, match="nets"):
        power.split_top(core, spice.cells_netlist())


def test_core_device_on_vdd_outside_a_block_fails():
    core = ".subckt wenlix_core a vdd vss\nCodd a vdd 1f\n.ends\n"
    with pytest.raises(MeasurementError, match="Codd"):
        power.split_top(core, spice.cells_netlist())


# SHARES

# Mean currents in mA: each block's vdd supply and vddr branch.
SUPPLY_MA = {"pulse": 0.3, "dac": 5.2, "flop": 0.05, "crossing": 0.07, "divider": 1.1,
             "post": 0.25, "buffer": 2.9, "core_devices": 0.02}
BRANCH_MA = {"ring": 4.1, "flop": 0.11, "crossing": 0.13, "divider": 0.2, "post": 0.15,
             "core_devices": 0.01}


def share_waves(blocks, stray_ma=0.0):
    time = uneven_time(3 * PERIOD)
    ripple = 1 + 0.8 * np.sin(2 * np.pi * time / PERIOD)
    waves = {"time": time}
    output = sum(BRANCH_MA.values()) + stray_ma
    for block in blocks:
        name = block["instance"]
        if block["supply"]:
            waves[f"i({block['supply']})"] = -1e-3 * SUPPLY_MA[name] * ripple
        if block["branch"]:
            value = output if name == "dac" else BRANCH_MA[name]
            waves[f"i({block['branch']})"] = 1e-3 * value * ripple
    return waves


def test_shares_known_currents():
    _, blocks = core_top()
    groups, total, added = power.shares(share_waves(blocks), blocks, 0.7, 0.0, 3 * PERIOD,
                                        PERIOD)
    expected = {"ring_header": 0.7 * (5.2 - 4.7 + 4.1 + 0.01 + 0.02), "sense_flops": 0.7 * 0.36,
                "feedback_divider": 0.7 * 1.3, "post_divider": 0.7 * 0.4,
                "pulse_generator": 0.7 * 0.3, "output_buffer": 0.7 * 2.9}
    assert groups == pytest.approx(expected, rel=1e-3)
    assert total == pytest.approx(0.7 * 9.89, rel=1e-3)
    assert added == pytest.approx(total, rel=1e-6)


def test_shares_that_miss_the_total_fail():
    _, blocks = core_top()
    with pytest.raises(MeasurementError, match="add up"):
        power.shares(share_waves(blocks, stray_ma=0.2), blocks, 0.7, 0.0, 3 * PERIOD, PERIOD)


def test_shares_with_a_missing_current_fail():
    _, blocks = core_top()
    waves = share_waves(blocks)
    del waves["i(Vdd_buffer)"]
    with pytest.raises(MeasurementError, match="Vdd_buffer"):
        power.shares(waves, blocks, 0.7, 0.0, 3 * PERIOD, PERIOD)


# LOCK AND SETTLING

def test_cycle_counts():
    reference = np.arange(3) * PERIOD
    ring = np.arange(64) * PERIOD / 32 + 1e-12
    assert list(power.cycle_counts(ring, reference)) == [32, 32]
    assert list(power.cycle_counts(np.append(ring, 1.5 * PERIOD + 2e-12),
                                   reference)) == [32, 33]


def test_interval_means_of_a_ramp():
    time = np.linspace(0, 3 * PERIOD, 3001)
    means = power.interval_means(time, time / PERIOD, [0.0, PERIOD, 2 * PERIOD], PERIOD / 2)
    assert means == pytest.approx([0.25, 1.25, 2.25], rel=1e-6)


def test_settling_reads_from_the_given_cycle():
    means = [0.50, 0.598, 0.6004, 0.6]
    assert power.settling(means, 1) == pytest.approx(0.002)
    assert power.settling(means, 2) == pytest.approx(0.0004)
    with pytest.raises(MeasurementError):
        power.settling(means, 3)


def test_strobe_error_is_positive_for_a_late_ring():
    ring = np.array([1.0e-9, 1.125e-9, 1.25e-9])
    errors = power.strobe_errors(ring, [1.122e-9, 1.252e-9])
    assert errors == pytest.approx([3e-12, -2e-12])


# BENCH

def test_code_for_reads_the_parabola():
    bench = load_bench()
    codes = (256, 512, 768)
    frequencies = [7.0e9 + 2.5e6 * code - 1.0e3 * code ** 2 for code in codes]
    assert bench.code_for(frequencies, codes, 8.0e9) == pytest.approx(500.0, abs=0.05)
    assert bench.code_for(frequencies, codes, 8.4e9) is None
    assert bench.code_for(frequencies, codes, 7.5e9) is None
    with pytest.raises(MeasurementError):
        bench.code_for([frequencies[0], frequencies[2], frequencies[1]], codes, 8.0e9)


@pytest.mark.parametrize("case", ["power_short_row.txt", "power_garbled.txt"])
def test_garbled_output_fails(case):
    with pytest.raises(MeasurementError):
        measure.read_waves(CASES / case)


def test_failed_simulation_exits_non_zero(monkeypatch):
    bench = load_bench()

    def failing(folder, vdd):
        raise spice.SimulationError("deck.log: timestep too small")
    monkeypatch.setattr(bench, "tune", failing)
    assert bench.entry() == 1


def test_missing_output_exits_non_zero(monkeypatch, tmp_path):
    bench = load_bench()
    monkeypatch.setenv("WENLIX_RUNS", str(tmp_path))
    monkeypatch.setattr(bench, "tune", lambda folder, vdd: (4, 400, 0.6))

    def missing(folder, band, code, vddr, steps):
        return measure.read_waves(tmp_path / "out.txt"), [], np.arange(5) * PERIOD, 1e-10
    monkeypatch.setattr(bench, "locked_run", missing)
    assert bench.entry() == 1


def reference_times(text):
    line = next(line for line in text.splitlines() if line.startswith("Vref "))
    words = line[line.index("PWL(") + 4:line.rindex(")")].split()
    return np.array([float(word) for word in words[0::2]])


def test_locked_deck_reference_times_increase():
    bench = load_bench()
    top, _ = core_top()
    rises = [bench.CAL_EDGE, 2.1e-9, 6.1e-9]
    text = bench.deck("power_locked", top, 4, 400, 0.59, rises, 7e-9, ["v(ref)"], 25)
    times = reference_times(text)
    assert np.all(np.diff(times) >= 0) and np.count_nonzero(np.diff(times) == 0) == 0
    assert times[1] == pytest.approx(bench.CAL_EDGE - 10e-12)
    with pytest.raises(MeasurementError, match="overlaps"):
        bench.deck("power_locked", top, 4, 400, 0.59, [bench.CAL_EDGE, 0.4e-9], 7e-9,
                   ["v(ref)"], 25)
