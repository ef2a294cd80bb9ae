import concurrent.futures
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from wenlix import cosim, cpu, measure, spice  # noqa: E402

import loop  # noqa: E402

TOLERANCE_PS = 0.1
COMPARED = ("hold_error_ps", "walk_ps", "displacement_ps")

# The typical balance of the loop bench (band 4, codes 397 and 398, strobe 47 ps after the
# reference edge, 7.5 ps from the wanted crossing, vddr 591.6 mV). The pilot starts there,
# with the integrator at the typical loop's start fraction, because it compares steps, not the
# search.
BAND = 4
CODE = 397
STROBE_DELAY = 46.97e-12
START_ERROR = 7.5e-12
VDDR = 0.5916


def stepped_figures(name, steps_per_cycle):
    folder = spice.run_folder(name)
    waves, edges, window_end, starts, cost = loop.stepped(
        folder, BAND, CODE, STROBE_DELAY, START_ERROR, steps_per_cycle, 0, VDDR,
        loop.START_FRACTION)
    result = loop.figures(waves, edges, window_end)
    steps = loop.transistor_steps(result, window_end, starts, waves["time"][-1])
    return result, steps, cost


def main():
    cpu.report_at_exit()
    corner = spice.corner_params()["corner"]
    coarse = int(sys.argv[1]) if len(sys.argv) > 1 else loop.OFFSET_STEPS_PER_CYCLE // 2
    settings = (coarse, 2 * coarse)
    try:
        with concurrent.futures.ProcessPoolExecutor(max_workers=len(settings)) as pool:
            jobs = {steps: pool.submit(stepped_figures, f"pilot_{corner}_{steps}", steps)
                    for steps in settings}
            results = {steps: job.result() for steps, job in jobs.items()}
    except (measure.MeasurementError, spice.SimulationError, cosim.CompileError) as error:
        print(f"pilot: {error}", file=sys.stderr)
        return 1

    print(f"band = {BAND}")
    print(f"start_code = {CODE}")
    for steps, (result, recovery, cost) in results.items():
        for key in COMPARED + ("spur_dbc", "sample_high_share", "vddr_settle_mv"):
            print(f"{key}_{steps} = {result[key]:.4f}")
        print(f"count_error_{steps} = {result['count_error']}")
        print(f"held_error_ps_{steps} = {recovery['held_error_ps']:.4f}")
        print(f"# steps {steps}: codes in the hold window " + " ".join(map(str, result["codes"]))
              + ", samples " + "".join(map(str, result["samples"])))
        print(f"# steps {steps}: corrections after the steps (ps) " + "; ".join(
            " ".join(f"{value:.3f}" for value in row) for row in recovery["corrections"]))
        print(f"# steps {steps}: {cost / 60:.2f} CPU minutes")

    worst = 0.0
    for key in COMPARED:
        difference = abs(results[settings[0]][0][key] - results[settings[1]][0][key])
        worst = max(worst, difference)
        print(f"{key}_difference = {difference:.4f}")
    corrections = np.abs(results[settings[0]][1]["corrections"]
                         - results[settings[1]][1]["corrections"])
    worst = max(worst, float(corrections.max()))
    print(f"step_correction_difference_ps = {corrections.max():.4f}")
    spur = abs(results[settings[0]][0]["spur_dbc"] - results[settings[1]][0]["spur_dbc"])
    print(f"spur_difference_db = {spur:.3f}")
    print(f"step_difference_ps = {worst:.4f}")
    print(f"chosen_steps_per_cycle = {settings[0] if worst <= TOLERANCE_PS else settings[1]}")

    failed = [f"vddr had not settled before the first timed edge at {steps} steps"
              for steps, (result, _, _) in results.items()
              if result["vddr_settle_mv"] >= loop.VDDR_SETTLED_MV]
    for message in failed:
        print(f"pilot: {message}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
