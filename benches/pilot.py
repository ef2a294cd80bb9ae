import pathlib
import sys
import time

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from wenlix import core, measure, spice  # noqa: E402

import loop  # noqa: E402

CYCLES = 5
SETTINGS = (50, 100, 200)
TOLERANCE_PS = 0.1

# Each setting starts the ring from rest and reaches the first edge with a slightly different
# free-running phase and frequency, so the absolute delays differ by the setting's frequency
# error. The hold window measures the spread of the delay, so the settings are compared on
# the change of the delay from cycle to cycle after the first correction.


def main():
    began = time.process_time()
    params = spice.corner_params()
    folder = spice.run_folder("pilot_" + params["corner"])
    calibration = core.calibrate(folder, loop.TARGET, 100)
    band, code = calibration["band"], calibration["code"]
    start, period, _ = core.first_edge(folder, band, code, calibration["strobe_delay"],
                                       loop.INITIAL_ERROR, 100, loop.SAMPLE_RAISES_CODE)
    edges = [start + index * core.TREF for index in range(CYCLES)]
    stop = edges[-1] + 0.4e-9

    delays, minutes = {}, {}
    for setting in SETTINGS:
        waves, cpu = core.run_loop(folder, band, code, edges, stop, setting,
                                   loop.SAMPLE_RAISES_CODE, name=f"pilot_{setting}")
        level = params["vdd"] / 2
        ref = measure.crossings(waves["time"], waves["ref"], level, "rise")
        ref = ref[ref > core.PRESET_EDGE + 0.2e-9]
        out = measure.crossings(waves["time"], waves["clk_out"], level, "rise")
        delays[setting] = measure.delays(ref, out)
        crossings = core.ring_crossings(waves)
        free = crossings[(crossings > edges[0] - 0.6e-9) & (crossings < edges[0])]
        print(f"free_period_ps_{setting} = {float(np.mean(np.diff(free))) * 1e12:.4f}")
        minutes[setting] = cpu / 60
        print(f"cpu_minutes_{setting} = {minutes[setting]:.3f}")
        print(f"cpu_minutes_per_cycle_{setting} = {minutes[setting] / CYCLES:.4f}")

    reference = np.diff(delays[SETTINGS[-1]])[1:]
    chosen = SETTINGS[-1]
    for setting in SETTINGS:
        deviation = float(np.max(np.abs(np.diff(delays[setting])[1:] - reference))) * 1e12
        print(f"delay_step_deviation_ps_{setting} = {deviation:.4f}")
        print("# delays (ps): " + " ".join(f"{value * 1e12:.2f}" for value in delays[setting]))
        if deviation <= TOLERANCE_PS and setting < chosen:
            chosen = setting
    print(f"chosen_steps_per_cycle = {chosen}")
    print(f"cpu_minutes = {(time.process_time() - began) / 60 + sum(minutes.values()):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
