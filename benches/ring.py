import concurrent.futures
import math
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from wenlix import core, cpu, dac, measure, spice, tuning  # noqa: E402

CODES = (0, 512, 1023)


# ROWS OF THIS POINT
# The range, overlap and divider rows are judged at the temperature ends, dac_monotonic at the
# corner's own temperature. signoff names each point's folder after its corner and the `at`
# values that made it, and at the ss corner the folder is all that tells the two 125 C points
# apart, so the folder name decides. Outside signoff WENLIX_RING_ROWS chooses, and every row
# runs by default.

def served_rows():
    folder = os.environ.get("SIGNOFF_DIR")
    if folder:
        name = pathlib.Path(folder).name
        corner = os.environ.get("SIGNOFF_CORNER", "")
        if name.startswith(corner + "_"):
            return {"table", "divider"} if "_temp_" in name else {"boundaries"}
        return {"table", "divider", "boundaries"}
    choice = os.environ.get("WENLIX_RING_ROWS", "all")
    rows = {"all": {"table", "divider", "boundaries"}, "temperature": {"table", "divider"},
            "nominal": {"boundaries"}}
    if choice not in rows:
        raise ValueError(f"WENLIX_RING_ROWS is all, temperature or nominal, not {choice!r}")
    return rows[choice]


# DIVIDER
# Each ratio at each setting is one run from a preset divider state, and one whole divider
# period is counted, between its first two output edges. The chain has no reset, and from the
# zero state of an unset start its first output edge took up to three N = 16 periods (43 ring
# cycles at ss, -40 C and doubled wire load), which made the slow setting the costliest run
# of the bench. So the divider alone is first clocked by an ideal source at the fastest
# setting's frequency and vddr, from every node at vdd, where its first edge comes sooner
# than from 0 V, and its node voltages are read DIVIDER_LEAD input cycles before its second
# output edge, in the low half of the clock, where the ring run starts (ring0 at 0 V). A run
# too short for two edges is repeated four times as long. Both settings of a ratio start from
# that state. The ring run must then give its first output edge within FIRST_EDGE_CYCLES,
# which shows the preset held.

DIVIDER_STEPS = 25        # a count, not a frequency: the same counts as 50 at ff and -40 C
RATIOS = (16, 32)
FIRST_OUTPUT_CYCLES = 4   # beyond N, from every node at vdd the first edge came by N + 2 cycles
PRESET_STEPS = 25         # steps a clock period
PRESET_EDGE = 20e-12      # clock edges, an eighth of the period where that is shorter
PRESET_LONGEST_STEP = 4e-12  # at ss and 125 C a 17 ps cap stopped on a time step too small
PRESET_RETRIES = (1, 2, 4)   # step divisors, as the ring runs retry
DIVIDER_LEAD = 3          # ring cycles from the preset to the first output edge
DIVIDER_HIGH = 0.3        # V, an output below this has not risen yet
FIRST_EDGE_CYCLES = 6     # the ring starts within a cycle, so the edge comes in 3 to 5
DIVIDER_SPAN = 2.5        # ring cycles after the second edge's due time
SLOW_STEPS = 72           # steps a cycle at the slowest setting, 50 stopped at ss and 125 C
SLOW_COLD_STEPS = 100     # the same below 0 C, 65 stopped at ff and -40 C
PART_CYCLES = 8           # ring cycles in one part
START_CYCLES = 2          # ring cycles in the first part
START_STEP = 4e-12        # the start of the ring stopped on 8.6 ps at ss and 125 C


def divider_nodes():
    """The internal nodes of the feedback divider, read from its netlist."""
    text = (spice.ROOT / "spice" / "feedback_divider.sp").read_text()
    body = text[text.index(".subckt feedback_divider"):text.index(".ends")].splitlines()
    ports = set(body[0].split()[2:])
    nodes = set()
    for line in body[1:]:
        if line.startswith("N"):
            nodes.update(line.split()[1:5])
        elif line.startswith("C"):
            nodes.add(line.split()[1])
    return sorted(nodes - ports - {"vdd", "vss", "vddr"})


