import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from wenlix import core, cpu, measure, power, spice, tuning  # noqa: E402

N = 32
TARGET = N * core.FREF
WIDTH = 3
STEPS_PER_CYCLE = int(os.environ.get("WENLIX_POWER_STEPS", "50"))

# TUNING
# One short ring run at three codes of the band nearest the target, moved by a quarter of the
# range where the target lies outside them. The run starts near the final vddr and the bench
# runs at typical only, where the header settles in about 0.1 ns, so each code settles for
# less than the ring table allows. The drift check guards that.
TUNE_CODES = (256, 512, 768)
TUNE_SHIFT = 256
TUNE_RUNS = 3
FINE_SHIFTS = (-24, 0, 24)
FIRST_SETTLE = 1.2e-9
CODE_SETTLE = 0.8e-9
VDDR_START = 0.83         # of vdd, near vddr at mid code

# LOCKED RUN
CAL_EDGE = 0.3e-9         # one reference edge with injection off gives the strobe delay
CAL_HIGH = 0.3e-9
INJECT_ON = 0.7e-9        # inside the pre-run, so the aim allows for any kick it gives the ring
PRE_RUN = 1.0e-9
WINDOW_CYCLES = 2

# The first pulse captures the phase, so the window starts half a reference cycle after it.
# vddr is compared over the half cycle after each edge, the first of them before the window.
WINDOW_START = 0.5
LEAD_CYCLES = 2  # at a beta near 1.4 the first pulse's error halves only every cycle or so
VDDR_SETTLED_MV = 1.0
END_MARGIN = 0.05e-9

BUDGET_MW = [("ring and header", ["ring_header"], 4.0),
             ("output buffer into 50 fF", ["output_buffer"], 2.0),
             ("feedback divider", ["feedback_divider"], 1.0),
             ("post-divider", ["post_divider"], 0.3),
             ("pulse generator and sense flops", ["pulse_generator", "sense_flops"], 0.5)]
BUDGET_TOTAL_MW = 7.8
LIMIT_MW = 12.0


# TUNING

def code_for(frequencies, codes, target):
    """Code at TARGET on the parabola through three settings, or None outside them."""
    frequencies = np.asarray(frequencies, dtype=float)
    if frequencies.size != 3 or np.any(np.diff(frequencies) <= 0):
        raise measure.MeasurementError("the ring frequency does not rise with the code")
    if not frequencies[0] <= target <= frequencies[-1]:
        return None
    grid = np.linspace(codes[0], codes[-1], 4097)
    curve = np.polyval(np.polyfit(codes, frequencies, 2), grid)
    if np.any(np.diff(curve) <= 0):
        raise measure.MeasurementError("the parabola through the settings is not monotonic")
    return float(np.interp(target, curve, grid))


def ring_settings(folder, name, band, codes, vdd):
    estimate = 0.8 * core.expected_frequency(band)
    segments = []
    for index, code in enumerate(sorted(codes)):
        segments += [{"band": band, "code": code, "settle": True,
                      "dwell": FIRST_SETTLE if index == 0 else CODE_SETTLE},
                     {"band": band, "code": code, "estimate": estimate,
                      "dwell": tuning.dwell(estimate)}]
    waves, starts, _ = tuning.run(folder, name, segments, TARGET, STEPS_PER_CYCLE,
                                  vddr_start=VDDR_START * vdd)
    settings = tuning.read_settings(waves, starts, segments)
    found = [settings[(band, code)] for code in codes]
    drift = max(setting["drift"] for setting in found)
    if drift > tuning.VDDR_TOLERANCE:
        raise measure.MeasurementError(f"vddr moved {drift * 1e3:.2f} mV in the ring run")
    return found


