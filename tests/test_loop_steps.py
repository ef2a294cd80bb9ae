import json
import os
import pathlib
import subprocess
import sys

import numpy as np
import pytest

from wenlix import balance, core, scenarios, spice
from wenlix.measure import MeasurementError

ROOT = spice.ROOT
HARNESS = ROOT / "build" / "harness" / "wenlix_harness"
PLANT = ROOT / "tests" / "cases" / "plant_typical.json"

sys.path.insert(0, str(ROOT / "benches"))
import loop  # noqa: E402


def linear(beta, zero=0.0):
    return lambda error: -beta * (error - zero)


# STEP RECOVERY

def test_model_recovery_known_answer():
    rows = balance.model_recovery(linear(0.5, 3.0), 3.0, [10.0, -10.0], 3)
    # +10 ps: the error drops to -10 and each pulse takes back half of what is left.
    np.testing.assert_allclose(rows[0], [5.0, 2.5, 1.25])
    # -10 ps from the 1.25 ps still left of the first step
    np.testing.assert_allclose(rows[1], [-4.375, -2.1875, -1.09375])


def test_model_recovery_holds_the_settled_correction():
    # A curve offset by the held correction gives the same extra corrections.
    held = balance.model_recovery(lambda error: -0.8 * error - 4.0, 0.0, [10.0], 2)
    plain = balance.model_recovery(linear(0.8), 0.0, [10.0], 2)
    np.testing.assert_allclose(held, plain)


@pytest.mark.parametrize("settled, steps, pulses", [
    (float("nan"), [10.0], 3), (0.0, [], 3), (0.0, [10.0], 0), (0.0, [float("inf")], 2)])
def test_model_recovery_rejects_bad_input(settled, steps, pulses):
    with pytest.raises(MeasurementError):
        balance.model_recovery(linear(0.5), settled, steps, pulses)


def test_step_landings_are_where_the_model_meets_each_step():
    # The curve's aimed points must lie where the model reads its first pulse after each step:
    # a later reference edge meets the ring earlier, so +10 ps lands 10 ps below the null. A
    # slope of 1 takes each step back in one pulse, so every step starts from the null.
    seen = []
    full = linear(1.0, 18.0)

    def recording(error):
        seen.append(error)
        return full(error)

    balance.model_recovery(recording, 18.0, list(loop.STEP_PS), 1)
    landings = [18.0 + 1e12 * distance for distance in loop.step_landings()]
    np.testing.assert_allclose(seen[1:], landings)
    assert loop.step_landings()[0] < 0 < loop.step_landings()[1]


def test_step_corrections_less_the_held_one():
    corrections = [-1.0, -1.0, 7.0, 1.0, -1.0]
    np.testing.assert_allclose(balance.step_corrections(corrections, 2, -1.0, 3), [8, 2, 0])


@pytest.mark.parametrize("first, pulses", [(4, 3), (-1, 2)])
def test_step_corrections_outside_the_run(first, pulses):
    with pytest.raises(MeasurementError):
        balance.step_corrections([0.0] * 5, first, 0.0, pulses)


def test_step_agreement_exact():
    model = [[8.0, 1.6, 0.3], [-8.0, -1.6, -0.3]]
    assert balance.step_agreement(model, model) == pytest.approx(0.0)


def test_step_agreement_catches_twice_the_correction():
    model = np.array([[8.0, 1.6, 0.3], [-8.0, -1.6, -0.3]])
    assert balance.step_agreement(2 * model, model) == pytest.approx(100.0)
    assert balance.step_agreement(model, 2 * model) == pytest.approx(50.0)


def test_step_agreement_catches_a_swapped_sign():
    model = np.array([[8.0, 1.6, 0.3], [-8.0, -1.6, -0.3]])
    assert balance.step_agreement(-model, model) == pytest.approx(200.0)


def test_step_agreement_small_error():
    model = np.array([[10.0, 0.0], [-10.0, 0.0]])
    transistor = np.array([[9.0, 0.0], [-10.0, 1.0]])
    # rms difference sqrt(2 / 4), rms model sqrt(200 / 4)
    assert balance.step_agreement(transistor, model) == pytest.approx(10.0)


