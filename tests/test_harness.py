import csv
import json
import os
import subprocess
import sys
import types

import pytest

from wenlix import model, scenarios, spice

ROOT = spice.ROOT
HARNESS = ROOT / "build" / "harness" / "wenlix_harness"
PLANT = ROOT / "tests" / "cases" / "plant_typical.json"

sys.path.insert(0, str(ROOT / "benches"))
import logic  # noqa: E402


@pytest.fixture(scope="module")
def harness():
    result = subprocess.run(["make", "--no-print-directory", "harness"], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    assert HARNESS.exists()
    return HARNESS


def run(harness, *arguments, folder=None):
    environment = dict(os.environ, OMP_NUM_THREADS="1", OPENBLAS_NUM_THREADS="1")
    return subprocess.run([str(harness), *map(str, arguments)], cwd=folder or ROOT,
                          capture_output=True, text=True, env=environment, timeout=600)


# HARNESS

def test_lock_from_enable_n32(harness, tmp_path):
    trace = tmp_path / "trace.csv"
    result = run(harness, "--params", PLANT, "--ratio", 32, "--seed", 1,
                 "--case", "lock_from_enable", "--trace", trace)
    assert result.returncode == 0, result.stderr
    checks, figures, error = logic.parse_output(result.stdout)
    assert error is None
    passed = {name: ok for name, ok, _ in checks}
    # the ring sits at exactly 32 reference periods and the logic counts 128 divider edges
    assert passed["ring_at_n"] and passed["count"] and passed["lock_on_harmonic"]
    assert 2.0 < float(figures["lock_us"]) < 5.0
    assert int(figures["band"]) in range(16) and 0 <= int(figures["code"]) <= 1023
    assert int(figures["status"], 16) & 0x10

    with open(trace) as handle:
        rows = list(csv.DictReader(handle))
    assert list(rows[0])[:8] == ["cycle", "time_us", "band", "code", "phase_error_ps",
                                 "inject_en", "locked", "state"]
    assert len(rows) == int(figures["cycles"])
    step = float(rows[101]["time_us"]) - float(rows[100]["time_us"])
    assert step == pytest.approx(0.004, abs=1e-6)
    locked = [int(row["cycle"]) for row in rows if row["locked"] == "1"]
    assert locked[0] * 0.004 == pytest.approx(float(figures["lock_us"]), abs=0.05)


def test_reference_stop_and_return(harness, tmp_path):
    """Strobes only while the reference runs, and the ring advanced over every second of it."""
    result = run(harness, "--params", PLANT, "--ratio", 16, "--seed", 6, "--case", "reference_stop",
                 "--plant", "tests.cases.recording_plant.Plant", folder=tmp_path)
    assert result.returncode == 0, result.stderr
    checks, figures, error = logic.parse_output(result.stdout)
    assert error is None
    calls = json.loads((tmp_path / "plant_calls.json").read_text())
    cycles = int(figures["cycles"])
    stopped = 8 * 250
    assert calls["strobes"] == cycles - stopped
    periods = [duration for duration in calls["advances"] if duration > 3.9e-9]
    returns = sorted(duration for duration in calls["advances"] if duration <= 3.9e-9)
    assert len(periods) == cycles
    assert all(duration == pytest.approx(4e-9, rel=1e-12) for duration in periods)
    # returns at one to seven eighths of a 250 ps ring period
    assert len(returns) == 7
    steps = [later - earlier for earlier, later in zip(returns, returns[1:])]
    assert returns[0] == pytest.approx(250e-12 / 8, rel=0.02)
    assert all(step == pytest.approx(returns[0], rel=0.05) for step in steps)


def test_crossing_wait_lands_after_the_offset_has_left(harness, tmp_path):
    """At 24 ps a cycle the wait overshoots, goes back at half the step, and injects only
    after a strobe that saw the window with the DAC back at the checked code."""
    result = run(harness, "--params", PLANT, "--ratio", 32, "--seed", 17, "--case",
                 "crossing_step_24ps", "--plant", "tests.cases.strobe_plant.Plant", folder=tmp_path)
    assert result.returncode == 0, result.stderr
    checks, figures, error = logic.parse_output(result.stdout)
    assert error is None and all(passed for _, passed, _ in checks), checks
    assert float(figures["landing_outside_ps"]) == 0.0

    strobes = json.loads((tmp_path / "strobes.json").read_text())
    first = next(index for index, strobe in enumerate(strobes) if strobe["inject_en"])
    checked = strobes[first]["code"]
    confirm = strobes[first - 3]
    assert confirm["sample"] and confirm["crossing"]
    assert all(strobe["code"] == checked for strobe in strobes[first - 2:first + 1])

    # The wait follows the beat check, which holds the checked code for at least 36 strobes.
    # Its offsets, in the order the DAC held them, halve at each change of sign.
    held = [strobe["code"] == checked for strobe in strobes[:first]]
    start = max(index for index in range(36, first) if all(held[index - 36:index]))
    offsets = []
    for strobe in strobes[start:first]:
        offset = strobe["code"] - checked
        if offset and (not offsets or offset != offsets[-1]):
            offsets.append(offset)
    assert len(offsets) >= 2, offsets
    assert all((earlier > 0) != (later > 0) and abs(later) == max(abs(earlier) // 2, 1)
               for earlier, later in zip(offsets, offsets[1:])), offsets


def test_garbled_params_fail(harness, tmp_path):
    garbled = tmp_path / "garbled.json"
    garbled.write_text(PLANT.read_text()[:500])
    result = run(harness, "--params", garbled, "--ratio", 32, "--case", "lock_from_enable")
    assert result.returncode != 0
    assert "failures =" not in result.stdout

    missing = run(harness, "--params", tmp_path / "none.json", "--ratio", 32,
                  "--case", "lock_from_enable")
    assert missing.returncode != 0


def test_plant_rejects_a_table_that_falls(harness, tmp_path):
    params = scenarios.load_params(PLANT)
    params["band_hz"][3] = params["band_hz"][3][::-1]
    bad = tmp_path / "falling.json"
    bad.write_text(json.dumps(params))
    result = run(harness, "--params", bad, "--ratio", 32, "--case", "lock_from_enable")
    assert result.returncode != 0


def test_unknown_case_fails(harness):
    result = run(harness, "--params", PLANT, "--ratio", 32, "--case", "no_such_case")
    assert result.returncode != 0
    assert "no_such_case" in result.stderr


def test_bad_options_fail(harness):
    assert run(harness, "--params", PLANT, "--case", "lock_from_enable").returncode != 0
    assert run(harness, "--params", PLANT, "--ratio", 40, "--case",
               "lock_from_enable").returncode != 0
    assert run(harness, "--params", PLANT, "--ratio", 32, "--post", 3, "--case",
               "lock_from_enable").returncode != 0


# SCENARIOS AND BENCH PARSING

def test_load_params_rejects_garbled(tmp_path):
    path = tmp_path / "garbled.json"
    path.write_text("{\"fref_hz\": 250e6, ")
    with pytest.raises(ValueError):
        scenarios.load_params(path)
    path.write_text("[1, 2, 3]")
    with pytest.raises(ValueError):
        scenarios.load_params(path)
    with pytest.raises(FileNotFoundError):
        scenarios.load_params(tmp_path / "missing.json")


def test_case_table():
    names = {run.name for run in scenarios.BENCH_RUNS}
    assert names <= set(scenarios.CASES)
    assert len(scenarios.BENCH_RUNS) >= 6
    with pytest.raises(KeyError):
        scenarios.case("no_such_case", 32, 1, 1)
    assert scenarios.case("lock_from_enable", 16, 4, 1).post == 2
    for plant in (None, "ss_0p665v_125c", "ff_0p735v_m40c"):
        band_gap = {run.ratio for run in scenarios.BENCH_RUNS
                    if run.name == "band_gap_step" and run.plant == plant}
        assert band_gap == set(range(16, 33))
    steps = {run.name for run in scenarios.BENCH_RUNS if run.name.startswith("crossing_step_")}
    assert steps == {f"crossing_step_{step}ps" for step in (4, 8, 12, 16, 20, 24)}


def test_run_names_and_plants():
    labels = [scenarios.run_name(run.name, run.ratio, run.post, run.plant)
              for run in scenarios.BENCH_RUNS]
    assert len(labels) == len(set(labels))
    assert scenarios.run_name("band_gap_step", 31, 1) == "band_gap_step_n31"
    assert scenarios.run_name("band_gap_step", 31, 2, "ss_0p665v_125c") == \
        "band_gap_step_n31_post2_ss_0p665v_125c"
    default = ROOT / "elsewhere.json"
    assert logic.run_params(scenarios.Run("settle", 32, 1, 1), default) == default
    corner = logic.run_params(scenarios.Run("band_gap_step", 20, 1, 12, "ff_0p735v_m40c"), default)
    assert corner == ROOT / "wenlix" / "plants" / "ff_0p735v_m40c.json"
    for plant in scenarios.CORNER_PLANTS:
        params = scenarios.load_params(ROOT / "wenlix" / "plants" / f"{plant}.json")
        assert params["corner"] == plant


def test_listed_misses_name_runs_and_checks():
    labels = {scenarios.run_name(run.name, run.ratio, run.post, run.plant)
              for run in scenarios.BENCH_RUNS}
    for label, (checks, reason) in scenarios.LISTED_MISSES.items():
        assert label in labels
        assert checks and all(isinstance(check, str) for check in checks)
        assert len(reason) > 40


def test_split_failures():
    listed = {"case_a": (("first_lock",), "slow start"),
              "case_b": (("band_moved", "ring_at_n"), "no band to move to")}
    assert logic.split_failures("case_a", ["first_lock"], listed) == ([], ["first_lock"])
    assert logic.split_failures("case_a", ["flag_held", "first_lock"], listed) == \
        (["flag_held"], ["first_lock"])
    assert logic.split_failures("case_b", ["ring_at_n", "band_moved"], listed) == \
        ([], ["ring_at_n", "band_moved"])
    assert logic.split_failures("case_c", ["first_lock"], listed) == (["first_lock"], [])
    assert logic.split_failures("case_b", [], listed) == ([], [])


def test_crossing_step_respaces_the_wait_codes():
    params = scenarios.load_params(PLANT)
    case = scenarios.case("crossing_step_12ps", 32, 1, 1)
    params = case.plant_params(params)
    assert params["crossing_high_ps"] - params["null_ps"] == pytest.approx(23.0)

    class Bench:
        plant = model.Plant(params, 1)

    case.bench = Bench()
    case.checked = 400
    row = list(Bench.plant.table[4])
    case.respace(4, -6)
    spaced = Bench.plant.table[4]
    step_hz = 12e-12 * params["fref_hz"] * row[400]
    assert spaced[406] - spaced[400] == pytest.approx(step_hz)
    assert spaced[400] - spaced[397] == pytest.approx(step_hz / 2)
    assert spaced[400] == row[400]
    assert all(low < high for low, high in zip(spaced, spaced[1:]))
    assert spaced[500] - spaced[406] == pytest.approx(row[500] - row[406])


def test_scaled_table():
    params = scenarios.load_params(PLANT)
    doubled = scenarios.scaled(params, 2.0)
    assert doubled["band_hz"][5][2] == 2 * params["band_hz"][5][2]
    assert params["band_hz"][5][2] == scenarios.load_params(PLANT)["band_hz"][5][2]
    middle = scenarios.table_frequency(params, 4, 384)
    assert middle == pytest.approx((params["band_hz"][4][1] + params["band_hz"][4][2]) / 2)


def test_parse_output():
    good = "check a pass: x\ncheck b FAIL: y\nlock_us = 3.2\nfailures = 1\n"
    checks, figures, error = logic.parse_output(good)
    assert error is None and checks == [("a", True, "x"), ("b", False, "y")]
    assert figures["lock_us"] == "3.2"
    assert logic.parse_output(good.replace("failures = 1", "failures = 0"))[2]
    assert logic.parse_output(good.replace("failures = 1", "failures = x"))[2]
    assert logic.parse_output("lock_us = 3.2\nfailures = 0\n")[2]
    assert logic.parse_output("")[2]
    assert logic.parse_output(good, returncode=2, stderr="error: boom")[2] == "error: boom"
    extra = logic.parse_output(good + "landing_ps = 21.300\n")[1]
    assert extra["landing_ps"] == "21.300"


def test_correction_slope():
    errors = [-60.0 + 5.0 * index for index in range(25)]
    # slope 0.8 around a zero at 12 ps, a shallower reversed one near the other crossing
    corrections = [-0.8 * (e - 12.0) if abs(e - 12.0) < 40 else 0.3 * (e - 12.0) for e in errors]
    injection = {"period_ps": 125.0, "error_ps": errors, "correction_ps": corrections}
    assert scenarios.correction_slope(injection, 18.0) == pytest.approx(0.8)
    flat = dict(injection, correction_ps=[1.0] * len(errors))
    with pytest.raises(ValueError):
        scenarios.correction_slope(flat, 18.0)


class SteppedBench:
    """A stand-in bench for the band-gap step: each reference step drops locked for DROP_CYCLES
    cycles while the band stays, and the band moves at step MOVE_AT."""

    def __init__(self, drop_cycles, move_at):
        self.drop_cycles = drop_cycles
        self.move_at = move_at
        self.cycle = 0
        self.reference_hz = 250e6
        self.band = 4
        self.code = 600
        self.steps = 0
        self.unlocked_until = 0
        self.plant = types.SimpleNamespace(ring_cycles=0, phase_error_s=0.0, frequency_hz=8e9)

    @property
    def time_s(self):
        return self.cycle / 250e6

    @property
    def locked(self):
        return self.cycle >= self.unlocked_until

    @property
    def state(self):
        return scenarios.STATE["locked"] if self.locked else scenarios.STATE["track"]

    @property
    def status(self):
        return 0

    def write(self, address, value):
        pass

    def step(self, count=1):
        self.cycle += count
        self.plant.ring_cycles += 31 * count

    def set_reference_hz(self, frequency):
        self.reference_hz = frequency
        self.steps += 1
        if self.steps == self.move_at:
            self.band -= 1
            self.unlocked_until = self.cycle + 500
        elif self.drop_cycles:
            self.unlocked_until = self.cycle + 10 + self.drop_cycles


def band_gap_step(drop_cycles):
    case = scenarios.BandGapStep(31, 0, 12)
    case.params = {"width": 3}
    case.bench = SteppedBench(drop_cycles, move_at=5)
    case.body()
    return {check.name: check for check in case.checks}, case.figures


def test_band_gap_step_counts_flag_drops():
    checks, figures = band_gap_step(drop_cycles=130)
    assert not checks["flag_held"].passed
    assert "at 6 steps" in checks["flag_held"].detail and "first at step 1" in checks["flag_held"].detail
    assert figures["flag_drops"] == 6 and figures["steps"] == 7
    assert checks["band_moved"].passed and checks["each_step_locks"].passed

    checks, figures = band_gap_step(drop_cycles=0)
    assert checks["flag_held"].passed and figures["flag_drops"] == 0
    assert figures["band_move_relock_us"] == pytest.approx(2.0)

# BAND CHOICE AND RAIL MOVES

def test_band_edge_scaling_top():
    case = scenarios.case("band_top_edge", 20, 1, 1)
    params = case.plant_params(None)
    target = 20 * params["fref_hz"]
    # band 5 tops out at 4.80 GHz before scaling, nearer 5 GHz than band 4's 5.45 GHz
    assert (case.band, case.neighbour) == (5, 4)
    assert params["band_hz"][5][-1] == pytest.approx(0.999 * target)
    assert params["band_hz"][4][0] < target < params["band_hz"][4][-1]
    # the steered band's mid code lands on the target during the band search
    assert case.steer * scenarios.table_frequency(params, 5, 512) == pytest.approx(target)
    assert case.steer > 1


def test_band_edge_scaling_bottom():
    case = scenarios.case("band_bottom_edge", 20, 1, 1)
    params = case.plant_params(None)
    target = 20 * params["fref_hz"]
    assert case.neighbour == case.band + 1
    assert params["band_hz"][case.band][0] == pytest.approx(1.001 * target)
    assert params["band_hz"][case.neighbour][0] < target < params["band_hz"][case.neighbour][-1]
    assert case.steer < 1


def test_band_edge_rejects_a_plant_without_cover(tmp_path, monkeypatch):
    params = scenarios.load_params(PLANT)
    # bands a factor of 2 apart leave gaps that no neighbour covers
    params["band_hz"] = [[2.0 ** (8 - band) * 1e9 * (1 + 0.1 * k) for k in range(5)]
                         for band in range(16)]
    (tmp_path / "gapped.json").write_text(json.dumps(params))
    monkeypatch.setattr(scenarios, "PLANTS", tmp_path)
    case = scenarios.case("band_top_edge", 20, 1, 1)
    case.corner = "gapped"
    with pytest.raises(ValueError):
        case.plant_params(None)
    case.corner = "missing"
    with pytest.raises(FileNotFoundError):
        case.plant_params(None)
    with pytest.raises(ValueError):
        scenarios.BandEdge("middle", 20, 0, 1)


def test_band_edge_beat_start_offset():
    case = scenarios.case("band_top_edge", 20, 1, 1)
    case.neighbour = 3

    class Plant:
        table = {3: [5.0e9 + 1e6 * code for code in range(1024)]}

    class Bench:
        plant = Plant()
        reference_hz = 250e6

    case.bench = Bench()
    # a move window near the target starts the pair, and its next code lies 16 LSB away
    case.move_code, case.beat_code = 240, 224
    assert case.beat_start_offset_hz() == pytest.approx(240e6)
    case.move_code, case.beat_code = 240, 256
    assert case.beat_start_offset_hz() == pytest.approx(240e6)
    # a fresh start at a shifted code
    case.move_code, case.beat_code = 240, 100
    assert case.beat_start_offset_hz() == pytest.approx(100e6)
    Bench.reference_hz = 255e6
    assert case.beat_start_offset_hz() == pytest.approx(0.0)
    case.move_code, case.beat_code = 240, 400
    assert case.beat_start_offset_hz() == pytest.approx(300e6)


def test_wrong_band_plant_tops_out_at_7960():
    case = scenarios.case("wrong_band_ss_7960", 20, 1, 6)
    params = case.plant_params(None)
    assert max(row[-1] for row in params["band_hz"]) == pytest.approx(7.96e9)
    assert params["band_hz"][4][-1] < 5e9 < params["band_hz"][3][-1]
    assert params["corner"] == "ss_0p665v_125c"


def test_band_edge_runs_cover_every_n():
    for side in ("top", "bottom"):
        ratios = {run.ratio for run in scenarios.BENCH_RUNS if run.name == f"band_{side}_edge"}
        assert ratios == set(range(16, 33))
    assert scenarios.Run("wrong_band_ss_7960", 20, 1, 6) in scenarios.BENCH_RUNS


def test_wrong_band_reproduction_locks(harness, tmp_path):
    result = run(harness, "--params", PLANT, "--ratio", 20, "--seed", 6,
                 "--case", "wrong_band_ss_7960", folder=tmp_path)
    assert result.returncode == 0, result.stderr
    checks, figures, error = logic.parse_output(result.stdout)
    assert error is None
    assert all(passed for _, passed, _ in checks), checks
    assert float(figures["chosen_band"]) == 3
    assert float(figures["lock_us"]) < 5.0


def test_beat_search_leaves_a_flat_band_top(harness, tmp_path):
    # Band 12 at ff with doubled wire load tops out at 6.09 GHz, and the DAC search for
    # N = 24 ended at code 928, 61 MHz fast, where 32 LSB move the ring only 10 MHz. The beat
    # search once read that pair as a straddle and wandered until its time-out.
    plant = ROOT / "tests" / "cases" / "plant_ff_doubled_wire.json"
    result = run(harness, "--params", plant, "--ratio", 24, "--seed", 105, "--case",
                 "ratio_change", folder=tmp_path)
    assert result.returncode == 0, result.stderr
    checks, figures, error = logic.parse_output(result.stdout)
    assert error is None
    assert all(passed for _, passed, _ in checks), checks
    assert float(figures["lock_us"]) < 5.0
