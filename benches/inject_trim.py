import concurrent.futures
import importlib.util
import os
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from wenlix import cpu, flop_lock, measure, spice, trim  # noqa: E402

WIDTH = 3
STEPS_PER_CYCLE = 100


def injection_bench():
    spec = importlib.util.spec_from_file_location("injection_bench",
                                                  ROOT / "benches" / "injection.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def offset_at(ratio, fins, setting):
    """Null less zero (ps) in steady lock at RATIO with the trim at FINS."""
    folder = spice.run_folder(f"inject_trim_{spice.corner_params()['corner']}_n{ratio}_"
                              f"trim{fins}")
    path = folder / "cells.sp"
    path.write_text(trim.with_trim(spice.cells_netlist(), fins))
    os.environ["SIGNOFF_NETLIST"] = str(path)
    band, code = setting
    result = flop_lock.locked_null(folder, band, code, WIDTH, ratio, STEPS_PER_CYCLE)
    return {"offset_ps": result["null_ps"] - result["zero_ps"], "null_ps": result["null_ps"],
            "zero_ps": result["zero_ps"], "cpu": result["cpu"], "band": band, "code": code,
            "hold_less_mid_ps": result["timing"]["hold_less_mid_ps"]}


def preset(ratio):
    folder = spice.run_folder(f"inject_trim_{spice.corner_params()['corner']}_n{ratio}_preset")
    return injection_bench().preset(folder, ratio)


def main():
    cpu.report_at_exit()
    trims = [int(value) for value in os.environ.get("WENLIX_TRIMS", "").split()]
    ratios = [int(value) for value in os.environ.get("WENLIX_RATIOS", "16 24 32").split()]
    if not trims:
        trims = [trim.current(spice.cells_netlist())]
    workers = spice.workers(os.environ.get("WENLIX_WORKERS", "2"))
    corner = spice.corner_params()["corner"]
    print(f"# {corner}: flop's null less the injection's zero in steady lock, width {WIDTH}, "
          f"DAC frozen, {STEPS_PER_CYCLE} steps a ring cycle (schematic), Ncap_match at "
          + ", ".join(str(fins) for fins in trims) + " fins")
    with concurrent.futures.ProcessPoolExecutor(max_workers=workers) as pool:
        presets = {ratio: pool.submit(spice.guarded, preset, ratio) for ratio in ratios}
        presets = {ratio: future.result() for ratio, future in presets.items()}
        failures = [ratio for ratio, result in presets.items() if not result["ok"]]
        for ratio in failures:
            print(f"# N = {ratio}: preset failed: {presets[ratio]['error']}")
        runs = {(ratio, fins): pool.submit(spice.guarded, offset_at, ratio, fins,
                                           (presets[ratio]["band"], presets[ratio]["code"]))
                for ratio in ratios if presets[ratio]["ok"] for fins in trims}
        runs = {key: future.result() for key, future in runs.items()}
    offsets = {}
    for (ratio, fins), result in sorted(runs.items()):
        if not result["ok"]:
            print(f"# N = {ratio}, trim {fins}: failed: {result['error']}")
            failures.append(ratio)
            continue
        offsets.setdefault(ratio, {})[fins] = result["offset_ps"]
        print(f"# N = {ratio:2d} (band {result['band']}, code {result['code']}), trim {fins}: "
              f"null {result['null_ps']:.3f} ps, zero {result['zero_ps']:.3f} ps, hold "
              f"{result['hold_less_mid_ps']:+.2f} ps from the pulse centre, "
              f"{result['cpu'] / 60:.1f} CPU minutes")
        print(f"inject_trim.offset_ps_n{ratio}_trim{fins} = {result['offset_ps']:.3f}")
    if failures:
        print(f"failures = {len(set(failures))}")
        return 1
    if len(trims) < 2:
        worst = max(abs(value[trims[0]]) for value in offsets.values())
        print(f"inject_trim.worst_offset_ps = {worst:.3f}")
        return 0
    best = trim.choose(offsets)
    for ratio, value in sorted(best["predicted_ps"].items()):
        print(f"# N = {ratio:2d}: {value:+.3f} ps predicted at {best['fins']} fins")
    print(f"inject_trim.fins = {best['fins']}")
    print(f"inject_trim.predicted_worst_ps = {best['worst_ps']:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, measure.MeasurementError, ValueError) as error:
        print(f"inject_trim: {error}", file=sys.stderr)
        sys.exit(1)