def divider_state(folder, name, ratio, frequency, vddr):
    """Node voltages of the divider alone, DIVIDER_LEAD cycles before an output edge."""
    period = 1 / frequency
    edge = min(PRESET_EDGE, period / 8)
    nodes = divider_nodes()
    vectors = [f"v(xdivider.{node})" for node in nodes] + ["v(in)", "v(div_out)"]
    lines = [f"* {name}", spice.header(), spice.cells_netlist(), "Vdd vdd 0 {vdd}",
             f"Vr vddr 0 {vddr:.4f}",
             f"Vin in 0 PULSE({vddr:.4f} 0 0 {edge:.4e} {edge:.4e} {period / 2 - edge:.4e} "
             f"{period:.4e})"]
    lines += [core.static(node, level) for node, level in zip(core.RATIO, core.bits(ratio, 6))]
    lines.append("Xdivider in " + " ".join(core.RATIO) + " div_out vddr vdd 0 feedback_divider")
    lines.append("Cw_div_out div_out 0 {0.15f*wire_scale*cap_scale}")
    lines.append(".ic " + " ".join(f"v(xdivider.{node})={{vdd}}" for node in nodes))
    seconds = 0.0
    for first in (ratio + FIRST_OUTPUT_CYCLES, 4 * (ratio + FIRST_OUTPUT_CYCLES)):
        stop = (first + ratio + 1) * period
        for factor in PRESET_RETRIES:
            tmax = min(period / PRESET_STEPS, PRESET_LONGEST_STEP) / factor
            text = "\n".join(lines + [".options method=trap", spice.control(
                f"tran {tmax:.4e} {stop:.6e} 0 {tmax:.4e} uic", vectors, f"{name}_waves.txt"),
                ".end", ""])
            try:
                seconds += spice.run(text, folder, name)[1]
            except spice.SimulationError as error:
                seconds += error.seconds
                if factor == PRESET_RETRIES[-1] or "timestep too small" not in str(error).lower():
                    raise
                continue
            break
        waves = measure.read_waves(folder / f"{name}_waves.txt")
        time = waves["time"]
        edges = measure.crossings(time, waves["div_out"], float(np.max(waves["div_out"])) / 2,
                                  "rise")
        edges = edges[edges > period]  # the output also rises from 0 V at the start
        if len(edges) >= 2:
            break
    print(f"# {name}: {seconds / 60:.2f} CPU minutes", flush=True)
    if len(edges) < 2:
        raise measure.MeasurementError(
            f"{name}: {len(edges)} output edges of the divider alone in {first + ratio + 1} "
            f"cycles, so its first edge came later than {first} cycles")
    # The input rises half a period into each cycle, so the low half of the cycle LEAD cycles
    # before the one whose rise makes the second edge holds the state.
    cycle = np.floor(edges[1] / period - 0.5) - DIVIDER_LEAD + 1
    at = (cycle + 0.25) * period
    if np.interp(at, time, waves["in"]) > 0.1 * vddr:
        raise measure.MeasurementError(f"{name}: the clock is not low where the state is read")
    state = {f"xdivider.{node}": float(np.interp(at, time, waves[f"xdivider.{node}"]))
             for node in nodes}
    state["div_out"] = float(np.interp(at, time, waves["div_out"]))
    return state