def tune(folder, vdd):
    """Band, code and vddr that put the free-running ring nearest TARGET."""
    band = min(range(16), key=lambda index: abs(core.expected_frequency(index) - TARGET))
    codes = list(TUNE_CODES)
    for attempt in range(TUNE_RUNS):
        found = ring_settings(folder, f"power_tune_{attempt}", band, codes, vdd)
        frequencies = [setting["hz"] for setting in found]
        print(f"# band {band}: " + " ".join(f"{value / 1e9:.4f}" for value in frequencies)
              + " GHz at codes " + " ".join(map(str, codes)))
        code = code_for(frequencies, codes, TARGET)
        if code is not None:
            break
        faster = TARGET > frequencies[-1]
        if (codes[-1] if faster else codes[0]) in (0, 1023):
            band += -1 if faster else 1
            codes = list(TUNE_CODES)
        else:
            codes = [int(np.clip(value + (TUNE_SHIFT if faster else -TUNE_SHIFT), 0, 1023))
                     for value in codes]
        if not 0 <= band <= 15:
            break
    else:
        raise measure.MeasurementError(f"{TARGET / 1e9:.3f} GHz not found in {TUNE_RUNS} runs")
    if code is None:
        raise measure.MeasurementError(f"no band reaches {TARGET / 1e9:.3f} GHz")

    # The header's curve is no parabola over 512 codes, and a code 10 LSB off walked the
    # locked ring about 20 ps a cycle into a two-cycle alternation, so a close triple follows.
    close = [int(np.clip(round(code) + shift, 0, 1023)) for shift in FINE_SHIFTS]
    near = ring_settings(folder, "power_tune_close", band, close, vdd)
    print(f"# band {band}: " + " ".join(f"{setting['hz'] / 1e9:.4f}" for setting in near)
          + " GHz at codes " + " ".join(map(str, close)))
    refined = code_for([setting["hz"] for setting in near], close, TARGET)
    if refined is not None:
        code, codes, found = refined, close, near
    vddr = float(np.interp(code, codes, [setting["vddr"] for setting in found]))
    return band, int(round(code)), vddr


# DECK

def bench_loads():
    """The loop bench's own nets and loads, the counter input on a supply of its own."""
    lines = [f"Cw_{net} {net} 0 {{0.15f*wire_scale*cap_scale}}" for net in core.BENCH_NETS]
    lines += ["Cload clk_out 0 {50f*cap_scale}",
              "Vdd_counter vdd_counter 0 {vdd}",
              "Ndiv_load_n div_load div_out 0 0 nmos_lvt l=20n nfin=2 $ counter input",
              "Ndiv_load_p div_load div_out vdd_counter vdd_counter pmos_lvt l=20n nfin=2 "
              "$ counter input"]
    return "\n".join(lines)


def deck(name, top, band, code, vddr, rises, stop, vectors, steps_per_cycle):
    tmax = 1 / TARGET / steps_per_cycle
    if len(rises) > 1 and rises[1] < rises[0] + CAL_HIGH + 2 * core.EDGE:
        raise measure.MeasurementError("the first timed reference edge overlaps the pre-run's")
    body = [core.reference(rises, first_high=CAL_HIGH), core.control_sources(band, N, WIDTH),
            core.steps("inject_en", [(0.0, 0), (INJECT_ON, 1)])]
    body += [core.static(node, level)
             for node, level in zip(core.THERM + core.BINARY, core.code_bits(code))]
    body.append(f".ic v(ring0)=0 v(ring1)={{vdd}} v(vddr)={vddr:.4f}")
    return "\n".join([
        f"* {name}", spice.header(), spice.cells_netlist(), "\n".join(top), bench_loads(),
        "\n".join(body), ".save " + " ".join(vectors), ".options method=trap",
        spice.control(f"set xtrtol=7\ntran {tmax:.4e} {stop:.6e} 0 {tmax:.4e} uic", vectors),
        ".end", ""])


def wanted_crossings(waves):
    return measure.crossings(waves["time"], waves["ring1"] - waves["ring2"], 0.0,
                             core.LOCK_CROSSING)


def strobe_delay(waves, vdd):
    strobe = measure.crossings(waves["time"], waves["strobe"], vdd / 2, "rise")
    ref = measure.crossings(waves["time"], waves["ref"], vdd / 2, "rise")
    if ref.size < 1 or not np.any(strobe > ref[0]):
        raise measure.MeasurementError("no strobe after the reference edge of the pre-run")
    return strobe[strobe > ref[0]][0] - ref[0]


def first_edge(waves, delay):
    """A reference edge after the pre-run whose strobe meets the wanted crossing.

    The ring is still speeding up at the end of the pre-run, so only its last period is used.
    """
    found = wanted_crossings(waves)
    found = found[found > waves["time"][-1] - 0.6e-9]
    if found.size < 3:
        raise measure.MeasurementError("the ring did not run in the pre-run")
    period = found[-1] - found[-2]
    count = int(np.ceil((PRE_RUN + 0.1e-9 + delay - found[-1]) / period))
    return found[-1] + count * period - delay


# LOCKED RUN

