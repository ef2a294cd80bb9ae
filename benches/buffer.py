import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from wenlix import core, cpu, duty, measure, mismatch, spice, tuning  # noqa: E402

TARGET = 8e9
SEEDS = range(1, 31)
SIGMA_VT = mismatch.SIGMA_VT
# At typical, 50 steps a ring cycle read the same mean, sigma and three-sigma bounds as 100
# within 0.05 % of duty (46.26 against 46.30 % mean, 1.036 against 1.03 % sigma), in 60 % of
# the CPU time.
STEPS_PER_CYCLE = 50
TABLE_CODES = (0, 512, 1023)
TABLE_STEPS = 50
PROBE_BANDS = (0, 8)
PROBE_CODE = 512

NOMINAL_SETTLE = 1.6e-9   # five header time constants at ss and 125 C
NOMINAL_PERIODS = 8
SEED_SETTLE = 0.4e-9      # least settling time of a seed
SEED_MARGIN = 0.25e-3
SEED_PERIODS = 3
VDDR_TOLERANCE = 1e-3
RING_NODES = {"ring0", "ring1", "ring2"}

# Nets of the bench, each with its wire load. The loads on ring0 to ring2, vddr, inject, strobe
# and post_out stand for the core's own.
NETS = ["inject", "strobe", "ring0", "ring1", "ring2", "vddr", "sample", "sample_b",
        "crossing", "crossing_b", "divider_in", "post_out", "clk_out", "inject_b", "strobe_b"]


# SETTINGS THAT REACH 8 GHZ
# A coarse probe of two bands at mid code points to the band nearest 8 GHz, and a short ring
# run measures it and its neighbours. Every band whose span holds 8 GHz reaches it, the
# fastest at its lowest code and the slowest at its highest.

def reaching_code(codes, hz):
    codes = np.asarray(codes, dtype=float)
    hz = np.asarray(hz, dtype=float)
    if not np.all(np.diff(hz) > 0):
        raise measure.MeasurementError("ring frequency does not rise with the code")
    if not hz[0] <= TARGET <= hz[-1]:
        return None
    return int(round(float(np.interp(TARGET, hz, codes))))


def settings(folder):
    measured, vddr, _ = tuning.probe(folder, PROBE_BANDS, PROBE_CODE, tuning.PROBE_STEPS)

    def estimate(band):
        return 0.9 * tuning.interpolate(measured, band)

    low, high = PROBE_BANDS
    share = np.log(TARGET / measured[low]) / np.log(measured[high] / measured[low])
    centre = int(np.clip(round(low + share * (high - low)), 0, 15))
    bands = list(range(max(centre - 1, 0), min(centre + 1, 15) + 1))

    while True:
        segments = tuning.plan(bands, TABLE_CODES, estimate, tuning.FIRST_SETTLE)
        fastest = estimate(bands[0]) / 0.9 * tuning.TOP_CODE_GAIN
        waves, starts, _ = tuning.run(folder, "ring_table", segments, fastest, TABLE_STEPS,
                                      vddr_start=vddr)
        found = tuning.read_settings(waves, starts, segments)
        drift = max(value["drift"] for value in found.values())
        if drift > VDDR_TOLERANCE:
            raise measure.MeasurementError(f"vddr moved {1e3 * drift:.2f} mV in a setting")
        hz = np.array([[found[(band, code)]["hz"] for code in TABLE_CODES] for band in bands])
        grow = []
        if bands[0] > 0 and hz[0, 0] <= TARGET:
            grow.append(bands[0] - 1)
        if bands[-1] < 15 and hz[-1, -1] >= TARGET:
            grow.append(bands[-1] + 1)
        if not grow:
            break
        bands = sorted(bands + grow)

    print(f"# ring table, vddr settled within {1e3 * drift:.3f} mV in every setting")
    print("# band  " + "  ".join(f"code {code:4d}" for code in TABLE_CODES) + "   GHz")
    reach = []
    for row, band in enumerate(bands):
        print(f"# {band:4d} " + " ".join(f"{value / 1e9:10.4f}" for value in hz[row]))
        code = reaching_code(TABLE_CODES, hz[row])
        if code is not None:
            levels = [found[(band, value)]["vddr"] for value in TABLE_CODES]
            reach.append({"band": band, "code": code,
                          "vddr": float(np.interp(code, TABLE_CODES, levels))})
    if not reach:
        raise measure.MeasurementError("no band reaches 8 GHz at this corner")
    lowest, highest = reach[0], reach[-1]
    return [lowest] if lowest is highest else [lowest, highest]


# MISMATCH
# Every seed draws its own delvtrand for each device that shapes the output edge, in netlist
# order: the ring's stage devices (gate and drain on ring nodes), and every device of the
# post-divider and the output buffer. The values come from numpy's default_rng(seed), normal
# with a sigma of 10 mV, and are written into a copy of the cells netlist in the run folder.
# Every seed runs in its own deck with its own ring and header, so no seed loads another's
# ring node or vddr.