def divider_error(folder, name, band, code, ratio, frequency, vddr, longest_step=None,
                  preset=None, state=None):
    """Ring cycles in the first whole divider period at RATIO less RATIO, and the vddr shift.

    PRESET is the divider's start, by default read from the divider alone at this setting.
    STATE, the end of a table run at this setting, starts everything else but the ring, which
    starts from ring0 at 0 V and ring1 at vdd as from a bare start.
    """
    period = 1 / frequency
    if preset is None:
        preset = divider_state(folder, f"{name}_preset", ratio, frequency, vddr)
    start = None
    if state is not None:
        start = {node: volts for node, volts in state.items() if node not in ("ring1", "ring2")}
        start.update({"ring0": 0.0, "ring1": state["vdd"]})
    steps = DIVIDER_STEPS
    if longest_step is not None:
        steps = max(steps, period / longest_step)
    dwell = (FIRST_EDGE_CYCLES + ratio + DIVIDER_SPAN) * period

    # A run with a step cap goes in parts, each from the end of the one before, so that a time
    # step too small reruns one part at a shorter step, not the whole run. The first part
    # holds the start of the ring, where long steps stopped most often, and it runs on steps
    # of START_STEP at most. Once the first output edge is in, the parts aim at a cycle past
    # the second edge's due time and stop when it is in; a late second edge is still looked
    # for up to the whole dwell.
    parted = longest_step is not None
    waves, seconds, spent, part = None, 0.0, 0.0, 0
    while spent < dwell * (1 - 1e-9):
        length = dwell - spent
        if parted:
            edges = [] if waves is None else divider_edges(waves)
            if len(edges) >= 2 and waves["time"][-1] >= edges[1] + period:
                break
            if part == 0:
                length = START_CYCLES * period
            elif len(edges) >= 2:
                length = min(length, period)
            elif len(edges) == 1:
                due = edges[0] + (ratio + 1) * period - waves["time"][-1]
                length = min(length, PART_CYCLES * period, max(due, period))
            else:
                length = min(length, PART_CYCLES * period)
        label = f"{name}_part{part}" if parted else name
        segments = [{"band": band, "code": code, "ratio": ratio, "dwell": length}]
        found, _, cost = tuning.run(folder, label, segments, frequency, steps, divider=True,
                                    vddr_start=vddr, extra=["v(div_out)"],
                                    preset=preset if part == 0 else None, state=start,
                                    keep_state=parted,
                                    longest_step=START_STEP if parted and part == 0 else None)
        seconds += cost
        spent += length
        part += 1
        if parted:
            start = tuning.read_state(folder / tuning.state_file(label))
        waves = found if waves is None else joined(waves, found)
    print(f"# {name}: {seconds / 60:.2f} CPU minutes" + (f" in {part} parts" if parted else ""),
          flush=True)
    ring = measure.crossings(waves["time"], waves["ring0"], vddr / 2, "rise")
    divider = divider_edges(waves)
    if len(divider) < 2:
        raise measure.MeasurementError(f"{len(divider)} divider edges at N = {ratio}, band {band}")
    first = int(np.count_nonzero(ring <= divider[0]))
    if first > FIRST_EDGE_CYCLES:
        raise measure.MeasurementError(
            f"the first divider edge at N = {ratio}, band {band} came after {first} ring "
            f"cycles, so the preset state did not hold")
    count = int(np.count_nonzero((ring > divider[0]) & (ring <= divider[1])))
    window = (waves["time"] > divider[0]) & (waves["time"] <= divider[1])
    shift = abs(float(np.mean(waves["vddr"][window])) - vddr)
    return count - ratio, shift


def divider_edges(waves):
    """Rising edges of the divider output at half its largest level, none before it rose."""
    high = float(np.max(waves["div_out"]))
    if high < DIVIDER_HIGH:
        return np.array([])
    return measure.crossings(waves["time"], waves["div_out"], high / 2, "rise")


def joined(waves, more):
    """WAVES followed by MORE, a run that started where WAVES ended."""
    offset = waves["time"][-1]
    return {key: np.concatenate([values, more[key][1:] + (offset if key == "time" else 0.0)])
            for key, values in waves.items()}


# SEGMENT BOUNDARIES
# The step at a boundary is a fraction of an LSB of frequency, too small to resolve in a
# short transient, and the header's total current is too large to difference at the solver's
# tolerance. So each header device's own current is read from one DC sweep of vddr with the
# whole DAC on. With vdd and vddr held by sources every device's current is independent of the
# others, so a boundary's current step is its new unit less all binary bits. That step is
# turned into a frequency step through the header's conductance at that code and the running
# ring's own sensitivities, read from the transient of the fastest band.

def header_currents(folder, low, high):
    vectors = [f"@n.xdac.{device}[ids]" for device in dac.DEVICES]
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
    current = {device: -waves[f"@n.xdac.{device}[ids]"] for device in dac.DEVICES}
    if any(not np.all((value >= 0) & (value < 0.02)) for value in current.values()):
        raise measure.MeasurementError("implausible header device currents")
    return sweep, current


def boundary_steps(frequency, vddr, current, sweep, device):
    """Frequency steps at the 15 segment boundaries of one band.

    FREQUENCY, VDDR and CURRENT (the supply's) are the band's at CODES. SWEEP and DEVICE are
    the vddr axis and each header device's current along it.
    """
    codes = np.array(CODES, dtype=float)
    order = np.argsort(vddr)
    if len(set(vddr)) != len(vddr):
        raise measure.MeasurementError("vddr does not change with the code")
    df_dv = np.gradient(frequency[order], vddr[order])
    load_g = np.gradient(current[order], vddr[order])
    unit = [sum(device[name] for name in group) for group in dac.UNITS]
    bit = [sum(device[name] for name in group) for group in dac.BITS]

    steps = []
    for boundary in range(1, 16):
        level = float(np.interp(64 * boundary, codes, vddr))
        if not sweep[0] <= level <= sweep[-1]:
            raise measure.MeasurementError(f"vddr {level:.4f} V lies outside the DC sweep")
        step = float(np.interp(level, sweep, unit[boundary - 1] - sum(bit)))
        header_g = -float(np.interp(level, sweep, np.gradient(dac.code_current(device, 64 * boundary), sweep)))
        slope = float(np.interp(level, vddr[order], df_dv))
        conductance = float(np.interp(level, vddr[order], load_g))
        steps.append(slope * step / (header_g + conductance))
    return np.array(steps)


