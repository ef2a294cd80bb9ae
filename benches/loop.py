import concurrent.futures
import json
import math
import os
import pathlib
import re
import subprocess
import sys

import numpy as np
from scipy.interpolate import PchipInterpolator

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from wenlix import balance, core, cosim, cpu, fit, injection, measure, model, scenarios  # noqa: E402
from wenlix import spice, tuning  # noqa: E402
from wenlix.flop_lock import (PLANTED_FLOP, flop_offset, planted_cells,  # noqa: E402,F401
                              report_flop)

# The rows read N = 32 with the band nearest the target at mid code. A run outside sign-off can
# set another ratio and band, to lock at a code low in the DAC's range.
N = int(os.environ.get("WENLIX_LOOP_RATIO", "32"))
TARGET = N * core.FREF
BAND = os.environ.get("WENLIX_LOOP_BAND")
STEPS_PER_CYCLE = 100
HOLD_CYCLES = 16
SETTLE_CYCLES = 8
# The balance code is the highest that still reads high, so the balanced loop dithers across
# the boundary above it, where its integrator level sits: the run starts a step (1/16 LSB)
# under that boundary. From half an LSB the code sat still for 11 cycles before its dither.
START_FRACTION = 4096 - 256
INITIAL_ERROR = 20e-12
SETTLED_PS = 1.0
VDDR_SETTLED_MV = 1.0
STEP_TAIL = 0.7e-9  # run on after the last edge, so its pulse's correction can be read

# The widest pulse: at width 1 the output moved about 1.05 ps for each LSB, so a single
# code step in the hold window missed the 1.0 ps limit.
WIDTH = 3

# At the lock crossing (ring1 falling through ring2) a late ring still has ring1 above ring2
# at the strobe, so a high sample must raise the code.
SAMPLE_RAISES_CODE = 1

LOCK_THRESHOLD = 32  # TRACK at reset, sign-sum bound over 128 cycles

# BALANCE SEARCH
# A coarse sweep, one code a cycle in steps of COARSE_STEP around the calibrated code, brackets
# the balance, and a fine sweep through the bracket finds it. Where every code of a sweep reads
# the same sign, the next one continues the way the sign asks.
COARSE_STEP = 3
COARSE_CODES = 9
# The typical point is sign-off's longest run and the end of its wall time is CI's, so the
# sweeps run in parts side by side, each part from its own pre-run and lead cycle.
COARSE_PARTS = 3
FINE_PARTS = 2
SWEEP_LEAD = 1
SWEEP_RUNS = 4

# CLOSED LOOP
# The integrator is held through the first pulses, which capture the phase.
CAPTURE_CYCLES = 4

