import importlib.util
import pathlib

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

LOCKED = """check lock_time pass: 3.43 us against 5.0 us
check holds pass: locked and out_enable high for 1000 cycles
lock_us = 3.428
status = 0x0017
band = 2
code = 558
cycles = 2095
failures = 0
"""


def test_harness_output_is_read():
    lock_us, figures, failed = bench.parse_harness(LOCKED, "case")
    assert lock_us == 3.428
    assert figures["band"] == "2" and figures["code"] == "558"
    assert failed == []


def test_failed_checks_are_kept():
    text = LOCKED.replace("check holds pass", "check holds FAIL")
    assert bench.parse_harness(text, "case")[2] == [
        "holds FAIL: locked and out_enable high for 1000 cycles"]


def test_first_lock_of_a_change_case_is_kept():
    text = "check first_lock FAIL: 5.35 us against 5.0 us\n" + LOCKED
    assert bench.parse_harness(text, "case")[1]["first_lock_us"] == 5.35


def test_no_lock_reads_none():
    assert bench.parse_harness(LOCKED.replace("3.428", "none"), "case")[0] is None


@pytest.mark.parametrize("text", [
    "", LOCKED.replace("lock_us = 3.428\n", ""), LOCKED.replace("3.428", "3.4.2"),
    LOCKED.replace("3.428", "-1.0"), LOCKED.replace("code = 558\n", "")])
def test_garbled_harness_output_fails(text):
    with pytest.raises(bench.BenchError):
        bench.parse_harness(text, "case")


def test_worst_lock_in_both_orders():
    assert bench.worst_lock([("a", 3.1), ("b", 4.2)]) == (4.2, ["b"])
    assert bench.worst_lock([("b", 4.2), ("a", 3.1)]) == (4.2, ["b"])


def test_a_case_without_lock_gives_the_whole_wait():
    assert bench.worst_lock([("a", 3.1), ("b", None)]) == (bench.LOCK_WAIT_US, ["b"])
    with pytest.raises(bench.BenchError):
        bench.worst_lock([])


def test_lock_margin_against_the_limit():
    assert bench.LOCK_WAIT_US == 2 * bench.LOCK_LIMIT_US == 10.0
    assert bench.lock_margin_pct(5.0) == 0.0
    assert bench.lock_margin_pct(4.0) == pytest.approx(20.0)
    assert bench.lock_margin_pct(bench.LOCK_WAIT_US) == pytest.approx(-100.0)


def test_failing_harness_fails_the_run(tmp_path, monkeypatch):
    fake = tmp_path / "harness"
    fake.write_text("#!/bin/sh\necho 'error: no such case' >&2\nexit 2\n")
    fake.chmod(0o755)
    monkeypatch.setattr(bench, "HARNESS", fake)
    with pytest.raises(bench.BenchError, match="exited with 2"):
        bench.run_case(tmp_path / "plant.json", tmp_path, "lock_from_enable", 32, 1)


def test_harness_run_is_parsed(tmp_path, monkeypatch):
    fake = tmp_path / "harness"
    fake.write_text("#!/bin/sh\ncat <<'END'\n" + LOCKED + "END\n")
    fake.chmod(0o755)
    monkeypatch.setattr(bench, "HARNESS", fake)
    assert bench.run_case(tmp_path / "plant.json", tmp_path, "lock_from_enable", 32, 1)[0] == 3.428
    assert (tmp_path / "lock_from_enable_n32.log").exists()


# CPU BY PART

def test_ledger_charges_each_part_its_own_minutes():
    readings = iter([1.0, 3.5, 3.75, 9.75, 10.0])
    ledger = bench.Ledger(total=lambda: next(readings))
    assert ledger.close("ring table") == 2.5
    assert ledger.close("correction curve") == 0.25
    assert ledger.close("ring table") == 8.5
    assert ledger.close("lock runs") == 0.25
    assert ledger.line() == ("# CPU minutes by part: ring table 8.50, correction curve 0.25, "
                             "lock runs 0.25")


def test_fast_corner_takes_its_own_steps():
    assert bench.curve_steps("ff") == bench.FAST_STEPS == 70
    assert bench.curve_steps("tt") == bench.curve_steps("ss") == bench.INJECTION_STEPS == 50
    assert bench.kick_steps("ff") == 100
    assert bench.kick_steps("tt") == bench.kick_steps("ss") == bench.KICK_STEPS == 50


# SAMPLER SETTLING

def flop_waves(window_before, window_measured, level_step=0.0):
    """Strobes every sampler period; the outputs' mean reaches the latch threshold a window
    after each rise, the window of the strobe before the measured one differing."""
    sampler = bench.sampler
    time = np.arange(0, sampler.FIRST_STROBE + sampler.PERIOD * 4, 0.1e-12)
    rises = sampler.FIRST_STROBE + sampler.PERIOD * np.arange(4)
    strobe = np.zeros_like(time)
    common = np.zeros_like(time)
    for index, rise in enumerate(rises):
        high = (time >= rise) & (time < rise + 50e-12)
        strobe[high] = 0.7
        window = window_before if index == sampler.WARMUP - 1 else window_measured
        ramp = (time >= rise) & (time < rise + 2 * window)
        common[ramp] = sampler.LATCH_THRESHOLD * (time[ramp] - rise) / window
    waves = {"time": time, "strobe0": strobe, "xflop0.out_l": common, "xflop0.out_r": common,
             "xflop0.left": np.full_like(time, 0.25), "xflop0.right": np.full_like(time, 0.25)}
    measured_strobe = (time >= rises[sampler.WARMUP]) & (time < rises[sampler.WARMUP] + 1e-10)
    waves["xflop0.left"] = np.where(measured_strobe, 0.25 + level_step, 0.25)
    return waves


def measured_flop(waves):
    sampler = bench.sampler
    start = sampler.FIRST_STROBE + sampler.PERIOD * sampler.WARMUP - sampler.PERIOD / 2
    nodes = {node: waves[f"xflop0.{node}"] for node in sampler.HELD}
    window, levels = sampler.integration_window(waves["time"], waves["strobe0"], nodes, 0.7,
                                                start)
    return {"window_ps": window * 1e12, "levels": levels}


@pytest.mark.parametrize("before, measured", [(20e-12, 18e-12), (18e-12, 20e-12)])
def test_flop_window_moved_in_either_direction(before, measured):
    waves = flop_waves(before, measured)
    moved_ps, moved_mv = bench.flop_settling(waves, measured_flop(waves), 0.7)
    assert moved_ps == pytest.approx(2.0, abs=0.01)
    assert moved_mv == pytest.approx(0.0, abs=1e-9)


def test_flop_level_step_is_read_in_millivolts():
    waves = flop_waves(20e-12, 20e-12, level_step=2e-3)
    moved_ps, moved_mv = bench.flop_settling(waves, measured_flop(waves), 0.7)
    assert moved_ps == pytest.approx(0.0, abs=0.01)
    assert moved_mv == pytest.approx(2.0, rel=0.01)


def test_flop_settling_without_a_held_node_fails():
    waves = flop_waves(20e-12, 20e-12)
    flop = measured_flop(waves)
    del waves["xflop0.out_r"]
    with pytest.raises(bench.measure.MeasurementError, match="out_r"):
        bench.flop_settling(waves, flop, 0.7)
