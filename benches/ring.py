import pathlib
import sys
import time

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from wenlix import core, measure, spice  # noqa: E402

CODES = (0, 512, 1023)
CODE_SETTLE = 1.0e-9
BAND_SETTLE = 0.1e-9
PERIODS = 2.8


def band_plan(bands):
    """Codes 0, mid and top over BANDS, each code settled once, each band for a few periods."""
    plan = []
    for code in CODES:
        plan.append({"band": bands[0], "code": code, "dwell": CODE_SETTLE, "settle": True})
        for band in bands:
            plan.append({"band": band, "code": code,
                         "dwell": core.band_dwell(band, PERIODS, BAND_SETTLE)})
    return plan


def divider_plan(band, code):
    """N = 16 from the start of the run, then N = 32, at one ring setting.

    Only the last whole divider period of each segment is counted: the first one after
    start-up, and the ones after a ratio change (the old period runs out, then one of up to
    1.5 N), mix states.
    """
    period = 1 / (0.8 * core.expected_frequency(band))
    return [{"band": band, "code": code, "ratio": 16, "dwell": 0.5e-9 + 2.2 * 16 * period},
            {"band": band, "code": code, "ratio": 32, "dwell": 2.8 * 32 * period}]


def divider_errors(waves, starts, plan, level):
    """Ring edges between successive divider edges, less N, for the counted periods."""
    time_axis = waves["time"]
    ring = measure.crossings(time_axis, waves["xcore.ring0"], level, "rise")
    divider = measure.crossings(time_axis, waves["div_out"], float(np.max(waves["div_out"])) / 2,
                                "rise")
    errors = []
    for start, segment in zip(starts, plan):
        if "ratio" not in segment:
            continue
        stop = start + segment["dwell"]
        edges = divider[(divider > start) & (divider < stop)][-2:]
        if len(edges) < 2:
            raise measure.MeasurementError(
                f"{len(edges)} divider edges at N = {segment['ratio']}, band {segment['band']}")
        for first, second in zip(edges[:-1], edges[1:]):
            count = int(np.count_nonzero((ring > first) & (ring <= second)))
            errors.append(count - segment["ratio"])
    return errors


def run_group(folder, name, bands, divider_setting, fring, steps_per_cycle):
    plan = divider_plan(*divider_setting) + band_plan(bands)
    waves, starts, cpu = core.stepped(folder, name, plan, steps_per_cycle, fring,
                                      vectors=["v(div_out)"])
    level = float(np.mean(waves["xcore.vddr"])) / 2
    table = {}
    for start, segment in zip(starts, plan):
        if segment.get("settle") or "ratio" in segment:
            continue
        dwell = segment["dwell"]
        frequency = measure.frequency(waves["time"], waves["xcore.ring0"], level,
                                      start + BAND_SETTLE, start + dwell)
        window = (waves["time"] >= start + BAND_SETTLE) & (waves["time"] < start + dwell)
        table[(segment["band"], segment["code"])] = (
            frequency, float(np.mean(waves["xcore.vddr"][window])),
            float(-np.mean(waves["i(Vdd)"][window])))
    return table, divider_errors(waves, starts, plan, level), cpu


# SEGMENT BOUNDARIES
# The step at a boundary is a fraction of an LSB of frequency, too small to resolve in a
# short transient, and the header's total current is too large to difference at the solver's
# tolerance. So each header device's own current is read from one DC sweep of vddr with the
# whole DAC on. With vdd and vddr held by sources every device's current is independent of the
# others, so a boundary's current step is its new unit less all binary bits. That step is
# turned into a frequency step through the header's conductance at that code and the running
# ring's own sensitivities, read from the transient of the fastest band.

UNITS = [[f"nu{unit}_{device}" for device in range(8)] for unit in range(15)]
BITS = [["nbin0a"], ["nbin1"], ["nbin2"], ["nbin3"], [f"nbin4_{d}" for d in range(2)],
        [f"nbin5_{d}" for d in range(4)]]


