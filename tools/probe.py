import os
import pathlib
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
os.environ.setdefault("WENLIX_CORNER", "tt_0p70v_25c")

from wenlix import injection, measure, spice  # noqa: E402

# One free run of the whole core alone from uic, the same on every machine, so that CPU
# figures of runs on different machines compare.
BAND = 4
CODE = 512
STOP = 2.3e-9
STEPS_PER_CYCLE = 100


def main():
    if spice.corner_params()["corner"] != "tt_0p70v_25c":
        print("probe: the probe runs at the typical corner only", file=sys.stderr)
        return 1
    folder = spice.run_folder("probe")
    began = time.monotonic()
    try:
        waves, seconds = injection.simulate(folder, "probe", BAND, CODE, 3, 32, [], 2e-9, STOP,
                                            STEPS_PER_CYCLE)
        period, _ = injection.settled_period(waves, STOP)
    except (measure.MeasurementError, spice.SimulationError) as error:
        print(f"probe: {error}", file=sys.stderr)
        return 1
    wall = time.monotonic() - began
    print(f"# probe: one {STOP * 1e9:.1f} ns free run of the whole core alone from uic, typical, "
          f"band {BAND}, code {CODE}, {STEPS_PER_CYCLE} steps a ring cycle (schematic), "
          f"ring at {1e3 / (period * 1e12):.3f} GHz")
    print(f"probe_cpu_seconds = {seconds:.1f}")
    print(f"probe_wall_seconds = {wall:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