@pytest.mark.parametrize("transistor, model", [
    ([[1.0, 2.0]], [[1.0]]), ([[]], [[]]), ([[1.0, np.nan]], [[1.0, 2.0]]),
    ([[1.0, 2.0]], [[0.0, 0.0]])])
def test_step_agreement_rejects_garbled_input(transistor, model):
    with pytest.raises(MeasurementError):
        balance.step_agreement(transistor, model)


# SETTLING CHECK

def test_code_drift_of_a_settled_code():
    codes = [380] * 500 + [397, 398] * 128
    assert balance.code_drift(codes) == pytest.approx(0.0)


def test_code_drift_of_a_moving_code():
    # One LSB up half way through the last 256 cycles
    codes = [397] * 400 + [398] * 128
    assert balance.code_drift(codes) == pytest.approx(1.0)
    assert abs(balance.code_drift(codes)) > scenarios.SETTLED_LSB
    assert balance.code_drift([398] * 400 + [397] * 128) == pytest.approx(-1.0)


def test_code_drift_reads_only_the_tail():
    codes = list(range(300, 600)) + [450] * 256
    assert balance.code_drift(codes) == pytest.approx(0.0)


@pytest.mark.parametrize("codes, tail", [([1.0] * 100, 256), ([1.0] * 300, 255),
                                         ([[1.0] * 300], 256), ([np.nan] * 300, 256)])
def test_code_drift_rejects_short_or_garbled(codes, tail):
    with pytest.raises(MeasurementError):
        balance.code_drift(codes, tail)


def write_trace(path, rows, header="cycle,time_us,band,code,phase_error_ps,inject_en,locked,"
                                   "state,out_enable,fault"):
    path.write_text(header + "\n" + "".join(row + "\n" for row in rows))
    return path


def test_read_trace(tmp_path):
    path = write_trace(tmp_path / "trace.csv", ["1,0.004,4,397,1.5,1,0,6,0,0",
                                                "2,0.008,4,398,-0.5,1,0,6,0,0"])
    data = balance.read_trace(path)
    np.testing.assert_allclose(data["code"], [397, 398])
    np.testing.assert_allclose(data["phase_error_ps"], [1.5, -0.5])


@pytest.mark.parametrize("rows, header", [
    (["1,0.004,4,397,1.5,1,0,6,0,0", "2,0.008,4,398"], None),
    (["1,0.004,4,397,x,1,0,6,0,0", "2,0.008,4,398,1,1,0,6,0,0"], None),
    (["2,0.004,4,397,1,1,0,6,0,0", "1,0.008,4,398,1,1,0,6,0,0"], None),
    (["1,0.004,4,397,1,1,0,6,0,0"], None),
    (["1,0.004,4,397,1,1", "2,0.008,4,398,1,1"], "cycle,time_us,band,code,error,inject_en"),
])
def test_read_trace_rejects_garbled(tmp_path, rows, header):
    path = write_trace(tmp_path / "trace.csv", rows, *([header] if header else []))
    with pytest.raises(MeasurementError):
        balance.read_trace(path)


def test_read_trace_missing(tmp_path):
    with pytest.raises(MeasurementError):
        balance.read_trace(tmp_path / "none.csv")


# REFERENCE EDGES

def test_stepped_edges():
    edges, window_end, starts = loop.stepped_edges(1e-9)
    period = np.diff(edges)
    assert window_end == loop.LEAD_CYCLES + loop.HOLD_CYCLES
    assert starts == [window_end + 1, window_end + 1 + loop.STEP_PULSES]
    assert len(edges) == starts[-1] + loop.STEP_PULSES
    # Whole reference periods up to the window's end and between the steps
    np.testing.assert_allclose(period[:window_end], 4e-9, rtol=0, atol=1e-18)
    # The +10 ps step lengthens one cycle, the -10 ps step shortens one
    assert period[starts[0] - 1] == pytest.approx(4.01e-9, abs=1e-18)
    assert period[starts[1] - 1] == pytest.approx(3.99e-9, abs=1e-18)
    np.testing.assert_allclose(np.delete(period, [starts[0] - 1, starts[1] - 1]), 4e-9,
                               rtol=0, atol=1e-18)