# OFFSET POINTS
# The transistor run enters at the transistors' own balance: the code nearest the boundary
# estimate is held with injection on for ENTRY_CYCLES pulses, and the phase flop's last sample
# picks the side of the start, so the held pulses also serve as the run's lead. The reference
# steps follow the window.
# At 50 steps a ring cycle the free-running ring is slow enough to move the balance by about
# five codes (pilot, typical), so the transistor cycles and every measurement of the model that
# sets the ring's frequency run at 100, where the typical point was balanced.
OFFSET_STEPS_PER_CYCLE = 100
LEAD_CYCLES = 1
ENTRY_CYCLES = 3
STEP_PS = (10.0, -10.0)
STEP_PULSES = 2
# The band scan reads two bands at mid code, so the table measures one band, moved at most
# twice where the scan's step estimate picked a band whose span misses the target.
SCAN_BANDS = (0, 12)
SCAN_CODE = 512
TABLE_CODES = (0, 256, 512, 768, 1023)
# The table gives the band's shape and slope, and one free run of the whole core at 100 steps
# scales it, so 50 steps serve.
TABLE_STEPS = 50
BAND_MOVES = 2
RAMP_EDGES = 8
SWEEP_EDGES = 12
HARNESS = ROOT / "build" / "harness" / "wenlix_harness"
SETTLE_SEED = 7
SETTLE_RUN_CYCLES = 2048
HARNESS_TIMEOUT = 600
# The logic bench judges where the crossing wait lands its first pulse. The settling run needs
# only the settled state at the wanted crossing, which it checks itself, so a first pulse
# outside the logic's landing window is reported and does not stop the point.
LANDING_CHECK = "injection_at_wanted_crossing"
THREADS = {name: "1" for name in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS")}


# READS

def window_mean(time_axis, values, start, stop):
    """Time average of VALUES over [START, STOP]."""
    inside = (time_axis > start) & (time_axis < stop)
    if np.count_nonzero(inside) < 10:
        raise measure.MeasurementError(f"too few points between {start:.4g} and {stop:.4g} s")
    times = np.concatenate([[start], time_axis[inside], [stop]])
    return float(np.trapezoid(np.interp(times, time_axis, values), times) / (stop - start))


def levels_at(waves, name, times):
    """Logic levels of NAME at TIMES, failing where one sits near mid-rail."""
    vdd = spice.corner_params()["vdd"]
    values = np.interp(times, waves["time"], waves[name])
    if np.any(np.abs(values - vdd / 2) < 0.3 * vdd):
        raise measure.MeasurementError(f"{name} is not at a logic level at a read")
    return (values > vdd / 2).astype(int)


def strobe_delays(waves, edges):
    """Delay from each reference edge in EDGES to its strobe."""
    half = spice.corner_params()["vdd"] / 2
    strobes = measure.crossings(waves["time"], waves["xcore.strobe"], half, "rise")
    after = np.searchsorted(strobes, edges)
    if np.any(after >= strobes.size):
        raise measure.MeasurementError("a reference edge without its strobe")
    delays = strobes[after] - edges
    if np.any(delays > 0.3e-9):
        raise measure.MeasurementError("a strobe more than 0.3 ns after its reference edge")
    return delays


# BALANCE SEARCH

def sweep_shares(folder, band, codes, strobe_delay, steps_per_cycle, parts=1, label="sweep"):
    """Shares of high samples at CODES, with the vddr settling and the strobe delay.

    With PARTS above one the codes run as that many sweeps side by side, each from its own
    pre-run and lead cycle: more CPU, a fraction of the wall time.
    """
    codes = [code for code in codes if 0 <= code <= 1023]
    if len(codes) < 2:
        raise measure.MeasurementError("the balance search ran off the end of the DAC")
    parts = max(1, min(parts, len(codes) // 2))
    if parts == 1:
        return sweep_part(folder, band, codes, strobe_delay, steps_per_cycle, label)
    chunks = [[int(code) for code in chunk] for chunk in np.array_split(codes, parts)]
    names = [f"{label}_{index}" for index in range(parts)]
    with concurrent.futures.ThreadPoolExecutor(max_workers=spice.workers(parts)) as pool:
        found = list(pool.map(lambda job: sweep_part(folder, band, job[0], strobe_delay,
                                                     steps_per_cycle, job[1]),
                              zip(chunks, names)))
    shares = {}
    for part in found:
        shares.update(part[0])
    return (shares, max(part[1] for part in found), found[0][2],
            sum(part[3] for part in found))


def sweep_part(folder, band, codes, strobe_delay, steps_per_cycle, name):
    waves, edges, held, cost = core.sweep(folder, band, codes, strobe_delay, steps_per_cycle,
                                          WIDTH, lead=SWEEP_LEAD, name=name)

    # vddr before the first pulse against vddr at the first read
    first_read = edges[SWEEP_LEAD + 1]
    before = window_mean(waves["time"], waves["xcore.vddr"], edges[0] - 0.5e-9, edges[0])
    final = window_mean(waves["time"], waves["xcore.vddr"], first_read - 1e-9,
                        first_read - 0.05e-9)

    samples = levels_at(waves, "sample", edges[1:] + core.SAMPLE_READ)
    shares = balance.high_shares(held[SWEEP_LEAD:], samples[SWEEP_LEAD:])
    return shares, abs(before - final) * 1e3, float(np.median(strobe_delays(waves, edges))), cost


def search(folder, band, start_code, strobe_delay, steps_per_cycle=STEPS_PER_CYCLE):
    """Balance code of BAND from sweeps with injection on and the DAC driven by the bench."""
    runs = []

    def sweep(codes, parts, label):
        if len(runs) == SWEEP_RUNS:
            raise measure.MeasurementError(f"no balance within {SWEEP_RUNS} sweeps")
        runs.append(sweep_shares(folder, band, codes, strobe_delay, steps_per_cycle, parts,
                                 label))
        return runs[-1][0]

    # Coarse bracket
    top = start_code + COARSE_STEP * (COARSE_CODES - 1) // 2
    coarse = {}
    while True:
        coarse.update(sweep(range(top, top - COARSE_STEP * COARSE_CODES, -COARSE_STEP),
                            COARSE_PARTS, f"coarse{len(runs)}"))
        try:
            late, early = balance.bracket(coarse)
            break
        except balance.OutsideSweep as error:
            top += COARSE_STEP * COARSE_CODES * error.direction

    # Fine sweep through the bracket
    fine = sweep(range(early, late - 1, -1), FINE_PARTS, "fine") if early > late + 1 else {}
    return {"code": balance.balance_code(fine) if fine else late, "coarse": coarse,
            "fine": fine, "runs": len(runs), "cpu": sum(run[3] for run in runs),
            "vddr_settle_mv": max(run[1] for run in runs), "strobe_delay": runs[0][2]}


# CLOSED LOOP

def closed(folder, band, code, strobe_delay, steps_per_cycle=STEPS_PER_CYCLE, name="loop"):
    """The closed loop from CODE, with the reference edges it was driven with."""
    logic = {"acquire_cycles": 0, "preset_fraction": START_FRACTION}
    first, _, cpu_pre = core.first_edge(folder, band, code, strobe_delay, INITIAL_ERROR,
                                        steps_per_cycle, SAMPLE_RAISES_CODE, WIDTH, **logic)
    edges = first + np.arange(SETTLE_CYCLES + HOLD_CYCLES + 1) * core.TREF
    stop = edges[-1] + core.SAMPLE_READ + 0.05e-9
    waves, cost = core.run_loop(folder, band, code, edges, stop, steps_per_cycle,
                                SAMPLE_RAISES_CODE, name=name, width=WIDTH,
                                enable_at=edges[CAPTURE_CYCLES] - core.TREF / 2, **logic)
    return waves, edges, cpu_pre + cost


def settling(ring_delay):
    """The settling cycle of the ring delays, or None where they never settle."""
    try:
        return measure.settling_cycle(ring_delay, SETTLED_PS * 1e-12)
    except measure.MeasurementError:
        return None


def figures(waves, edges, window_end=None):
    """Figures of the closed loop over the HOLD_CYCLES reference cycles ending at edge WINDOW_END.

    The window ends at the last edge unless WINDOW_END is given.
    """
    time_axis = waves["time"]
    half = spice.corner_params()["vdd"] / 2
    ref = measure.crossings(time_axis, waves["ref"], half, "rise")
    ref = ref[ref > core.PRESET_EDGE + 0.2e-9]
    if len(ref) != len(edges):
        raise measure.MeasurementError(f"{len(ref)} reference edges seen, {len(edges)} driven")
    end = len(ref) - 1 if window_end is None else window_end
    if not HOLD_CYCLES <= end < len(ref):
        raise measure.MeasurementError(f"no {HOLD_CYCLES}-cycle window ends at edge {end}")
    out = measure.crossings(time_axis, waves["clk_out"], half, "rise")
    start, stop = ref[end - HOLD_CYCLES], ref[end]
    window = ref[end - HOLD_CYCLES:end]

    # Lock on the wanted crossing
    crossings = core.ring_crossings(waves)
    strobes = ref + strobe_delays(waves, ref)
    lock = np.array([crossings[np.argmin(np.abs(crossings - strobe))] - strobe
                     for strobe in strobes])
    period = float(np.median(np.diff(crossings[(crossings > start) & (crossings < stop)])))
    if np.any(np.abs(lock[end - HOLD_CYCLES:end]) > period / 4):
        raise measure.MeasurementError("the loop does not hold the wanted crossing")
    ring_delay = lock + strobes - ref

    ramp = balance.ramp(ref, out, N, start, stop)
    shift = balance.boundary_shift(window, out, N)
    before = window_mean(time_axis, waves["xcore.vddr"], ref[0] - 0.5e-9, ref[0])
    final = window_mean(time_axis, waves["xcore.vddr"], start, stop)
    samples = levels_at(waves, "sample", window + core.SAMPLE_READ)
    codes = np.round(np.interp(ref[:-1] + core.TREF / 2, time_axis, waves["code"])).astype(int)
    return {
        "hold_error_ps": measure.hold_error(ref, out, start, stop) * 1e12,
        "count_error": measure.count_error(out, start + shift, stop + shift, HOLD_CYCLES * N),
        "spur_dbc": measure.spur_dbc(out, core.FREF, start, stop),
        "walk_ps": ramp["walk"] * 1e12,
        "displacement_ps": ramp["displacement"] * 1e12,
        "samples": samples,
        "sample_high_share": float(np.mean(samples)),
        "balanced": balance.signs_balanced(samples, LOCK_THRESHOLD),
        "codes": codes[end - HOLD_CYCLES:end],
        "codes_by_cycle": codes,
        "ring_delay_ps": ring_delay * 1e12,
        "lock_offset_ps": float(np.mean(lock[end - HOLD_CYCLES:end])) * 1e12,
        "initial_error_ps": (ring_delay[0]
                             - np.mean(ring_delay[end - HOLD_CYCLES + 1:end + 1])) * 1e12,
        "settling_cycles": settling(ring_delay[:end + 1]),
        "vddr_mv": final * 1e3,
        "vddr_settle_mv": abs(before - final) * 1e3,
        "strobes": strobes,
        "crossings": crossings,
        "period": period,
    }


# OFFSET POINTS: MODEL AT THE CORNER

def full_table(table, scan):
    """A 16-band table from the measured band rows.

    Bands not measured are the nearest measured row scaled by the band scan's mean band step,
    so they rise with code as the plant requires. The settling run holds the band, so it never
    visits them.
    """
    freqs = np.asarray(scan["band_freqs"], dtype=float)
    if freqs.size < 2 or np.any(freqs <= 0):
        raise measure.MeasurementError("the band scan gives no band step")
    step = float(np.exp(np.mean(np.diff(np.log(freqs)) / np.diff(scan["bands"]))))
    measured = {band: np.asarray(row, dtype=float)
                for band, row in zip(table["bands"], table["band_hz"])}
    rows = []
    for band in range(model.BANDS):
        nearest = min(measured, key=lambda known: abs(known - band))
        rows.append(measured[nearest] * step ** (band - nearest))
    return {"codes": list(table["codes"]), "band_hz": np.array(rows), "cpu": table["cpu"],
            "measured_bands": sorted(measured)}


def core_scaled(table, band, code, period_ps):
    """TABLE scaled so that BAND runs at CODE with the whole core's free-running period.

    The ring table's deck carries stand-in loads, and at typical its ring ran about 20 codes
    fast of the core's. The correction curve's free run is the whole core, settled.
    """
    row = np.asarray(table["band_hz"][band], dtype=float)
    measured = float(PchipInterpolator(table["codes"], row)(code))
    if not period_ps > 0:
        raise measure.MeasurementError(f"a ring period of {period_ps} ps")
    scale = 1e12 / period_ps / measured
    if abs(scale - 1) > 0.05:
        raise measure.MeasurementError(f"the core runs {100 * (scale - 1):+.2f} % from the ring "
                                       f"table at band {band}, code {code}")
    return {**table, "band_hz": np.asarray(table["band_hz"], dtype=float) * scale,
            "core_scale": scale}


def operating_code(table, band, target=TARGET):
    """The code of BAND nearest TARGET on the table's monotone cubic, as the model reads it.

    Straight lines between codes 256 apart put the code 10 LSB high at typical, because the
    header's curve is compressive, and the settling run held there never injected.
    """
    row = np.asarray(table["band_hz"][band], dtype=float)
    if not row[0] <= target <= row[-1]:
        raise measure.MeasurementError(f"band {band} does not reach {target / 1e9:.3f} GHz")
    codes = np.arange(int(table["codes"][0]), int(table["codes"][-1]) + 1)
    curve = PchipInterpolator(table["codes"], row)(codes)
    return int(codes[np.argmin(np.abs(curve - target))])


# At tt, +3 sigma with doubled wire load, the null lay 15 ps from the zero, beyond the ramp's
# dense points, and it shared one 18.5 ps gap with the crossing window's later edge, so the
# fitted window between them was empty and the settling run's crossing wait never ended.
# The null is closed in on further, because with a slope near 1 each ps of null error moves
# the entry's boundary by about 1.3 LSB, and the held code decides the side only where the
# boundary lies within half an LSB of it.
# Each aimed round is one more run of the core, so there are at most two. The window's later
# edge only places the settling run's crossing wait, so one quartering of a bracket wider than
# 12 ps keeps measured points between it and the null.
NULL_RESOLVE = 0.3e-12
EDGE_RESOLVE = 12e-12
CURVE_ROUNDS = 2


def step_landings():
    """Errors (s) from the held null at which the reference steps' first pulses land.

    A reference edge moved later by a step meets the ring that much earlier. The run of commit
    43a7c99 at tt, +3 sigma, showed why these points are measured: its curve had no point
    between 18.8 and 35.8 ps, and the -10 ps step landed at 28.7 ps, where the model's
    correction beyond the held one, interpolated across the gap, was -4.4 ps against -15.6 ps
    on transistors.
    """
    return tuple(-step * 1e-12 for step in STEP_PS)


def operating_table(folder):
    """Band whose mid code lies nearest the target, its ring table and the band scan.

    Two end bands at mid code give the band and the band step; the table then measures the
    chosen band, and moves one band at a time while the target lies outside its span.
    """
    cold = tuning.cold_step(spice.corner_params()["temp"])
    measured, _, cost = tuning.probe(folder, SCAN_BANDS, SCAN_CODE, tuning.PROBE_STEPS,
                                     longest_step=cold)
    band = min(range(model.BANDS),
               key=lambda index: abs(math.log(tuning.interpolate(measured, index) / TARGET)))
    if BAND is not None:
        band = int(BAND)
    for _ in range(BAND_MOVES + 1):
        table = tuning.chained_table(folder, TABLE_CODES, [band], TABLE_STEPS,
                                     longest_step=cold)
        cost += table["cpu"]
        row = np.asarray(table["band_hz"][0], dtype=float)
        if row[0] <= TARGET <= row[-1]:
            break
        band += 1 if row[0] > TARGET else -1
        if not 0 <= band < model.BANDS:
            raise measure.MeasurementError(f"no band reaches {TARGET / 1e9:.3f} GHz")
    else:
        raise measure.MeasurementError(f"no band within {BAND_MOVES} of the scan's choice "
                                       f"reaches {TARGET / 1e9:.3f} GHz")
    scan = {"bands": sorted(measured), "band_freqs": [measured[key] for key in sorted(measured)]}
    return band, {**table, "cpu": cost}, scan


def corner_model(folder, corner):
    """The operating band's ring table, the correction curve and the fit.

    The ring table's deck carries stand-in loads and runs 0.25 to 0.7 % fast of the whole
    core, so the curve's free run of the core scales it before the operating code is chosen.
    A settling run held at a code 25 LSB off the target (ss) saw a beat of 19 ps a cycle, and
    its crossing wait never confirmed the window. The curve itself is measured at the code
    the unscaled table gives, as the settled code lies a few LSB from either.
    """
    band, measured, scan = operating_table(folder)
    table = full_table(measured, scan)
    first = operating_code(table, band)
    curve = injection.correction_curve(folder, band, first, WIDTH, N, OFFSET_STEPS_PER_CYCLE,
                                       ramp_edges=RAMP_EDGES, sweep_edges=SWEEP_EDGES,
                                       aims=step_landings(), resolve=NULL_RESOLVE,
                                       edge_resolve=EDGE_RESOLVE, rounds=CURVE_ROUNDS)
    table = core_scaled(table, band, first, curve["period_ps"])
    code = operating_code(table, band)
    source = (f"benches/loop.py at {corner['corner']}, wire load x{corner['wire_scale']:g}, "
              f"flop offset {corner['offset_sigma']:+g} sigma planted, run in {folder}; band "
              f"{band} measured at codes {', '.join(map(str, table['codes']))} and the other "
              f"bands scaled by the band step, all scaled to the core's period at code {code}; "
              + fit.NOISE_SOURCE)
    params = fit.fit(table, curve, corner["corner"], source, fit.SAMPLER_SIGMA_PS,
                     fit.RING_WALK_PS, width=WIDTH)
    shift = fit.gain_shift_clamp(params)
    params["preset"] = {"band": band, "code": code, "gain_shift": shift}
    lsb_hz = float(PchipInterpolator(table["codes"], table["band_hz"][band]).derivative()(code))
    return lsb_hz, table, curve, params


def settle(folder, params):
    """The settling run in the harness; its trace and the figures of its last cycles."""
    params_path = folder / "plant.json"
    params_path.write_text(json.dumps(params, indent=1, default=lambda value: value.tolist())
                           + "\n")
    trace = folder / "settle.csv"
    trace.unlink(missing_ok=True)
    command = [str(HARNESS), "--params", str(params_path), "--ratio", str(N), "--post", "1",
               "--seed", str(SETTLE_SEED), "--case", "settle", "--cycles", str(SETTLE_RUN_CYCLES),
               "--trace", str(trace)]
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True,
                                timeout=HARNESS_TIMEOUT, stdin=subprocess.DEVNULL,
                                env={**os.environ, **THREADS})
    except subprocess.TimeoutExpired as error:
        raise measure.MeasurementError(f"the settling run hung past {HARNESS_TIMEOUT} s") from error
    (folder / "settle.log").write_text(result.stdout + result.stderr)
    failed = [line for line in result.stdout.splitlines()
              if line.startswith("check ") and " FAIL" in line]
    landing = [line for line in failed if line.startswith(f"check {LANDING_CHECK} ")]
    failed = [line for line in failed if line not in landing]
    counted = re.search(r"^failures = (\d+)$", result.stdout, re.MULTILINE)
    if failed or counted is None or int(counted.group(1)) != len(landing):
        last = (failed or result.stderr.strip().splitlines() or ["no message"])[-1]
        raise measure.MeasurementError(f"the settling run failed: {last}")
    for line in landing:
        print(f"# settling run, logic's landing check: {line.split(': ', 1)[-1]}")

    data = balance.read_trace(trace)
    tail = scenarios.SETTLE_TAIL
    drift = balance.code_drift(data["code"], tail)
    if abs(drift) > scenarios.SETTLED_LSB:
        raise measure.MeasurementError(f"the settling run's mean code moved {drift:+.3f} LSB "
                                       f"over its last {tail} cycles")
    last = slice(-tail, None)
    if not np.all(data["inject_en"][last] == 1):
        raise measure.MeasurementError("injection was off in the settling run's last cycles")
    mean_code = float(np.mean(data["code"][last]))
    error_ps = float(np.mean(data["phase_error_ps"][last]))
    period_ps = params["injection"]["period_ps"]
    if abs(injection.wrap(error_ps - params["null_ps"], period_ps)) > period_ps / 4:
        raise measure.MeasurementError(f"the settling run holds {error_ps:.1f} ps, away from "
                                       f"the wanted crossing at the null {params['null_ps']:.1f} ps")
    return {"code": int(round(mean_code)), "mean_code": mean_code, "drift": drift,
            "error_ps": error_ps,
            "cycles": int(data["cycle"][-1]), "tail": tail}


# OFFSET POINTS: TRANSISTOR CYCLES

def stepped_edges(first, lead=LEAD_CYCLES):
    """Reference edges: the LEAD, the hold window, then each step held for STEP_PULSES."""
    window_end = lead + HOLD_CYCLES
    edges = first + np.arange(window_end + 1 + len(STEP_PS) * STEP_PULSES) * core.TREF
    starts = []
    for index, step in enumerate(STEP_PS):
        starts.append(window_end + 1 + index * STEP_PULSES)
        edges[starts[-1]:] += step * 1e-12
    return edges, window_end, starts


def stepped(folder, band, code, strobe_delay, error, steps_per_cycle, gain_shift, vddr,
            fraction, name="loop", entry_cycles=0, vectors=()):
    """The transistor run from a settled state, with the reference steps after the window.

    With ENTRY_CYCLES the logic holds CODE for that many pulses and its last sample picks the
    start, and the window follows them.
    """
    lead = entry_cycles or LEAD_CYCLES
    logic = {"acquire_cycles": 0, "gain_shift": gain_shift, "vddr": vddr,
             "preset_fraction": fraction, "entry_cycles": entry_cycles}
    first, _, cpu_pre = core.first_edge(folder, band, code, strobe_delay, error,
                                        steps_per_cycle, SAMPLE_RAISES_CODE, WIDTH, **logic)
    edges, window_end, starts = stepped_edges(first, lead)
    stop = edges[-1] + STEP_TAIL
    waves, cost = core.run_loop(folder, band, code, edges, stop, steps_per_cycle,
                                SAMPLE_RAISES_CODE, name=name, width=WIDTH,
                                enable_at=edges[lead] - core.TREF / 2, vectors=vectors,
                                **logic)
    return waves, edges, window_end, starts, cpu_pre + cost


def transistor_steps(result, window_end, starts, stop):
    """Errors and per-pulse corrections at every strobe from the hold window on."""
    strobes = result["strobes"]
    first = window_end - HOLD_CYCLES
    errors, corrections, _ = injection.held_points(result["crossings"], strobes[first:],
                                                   result["period"], strobes[first - 1], stop)
    errors, corrections = errors * 1e12, corrections * 1e12
    held_error = float(np.mean(errors[:HOLD_CYCLES]))
    held_correction = float(np.mean(corrections[:HOLD_CYCLES]))
    rows = [balance.step_corrections(corrections, start - first, held_correction, STEP_PULSES)
            for start in starts]
    firsts = [errors[start - first] - held_error for start in starts]
    return {"held_error_ps": held_error, "held_correction_ps": held_correction,
            "corrections": np.array(rows), "first_errors": np.array(firsts)}


def typical(folder, steps_per_cycle=STEPS_PER_CYCLE):
    """Calibration, balance search and the closed loop from the balance code."""
    calibration = core.calibrate(folder, TARGET, steps_per_cycle)
    found = search(folder, calibration["band"], calibration["code"],
                   calibration["strobe_delay"], steps_per_cycle)
    waves, edges, _ = closed(folder, calibration["band"], found["code"], found["strobe_delay"],
                             steps_per_cycle)
    return calibration, found, figures(waves, edges)


def closed_loop(folder, steps_per_cycle=STEPS_PER_CYCLE):
    """Calibration, figures at balance and CPU seconds, for the swap run."""
    began = cpu.spent_minutes()
    calibration, _, result = typical(folder, steps_per_cycle)
    return calibration, result, (cpu.spent_minutes() - began) * 60


# OFFSET POINTS: ENTRY

def entry_start(folder, band, table, curve, null_correction_ps, steps_per_cycle):
    """The code held for the entry, from the whole core's periods at two codes.

    The boundary lies where the walk equals what a pulse at the flop's null takes back. The
    curve's code and the code nearest that boundary on the scaled table are read in one free
    run of the core, so the boundary comes from the core's own periods, not the table's shape.
    """
    reference_ps = core.TREF * 1e12
    target = N * 1e12 / (reference_ps - null_correction_ps)
    first = int(curve["code"])
    second = operating_code(table, band, target)
    if second == first:
        second = first + 1 if 1e12 / curve["period_ps"] < target else first - 1
    second = min(max(second, 0), 1023)
    run = injection.two_codes(folder, band, first, second, curve["period_ps"] * 1e-12, WIDTH, N,
                              steps_per_cycle)
    found = run["codes"]
    level = balance.boundary([first, second], [found[first]["period"] * 1e12,
                                               found[second]["period"] * 1e12],
                             null_correction_ps, N, reference_ps)
    code = balance.entry_code(level)
    share = (code - first) / (second - first)
    vddr = found[first]["vddr"] + share * (found[second]["vddr"] - found[first]["vddr"])
    return {"code": code, "level": level, "codes": (first, second), "found": found,
            "vddr": vddr, "null_correction_ps": null_correction_ps,
            "plates_mv": run["plates_mv"], "from_uic_ns": run["from_uic_ns"], "cpu": run["cpu"]}


def entry_check(waves, edges, code):
    """The entry's samples and the side they pick, checked against the code the logic drove."""
    samples = levels_at(waves, "sample", edges[:ENTRY_CYCLES] + core.SAMPLE_READ)
    side = balance.entry_side(samples, ENTRY_CYCLES)
    driven = np.round(np.interp(edges[:ENTRY_CYCLES + 1] + core.TREF / 2, waves["time"],
                                waves["code"])).astype(int)
    if np.any(driven[:ENTRY_CYCLES] != code) or driven[ENTRY_CYCLES] != code + side:
        raise measure.MeasurementError(f"the logic drove codes {' '.join(map(str, driven))} "
                                       f"where the entry holds {code} and its samples "
                                       f"{''.join(map(str, samples))} pick {code + side}")
    return {"samples": samples, "side": side}


# OFFSET POINTS: RUN

def loop_point(params):
    name = (f"loop_{params['corner']}_wire{params['wire_scale']:g}"
            f"_offset{params['offset_sigma']:+g}")
    folder = spice.run_folder(name)
    steps = OFFSET_STEPS_PER_CYCLE
    began = cpu.spent_minutes()
    stages = {}
    try:
        # The flop's spread is read only where an offset is planted.
        if params["offset_sigma"]:
            report_flop(name, flop_offset(folder, params))
        else:
            print(f"# run {name}, no offset planted, both flops nominal")
        spent = cpu.spent_minutes()
        stages["flop_spread"] = spent - began
        print(f"# {spent - began:.2f} CPU minutes for the flop's spread")

        lsb_hz, table, curve, plant = corner_model(folder, params)
        band, preset = plant["preset"]["band"], plant["preset"]["code"]
        shift = plant["preset"]["gain_shift"]
        report_model(name, lsb_hz, table, curve, plant)
        stages["ring_table"] = table["cpu"] / 60
        stages["correction_curve"] = curve["cpu"] / 60
        stages["fit"] = cpu.spent_minutes() - spent - stages["ring_table"] \
            - stages["correction_curve"]
        fitted = cpu.spent_minutes()
        settled = settle(folder, plant)
        report_settle(name, settled)
        stages["settling_run"] = cpu.spent_minutes() - fitted
        print(f"# {cpu.spent_minutes() - spent:.2f} CPU minutes for the model at the corner")
        spent = cpu.spent_minutes()

        plant_model = model.Plant(plant, SETTLE_SEED)
        period_ps = curve["period_ps"]

        def correction(error_ps):
            return plant_model.correction_ps(error_ps, period_ps)

        entry = entry_start(folder, band, table, curve, correction(plant["null_ps"]), steps)
        report_entry(name, entry, settled)
        plates = [f"v(xcore.{node})" for node in injection.off_plates(band)]
        waves, edges, window_end, starts, loop_cpu = stepped(
            folder, band, entry["code"], curve["strobe_delay_ps"] * 1e-12,
            settled["error_ps"] * 1e-12, steps, shift, entry["vddr"], START_FRACTION,
            entry_cycles=ENTRY_CYCLES, vectors=plates)
        side = entry_check(waves, edges, entry["code"])
        held_cpu = loop_cpu * (ENTRY_CYCLES - LEAD_CYCLES) / len(edges)
        entry_cpu = entry["cpu"] + held_cpu
        stages["entry_free_run"] = entry["cpu"] / 60
        stages["entry_held_pulses"] = held_cpu / 60
        stages["transistor_cycles"] = (loop_cpu - held_cpu) / 60
        result = figures(waves, edges, window_end)
        recovery = transistor_steps(result, window_end, starts, waves["time"][-1])
        modelled = balance.model_recovery(correction, settled["error_ps"], STEP_PS, STEP_PULSES)
        agreement = balance.step_agreement(recovery["corrections"], modelled)
    except (measure.MeasurementError, spice.SimulationError, cosim.CompileError, fit.FitError,
            model.ParameterError) as error:
        print(f"loop: {error}", file=sys.stderr)
        report_stages(stages, began)
        return 1

    run = f"{name}/loop"
    print(f"# run {run}: {len(edges)} reference cycles of the whole core at {steps} steps a "
          f"ring cycle, the first {ENTRY_CYCLES} at the held entry code, integrator in d_cosim "
          f"(schematic), {cpu.spent_minutes() - spent:.2f} CPU minutes")
    print(f"entry_samples = {''.join(map(str, side['samples']))}")
    print(f"start_code = {entry['code'] + side['side']}")
    print(f"start_fraction_lsb = {START_FRACTION / 4096:.4f}")
    print(f"# the entry: the run at two codes and the {ENTRY_CYCLES - LEAD_CYCLES} held pulses "
          "beyond the lead, as their share of the transistor run")
    print(f"entry_cpu_minutes = {entry_cpu / 60:.2f}")
    report_plates(waves, result, edges, window_end)
    report_loop(result, folder)
    report_steps(run, recovery, modelled, agreement)
    report_stages(stages, began)
    print(f"# transistor run: its pre-run and {len(edges)} reference cycles, "
          f"{loop_cpu / 60:.2f} CPU minutes")
    print(f"transistor_cycles = {len(edges)}")
    print(f"cycle_cpu_minutes = {loop_cpu / 60 / len(edges):.3f}")

    failed = []
    if result["vddr_settle_mv"] >= VDDR_SETTLED_MV:
        failed.append(f"vddr was not within {VDDR_SETTLED_MV} mV of its final value before "
                      "the first probed edge")
    if not result["balanced"]:
        failed.append(f"the flop's signs do not balance over the hold window from the start at "
                      f"code {entry['code'] + side['side']}")
    for message in failed:
        print(f"loop: {message}", file=sys.stderr)
    return 1 if failed else 0


# REPORT

def report_stages(stages, began):
    """CPU minutes of each stage reached, and what the bench spent outside them."""
    total = cpu.spent_minutes() - began
    for stage, minutes in stages.items():
        print(f"stage_{stage}_cpu_minutes = {minutes:.2f}")
    print(f"stage_other_cpu_minutes = {total - sum(stages.values()):.2f}", flush=True)


def report_model(name, lsb_hz, table, curve, plant):
    print(f"# run {name}, model: band {plant['preset']['band']} measured at codes "
          + ", ".join(map(str, table["codes"])) + f" ({table['cpu'] / 60:.2f} CPU minutes), the "
          f"correction curve at code {curve['code']}, width {WIDTH}, N = {N}, "
          f"{curve['steps_per_cycle']} steps a ring cycle ({curve['cpu'] / 60:.2f} CPU minutes), "
          "fitted (schematic, planted flop)")
    print(f"# vddr settled within {curve['vddr_settled_mv']:.3f} mV before the probed edges")
    print(f"model_band = {plant['preset']['band']}")
    print(f"model_code = {plant['preset']['code']}")
    print(f"model_lsb_mhz = {lsb_hz / 1e6:.4f}")
    print(f"# ring table scaled by {table['core_scale']:.5f} to the core's free-running period "
          f"at code {curve['code']}")
    print(f"model_null_ps = {plant['null_ps']:.3f}")
    print(f"model_zero_ps = {curve['zero_ps']:.3f}")
    print(f"model_beta = {fit.injection_slope(plant):.3f}")
    print(f"model_gain_shift = {plant['preset']['gain_shift']}", flush=True)


def report_entry(name, entry, settled):
    first, second = entry["codes"]
    found = entry["found"]
    print(f"# run {name}/free_codes: the whole core free-running at codes {first} and {second} "
          f"from the curve's free run, each read over {injection.READ_PERIODS} periods with vddr "
          f"within {max(found[code]['vddr_settled_mv'] for code in found):.3f} mV of its final "
          f"value (schematic), {entry['cpu'] / 60:.2f} CPU minutes")
    for code in (first, second):
        print(f"# code {code}: period {found[code]['period'] * 1e12:.4f} ps, walk "
              f"{(N * found[code]['period'] - core.TREF) * 1e12:+.3f} ps a reference cycle, "
              f"vddr {found[code]['vddr'] * 1e3:.2f} mV")
    begin, end = entry["from_uic_ns"]
    for node, (low, high) in entry["plates_mv"].items():
        print(f"# off band plate {node}: {low:.2f} mV at {begin:.1f} ns from the uic start, "
              f"{high:.2f} mV at {end:.1f} ns")
    print(f"entry_null_correction_ps = {entry['null_correction_ps']:.3f}")
    print(f"entry_boundary_code = {entry['level']:.3f}")
    print(f"entry_code = {entry['code']}")
    print(f"# the settling run's level, half an LSB over its mean code, lies "
          f"{settled['mean_code'] + 0.5 - entry['level']:+.3f} LSB from the boundary", flush=True)


def report_plates(waves, result, edges, window_end):
    """Movement of the off band plates over the hold window, which a uic start leaves charging."""
    period = result["period"]
    start, stop = edges[window_end - HOLD_CYCLES], edges[window_end]
    for name in sorted(key for key in waves if key.startswith("xcore.xring.cb")):
        low = window_mean(waves["time"], waves[name], start, start + period)
        high = window_mean(waves["time"], waves[name], stop - period, stop)
        print(f"# off band plate {name[len('xcore.'):]}: {low * 1e3:.2f} mV at the hold window's "
              f"start ({start * 1e9:.1f} ns from the uic start), {high * 1e3:.2f} mV at its end")


def report_settle(name, settled):
    print(f"# run {name}/settle.csv: settling run in the harness, RTL around the model, "
          f"{settled['cycles']} reference cycles")
    print(f"settle_code = {settled['code']}")
    print(f"settle_mean_code = {settled['mean_code']:.3f}")
    print(f"settle_code_drift_lsb = {settled['drift']:.3f}")
    print(f"settle_error_ps = {settled['error_ps']:.3f}", flush=True)


def report_steps(run, recovery, modelled, agreement):
    print(f"held_error_ps = {recovery['held_error_ps']:.3f}")
    for step, first, row, model_row in zip(STEP_PS, recovery["first_errors"],
                                           recovery["corrections"], modelled):
        label = f"{step:+g} ps step"
        print(f"# {label}: error at its first strobe {first:+.3f} ps from the held error")
        print(f"# {label}: corrections per pulse (ps), transistors " + " ".join(
            f"{value:+.3f}" for value in row) + ", model " + " ".join(
            f"{value:+.3f}" for value in model_row))
    print(f"# step_agree_pct from {run} against the model's recovery from the same steps: "
          f"100 * rms(transistors - model) / rms(model) over the {STEP_PULSES} pulses after "
          "each step, each pulse's correction taken beyond the held one")
    print(f"step_agree_pct = {agreement:.2f}")


def report_loop(result, folder):
    with open(folder / "lock.csv", "w") as table:
        table.write("cycle,ring_delay_ps,code\n")
        for cycle, (delay, code) in enumerate(zip(result["ring_delay_ps"],
                                                  result["codes_by_cycle"])):
            table.write(f"{cycle},{delay:.4f},{code}\n")
    print("# codes by cycle: " + " ".join(map(str, result["codes_by_cycle"])))
    print("# ring delay by cycle (ps): " + " ".join(f"{value:.2f}"
                                                   for value in result["ring_delay_ps"]))
    print(f"vddr_mv = {result['vddr_mv']:.2f}")
    print(f"vddr_settle_mv = {result['vddr_settle_mv']:.3f}")
    print(f"initial_error_ps = {result['initial_error_ps']:.3f}")
    if result["settling_cycles"] is None:
        print(f"# the ring delay does not stay within {SETTLED_PS} ps over the last "
              f"{measure.SETTLE_TAIL} cycles up to the window's end")
    else:
        print(f"settling_cycles = {result['settling_cycles']}")
    print(f"hold_error_ps = {result['hold_error_ps']:.4f}")
    print(f"count_error = {result['count_error']}")
    print(f"spur_dbc = {result['spur_dbc']:.2f}")
    print(f"walk_ps = {result['walk_ps']:.3f}")
    print(f"displacement_ps = {result['displacement_ps']:.3f}")
    print(f"lock_offset_ps = {result['lock_offset_ps']:.3f}")
    print(f"sample_high_pct = {100 * result['sample_high_share']:.1f}")
    print("# samples in the hold window: " + "".join(map(str, result["samples"])))
    print("# dac codes in the hold window: " + " ".join(map(str, result["codes"])))
    print(f"dac_codes_visited = {len(set(result['codes'].tolist()))}")


def main():
    cpu.report_at_exit()
    return loop_point(spice.corner_params())


if __name__ == "__main__":
    sys.exit(main())
