import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from wenlix import balance, core, cosim, cpu, measure, spice  # noqa: E402

N = 32
TARGET = N * core.FREF
STEPS_PER_CYCLE = 100
HOLD_CYCLES = 16
SETTLE_CYCLES = 14
INITIAL_ERROR = 20e-12
SETTLED_PS = 1.0
VDDR_SETTLED_MV = 1.0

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
SWEEP_LEAD = 1
SWEEP_RUNS = 4

# CLOSED LOOP
# The integrator is held through the first pulses, which capture the phase.
CAPTURE_CYCLES = 4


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

def sweep_shares(folder, band, codes, strobe_delay, steps_per_cycle):
    """Shares of high samples at CODES, with the vddr settling and the strobe delay."""
    codes = [code for code in codes if 0 <= code <= 1023]
    if len(codes) < 2:
        raise measure.MeasurementError("the balance search ran off the end of the DAC")
    waves, edges, held, cost = core.sweep(folder, band, codes, strobe_delay, steps_per_cycle,
                                          WIDTH, lead=SWEEP_LEAD)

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

    def sweep(codes):
        if len(runs) == SWEEP_RUNS:
            raise measure.MeasurementError(f"no balance within {SWEEP_RUNS} sweeps")
        runs.append(sweep_shares(folder, band, codes, strobe_delay, steps_per_cycle))
        return runs[-1][0]

    # Coarse bracket
    top = start_code + COARSE_STEP * (COARSE_CODES - 1) // 2
    coarse = {}
    while True:
        coarse.update(sweep(range(top, top - COARSE_STEP * COARSE_CODES, -COARSE_STEP)))
        try:
            late, early = balance.bracket(coarse)
            break
        except balance.OutsideSweep as error:
            top += COARSE_STEP * COARSE_CODES * error.direction

    # Fine sweep through the bracket
    fine = sweep(range(early, late - 1, -1)) if early > late + 1 else {}
    return {"code": balance.balance_code(fine) if fine else late, "coarse": coarse,
            "fine": fine, "runs": len(runs), "cpu": sum(run[3] for run in runs),
            "vddr_settle_mv": max(run[1] for run in runs), "strobe_delay": runs[0][2]}


# CLOSED LOOP

def closed(folder, band, code, strobe_delay, steps_per_cycle=STEPS_PER_CYCLE, name="loop"):
    """The closed loop from CODE, with the reference edges it was driven with."""
    logic = {"acquire_cycles": 0}
    first, _, cpu_pre = core.first_edge(folder, band, code, strobe_delay, INITIAL_ERROR,
                                        steps_per_cycle, SAMPLE_RAISES_CODE, WIDTH, **logic)
    edges = first + np.arange(SETTLE_CYCLES + HOLD_CYCLES + 1) * core.TREF
    stop = edges[-1] + core.SAMPLE_READ + 0.05e-9
    waves, cost = core.run_loop(folder, band, code, edges, stop, steps_per_cycle,
                                SAMPLE_RAISES_CODE, name=name, width=WIDTH,
                                enable_at=edges[CAPTURE_CYCLES] - core.TREF / 2, **logic)
    return waves, edges, cpu_pre + cost