def shaping(cell, fields):
    if cell in ("post_divider", "output_buffer"):
        return True
    return cell == "ring_oscillator" and fields[1] in RING_NODES and fields[2] in RING_NODES


def mismatched(netlist, seed):
    return mismatch.seeded(netlist, seed, shaping, SIGMA_VT)


# BENCH DECK
# The ring and its header at one band and code, with every reader of the ring nodes as in the
# core: both sense flops, the feedback divider's input stage (its only devices on ring0), the
# core's dummies on ring2 and the whole post-divider at divide by 1 into the output buffer and
# 50 fF. inject and strobe come from copies of the pulse generator's output drivers, held low.

def deck(title, cells, setting, stop, start):
    tmax = 1 / TARGET / STEPS_PER_CYCLE
    lines = [f"* {title}", spice.header(), f".include {cells}", "Vdd vdd 0 {vdd}",
             core.static("dac_enable", 1)]
    lines += [core.static(node, level) for node, level in zip(core.BAND,
                                                              core.bits(setting["band"], 4))]
    lines += [core.static(node, level) for node, level in zip(core.THERM + core.BINARY,
                                                              core.code_bits(setting["code"]))]
    lines += [core.static("post_sel0", 0), core.static("post_sel1", 0),
              core.static("out_enable", 1), "Vinject_b inject_b 0 {vdd}",
              "Vstrobe_b strobe_b 0 {vdd}"]
    lines += [
        "Xdac " + " ".join(core.THERM + core.BINARY) + " dac_enable vddr vdd 0 header_dac",
        "Xring inject " + " ".join(core.BAND) + " ring0 ring1 ring2 vddr 0 ring_oscillator",
        "Xsample strobe ring1 ring2 sample sample_b vddr vdd 0 sense_flop",
        "Xcrossing strobe ring0 ring1 crossing crossing_b vddr vdd 0 sense_flop",
        "Xpost ring0 post_sel0 post_sel1 out_enable post_out vddr vdd 0 post_divider",
        "Xbuffer post_out clk_out vdd 0 output_buffer",
        "Cload clk_out 0 {50f*cap_scale}",
        "Ndivider_in_p divider_in ring0 vddr vddr pmos_lvt l=20n nfin=1 $ divider input stage",
        "Ndivider_in_n divider_in ring0 0 0 nmos_lvt l=20n nfin=1 $ divider input stage",
        "Ndummy_in1 vddr ring2 vddr vddr pmos_lvt l=20n nfin=2 $ core dummy",
        "Ndummy_in2 vddr ring2 vddr vddr pmos_lvt l=20n nfin=2 $ core dummy",
        "Ndummy_in3 vddr ring2 vddr vddr pmos_lvt l=20n nfin=2 $ core dummy",
        "Ninject_n inject inject_b 0 0 nmos_lvt l=20n nfin=12 $ pulse generator inject driver",
        "Ninject_p inject inject_b vdd vdd pmos_lvt l=20n nfin=12 $ pulse generator inject driver",
        "Nstrobe_n strobe strobe_b 0 0 nmos_lvt l=20n nfin=12 $ pulse generator strobe driver",
        "Nstrobe_p strobe strobe_b vdd vdd pmos_lvt l=20n nfin=12 $ pulse generator strobe driver",
    ]
    lines += [f"Cw_{net} {net} 0 {{0.15f*wire_scale*cap_scale}}" for net in NETS]
    lines.append(f".ic v(ring0)=0 v(ring1)={{vdd}} v(vddr)={start:.5f}")
    analysis = f"set xtrtol=7\ntran {tmax:.4e} {stop:.6e} 0 {tmax:.4e} uic"
    lines += [".options method=trap",
              spice.control(analysis, ["v(ring0)", "v(vddr)", "v(clk_out)"]),
              ".end", ""]
    return "\n".join(lines)


# ONE RUN
# vddr is averaged over each ring period from SETTLE on, and every period's mean must lie
# within 1 mV of the last one's. The duty is read over the whole output periods after SETTLE.

def period_means(waves, settle):
    time, ring, vddr = waves["time"], waves["ring0"], waves["vddr"]
    level = float(np.mean(vddr[time >= settle])) / 2
    edges = measure.crossings(time, ring, level, "rise")
    edges = edges[edges >= settle]
    if edges.size < 3:
        raise measure.MeasurementError(f"{max(edges.size - 1, 0)} ring periods after "
                                       f"{settle * 1e9:.2f} ns")
    means = []
    for begin, end in zip(edges[:-1], edges[1:]):
        inside = (time >= begin) & (time <= end)
        means.append(np.trapezoid(vddr[inside], time[inside])
                     / (time[inside][-1] - time[inside][0]))
    return edges, np.array(means)


def settled_vddr(waves, settle):
    edges, means = period_means(waves, settle)
    off = float(np.max(np.abs(means - means[-1])))
    if off > VDDR_TOLERANCE:
        raise measure.MeasurementError(
            f"vddr moved {1e3 * off:.2f} mV after {settle * 1e9:.2f} ns, more than 1 mV")
    return off, float(means[-1]), (edges.size - 1) / (edges[-1] - edges[0])