# PLATE DRIFT
# A free run of the ring and its header from a bare start in band 0, where every unit is off,
# at the slow corner hot. The off plates are held by their tie-offs, so the ring must not move
# by more than PLATE_LIMIT of the band's average LSB between PLATE_EARLY and the end of the run.
# Each end is read over PLATE_SPAN.

PLATE_CODE = 512
PLATE_RUN = 40e-9
PLATE_EARLY = 4e-9
PLATE_SPAN = 1e-9
PLATE_STEPS = 50          # a ring cycle
PLATE_LIMIT = 0.1         # LSB
PLATE_NODES = ("cb0_1", "cp0_1", "cb0_8", "cp0_8", "cb0_15", "cp0_15")


def frequency_change(time, ring, level, early, late, span):
    """Ring frequencies over [EARLY, EARLY + SPAN) and [LATE - SPAN, LATE), and the change."""
    if not time[0] <= early < early + span <= late - span < late <= time[-1] * (1 + 1e-12):
        raise measure.MeasurementError(
            f"windows of {span:.3g} s at {early:.3g} and {late:.3g} s do not fit the run")
    first = tuning.setting_frequency(time, ring, level, early, early + span)
    last = tuning.setting_frequency(time, ring, level, late - span, late)
    return first, last, last - first


def plate_drift(folder, frequency, lsb):
    """Frequency change of a free run in band 0 in LSB, after printing the run's figures."""
    segments = [{"band": 0, "code": PLATE_CODE, "dwell": PLATE_RUN}]
    extra = [f"v(xring.{node})" for node in PLATE_NODES]
    waves, starts, seconds = tuning.run(folder, "plate_drift", segments, frequency,
                                        PLATE_STEPS, extra=extra)
    time = waves["time"]
    early, late = starts[0] + PLATE_EARLY, starts[0] + PLATE_RUN
    level = tuning.CROSSING_SHARE * float(np.mean(waves["vddr"][time >= early]))
    first, last, change = frequency_change(time, waves["ring0"], level, early, late, PLATE_SPAN)
    plates = ", ".join(f"{node} {1e3 * np.interp(early, time, waves['xring.' + node]):.1f} to "
                       f"{1e3 * np.interp(late, time, waves['xring.' + node]):.1f}"
                       for node in PLATE_NODES)
    print(f"# plate drift: band 0, code {PLATE_CODE}, from a bare start, "
          f"{first / 1e9:.5f} GHz at {1e9 * early:.0f} ns and {last / 1e9:.5f} GHz at "
          f"{1e9 * late:.0f} ns, {change / 1e6:+.4f} MHz ({1e6 * change / first:+.1f} ppm, "
          f"{change / lsb:+.3f} LSB of {lsb / 1e6:.3f} MHz); off plates (mV) {plates}; "
          f"{seconds / 60:.2f} CPU minutes", flush=True)
    return change / lsb


# FIGURES

def duty_lines(table):
    print("# band  ring0 duty at mid-swing (%) at each code of the table")
    for row, band in enumerate(table["bands"]):
        print(f"# duty {band:4d} " + " ".join(f"{value:7.2f}" for value in table["duty"][row]))


def table_figures(table, vdd):
    frequency = {(band, code): table["band_hz"][row, column]
                 for row, band in enumerate(table["bands"])
                 for column, code in enumerate(table["codes"])}
    top, mid = CODES[-1], CODES[1]
    steps = [frequency[(band, mid)] - frequency[(band + 1, mid)] for band in range(15)]
    overlaps = [100 * (frequency[(band + 1, top)] - frequency[(band, 0)]) / step
                for band, step in zip(range(15), steps)]
    spans = [(frequency[(band, top)] - frequency[(band, 0)]) / step
             for band, step in zip(range(15), steps)]
    ratios = [100 * (frequency[(band, mid)] / frequency[(band + 1, mid)] - 1)
              for band in range(15)]
    print("# band  f(code 0)  f(code 512)  f(code 1023)  GHz   vddr(code 0) V")
    for row, band in enumerate(table["bands"]):
        print(f"# {band:4d} " + " ".join(f"{frequency[(band, code)] / 1e9:10.4f}"
                                         for code in CODES)
              + f"   {table['vddr'][row, 0]:.4f}")
    print("# band steps at mid code (%): " + " ".join(f"{value:.1f}" for value in ratios))
    return {
        "fmax_ghz": frequency[(0, top)] / 1e9,
        "fmin_ghz": frequency[(15, 0)] / 1e9,
        "overlap_min_pct": min(overlaps),
        "dac_range_bands_min": min(spans),
        "band_step_min_pct": min(ratios),
        "band_step_max_pct": max(ratios),
        "header_drop_code0_mv": 1e3 * (vdd - float(table["vddr"][:, 0].min())),
        "vddr_drift_mv": 1e3 * table["vddr_drift"],
    }