def header_currents(folder, low, high):
    devices = [device for group in UNITS + BITS for device in group] + ["nbase"]
    vectors = [f"@n.xdac.{device}[ids]" for device in devices]
    lines = ["* header DAC at DC", spice.header(), spice.cells_netlist(),
             "Vdd vdd 0 {vdd}", "Vr vddr 0 0.6", "Ven en 0 {vdd}"]
    lines += [f"V{node} {node} 0 {{vdd}}" for node in core.THERM + core.BINARY]
    lines.append("Xdac " + " ".join(core.THERM + core.BINARY) + " en vddr vdd 0 header_dac")
    lines.append(".save " + " ".join(vectors))
    lines.append(spice.control(f"dc Vr {low:.4f} {high:.4f} 0.002", vectors, "dac.txt"))
    lines.append(".end")
    spice.run("\n".join(lines), folder, "boundaries")
    waves = measure.read_waves(folder / "dac.txt", scale="v-sweep")
    sweep = waves["v-sweep"]
    current = {device: -waves[f"@n.xdac.{device}[ids]"] for device in devices}
    if any(not np.all((value >= 0) & (value < 0.02)) for value in current.values()):
        raise measure.MeasurementError("implausible header device currents")
    return sweep, current


def boundary_steps(folder, band_table):
    f0, v0, i0 = band_table[(0, 0)]
    f2, v2, i2 = band_table[(0, 1023)]
    v1 = band_table[(0, 512)][1]
    df_dv = (f2 - f0) / (v2 - v0)
    load_g = (i2 - i0) / (v2 - v0)
    sweep, current = header_currents(folder, min(v0, v2) - 0.006, max(v0, v2) + 0.006)
    unit = [sum(current[device] for device in group) for group in UNITS]
    bit = [sum(current[device] for device in group) for group in BITS]

    def total(code):
        units = code >> 6
        return (current["nbase"] + sum(unit[:units], np.zeros_like(sweep))
                + sum((bit[index] for index in range(6) if (code >> index) & 1),
                      np.zeros_like(sweep)))

    steps = []
    for boundary in range(1, 16):
        level = float(np.interp(64 * boundary, [0, 512, 1023], [v0, v1, v2]))
        step = float(np.interp(level, sweep, unit[boundary - 1] - sum(bit)))
        header_g = -float(np.interp(level, sweep, np.gradient(total(64 * boundary), sweep)))
        steps.append(df_dv * step / (header_g + load_g))
    return np.array(steps)


def main():
    began = time.process_time()
    params = spice.corner_params()
    folder = spice.run_folder("ring_" + params["corner"])
    # The kit's models stop with a step too small above about 3 ps, so both groups run
    # at 2.5 ps, 50 steps of an 8 GHz cycle.
    slow, slow_divider, cpu_slow = run_group(folder, "ring_slow", list(range(15, 7, -1)),
                                             (15, 0), 8e9, 50)
    fast, fast_divider, cpu_fast = run_group(folder, "ring_fast", list(range(7, -1, -1)),
                                             (0, 1023), 8e9, 50)
    table = {**slow, **fast}
    frequency = {key: value[0] for key, value in table.items()}
    steps = boundary_steps(folder, table)

    overlaps = []
    for band in range(15):
        step = frequency[(band, 512)] - frequency[(band + 1, 512)]
        overlap = frequency[(band + 1, 1023)] - frequency[(band, 0)]
        overlaps.append(100 * overlap / step)
    divider = slow_divider + fast_divider

    with open(folder / "tuning.csv", "w") as tuning:
        tuning.write("band,code,ghz\n")
        for (band, code), value in sorted(frequency.items()):
            tuning.write(f"{band},{code},{value / 1e9:.5f}\n")
    print("# band  f(code 0)  f(code 512)  f(code 1023)  GHz")
    for band in range(16):
        print(f"# {band:4d} " + " ".join(f"{frequency[(band, code)] / 1e9:10.4f}"
                                         for code in CODES))
    print("# boundary steps (MHz): " + " ".join(f"{value / 1e6:.3f}" for value in steps))
    print("# divider count errors: " + " ".join(map(str, divider)))
    print(f"fmax_ghz = {frequency[(0, 1023)] / 1e9:.4f}")
    print(f"fmin_ghz = {frequency[(15, 0)] / 1e9:.4f}")
    print(f"overlap_min_pct = {min(overlaps):.2f}")
    print(f"dac_step_min_mhz = {steps.min() / 1e6:.4f}")
    print(f"divider_count_error = {max(abs(value) for value in divider)}")
    print(f"dac_range_bands_min = {min((frequency[(b, 1023)] - frequency[(b, 0)]) / (frequency[(b, 512)] - frequency[(b + 1, 512)]) for b in range(15)):.3f}")
    own = time.process_time() - began
    print(f"cpu_minutes = {(cpu_slow + cpu_fast + own) / 60:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
