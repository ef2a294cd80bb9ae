import json
import math
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from wenlix import cpu, fit, measure, model, noise, ring_noise, sampler, spice, tuning  # noqa: E402

HARNESS = ROOT / "build" / "harness" / "wenlix_harness"
CASES = ("lock_from_enable", "ratio_change", "post_change")
RATIOS = (16, 24, 32)
FIRST_SEED = 101
LOCK_LIMIT_US = 5.0  # the specification's lock-time row
LOCK_WAIT_US = 2 * LOCK_LIMIT_US  # a case gives up on lock after twice the limit

# Three codes a band and 50 steps a ring cycle keep both measurements near the bench's share.
# The end codes alone put the 8 GHz operating point about 140 codes off at typical, because the
# header's curve is compressive, and halved the bandwidth read from the mean LSB.
CODES = (0, 512, 1023)
RING_STEPS = 50
INJECTION_STEPS = 50
# The kit's models stop with a time step too small in the pulse generator's reference input at
# 50 steps on the fast corner, so that corner starts at 70. At both wire loads 70 steps read the
# lock time within 0.02 us of 100, the bandwidth within 0.3% and beta within 0.4%, for half the
# CPU. A curve that stops is rerun at 100.
FAST_STEPS = 70
FAST_PROCESSES = ("ff",)
FINE_STEPS = 100
# Eight ramp edges read the same null, zero and slope as the default fourteen, and the CPU
# saved goes to four more sweep edges, which close the gaps that the golden steps leave.
RAMP_EDGES = 8
SWEEP_EDGES = 16

# The kicked ring at 50 steps a cycle read the ring's jitter within 1% of 100 at tt and ss, but
# its diffusion 6% high at ff and -40 C, where the edges are fastest, so that corner keeps 100.
KICK_STEPS = 50
WINDOW_SETTLED_PS = 0.1  # the flop's integration window, against the strobe before

# The harness's own time limit stops a case; this only catches a hung process.
HARNESS_TIMEOUT = 1800