def run(folder, name, cells, setting, start, settle, periods, supply):
    stop = settle + (periods + 1.5) / (0.9 * TARGET)
    spice.run(deck(name, cells, setting, stop, start), folder, name)
    path = folder / f"{name}.txt"
    (folder / "out.txt").replace(path)
    waves = measure.read_waves(path)
    off, vddr, frequency = settled_vddr(waves, settle)
    value = duty.read_duty(path, "clk_out", settle, stop, supply)
    return {"duty": value, "vddr": vddr, "off": off, "hz": frequency, "waves": waves}


def settling_time(waves):
    """End of the first ring period from which vddr stays within SEED_MARGIN of its last mean.

    The seeds start as the nominal run did, and their own mismatch moves vddr by a few mV, so
    they get this time and one period more, and each checks its own vddr again.
    """
    edges, means = period_means(waves, 0.0)
    outside = np.flatnonzero(np.abs(means - means[-1]) > SEED_MARGIN)
    end = edges[outside[-1] + 1] if outside.size else edges[0]
    return max(SEED_SETTLE, float(end) + 1 / TARGET)


def point(folder, setting, supply):
    label = f"band{setting['band']}_code{setting['code']}"
    base = spice.cells_netlist()
    (folder / "cells_nominal.sp").write_text(base)
    nominal = run(folder, f"nominal_{label}", "cells_nominal.sp", setting, setting["vddr"],
                  NOMINAL_SETTLE, NOMINAL_PERIODS, supply)
    print(f"# band {setting['band']} code {setting['code']}: nominal {nominal['hz'] / 1e9:.4f} "
          f"GHz, duty {nominal['duty']:.3f} %, vddr {nominal['vddr']:.4f} V, within "
          f"{1e3 * nominal['off']:.3f} mV of its final value from "
          f"{NOMINAL_SETTLE * 1e9:.1f} ns")

    settle = settling_time(nominal.pop("waves"))
    values = []
    for seed in SEEDS:
        text, count = mismatched(base, seed)
        cells = f"cells_seed{seed}.sp"
        (folder / cells).write_text(text)
        result = run(folder, f"seed{seed}_{label}", cells, setting, nominal["vddr"],
                     settle, SEED_PERIODS, supply)
        print(f"# seed {seed:2d}: {count} devices, duty {result['duty']:.3f} %, "
              f"{result['hz'] / 1e9:.4f} GHz, vddr within {1e3 * result['off']:.3f} mV "
              f"of its final value from {settle * 1e12:.0f} ps")
        values.append(result["duty"])
    return nominal, values


def main():
    params = spice.corner_params()
    folder = spice.run_folder(f"buffer_{params['corner']}_wire{params['wire_scale']:g}")
    print("# seeds 1 to 30: delvtrand from numpy default_rng(seed), normal, sigma 10 mV, one "
          "value a device in netlist order (ring stage devices, post-divider, output buffer)")
    chosen = settings(folder)
    print("# codes reaching 8 GHz: " + ", ".join(f"band {item['band']} code {item['code']}"
                                                  for item in chosen))

    # One band reaching 8 GHz gives one setting, which is then both the lowest and the
    # highest code.
    figures = {}
    everything = []
    results = {}
    for setting in chosen:
        nominal, values = point(folder, setting, params["vdd"])
        stats = duty.spread(values)
        print(f"# band {setting['band']} code {setting['code']}: mean {stats['mean']:.3f} %, "
              f"sigma {stats['sigma']:.3f} %, nominal {nominal['duty']:.3f} %")
        results[id(setting)] = (nominal, stats)
        everything += [(value, seed, setting) for seed, value in zip(SEEDS, values)]

    for end, setting in (("lowest", chosen[0]), ("highest", chosen[-1])):
        nominal, stats = results[id(setting)]
        figures[f"{end}_code"] = setting["code"]
        figures[f"{end}_code_band"] = setting["band"]
        figures[f"{end}_code_ghz"] = nominal["hz"] / 1e9
        figures[f"{end}_code_nominal_pct"] = nominal["duty"]
        figures[f"{end}_code_mean_pct"] = stats["mean"]
        figures[f"{end}_code_sigma_pct"] = stats["sigma"]
    figures["duty_low_pct"] = min(results[id(item)][1]["low"] for item in chosen)
    figures["duty_high_pct"] = max(results[id(item)][1]["high"] for item in chosen)

    value, seed, setting = everything[duty.worst([item[0] for item in everything])]
    print(f"# worst seed {seed} at band {setting['band']} code {setting['code']}: "
          f"{value:.3f} %")
    figures["worst_seed"] = seed
    figures["worst_seed_code"] = setting["code"]
    figures["worst_seed_duty_pct"] = value
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    try:
        status = main()
    finally:
        print(f"cpu_minutes = {cpu.spent_minutes():.2f}", flush=True)
    sys.exit(status)