def locked_run(folder, band, code, vddr, steps_per_cycle):
    params = spice.corner_params()
    vdd = params["vdd"]
    top, blocks = power.split_top((spice.ROOT / "spice" / "wenlix_core.sp").read_text(),
                                  spice.cells_netlist())
    voltages = ["v(ref)", "v(ring1)", "v(ring2)", "v(strobe)", "v(vddr)", "v(div_out)",
                "v(crossing)"]
    currents = power.current_vectors(blocks) + ["i(Vdd_counter)"]

    text = deck("power_pre_run", top, band, code, vddr, [CAL_EDGE], PRE_RUN, voltages,
                steps_per_cycle)
    spice.run(text, folder, "power_pre_run")
    waves = measure.read_waves(folder / "out.txt")
    delay = strobe_delay(waves, vdd)
    first = first_edge(waves, delay)

    edges = first + np.arange(LEAD_CYCLES + WINDOW_CYCLES + 1) * core.TREF
    stop = edges[LEAD_CYCLES] + (WINDOW_START + WINDOW_CYCLES) * core.TREF + END_MARGIN
    text = deck("power_locked", top, band, code, vddr, [CAL_EDGE] + list(edges), stop,
                voltages + currents, steps_per_cycle)
    spice.run(text, folder, "power_locked", timeout=3 * 3600)
    waves = measure.read_waves(folder / "out.txt")
    return waves, blocks, edges, delay


def main():
    cpu.yield_to_the_loop()
    params = spice.corner_params()
    vdd = params["vdd"]
    folder = spice.run_folder(f"power_{params['corner']}_wire{params['wire_scale']:g}"
                              + ("" if STEPS_PER_CYCLE == 50 else f"_steps{STEPS_PER_CYCLE}"))
    print(f"# {params['corner']}, wire_scale {params['wire_scale']:g}, "
          f"{STEPS_PER_CYCLE} steps a ring cycle, N = {N}, width {WIDTH}, divide by 1")

    band, code, vddr = tune(folder, vdd)
    print(f"# band {band}, code {code}, vddr {vddr:.4f} V from the ring run")
    waves, blocks, edges, delay = locked_run(folder, band, code, vddr, STEPS_PER_CYCLE)
    edges = edges[LEAD_CYCLES:]
    time = waves["time"]
    window = edges[0] + (WINDOW_START + np.arange(WINDOW_CYCLES + 1)) * core.TREF
    start, stop = window[0], window[-1]

    # LOCK
    counts = power.cycle_counts(wanted_crossings(waves), window)
    dividers = power.cycle_counts(
        measure.crossings(time, waves["div_out"], vdd / 2, "rise"), window)
    strobes = measure.crossings(time, waves["strobe"], vdd / 2, "rise")
    strobes = strobes[strobes >= edges[0]]
    errors = power.strobe_errors(wanted_crossings(waves), strobes)
    print("# ring cycles in each window cycle: " + " ".join(map(str, counts)))
    print("# divider edges in each window cycle: " + " ".join(map(str, dividers)))
    print("# wanted crossing after the strobe at each edge (ps): "
          + " ".join(f"{1e12 * value:.2f}" for value in errors))
    if np.any(counts != N) or np.any(dividers != 1):
        raise measure.MeasurementError("the core is not locked over the window")

    # VDDR
    means = power.interval_means(time, waves["vddr"], edges, core.TREF / 2)
    settled = power.settling(means, 0)
    print("# vddr over the half cycle after each edge (V): "
          + " ".join(f"{value:.5f}" for value in means))
    print(f"# vddr within {settled * 1e3:.3f} mV of the last from the first pulse on")
    if settled > VDDR_SETTLED_MV * 1e-3:
        raise measure.MeasurementError(f"vddr moved {settled * 1e3:.3f} mV before or in the "
                                       "window")

    # POWER
    groups, total, added = power.shares(waves, blocks, vdd, start, stop, core.TREF)
    counter = -vdd * 1e3 * power.window_mean(time, waves["i(Vdd_counter)"], start, stop,
                                             core.TREF)
    print(f"# shares add up to {added:.4f} mW ({100 * (added / total - 1):+.3f} %)")
    print(f"# counter input of the bench, not counted: {counter:.4f} mW")
    print(f"# {'block':34s} {'mW':>8s} {'budget':>8s}")
    for label, names, budget in BUDGET_MW:
        print(f"# {label:34s} {sum(groups[name] for name in names):8.3f} {budget:8.1f}")
    print(f"# margin against {LIMIT_MW:g} mW: {LIMIT_MW - total:.3f} mW, against the "
          f"{BUDGET_TOTAL_MW} mW budget: {BUDGET_TOTAL_MW - total:.3f} mW")

    print(f"band = {band}")
    print(f"code = {code}")
    print(f"ring_cycles_per_ref = {np.mean(counts):.3f}")
    print(f"vddr_settled_mv = {settled * 1e3:.4f}")
    print(f"total_mw = {total:.4f}")
    for name in sorted(groups):
        print(f"{name}_mw = {groups[name]:.4f}")
    return 0


def entry():
    try:
        return main()
    except (measure.MeasurementError, spice.SimulationError) as error:
        print(f"# power bench failed: {error}", file=sys.stderr, flush=True)
        return 1


if __name__ == "__main__":
    cpu.report_at_exit()
    sys.exit(entry())