def main():
    cpu.yield_to_the_loop()
    params = spice.corner_params()
    folder = spice.run_folder(f"ring_{params['corner']}_{params['temp']:g}c_"
                              f"wire{params['wire_scale']:g}")
    rows = served_rows()
    print("# rows served: " + ", ".join(sorted(rows)))
    figures = {}
    bands = range(16) if "table" in rows else [0]

    cold = tuning.cold_step(params["temp"])
    table = tuning.chained_table(folder, CODES, bands, longest_step=cold)
    hz, vddr = table["band_hz"], table["vddr"]
    band, code = table["settle_worst"]
    print(f"# settling: vddr moved at most {1e3 * table['vddr_drift']:.3f} mV within a measured "
          f"window; from the first period after a change to the end of the window it moved at "
          f"most {1e3 * table['settle_drift']:.3f} mV (band {band}, code {code}) and a band "
          f"capacitor at most {1e3 * table['slow_drift']:.3f} mV")

    duty_lines(table)
    if "table" in rows:
        figures.update(table_figures(table, params["vdd"]))
    else:
        figures["vddr_drift_mv"] = 1e3 * table["vddr_drift"]
        figures["header_drop_code0_mv"] = 1e3 * (params["vdd"] - float(vddr[0, 0]))

    if "divider" in rows:
        # Each ratio at each setting is an independent run; outside signoff they go side by side.
        # At the slowest setting, where the header's gate drivers all sit at vdd, the kit's
        # models stop on a time step too small unless the step is a small share of a cycle.
        slow = 1 / float(hz[-1, 0]) / (SLOW_STEPS if cold is None else SLOW_COLD_STEPS)
        runs = [(f"divider_{label}_n{ratio}", row, column, ratio, longest)
                for label, row, column, longest in (("fast", 0, len(CODES) - 1, None),
                                                    ("slow", -1, 0, slow))
                for ratio in RATIOS]

        def preset(ratio):
            return divider_state(folder, f"divider_preset_n{ratio}", ratio, float(hz[0, -1]),
                                 float(vddr[0, -1]))

        def count(name, row, column, ratio, longest):
            setting = (table["bands"][row], CODES[column])
            return divider_error(folder, name, *setting, ratio, float(hz[row, column]),
                                 float(vddr[row, column]), longest, presets[ratio],
                                 table["states"][setting])

        with concurrent.futures.ThreadPoolExecutor(max_workers=spice.workers(len(runs))) as pool:
            presets = dict(zip(RATIOS, pool.map(preset, RATIOS)))
            counted = list(pool.map(lambda run: count(*run), runs))
        errors = [error for error, _ in counted]
        print("# divider count errors (fast N=16, N=32, slow N=16, N=32): "
              + " ".join(map(str, errors)))
        print("# vddr over each counted period against the table's (mV): "
              + " ".join(f"{1e3 * shift:.3f}" for _, shift in counted))
        figures["divider_count_error"] = max(abs(value) for value in errors)

    if "boundaries" in rows:
        sweep, device = header_currents(folder, vddr[0].min() - 0.006, vddr[0].max() + 0.006)
        steps = boundary_steps(hz[0], vddr[0], table["current"][0], sweep, device)
        print("# boundary steps (MHz): " + " ".join(f"{value / 1e6:.3f}" for value in steps))
        average = (hz[0, -1] - hz[0, 0]) / 1023
        figures["dac_step_min_mhz"] = steps.min() / 1e6
        figures["lsb_average_fast_band_mhz"] = average / 1e6
        if params["process"] == "ss" and params["temp"] >= 125:
            drift = plate_drift(folder, float(hz[0, CODES.index(PLATE_CODE)]), average)
            if abs(drift) > PLATE_LIMIT:
                raise measure.MeasurementError(
                    f"the free run in band 0 moved {drift:+.3f} LSB, more than {PLATE_LIMIT}")

    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    try:
        status = main()
    finally:
        print(f"cpu_minutes = {cpu.spent_minutes():.2f}", flush=True)
    sys.exit(status)