def test_stepped_edges_after_the_entry():
    edges, window_end, starts = loop.stepped_edges(1e-9, loop.ENTRY_CYCLES)
    assert window_end == loop.ENTRY_CYCLES + loop.HOLD_CYCLES
    assert starts == [window_end + 1, window_end + 1 + loop.STEP_PULSES]
    assert len(edges) == starts[-1] + loop.STEP_PULSES


# ENTRY

def entry_waves(samples, codes):
    """Waves with one SAMPLES level and one driven code a reference cycle from 1 ns."""
    edges = 1e-9 + np.arange(len(codes)) * core.TREF
    time_axis = np.linspace(0.0, edges[-1] + core.TREF, 20000)
    cycle = np.clip(np.searchsorted(edges, time_axis, side="right") - 1, 0, len(codes) - 1)
    vdd = spice.corner_params()["vdd"]
    return {"time": time_axis, "sample": np.asarray(samples)[cycle] * vdd,
            "code": np.asarray(codes, dtype=float)[cycle]}, edges


def test_entry_check_reads_the_side_the_logic_took():
    waves, edges = entry_waves([0, 0, 1, 1, 0], [387, 387, 387, 387, 388])
    found = loop.entry_check(waves, edges, 387)
    assert list(found["samples"]) == [0, 0, 1] and found["side"] == 0
    waves, edges = entry_waves([1, 1, 0, 0, 1], [387, 387, 387, 386, 386])
    assert loop.entry_check(waves, edges, 387)["side"] == -1


@pytest.mark.parametrize("samples, codes", [
    ([0, 0, 1, 1, 0], [387, 387, 387, 386, 386]),   # high sample, lower start
    ([1, 1, 0, 0, 1], [387, 387, 387, 387, 387]),   # low sample, held start
    ([0, 0, 1, 1, 0], [387, 388, 387, 387, 387])])  # code moved while held
def test_entry_check_fails_where_the_logic_and_its_samples_disagree(samples, codes):
    waves, edges = entry_waves(samples, codes)
    with pytest.raises(MeasurementError):
        loop.entry_check(waves, edges, 387)


def test_entry_start_holds_the_code_nearest_the_boundary(monkeypatch):
    table = {"codes": [0, 256, 512, 768, 1023],
             "band_hz": np.array([[7.0e9, 7.6e9, 8.0e9, 8.3e9, 8.6e9]] * 16)}
    seen = {}

    def two_codes(folder, band, first, second, period, width, ratio, steps):
        seen["codes"] = (first, second)
        # 0.8 ps of walk a code at N = 32, the walk zero at code 514.4
        periods = {code: (125.0 - 0.025 * (code - 514.4)) * 1e-12 for code in (first, second)}
        return {"codes": {code: {"period": periods[code], "vddr": 0.59 + 1e-4 * code,
                                 "vddr_settled_mv": 0.001} for code in (first, second)},
                "plates_mv": {}, "from_uic_ns": (2.3, 6.4), "cpu": 30.0}

    monkeypatch.setattr(loop.injection, "two_codes", two_codes)
    curve = {"code": 500, "period_ps": 125.0 + 0.025 * 14.4}
    entry = loop.entry_start(None, 4, table, curve, 0.0, 100)
    assert seen["codes"][0] == 500
    assert entry["level"] == pytest.approx(514.4)
    assert entry["code"] == 514
    # A pulse at the null that pulls 2 ps earlier holds 2.5 codes slower, at 511.9
    entry = loop.entry_start(None, 4, table, curve, -2.0, 100)
    assert entry["level"] == pytest.approx(511.9)
    assert entry["code"] == 512
    assert entry["vddr"] == pytest.approx(0.59 + 1e-4 * 512)


