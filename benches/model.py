import json
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from wenlix import cpu, fit, measure, model, spice  # noqa: E402

HARNESS = ROOT / "build" / "harness" / "wenlix_harness"
CASES = ("lock_from_enable", "ratio_change", "post_change")
RATIOS = (16, 24, 32)
FIRST_SEED = 101
LOCK_WAIT_US = 10.0  # a case gives up on lock after twice the 5 us limit

# Three codes a band and 50 steps a ring cycle keep both measurements near the bench's share.
# The end codes alone put the 8 GHz operating point about 140 codes off at typical, because the
# header's curve is compressive, and halved the bandwidth read from the mean LSB.
CODES = (0, 512, 1023)
RING_STEPS = 50
INJECTION_STEPS = 50
# The kit's models stop with a time step too small in the pulse generator at 50 steps on the
# fast corner, so that corner starts at 100, and any other that stops is rerun there.
FINE_STEPS = 100
FINE_PROCESSES = ("ff",)
# Eight ramp edges read the same null, zero and slope as the default fourteen, and the CPU
# saved goes to four more sweep edges, which close the gaps that the golden steps leave.
RAMP_EDGES = 8
SWEEP_EDGES = 16

# The harness's own time limit stops a case; this only catches a hung process.
HARNESS_TIMEOUT = 1800

# One thread a process, as for every other bench run.
THREADS = {name: "1" for name in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS")}

FIGURE = re.compile(r"^(lock_us|status|band|code|cycles|failures) = (\S+)$")
# A change case locks from enable first, and that lock counts as one more lock time.
FIRST_LOCK = re.compile(r"^check first_lock \w+: ([0-9.]+) us against")


class BenchError(RuntimeError):
    pass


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


def main():
    cpu.report_at_exit()
    corner = spice.corner_params()
    name = f"model_{corner['corner']}_wire{corner['wire_scale']:g}"
    folder = spice.run_folder(name)
    if not HARNESS.exists():
        print(f"error: {HARNESS} is missing; build it with `make harness`", file=sys.stderr)
        return 1

    # MEASURE AND FIT
    try:
        table = fit.measure_table(folder, CODES, RING_STEPS)
        record(folder / "ring_table.json", table)
        try:
            steps = FINE_STEPS if corner["process"] in FINE_PROCESSES else INJECTION_STEPS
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
        source = (f"benches/model.py at {corner['corner']}, wire load x{corner['wire_scale']:g}, "
                  f"run in {folder}; " + fit.NOISE_SOURCE)
        params = fit.fit(table, curve, corner["corner"], source, fit.SAMPLER_SIGMA_PS,
                         fit.RING_WALK_PS, width=fit.WIDTH)
        shift = fit.gain_shift_clamp(params)
        bandwidth, worst_band, worst_code = fit.worst_bandwidth(params, shift)
    except (spice.SimulationError, measure.MeasurementError, fit.FitError,
            model.ParameterError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    params_path = folder / "plant.json"
    params_path.write_text(json.dumps(params, indent=1) + "\n")
    print(f"# ring table at codes {', '.join(map(str, CODES))}, {RING_STEPS} steps a ring cycle, "
          f"{table['cpu'] / 60:.2f} CPU minutes")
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

    lock_us, names = worst_lock(results)
    if lock_us == LOCK_WAIT_US:
        print(f"# no lock within {LOCK_WAIT_US:.0f} us in " + ", ".join(names)
              + ", so lock_us gives that wait as a lower bound")
    else:
        print(f"# worst: {names[0]}")
    print(f"lock_us = {lock_us:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