# One thread a process, as for every other bench run.
THREADS = {name: "1" for name in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS")}

PLOT_POINTS = 241

FIGURE = re.compile(r"^(lock_us|status|band|code|cycles|failures) = (\S+)$")
# A change case locks from enable first, and that lock counts as one more lock time.
FIRST_LOCK = re.compile(r"^check first_lock \w+: ([0-9.]+) us against")


class BenchError(RuntimeError):
    pass


class Ledger:
    """CPU minutes of each part of the bench, read off a running total."""

    def __init__(self, total=cpu.spent_minutes):
        self.total = total
        self.mark = total()
        self.parts = {}

    def close(self, part):
        """Charge the CPU since the last part closed to PART; its minutes so far."""
        now = self.total()
        self.parts[part] = self.parts.get(part, 0.0) + now - self.mark
        self.mark = now
        return self.parts[part]

    def line(self):
        return "# CPU minutes by part: " + ", ".join(
            f"{part} {minutes:.2f}" for part, minutes in self.parts.items())


def record(path, result):
    path.write_text(json.dumps(result, indent=1, default=lambda value: value.tolist()))


def run_case(params_path, folder, name, ratio, seed):
    """One harness run; its figures, and the checks that failed."""
    command = [str(HARNESS), "--params", str(params_path), "--ratio", str(ratio), "--post", "1",
               "--seed", str(seed), "--case", name]
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True,
                                timeout=HARNESS_TIMEOUT, stdin=subprocess.DEVNULL,
                                env={**os.environ, **THREADS})
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"{name} at N = {ratio} hung past {HARNESS_TIMEOUT} s") from error
    (folder / f"{name}_n{ratio}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        last = (result.stderr.strip().splitlines() or ["no message"])[-1]
        raise BenchError(f"{name} at N = {ratio} exited with {result.returncode}: {last}")
    return parse_harness(result.stdout, f"{name} at N = {ratio}")


def parse_harness(text, label):
    """Lock time (us, None if no lock), the printed figures and the failed checks of one run."""
    figures = {}
    failed = []
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = match.group(2)
            continue
        match = FIRST_LOCK.match(line.strip())
        if match:
            figures["first_lock_us"] = float(match.group(1))
        if line.startswith("check ") and " FAIL" in line:
            failed.append(line[len("check "):])
    missing = {"lock_us", "status", "band", "code", "failures"} - set(figures)
    if missing:
        raise BenchError(f"{label} printed no " + ", ".join(sorted(missing)))
    if figures["lock_us"] == "none":
        return None, figures, failed
    try:
        lock_us = float(figures["lock_us"])
    except ValueError as error:
        raise BenchError(f"{label} printed lock_us = {figures['lock_us']}") from error
    if not lock_us >= 0:
        raise BenchError(f"{label} printed lock_us = {figures['lock_us']}")
    return lock_us, figures, failed


def worst_lock(results):
    """The worst lock time of (name, us or None) pairs and the cases that set it.

    A case that never locked counts as the harness's whole wait, a lower bound.
    """
    if not results:
        raise BenchError("no lock runs")
    unlocked = [name for name, lock_us in results if lock_us is None]
    if unlocked:
        return LOCK_WAIT_US, unlocked
    name, lock_us = max(results, key=lambda result: result[1])
    return lock_us, [name]


def curve_steps(process):
    return FAST_STEPS if process in FAST_PROCESSES else INJECTION_STEPS


def kick_steps(process):
    return ring_noise.STEPS_PER_CYCLE if process in FAST_PROCESSES else KICK_STEPS


def lock_margin_pct(lock_us):
    """Room left under the lock-time limit, in percent of it; negative past the limit."""
    return 100 * (LOCK_LIMIT_US - lock_us) / LOCK_LIMIT_US


def main():
    cpu.yield_to_the_loop()
    cpu.report_at_exit()
    corner = spice.corner_params()
    name = f"model_{corner['corner']}_wire{corner['wire_scale']:g}"
    folder = spice.run_folder(name)
    if not HARNESS.exists():
        print(f"error: {HARNESS} is missing; build it with `make harness`", file=sys.stderr)
        return 1

    ledger = Ledger()
    try:
        return measure_and_lock(folder, corner, ledger)
    finally:
        print(ledger.line())


def measure_and_lock(folder, corner, ledger):
    """The bench after its set-up; 0 when every figure was printed, else 1."""
    # MEASURE AND FIT
    try:
        table = tuning.chained_table(folder, CODES, range(model.BANDS), RING_STEPS,
                                     longest_step=tuning.cold_step(corner["temp"]))
        record(folder / "ring_table.json", {key: value for key, value in table.items()
                                            if key != "states"})
        ledger.close("ring table")
        try:
            steps = curve_steps(corner["process"])
            curve, band, code = fit.measure_curve(folder, table, steps, ramp_edges=RAMP_EDGES,
                                                  sweep_edges=SWEEP_EDGES)
        except spice.SimulationError as error:
            if steps == FINE_STEPS or "timestep too small" not in str(error).lower():
                raise
            print(f"# the correction curve stopped on a time step too small at {steps} steps "
                  f"a ring cycle, so it is rerun at {FINE_STEPS}")
            steps = FINE_STEPS
            curve, band, code = fit.measure_curve(folder, table, steps, ramp_edges=RAMP_EDGES,
                                                  sweep_edges=SWEEP_EDGES)
        record(folder / "correction_curve.json", curve)
        ledger.close("correction curve")
        source = (f"benches/model.py at {corner['corner']}, wire load x{corner['wire_scale']:g}, "
                  f"run in {folder}; " + fit.NOISE_SOURCE)
        params = fit.fit(table, curve, corner["corner"], source, fit.SAMPLER_SIGMA_PS,
                         fit.RING_WALK_PS, width=fit.WIDTH)
        shift = fit.gain_shift_clamp(params)
        bandwidth, worst_band, worst_code = fit.worst_bandwidth(params, shift)
        ledger.close("fit")
    except (spice.SimulationError, measure.MeasurementError, fit.FitError,
            model.ParameterError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    params_path = folder / "plant.json"
    params_path.write_text(json.dumps(params, indent=1) + "\n")
    print(f"# ring table at codes {', '.join(map(str, CODES))}, {RING_STEPS} steps a ring cycle, "
          f"chained runs, {table['cpu'] / 60:.2f} CPU minutes")
    if "vddr_drift" in table:
        print(f"# ring table: vddr moved {table['vddr_drift'] * 1e3:.3f} mV at most over a "
              "measured window" + (f", a band capacitor {table['slow_drift'] * 1e3:.3f} mV"
                                   if "slow_drift" in table else ""))
    print(f"# correction curve at band {band}, code {code}, width {fit.WIDTH}, N = {fit.RATIO}, "
          f"{steps} steps a ring cycle, {curve['cpu'] / 60:.2f} CPU minutes")
    print(f"# vddr settled within {curve['vddr_settled_mv']:.3f} mV before the probed edges")
    print(f"# flop null {params['null_ps']:.2f} ps, correction zero {curve['zero_ps']:.2f} ps, "
          f"beta {fit.injection_slope(params):.3f}")
    print("# stable zeros of the correction at " + ", ".join(
        f"{zero:.2f}" for zero in fit.stable_zeros(params)) + " ps")
    print(f"# widest tracking bandwidth at band {worst_band}, code {worst_code}, gain shift {shift}")
    print(f"bandwidth_mhz = {bandwidth / 1e6:.3f}")
    print(f"gain_shift_clamp = {shift}")

    # LOCK RUNS
    results = []
    seed = FIRST_SEED
    try:
        for case in CASES:
            for ratio in RATIOS:
                lock_us, figures, failed = run_case(params_path, folder, case, ratio, seed)
                shown = "no lock" if lock_us is None else f"{lock_us:.3f} us"
                if "first_lock_us" in figures:
                    shown += f" (lock from enable first {figures['first_lock_us']:.3f} us)"
                print(f"# {case} N = {ratio} seed {seed}: {shown}, STATUS {figures['status']}, "
                      f"band {figures['band']}, code {figures['code']}, "
                      f"{figures['failures']} failed checks")
                for line in failed:
                    print(f"#   {line}")
                results.append((f"{case} N = {ratio}", lock_us))
                if "first_lock_us" in figures:
                    results.append((f"{case} N = {ratio}, lock from enable first",
                                    figures["first_lock_us"]))
                seed += 1
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    ledger.close("lock runs")

    lock_us, names = worst_lock(results)
    if lock_us == LOCK_WAIT_US:
        print(f"# no lock within {LOCK_WAIT_US:.0f} us in " + ", ".join(names)
              + ", so lock_us gives that wait as a lower bound")
    else:
        print(f"# worst: {names[0]}")
    print(f"lock_us = {lock_us:.3f}")
    print(f"lock_margin_pct = {lock_margin_pct(lock_us):.1f}")

    # NOISE
    try:
        jitter_estimate(folder, corner, params, band, code, shift, ledger)
    except (spice.SimulationError, measure.MeasurementError, fit.FitError, noise.NoiseError,
            ring_noise.NoiseError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


def jitter_estimate(folder, corner, params, band, code, shift, ledger):
    """Random jitter at N = 32 from the ring's noise sources and the fitted plant, printed."""
    beta = fit.injection_slope(params)
    ratio = fit.RATIO
    f0 = ratio * fit.FREF_HZ
    running = model.frequency_table(params)[band][code]
    sources = ring_noise.ring_sources(folder, band, code, running,
                                      steps=kick_steps(corner["process"]))
    record(folder / "ring_noise.json", sources)
    ledger.close("ring noise")
    ring = {"diffusion": sources["diffusion_s"], "flicker": sources["flicker"],
            "period": sources["period_s"]}
    ring["a"], ring["a3"] = ring_noise.coefficients(ring["diffusion"], ring["flicker"], f0)
    walk = noise.ring_walk_ps(ring["diffusion"], ring["flicker"])
    flop_bench = sampler.Bench(vddr=sources["vddr_v"])
    flop = sampler.noise_mv(folder, bench=flop_bench)
    window_moved_ps, level_moved_mv = flop_settling(measure.read_waves(folder / "out.txt"),
                                                    flop, flop_bench.vdd)
    ledger.close("sampler noise")
    print(f"# sampler integration window {flop['window_ps']:.2f} ps, {window_moved_ps:.3f} ps and "
          f"its held levels {level_moved_mv:.3f} mV at most from the strobe before")
    if window_moved_ps > WINDOW_SETTLED_PS or level_moved_mv > ring_noise.SETTLED_MV:
        raise measure.MeasurementError("the sense flop had not settled by the measured strobe")
    slew = abs(sources["lock_slew_v_per_s"]) * 1e-9
    flop_ps = flop["noise_mv"] / slew
    tracking = noise.tracking_terms(params, shift, band, code, flop_ps, walk)

    frequency, levels = noise.output_levels(beta, ratio, ring, True, tracking)
    each = noise.jitter_by_source(beta, ratio, ring, tracking)
    crossing = noise.crossing_beta(ratio, ring, tracking)
    peak = float(abs(sources["sensitivity_s_per_c"]).max())
    free = 10 * math.log10(ring["a"] / 1e12 + ring["a3"] / 1e18)

    print("# NOISE: every figure below is an estimate; the model cards carry no noise section, "
          "so flicker uses the BSIM-CMG defaults")
    print(f"# estimate: impulse sensitivity from {len(sources['phases_s'])} kicks of "
          f"{sources['kick_charge_c'] * 1e15:.2f} fC on ring1 at {sources['steps_per_cycle']} "
          f"steps a cycle, peak {peak * 1e-3:.3f} ps/fC; "
          f"stage device noise at {len(sources['bias']['phase'])} bias points of one cycle; "
          f"{sources['cpu'] / 60:.2f} CPU minutes")
    print(f"# estimate: free-running ring L(f) = {ring['a']:.4g}/f^2 + {ring['a3']:.4g}/f^3 at "
          f"{f0 / 1e9:g} GHz, {free:.1f} dBc/Hz at 1 MHz, walk {walk:.3f} ps a reference cycle")
    print(f"# estimate: sampler noise {flop['noise_mv']:.3f} mV input-referred over its "
          f"{flop['window_ps']:.1f} ps integration window at vddr {sources['vddr_v']:.3f} V, "
          f"{flop_ps:.3f} ps at the lock crossing's {slew:.2f} mV/ps; {flop['cpu'] / 60:.2f} "
          "CPU minutes")
    print(f"# estimate: tracking bandwidth {tracking['bandwidth_hz'] / 1e6:.3f} MHz at band "
          f"{band}, code {code}, gain shift {shift}, with these noises")
    print(f"# estimate: jitter by source at {f0 / 1e9:g} GHz, 10 kHz to 125 MHz: reference "
          f"{each['reference']:.3f} ps, pulse generator {each['pulse_generator']:.3f} ps, ring "
          f"{each['ring']:.3f} ps, sampler and DAC through the tracking loop "
          f"{each['tracking']:.3f} ps")
    print(width_note(beta, crossing, ratio, ring, tracking, each["total"]))
    print(f"jitter_reference_ps = {each['reference']:.3f}")
    print(f"jitter_pulse_generator_ps = {each['pulse_generator']:.3f}")
    print(f"jitter_ring_ps = {each['ring']:.3f}")
    print(f"jitter_tracking_ps = {each['tracking']:.3f}")
    if crossing is not None:
        print(f"crossing_beta = {crossing:.3f}")
    print(f"pulse_width = {fit.WIDTH}")
    print(f"jitter_ps = {each['total']:.3f}")

    picked = np.unique(np.linspace(0, len(frequency) - 1, PLOT_POINTS).round().astype(int))
    record(folder / "noise.json", {
        "generator": "benches/model.py", "run": str(folder), "corner": corner["corner"],
        "wire_scale": corner["wire_scale"], "kind": "model, estimate",
        "sampler_noise_mv": flop["noise_mv"], "sampler_noise_ps": flop_ps,
        "beta": beta, "crossing_beta": crossing, "width": fit.WIDTH, "ratio": ratio,
        "band": band, "code": code, "ring": ring, "tracking": tracking, "jitter_ps": each,
        "frequency_hz": frequency[picked],
        "levels_dbc": {name: 10 * np.log10(level[picked]) for name, level in levels.items()}})
    ledger.close("noise model")


def flop_settling(waves, flop, vdd):
    """How far the flop's integration window (ps) and held levels (mV) moved into the measured
    strobe from the one before it, from the window run's WAVES and noise_mv's FLOP."""
    missing = [name for name in ["time", "strobe0"] + [f"xflop0.{node}" for node in sampler.HELD]
               if name not in waves]
    if missing:
        raise measure.MeasurementError("the flop's window run lacks " + ", ".join(missing))
    nodes = {node: waves[f"xflop0.{node}"] for node in sampler.HELD}
    start = sampler.FIRST_STROBE + sampler.PERIOD * (sampler.WARMUP - 1) - sampler.PERIOD / 2
    window, levels = sampler.integration_window(waves["time"], waves["strobe0"], nodes, vdd, start)
    moved = max(abs(levels[node] - flop["levels"][node]) for node in sampler.HELD)
    return abs(window * 1e12 - flop["window_ps"]), moved * 1e3


def width_note(beta, crossing, ratio, ring, tracking, total):
    """How the pulse width was chosen, with the crossing beta, as a comment line."""
    head = (f"# estimate: width {fit.WIDTH} chosen because it is the only width whose correction "
            f"curve is measured at this corner (beta {beta:.3f});")
    if crossing is None:
        return head + " the reference and ring sides do not cross for beta in (0, 2)"
    at_crossing = noise.jitter_by_source(crossing, ratio, ring, tracking)["total"]
    side = "above" if beta > crossing else "below"
    return (head + f" the reference and ring sides cross at beta {crossing:.3f}, {side} it, "
            f"where the total would be {at_crossing:.3f} ps against {total:.3f} ps")


if __name__ == "__main__":
    sys.exit(main())