def test_full_table_scales_the_other_bands():
    table = {"codes": [0, 400, 448, 1023], "bands": [4],
             "band_hz": np.array([[7.0e9, 7.9e9, 8.1e9, 9.0e9]]), "cpu": 1.0}
    calibration = {"bands": [3, 4, 5], "band_freqs": [9.0e9, 8.0e9, 8.0e9 / 1.125]}
    full = loop.full_table(table, calibration)
    assert full["band_hz"].shape == (16, 4)
    np.testing.assert_allclose(full["band_hz"][4], table["band_hz"][0])
    # The band step is 1/1.125, so band 6 is two steps slower and band 2 two faster
    np.testing.assert_allclose(full["band_hz"][6], table["band_hz"][0] / 1.125 ** 2)
    np.testing.assert_allclose(full["band_hz"][2], table["band_hz"][0] * 1.125 ** 2)


def fake_rings(monkeypatch, mid_hz):
    """Probe and ring table of a ring whose band B runs at MID_HZ[B] at code 512, +-15 %."""
    tables = []

    def probe(folder, bands, code, steps, longest_step=None):
        assert code == loop.SCAN_CODE
        return {band: mid_hz[band] for band in bands}, 0.59, 1.0

    def chained_table(folder, codes, bands, steps, longest_step=None):
        assert steps == loop.TABLE_STEPS
        tables.append(bands[0])
        row = mid_hz[bands[0]] * (0.85 + 0.3 * np.asarray(codes) / 1023)
        return {"codes": list(codes), "bands": list(bands), "band_hz": np.array([row]),
                "cpu": 2.0}

    monkeypatch.setattr(loop.tuning, "probe", probe)
    monkeypatch.setattr(loop.tuning, "chained_table", chained_table)
    return tables


def test_operating_table_takes_the_band_nearest_at_mid_code(monkeypatch):
    mid_hz = {band: 12.5e9 / 1.12 ** band for band in range(16)}
    tables = fake_rings(monkeypatch, mid_hz)
    band, table, scan = loop.operating_table(None)
    # 12.5 / 1.12^4 = 7.94 GHz lies nearest 8 GHz
    assert band == 4 and tables == [4]
    assert table["cpu"] == pytest.approx(3.0)
    assert scan["bands"] == list(loop.SCAN_BANDS)
    assert scan["band_freqs"][0] > scan["band_freqs"][1]


def test_operating_table_moves_toward_the_target(monkeypatch):
    # The scan's end bands say 8 GHz lies in band 4, while the true band 4 runs 25 % fast,
    # so the table must move one band slower.
    mid_hz = {band: 12.5e9 / 1.12 ** band for band in range(16)}
    scanned = dict(mid_hz)
    mid_hz[4] = 1.25 * mid_hz[4]
    tables = fake_rings(monkeypatch, mid_hz)
    monkeypatch.setattr(loop.tuning, "interpolate", lambda measured, band: scanned[band])
    band, _, _ = loop.operating_table(None)
    assert tables == [4, 5] and band == 5

    # and a faster band when the chosen one is slow
    mid_hz[4], mid_hz[3], mid_hz[2] = 0.75 * scanned[4], 0.6 * scanned[3], 0.8 * scanned[2]
    tables.clear()
    band, _, _ = loop.operating_table(None)
    assert tables == [4, 3, 2] and band == 2


def test_operating_table_fails_when_no_band_reaches(monkeypatch):
    mid_hz = {band: 2e9 for band in range(16)}
    fake_rings(monkeypatch, mid_hz)
    with pytest.raises(MeasurementError):
        loop.operating_table(None)


# SETTLING CASE IN THE HARNESS

