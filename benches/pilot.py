import concurrent.futures
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from wenlix import core, cosim, cpu, measure, spice  # noqa: E402

import loop  # noqa: E402

FINER = 2 * loop.STEPS_PER_CYCLE
TOLERANCE_PS = 0.1
COMPARED = ("hold_error_ps", "walk_ps", "displacement_ps")


def closed_figures(name, band, code, strobe_delay, steps_per_cycle):
    folder = spice.run_folder(name)
    waves, edges, _ = loop.closed(folder, band, code, strobe_delay, steps_per_cycle)
    return loop.figures(waves, edges)


def main():
    cpu.report_at_exit()
    corner = spice.corner_params()["corner"]
    folder = spice.run_folder("pilot_" + corner)
    settings = (loop.STEPS_PER_CYCLE, FINER)

    # Both closed runs start from one balance search at the loop's own step.
    try:
        calibration = core.calibrate(folder, loop.TARGET, loop.STEPS_PER_CYCLE)
        found = loop.search(folder, calibration["band"], calibration["code"],
                            calibration["strobe_delay"])
        with concurrent.futures.ProcessPoolExecutor(max_workers=len(settings)) as pool:
            jobs = {steps: pool.submit(closed_figures, f"pilot_{corner}_{steps}",
                                       calibration["band"], found["code"],
                                       found["strobe_delay"], steps)
                    for steps in settings}
            results = {steps: job.result() for steps, job in jobs.items()}
    except (measure.MeasurementError, spice.SimulationError, cosim.CompileError) as error:
        print(f"pilot: {error}", file=sys.stderr)
        return 1

    print(f"band = {calibration['band']}")
    print(f"balance_code = {found['code']}")
    for steps, result in results.items():
        for key in COMPARED + ("spur_dbc", "sample_high_share", "vddr_settle_mv"):
            print(f"{key}_{steps} = {result[key]:.4f}")
        print(f"count_error_{steps} = {result['count_error']}")
        print(f"# steps {steps}: codes in the hold window " + " ".join(map(str, result["codes"]))
              + ", samples " + "".join(map(str, result["samples"])))

    worst = 0.0
    for key in COMPARED:
        difference = abs(results[settings[0]][key] - results[settings[1]][key])
        worst = max(worst, difference)
        print(f"{key}_difference = {difference:.4f}")
    spur = abs(results[settings[0]]["spur_dbc"] - results[settings[1]]["spur_dbc"])
    print(f"spur_difference_db = {spur:.3f}")
    print(f"step_difference_ps = {worst:.4f}")
    print(f"chosen_steps_per_cycle = {settings[0] if worst <= TOLERANCE_PS else settings[1]}")

    failed = [f"the flop's signs do not balance over the hold window at {steps} steps"
              for steps, result in results.items() if not result["balanced"]]
    failed += [f"vddr had not settled before the first timed edge at {steps} steps"
               for steps, result in results.items()
               if result["vddr_settle_mv"] >= loop.VDDR_SETTLED_MV]
    for message in failed:
        print(f"pilot: {message}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