def figures(waves, edges):
    """Figures of the closed loop over its last HOLD_CYCLES reference cycles."""
    time_axis = waves["time"]
    half = spice.corner_params()["vdd"] / 2
    ref = measure.crossings(time_axis, waves["ref"], half, "rise")
    ref = ref[ref > core.PRESET_EDGE + 0.2e-9]
    if len(ref) != len(edges):
        raise measure.MeasurementError(f"{len(ref)} reference edges seen, {len(edges)} driven")
    out = measure.crossings(time_axis, waves["clk_out"], half, "rise")
    start, stop = ref[-HOLD_CYCLES - 1], ref[-1]
    window = ref[-HOLD_CYCLES - 1:-1]

    # Lock on the wanted crossing
    crossings = core.ring_crossings(waves)
    strobes = ref + strobe_delays(waves, ref)
    lock = np.array([crossings[np.argmin(np.abs(crossings - strobe))] - strobe
                     for strobe in strobes])
    period = float(np.median(np.diff(crossings[(crossings > start) & (crossings < stop)])))
    if np.any(np.abs(lock[-HOLD_CYCLES - 1:-1]) > period / 4):
        raise measure.MeasurementError("the loop does not hold the wanted crossing")
    ring_delay = lock + strobes - ref

    ramp = balance.ramp(ref, out, N, start, stop)
    before = window_mean(time_axis, waves["xcore.vddr"], ref[0] - 0.5e-9, ref[0])
    final = window_mean(time_axis, waves["xcore.vddr"], start, stop)
    samples = levels_at(waves, "sample", window + core.SAMPLE_READ)
    codes = np.round(np.interp(ref[:-1] + core.TREF / 2, time_axis, waves["code"])).astype(int)
    return {
        "hold_error_ps": measure.hold_error(ref, out, start, stop) * 1e12,
        "count_error": measure.count_error(out, start, stop, HOLD_CYCLES * N),
        "spur_dbc": measure.spur_dbc(out, core.FREF, start, stop),
        "walk_ps": ramp["walk"] * 1e12,
        "displacement_ps": ramp["displacement"] * 1e12,
        "samples": samples,
        "sample_high_share": float(np.mean(samples)),
        "balanced": balance.signs_balanced(samples, LOCK_THRESHOLD),
        "codes": codes[-HOLD_CYCLES:],
        "codes_by_cycle": codes,
        "ring_delay_ps": ring_delay * 1e12,
        "lock_offset_ps": float(np.mean(lock[-HOLD_CYCLES - 1:-1])) * 1e12,
        "initial_error_ps": (ring_delay[0] - np.mean(ring_delay[-HOLD_CYCLES:])) * 1e12,
        "settling_cycles": measure.settling_cycle(ring_delay, SETTLED_PS * 1e-12),
        "vddr_mv": final * 1e3,
        "vddr_settle_mv": abs(before - final) * 1e3,
    }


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


# REPORT

def report_search(calibration, found):
    print(f"band = {calibration['band']}")
    print(f"calibrated_code = {calibration['code']}")
    print(f"lsb_mhz = {calibration['lsb_hz'] / 1e6:.4f}")
    print(f"strobe_delay_ps = {found['strobe_delay'] * 1e12:.3f}")
    print(f"sweep_vddr_settle_mv = {found['vddr_settle_mv']:.3f}")
    print(f"sweep_runs = {found['runs']}")
    for name in ("coarse", "fine"):
        print(f"# high samples by code, {name} sweep: " + " ".join(
            f"{code}:{highs}/{count}" for code, (highs, count) in sorted(found[name].items())))
    print(f"balance_code = {found['code']}", flush=True)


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
    params = spice.corner_params()
    if params["offset_sigma"] != 0:
        print(f"loop: offset_sigma = {params['offset_sigma']:g} needs the sampler's measured "
              "offset spread, and the sampler bench is not built yet", file=sys.stderr)
        return 1
    folder = spice.run_folder("loop_" + params["corner"])
    try:
        calibration = core.calibrate(folder, TARGET, STEPS_PER_CYCLE)
        found = search(folder, calibration["band"], calibration["code"],
                       calibration["strobe_delay"])
        report_search(calibration, found)
        waves, edges, _ = closed(folder, calibration["band"], found["code"],
                                 found["strobe_delay"])
        result = figures(waves, edges)
    except (measure.MeasurementError, spice.SimulationError, cosim.CompileError) as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1
    report_loop(result, folder)

    failed = []
    if max(found["vddr_settle_mv"], result["vddr_settle_mv"]) >= VDDR_SETTLED_MV:
        failed.append(f"vddr was not within {VDDR_SETTLED_MV} mV of its final value before "
                      "the first probed edge")
    if not result["balanced"]:
        failed.append("the flop's signs do not balance over the hold window (both signs, and "
                      f"|highs - lows| within {balance.sign_bound(LOCK_THRESHOLD, HOLD_CYCLES)})")
    for message in failed:
        print(f"loop: {message}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
