import pathlib
import sys
import time

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from wenlix import core, measure, spice  # noqa: E402

N = 32
TARGET = N * core.FREF
SETTLE_CYCLES = 12
HOLD_CYCLES = 16
INITIAL_ERROR = 35e-12
MIN_ERROR_PS = 20
AIM_ERROR = 25e-12
SETTLED_PS = 1.0
STEPS_PER_CYCLE = 100

# The widest pulse: at width 1 the output moved about 1.05 ps for each LSB, so a single
# code step in the hold window missed the 1.0 ps limit.
WIDTH = 3

# At the lock crossing (ring1 falling through ring2) a late ring still has ring1 above ring2
# at the strobe, so a high sample must raise the code.
SAMPLE_RAISES_CODE = 1


def loop(folder, steps_per_cycle=STEPS_PER_CYCLE, cycles=SETTLE_CYCLES + HOLD_CYCLES + 1,
         error=INITIAL_ERROR, calibration=None):
    spent = 0.0
    if calibration is None:
        calibration = core.calibrate(folder, TARGET, steps_per_cycle)
        spent = calibration["cpu"]
    band, code = calibration["band"], calibration["code"]
    start, period, cpu_pre = core.first_edge(folder, band, code, calibration["strobe_delay"],
                                             error, steps_per_cycle, SAMPLE_RAISES_CODE, WIDTH)
    edges = [start + index * core.TREF for index in range(cycles)]
    stop = edges[-1] + 0.4e-9
    waves, cpu_loop = core.run_loop(folder, band, code, edges, stop, steps_per_cycle,
                                    SAMPLE_RAISES_CODE, width=WIDTH)
    return calibration, waves, edges, period, spent + cpu_pre + cpu_loop


def figures(waves, edges, period, strobe_delay):
    """Settling, hold, count, spur and codes of a closed-loop run."""
    time_axis = waves["time"]
    level = float(np.max(waves["clk_out"])) / 2
    ref = measure.crossings(time_axis, waves["ref"], level, "rise")
    ref = ref[ref > core.PRESET_EDGE + 0.2e-9]
    if len(ref) != len(edges):
        raise measure.MeasurementError(f"{len(ref)} reference edges seen, {len(edges)} driven")

    # Ring phase at each edge, and the free-running phase the first edge met.
    crossings = core.ring_crossings(waves)
    ring_delay = np.array([crossings[np.argmin(np.abs(crossings - edge - strobe_delay))] - edge
                           for edge in ref])
    before = crossings[crossings < ref[0] - 0.05e-9]
    extrapolated = before[-1] + np.ceil((ref[0] + strobe_delay - period / 2 - before[-1])
                                        / period) * period
    settled = float(np.mean(ring_delay[-HOLD_CYCLES:]))
    initial_error = extrapolated - ref[0] - settled
    settle = measure.settling_cycle(ring_delay, SETTLED_PS * 1e-12)

    window_start = len(ref) - HOLD_CYCLES - 1
    if settle > window_start:
        raise measure.MeasurementError(
            f"settled at cycle {settle}, after the hold window starts at cycle {window_start}")
    start, stop = ref[window_start], ref[window_start + HOLD_CYCLES]
    out = measure.crossings(time_axis, waves["clk_out"], level, "rise")
    hold = measure.hold_error(ref, out, start, stop)
    count = measure.count_error(out, start, stop, HOLD_CYCLES * N)
    spur = measure.spur_dbc(out, core.FREF, start, stop)

    sample_times = ref[window_start:window_start + HOLD_CYCLES] + core.TREF / 2
    codes = np.round(np.interp(sample_times, time_axis, waves["code"])).astype(int)
    signs = np.interp(sample_times, time_axis, waves["sample"]) > level
    every_cycle = np.round(np.interp(ref + core.TREF / 2, time_axis, waves["code"])).astype(int)
    return {
        "initial_error_ps": initial_error * 1e12,
        "settling_cycles": settle,
        "hold_error_ps": hold * 1e12,
        "count_error": count,
        "spur_dbc": spur,
        "codes": sorted(set(codes.tolist())),
        "sample_high_share": float(np.mean(signs)),
        "ring_delay_ps": ring_delay * 1e12,
        "codes_by_cycle": every_cycle,
        "window": (start, stop),
    }


def closed_loop(folder):
    """The loop run with its figures, rerun once where it started too close to lock."""
    calibration, waves, edges, period, cpu = loop(folder)
    strobe_delay = calibration["strobe_delay"]
    result = figures(waves, edges, period, strobe_delay)

    # The lock point's distance from the strobe is known only after a run. Where the first
    # run started too close to it, a second one aims from the measured lock point.
    if result["initial_error_ps"] < MIN_ERROR_PS:
        lock_offset = np.mean(result["ring_delay_ps"][-HOLD_CYCLES:]) * 1e-12 - strobe_delay
        print(f"# first run started {result['initial_error_ps']:.1f} ps from lock; rerun")
        calibration, waves, edges, period, spent = loop(
            folder, error=AIM_ERROR + lock_offset, calibration=calibration)
        cpu += spent
        result = figures(waves, edges, period, strobe_delay)
    if result["initial_error_ps"] < MIN_ERROR_PS:
        raise measure.MeasurementError(
            f"initial phase error {result['initial_error_ps']:.1f} ps is under {MIN_ERROR_PS} ps")
    return calibration, result, cpu


def main():
    began = time.process_time()
    params = spice.corner_params()
    if params["offset_sigma"] != 0:
        print(f"loop: offset_sigma = {params['offset_sigma']:g} needs the sampler's measured "
              "offset spread, and the sampler bench is not built yet", file=sys.stderr)
        return 1
    folder = spice.run_folder("loop_" + params["corner"])
    calibration, result, cpu = closed_loop(folder)
    print(f"preset_band = {calibration['band']}")
    print(f"preset_code = {calibration['code']}")
    print(f"preset_lsb_mhz = {calibration['lsb_hz'] / 1e6:.4f}")
    print(f"strobe_delay_ps = {calibration['strobe_delay'] * 1e12:.3f}")
    with open(folder / "lock.csv", "w") as table:
        table.write("cycle,ring_delay_ps,code\n")
        for cycle, (delay, code) in enumerate(zip(result["ring_delay_ps"],
                                                  result["codes_by_cycle"])):
            table.write(f"{cycle},{delay:.4f},{code}\n")
    print(f"initial_error_ps = {result['initial_error_ps']:.3f}")
    print(f"settling_cycles = {result['settling_cycles']}")
    print(f"hold_error_ps = {result['hold_error_ps']:.4f}")
    print(f"count_error = {result['count_error']}")
    print(f"spur_dbc = {result['spur_dbc']:.2f}")
    print(f"dac_codes_visited = {len(result['codes'])}")
    print("# dac codes in the hold window: " + " ".join(map(str, result["codes"])))
    print(f"sample_high_pct = {100 * result['sample_high_share']:.1f}")
    print("# ring delay by cycle (ps): " + " ".join(f"{value:.2f}"
                                                   for value in result["ring_delay_ps"]))
    own = time.process_time() - began
    print(f"cpu_minutes = {(cpu + own) / 60:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