@pytest.fixture(scope="module")
def harness():
    result = subprocess.run(["make", "--no-print-directory", "harness"], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    return HARNESS


def run_settle(harness, params, folder, cycles=2048):
    path = folder / "plant.json"
    path.write_text(json.dumps(params))
    environment = dict(os.environ, OMP_NUM_THREADS="1", OPENBLAS_NUM_THREADS="1")
    return subprocess.run([str(harness), "--params", str(path), "--ratio", "32", "--seed", "7",
                           "--case", "settle", "--cycles", str(cycles),
                           "--trace", str(folder / "settle.csv")],
                          cwd=ROOT, capture_output=True, text=True, env=environment, timeout=600)


def test_settle_case_settles(harness, tmp_path):
    params = json.loads(PLANT.read_text())
    params["preset"] = {"band": 2, "code": 341, "gain_shift": 0}
    result = run_settle(harness, params, tmp_path)
    assert result.returncode == 0, result.stderr
    assert "check code_settled pass" in result.stdout
    assert "failures = 0" in result.stdout
    data = balance.read_trace(tmp_path / "settle.csv")
    assert np.all(data["inject_en"][-256:] == 1)
    # The preset is 6 codes above where the typical plant settles at N = 32.
    assert abs(np.mean(data["code"][-256:]) - 335) < 4


def test_settle_case_too_short_to_settle(harness, tmp_path):
    params = json.loads(PLANT.read_text())
    # 8 codes off, so the integrator still slews through the last 256 cycles. Further off, the
    # held code beats faster than the crossing wait can confirm its window.
    params["preset"] = {"band": 2, "code": 343, "gain_shift": 0}
    result = run_settle(harness, params, tmp_path, cycles=300)
    assert "check code_settled FAIL" in result.stdout


def test_settle_case_needs_a_preset(harness, tmp_path):
    result = run_settle(harness, json.loads(PLANT.read_text()), tmp_path)
    assert result.returncode != 0


# PLANTED NETLIST

def test_planted_cells_shift_only_the_named_devices():
    from wenlix import sampler

    cells = spice.cells_netlist()
    planted = loop.planted_cells(cells, {"Np_inp1": 0.005, "Np_inn1": -0.005})
    assert planted.startswith(cells.rstrip("\n"))
    nominal = sampler.subcircuit(planted, "sense_flop")
    copy = sampler.subcircuit(planted, loop.PLANTED_FLOP)
    assert "delvtrand" not in "\n".join(nominal)
    changed = [new.split()[0] for old, new in zip(nominal[1:-1], copy[1:-1]) if old != new]
    assert changed == ["Np_inp1", "Np_inn1"]
    assert "delvtrand=0.005" in "\n".join(copy) and "delvtrand=-0.005" in "\n".join(copy)


def test_phase_flop_alone_takes_the_planted_copy(monkeypatch):
    monkeypatch.setenv(core.SAMPLE_FLOP, loop.PLANTED_FLOP)
    text = core.core_netlist()
    assert f"Xflop strobe ring1 ring2 sample sample_b vddr vdd vss {loop.PLANTED_FLOP}\n" in text
    assert "Xcrossing strobe ring0 ring1 crossing crossing_b vddr vdd vss sense_flop\n" in text
    monkeypatch.delenv(core.SAMPLE_FLOP)
    assert core.core_netlist() == (spice.ROOT / "spice" / "wenlix_core.sp").read_text()


def test_phase_flop_that_moved_fails(monkeypatch):
    monkeypatch.setenv(core.SAMPLE_FLOP, loop.PLANTED_FLOP)
    monkeypatch.setattr(core, "PHASE_FLOP", "Xflop strobe ring2 ring1 sample sample_b vddr vdd "
                        "vss sense_flop")
    with pytest.raises(ValueError):
        core.core_netlist()


def test_planted_cells_refuse_an_unknown_device():
    with pytest.raises(ValueError):
        loop.planted_cells(spice.cells_netlist(), {"Np_none": 0.005})


def test_core_scaled_meets_the_core_period():
    table = {"codes": [0, 376, 424, 1023], "band_hz": np.array([[7.0e9, 7.9e9, 8.1e9, 9.0e9]] * 16)}
    # The core runs 125 ps at code 400, 8 GHz, where the table reads 8.0 GHz by its cubic
    scaled = loop.core_scaled(table, 4, 400, 1e12 / 7.96e9)
    assert scaled["core_scale"] == pytest.approx(7.96 / 8.0, rel=2e-3)
    np.testing.assert_allclose(scaled["band_hz"], table["band_hz"] * scaled["core_scale"])


@pytest.mark.parametrize("period_ps", [0.0, 1e12 / 9e9])
def test_core_scaled_refuses_a_far_or_missing_period(period_ps):
    table = {"codes": [0, 376, 424, 1023], "band_hz": np.array([[7.0e9, 7.9e9, 8.1e9, 9.0e9]] * 16)}
    with pytest.raises(MeasurementError):
        loop.core_scaled(table, 4, 400, period_ps)


def test_pilot_calls_the_stepped_run_with_every_argument(monkeypatch):
    # The pilot once called the stepped run without the integrator's start fraction; its call
    # must bind to the bench's own signature.
    import inspect

    import pilot

    seen = {}
    signature = inspect.signature(loop.stepped)

    def stepped(*args, **kwargs):
        seen["bound"] = signature.bind(*args, **kwargs)
        raise RuntimeError("stop here")

    monkeypatch.setattr(loop, "stepped", stepped)
    monkeypatch.setattr(pilot.spice, "run_folder", lambda name: name)
    with pytest.raises(RuntimeError, match="stop here"):
        pilot.stepped_figures("pilot_case", 50)
    assert seen["bound"].arguments["fraction"] == loop.START_FRACTION
    assert seen["bound"].arguments["steps_per_cycle"] == 50


# SETTLING RUN'S CHECKS

SETTLED_PARAMS = {"null_ps": 14.0, "injection": {"period_ps": 125.0}}


def fake_settle(monkeypatch, stdout, error_ps=14.5, code=441):
    """loop.settle against a harness that prints STDOUT and writes a settled trace."""

    def run(command, **options):
        trace = command[command.index("--trace") + 1]
        rows = ["cycle,time_us,band,code,phase_error_ps,inject_en"]
        rows += [f"{cycle},{cycle * 0.004:.3f},0,{code + cycle % 2},{error_ps},1"
                 for cycle in range(1, 600)]
        pathlib.Path(trace).write_text("\n".join(rows) + "\n")
        return subprocess.CompletedProcess(command, 1 if "FAIL" in stdout else 0, stdout, "")

    monkeypatch.setattr(loop.subprocess, "run", run)


LANDING = ("check injection_at_wanted_crossing FAIL: 1 of 1 injection starts outside the window "
           "at the wanted crossing, first at 0.18 us with 1.1 ps of a 124.8 ps period\n")
PASSED = "check code_settled pass: mean code moved +0.000 LSB\ncheck band_held pass: band 0\n"


def test_settle_reports_a_landing_outside_the_window(monkeypatch, tmp_path, capsys):
    fake_settle(monkeypatch, PASSED + LANDING + "failures = 1\n")
    settled = loop.settle(tmp_path, SETTLED_PARAMS)
    assert settled["mean_code"] == pytest.approx(441.5, abs=0.01)
    assert settled["error_ps"] == pytest.approx(14.5)
    assert "landing check" in capsys.readouterr().out


@pytest.mark.parametrize("stdout", [
    "check code_settled FAIL: mean code moved +3.000 LSB\nfailures = 1\n",
    PASSED + LANDING + "failures = 2\n",
    PASSED + LANDING,
    ""])
def test_settle_fails_on_any_other_miss(monkeypatch, tmp_path, stdout):
    fake_settle(monkeypatch, stdout)
    with pytest.raises(MeasurementError):
        loop.settle(tmp_path, SETTLED_PARAMS)


def test_settle_fails_away_from_the_wanted_crossing(monkeypatch, tmp_path):
    # Held half a period from the null: the other crossing
    fake_settle(monkeypatch, PASSED + "failures = 0\n", error_ps=14.0 - 62.5)
    with pytest.raises(MeasurementError):
        loop.settle(tmp_path, SETTLED_PARAMS)
    fake_settle(monkeypatch, PASSED + "failures = 0\n", error_ps=14.0 + 40.0)
    with pytest.raises(MeasurementError):
        loop.settle(tmp_path, SETTLED_PARAMS)


def test_operating_code_follows_the_curve_between_table_codes():
    # The tt table of a loop point: straight lines put 8 GHz at code 409, the curve at 398
    table = {"codes": [0, 256, 512, 768, 1023],
             "band_hz": np.array([[7.17125e9, 7.75434e9, 8.16681e9, 8.47192e9, 8.70886e9]])}
    assert loop.operating_code(table, 0) == 398
    assert loop.operating_code(table, 0, 7.75434e9) == 256
    with pytest.raises(MeasurementError):
        loop.operating_code(table, 0, 9e9)
