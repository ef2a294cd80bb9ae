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
# Three codes over the two bands around the target, then two codes either side of the
# interpolated one in the chosen band.
TUNE_CODES = (0, 512, 1023)
FINE_SPAN = 40
TUNE_STEPS = 50

# LOCKED RUN
CAL_EDGE = 0.3e-9         # one reference edge with injection off gives the strobe delay
PRE_RUN = 1.8e-9
INJECT_ON = PRE_RUN
SETTLE_CYCLES = 2
WINDOW_CYCLES = 2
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
    """Code at TARGET by linear interpolation, or None outside the measured span."""
    frequencies = np.asarray(frequencies, dtype=float)
    if not frequencies.min() <= target <= frequencies.max():
        return None
    if np.any(np.diff(frequencies) <= 0):
        raise measure.MeasurementError("the ring frequency does not rise with the code")
    return float(np.interp(target, frequencies, codes))


def tune(folder):
    """Band, code and vddr that put the free-running ring nearest TARGET."""
    above = [band for band in range(16) if core.expected_frequency(band) >= TARGET]
    first = max(above) if above else 0
    bands = sorted({first, min(first + 1, 15)})
    table = tuning.ring_table(folder, TUNE_CODES, bands, TUNE_STEPS, groups=1, details=True)
    candidates = []
    for row, band in enumerate(table["bands"]):
        code = code_for(table["band_hz"][row], TUNE_CODES, TARGET)
        print(f"# band {band}: " + " ".join(f"{value / 1e9:.4f}"
                                            for value in table["band_hz"][row])
              + " GHz at codes " + " ".join(map(str, TUNE_CODES)))
        if code is not None:
            candidates.append((abs(code - 512), band, row, code))
    if not candidates:
        raise measure.MeasurementError(f"no band of {bands} reaches {TARGET / 1e9:.3f} GHz")
    _, band, row, coarse = min(candidates)

    codes = [int(np.clip(round(coarse) + offset, 0, 1023)) for offset in (-FINE_SPAN, FINE_SPAN)]
    low, high = np.interp(codes, TUNE_CODES, table["band_hz"][row])
    vddr = float(np.interp(codes[0], TUNE_CODES, table["vddr"][row]))
    segments = tuning.plan([band], codes, lambda _: low, tuning.FIRST_SETTLE)
    waves, starts, _ = tuning.run(folder, "power_fine", segments, high, TUNE_STEPS,
                                  vddr_start=vddr)
    settings = tuning.read_settings(waves, starts, segments)
    fine = [settings[(band, code)] for code in codes]
    drift = max(setting["drift"] for setting in fine)
    if drift > tuning.VDDR_TOLERANCE:
        raise measure.MeasurementError(f"vddr moved {drift * 1e3:.2f} mV in the fine tuning run")
    frequencies = [setting["hz"] for setting in fine]
    slope = (frequencies[1] - frequencies[0]) / (codes[1] - codes[0])
    if not slope > 0:
        raise measure.MeasurementError(f"DAC slope not positive near code {coarse:.0f}")
    code = int(np.clip(round(codes[0] + (TARGET - frequencies[0]) / slope), 0, 1023))
    vddr = float(np.interp(code, codes, [setting["vddr"] for setting in fine]))
    print(f"# fine tuning: {frequencies[0] / 1e9:.4f} and {frequencies[1] / 1e9:.4f} GHz at "
          f"codes {codes[0]} and {codes[1]}, {slope / 1e6:.3f} MHz an LSB")
    return band, code, vddr, slope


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
    body = [core.reference(rises), core.control_sources(band, N, WIDTH),
            core.steps("inject_en", [(0.0, 0), (INJECT_ON, 1)])]
    body += [core.static(node, level)
             for node, level in zip(core.THERM + core.BINARY, core.code_bits(code))]
    body.append(f".ic v(ring0)=0 v(ring1)={{vdd}} v(vddr)={vddr:.4f}")
    return "\n".join([
        f"* {name}", spice.header(), spice.cells_netlist(), "\n".join(top), bench_loads(),
        "\n".join(body), ".options method=trap",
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
    """A reference edge after the pre-run whose strobe meets the wanted crossing."""
    found = wanted_crossings(waves)
    found = found[found > waves["time"][-1] - 0.6e-9]
    if found.size < 3:
        raise measure.MeasurementError("the ring did not run in the pre-run")
    period = float(np.mean(np.diff(found)))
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

    edges = first + np.arange(SETTLE_CYCLES + WINDOW_CYCLES + 1) * core.TREF
    stop = edges[-1] + core.SAMPLE_READ + END_MARGIN
    text = deck("power_locked", top, band, code, vddr, [CAL_EDGE] + list(edges), stop,
                voltages + currents, steps_per_cycle)
    spice.run(text, folder, "power_locked", timeout=3 * 3600)
    waves = measure.read_waves(folder / "out.txt")
    return waves, blocks, edges, delay


def main():
    params = spice.corner_params()
    vdd = params["vdd"]
    folder = spice.run_folder(f"power_{params['corner']}_wire{params['wire_scale']:g}"
                              + ("" if STEPS_PER_CYCLE == 50 else f"_steps{STEPS_PER_CYCLE}"))
    print(f"# {params['corner']}, wire_scale {params['wire_scale']:g}, "
          f"{STEPS_PER_CYCLE} steps a ring cycle, N = {N}, width {WIDTH}, divide by 1")

    band, code, vddr, slope = tune(folder)
    print(f"# band {band}, code {code}, vddr {vddr:.4f} V from the ring run")
    waves, blocks, edges, delay = locked_run(folder, band, code, vddr, STEPS_PER_CYCLE)
    time = waves["time"]
    window = edges[SETTLE_CYCLES:]
    start, stop = window[0], window[-1]

    # LOCK
    counts = power.cycle_counts(wanted_crossings(waves), window)
    dividers = power.cycle_counts(
        measure.crossings(time, waves["div_out"], vdd / 2, "rise"), window)
    strobes = measure.crossings(time, waves["strobe"], vdd / 2, "rise")
    strobes = strobes[(strobes >= edges[0]) & (strobes < edges[-1] + delay + 0.1e-9)]
    errors = power.strobe_errors(wanted_crossings(waves), strobes)
    print("# ring cycles in each window cycle: " + " ".join(map(str, counts)))
    print("# divider edges in each window cycle: " + " ".join(map(str, dividers)))
    print("# wanted crossing after the strobe at each edge (ps): "
          + " ".join(f"{1e12 * value:.2f}" for value in errors))
    if np.any(counts != N) or np.any(dividers != 1):
        raise measure.MeasurementError("the core is not locked over the window")

    # VDDR
    means = power.cycle_means(time, waves["vddr"], edges)
    settled = power.settling(means, SETTLE_CYCLES - 1)
    print("# vddr over each reference cycle (V): " + " ".join(f"{value:.5f}" for value in means))
    print(f"# vddr within {settled * 1e3:.3f} mV of its last cycle from cycle "
          f"{SETTLE_CYCLES - 1} on")
    if settled > VDDR_SETTLED_MV * 1e-3:
        raise measure.MeasurementError(f"vddr moved {settled * 1e3:.3f} mV before or in the "
                                       "window")

    # POWER
    groups, total, added = power.shares(waves, blocks, vdd, start, stop, core.TREF)
    counter = -vdd * 1e3 * power.window_mean(time, waves["i(Vdd_counter)"], start, stop,
                                             core.TREF)
    print(f"# shares add up to {added:.4f} mW ({100 * (added / total - 1):+.3f} %)")
    print(f"# counter input of the bench, not counted: {counter:.4f} mW")
    print("# budget            share mW   budget mW")
    for label, names, budget in BUDGET_MW:
        print(f"# {label:34s} {sum(groups[name] for name in names):8.3f} {budget:8.1f}")
    print(f"# margin against {LIMIT_MW:g} mW: {LIMIT_MW - total:.3f} mW, against the "
          f"{BUDGET_TOTAL_MW} mW budget: {BUDGET_TOTAL_MW - total:.3f} mW")

    print(f"power.band = {band}")
    print(f"power.code = {code}")
    print(f"power.ring_cycles_per_ref = {np.mean(counts):.3f}")
    print(f"power.vddr_settled_mv = {settled * 1e3:.4f}")
    print(f"power.total_mw = {total:.4f}")
    for name in sorted(groups):
        print(f"power.{name}_mw = {groups[name]:.4f}")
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
