import concurrent.futures
import json
import os
import pathlib
import resource
import sys
import time

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from wenlix import core, injection, spice  # noqa: E402

RATIOS = (16, 24, 32)
WIDTHS = (0, 1, 2, 3)
STEADY_STEPS_PS = (1.5, 0.5, -0.5, -1.5)
STEPS_PER_CYCLE = 100


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def free_frequency(folder, band, code, ratio):
    settle = max(injection.SETTLE, injection.SETTLE_PERIODS / core.expected_frequency(band))
    waves, cpu = injection.simulate(folder, f"preset_{band}_{code}", band, code, 3, ratio, [],
                                    core.REF_HIGH, settle + 0.5e-9, STEPS_PER_CYCLE)
    period, _ = injection.settled_period(waves, settle + 0.5e-9)
    return 1 / period


def preset(folder, ratio):
    """Band and code that put the free-running ring near RATIO times the reference.

    The steady-lock run sets its reference period from the measured ring period, so the
    preset needs only to be near the target, not on it.
    """
    target = ratio * core.FREF
    bands = np.arange(16)
    band = int(np.argmin(np.abs(core.expected_frequency(bands) - target)))
    middle = free_frequency(folder, band, 512, ratio)
    scale = middle / core.expected_frequency(band)
    better = int(np.argmin(np.abs(scale * core.expected_frequency(bands) - target)))
    if better != band:
        band = better
        middle = free_frequency(folder, band, 512, ratio)
    end = 1023 if middle < target else 0
    far = free_frequency(folder, band, end, ratio)
    code = int(round(float(np.interp(target, sorted([middle, far]),
                                     [512, end] if middle < far else [end, 512]))))
    return {"band": band, "code": code, "mid_code_hz": middle, "end_code_hz": far}


def single_pulse(folder, band, code, width, ratio):
    return injection.correction_curve(folder, band, code, width=width, ratio=ratio,
                                      steps_per_cycle=STEPS_PER_CYCLE)


def steady(folder, band, code, width, ratio, centre_ps, start_ps):
    # The walks centre on the one that holds the ring at the single-pulse null.
    walks = tuple(centre_ps + step for step in STEADY_STEPS_PS)
    return injection.steady_lock(folder, band, code, width=width, ratio=ratio, walks_ps=walks,
                                 start_error_ps=start_ps, steps_per_cycle=STEPS_PER_CYCLE)


def run_all(pool, corner, ratios=RATIOS, widths=WIDTHS):
    def folder(name):
        return spice.run_folder(f"injection_{corner}_{name}")

    presets = {ratio: pool.submit(spice.guarded, preset, folder(f"n{ratio}"), ratio)
               for ratio in ratios}
    presets = {ratio: future.result() for ratio, future in presets.items()}

    singles = {}
    for ratio in ratios:
        if not presets[ratio]["ok"]:
            continue
        band, code = presets[ratio]["band"], presets[ratio]["code"]
        for width in widths:
            singles[ratio, width] = pool.submit(spice.guarded, single_pulse,
                                                folder(f"n{ratio}_w{width}_pulse"),
                                                band, code, width, ratio)
    singles = {key: future.result() for key, future in singles.items()}

    steadies = {}
    for (ratio, width), single in singles.items():
        if not single["ok"]:
            continue
        beta = (single["beta_early"] + single["beta_late"]) / 2
        centre = beta * (single["null_ps"] - single["zero_ps"])
        band, code = presets[ratio]["band"], presets[ratio]["code"]
        steadies[ratio, width] = pool.submit(spice.guarded, steady,
                                             folder(f"n{ratio}_w{width}_steady"),
                                             band, code, width, ratio, centre,
                                             single["null_ps"])
    steadies = {key: future.result() for key, future in steadies.items()}
    return presets, singles, steadies


def report(presets, singles, steadies):
    failures = 0
    print("# N  width  zero_ps  null_ps  offset_ps  beta_early  beta_late  walk_ps  "
          "steady_null_ps  steady_offset_ps  vddr_mv  cpu_min")
    for ratio in presets:
        if not presets[ratio]["ok"]:
            failures += 1
            print(f"# N = {ratio}: preset failed: {presets[ratio]['error']}")
            continue
        for width in sorted({width for (key, width) in singles if key == ratio}):
            single = singles.get((ratio, width))
            if not single["ok"]:
                failures += 1
                print(f"# {ratio:2d} {width}  single pulse failed: {single['error']}")
                continue
            offset = single["null_ps"] - single["zero_ps"]
            beta = (single["beta_early"] + single["beta_late"]) / 2
            held = steadies.get((ratio, width))
            if held["ok"] and held["null_ps"] is not None:
                steady_null = f"{held['null_ps']:8.2f}"
                steady_offset = f"{held['null_ps'] - single['zero_ps']:8.2f}"
            else:
                failures += 1
                reason = held["error"] if not held["ok"] else "no sign change in steady lock"
                steady_null, steady_offset = "    fail", "    fail"
                print(f"# {ratio:2d} {width}  steady lock: {reason}")
            cpu = (single["cpu"] + (held["cpu"] if held["ok"] else 0)) / 60
            print(f"# {ratio:2d} {width}  {single['zero_ps']:7.2f}  {single['null_ps']:7.2f}  "
                  f"{offset:7.2f}  {single['beta_early']:6.3f}  {single['beta_late']:6.3f}  "
                  f"{beta * offset:6.2f}  {steady_null}  {steady_offset}  "
                  f"{single['vddr_settled_mv']:5.2f}  {cpu:5.2f}")
            suffix = f"n{ratio}_w{width}"
            print(f"null_offset_ps_{suffix} = {offset:.3f}")
            print(f"walk_ps_{suffix} = {beta * offset:.3f}")
            print(f"beta_early_{suffix} = {single['beta_early']:.3f}")
            print(f"beta_late_{suffix} = {single['beta_late']:.3f}")
            if held["ok"] and held["null_ps"] is not None:
                print(f"steady_null_offset_ps_{suffix} = {held['null_ps'] - single['zero_ps']:.3f}")
    return failures


def main():
    began = time.time()
    corner = spice.corner_params()["corner"]
    workers = int(os.environ.get("WENLIX_WORKERS", "3"))
    ratios = [int(ratio) for ratio in os.environ.get("WENLIX_RATIOS", "16,24,32").split(",")]
    widths = [int(width) for width in os.environ.get("WENLIX_WIDTHS", "0,1,2,3").split(",")]
    with concurrent.futures.ProcessPoolExecutor(max_workers=workers) as pool:
        presets, singles, steadies = run_all(pool, corner, ratios, widths)
    failures = report(presets, singles, steadies)

    name = ("results_n" + "_".join(str(ratio) for ratio in ratios)
            + "_w" + "".join(str(width) for width in widths) + ".json")
    record = spice.run_folder(f"injection_{corner}") / name
    record.write_text(json.dumps({
        "corner": corner,
        "presets": {str(ratio): result for ratio, result in presets.items()},
        "single_pulse": {f"n{ratio}_w{width}": result for (ratio, width), result in singles.items()},
        "steady_lock": {f"n{ratio}_w{width}": result for (ratio, width), result in steadies.items()},
    }, indent=1, default=lambda value: value.tolist() if isinstance(value, np.ndarray) else str(value)))
    print(f"# results in {record}")
    print(f"failures = {failures}")
    print(f"wall_minutes = {(time.time() - began) / 60:.2f}")
    print(f"cpu_minutes = {cpu_seconds() / 60:.2f}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
