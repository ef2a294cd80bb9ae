import concurrent.futures

import numpy as np

from wenlix import core, measure, spice

SETTLE_PERIODS = 1.0
MEASURE_PERIODS = 1.5
DWELL_MARGIN = 0.85
CODE_SETTLE = 1.6e-9     # five header time constants at ss and 125 C, where it is 0.3 ns
FIRST_SETTLE = 2.4e-9    # the units' capacitors charge from 0 V at the start and dip vddr
SETTLE_CYCLES = 3        # a settling segment also holds whole periods to average vddr over
FIRST_SEGMENT = 0.05e-9
PROBE_STEPS = 25
TOP_CODE_GAIN = 1.25     # the top code runs up to about 20% faster than code 0
VDDR_TOLERANCE = 1e-3

# Nets of the bench, each with its wire load. ring0 to ring2, vddr and inject also carry the
# core's own wire loads.
NETS = ["inject", "strobe", "ring0", "ring1", "ring2", "vddr", "sample", "sample_b",
        "crossing", "crossing_b", "divider_in", "post_in", "inject_b", "strobe_b"]


# BENCH DECK
# The ring and the header run with every reader of the ring nodes: both sense flops as they
# are, and the first stages of the feedback divider and the post-divider, which are their
# only devices on a ring node. inject and strobe come from copies of the pulse generator's
# output drivers, held low, because the pulse generator itself is the block that stops the
# solver at cold corners and is not measured here.

def loads(divider=False):
    lines = [
        "Xsample strobe ring1 ring2 sample sample_b vddr vdd 0 sense_flop",
        "Xcrossing strobe ring0 ring1 crossing crossing_b vddr vdd 0 sense_flop",
        "Npost_in_p post_in ring0 vddr vddr pmos_lvt l=20n nfin=3 $ post-divider input stage",
        "Npost_in_n post_in ring0 0 0 nmos_lvt l=20n nfin=2 $ post-divider input stage",
        "Ninject_n inject inject_b 0 0 nmos_lvt l=20n nfin=12 $ pulse generator inject driver",
        "Ninject_p inject inject_b vdd vdd pmos_lvt l=20n nfin=12 $ pulse generator inject driver",
        "Nstrobe_n strobe strobe_b 0 0 nmos_lvt l=20n nfin=12 $ pulse generator strobe driver",
        "Nstrobe_p strobe strobe_b vdd vdd pmos_lvt l=20n nfin=12 $ pulse generator strobe driver",
        "Vinject_b inject_b 0 {vdd}",
        "Vstrobe_b strobe_b 0 {vdd}",
    ]
    if divider:
        lines.append("Xdivider ring0 " + " ".join(core.RATIO) + " div_out vddr vdd 0 "
                     "feedback_divider")
        lines.append("Ndiv_load_n div_load div_out 0 0 nmos_lvt l=20n nfin=2 $ counter input")
        lines.append("Ndiv_load_p div_load div_out vdd vdd pmos_lvt l=20n nfin=2 $ counter input")
        lines.append("Cw_div_out div_out 0 {0.15f*wire_scale*cap_scale}")
        lines.append("Cw_divider_in divider_in 0 {0.15f*wire_scale*cap_scale}")
    else:
        lines.append("Ndivider_in_p divider_in ring0 vddr vddr pmos_lvt l=20n nfin=1 $ divider "
                     "input stage")
        lines.append("Ndivider_in_n divider_in ring0 0 0 nmos_lvt l=20n nfin=1 $ divider "
                     "input stage")
    lines += [f"Cw_{net} {net} 0 {{0.15f*wire_scale*cap_scale}}" for net in NETS
              if net != "divider_in"]
    if not divider:
        lines.append("Cw_divider_in divider_in 0 {0.15f*wire_scale*cap_scale}")
    return "\n".join(lines)


def deck(title, segments, starts, stop, tmax, vectors, divider=False, vddr_start=None,
         preset=None, data="out.txt"):
    """The ring bench deck stepping through SEGMENTS (band, code and optionally ratio).

    PRESET maps further nodes to their initial voltages; the waves go to DATA.
    """
    body = []
    levels = [core.bits(segment["band"], 4) for segment in segments]
    for index, node in enumerate(core.BAND):
        body.append(core.steps(node, [(start, level[index])
                                      for start, level in zip(starts, levels)]))
    levels = [core.code_bits(segment["code"]) for segment in segments]
    for index, node in enumerate(core.THERM + core.BINARY):
        body.append(core.steps(node, [(start, level[index])
                                      for start, level in zip(starts, levels)]))
    if divider:
        levels = [core.bits(segment.get("ratio", 32), 6) for segment in segments]
        for index, node in enumerate(core.RATIO):
            body.append(core.steps(node, [(start, level[index])
                                          for start, level in zip(starts, levels)]))
    vddr_start = "{0.82*vdd}" if vddr_start is None else f"{vddr_start:.4f}"
    initial = f".ic v(ring0)=0 v(ring1)={{vdd}} v(vddr)={vddr_start}"
    if preset:
        initial += "\n.ic " + " ".join(f"v({node})={volts:.4f}" for node, volts in preset.items())
    return "\n".join([
        f"* {title}", spice.header(), spice.cells_netlist(),
        "Vdd vdd 0 {vdd}",
        core.static("dac_enable", 1),
        "Xdac " + " ".join(core.THERM + core.BINARY) + " dac_enable vddr vdd 0 header_dac",
        "Xring inject " + " ".join(core.BAND) + " ring0 ring1 ring2 vddr 0 ring_oscillator",
        loads(divider), "\n".join(body), initial,
        ".options method=trap",
        spice.control(f"set xtrtol=7\ntran {tmax:.4e} {stop:.6e} 0 {tmax:.4e} uic", vectors,
                      data),
        ".end", ""])


def waves_file(name):
    """The data file of the run NAME; each run has its own, so runs can share a folder at once."""
    return f"{name}_waves.txt"


def run(folder, name, segments, fastest, steps_per_cycle, divider=False, vddr_start=None,
        extra=(), preset=None):
    """One transient through SEGMENTS; returns waves, segment starts and CPU seconds.

    The step is capped at a ring period of FASTEST over STEPS_PER_CYCLE. Where the kit's
    models stop with a step too small, the run is repeated at two, four and eight times the
    steps; the divider at its slowest setting at ff and -40 C needs a cap near 1.5 ps. Every
    attempt is counted.
    """
    starts = [FIRST_SEGMENT]
    for segment in segments[:-1]:
        starts.append(starts[-1] + segment["dwell"])
    stop = starts[-1] + segments[-1]["dwell"]
    vectors = ["v(ring0)", "v(vddr)", "i(Vdd)"] + list(extra)
    attempts = [1, 2, 4, 8]
    seconds = 0.0
    for index, factor in enumerate(attempts):
        tmax = 1 / fastest / (steps_per_cycle * factor)
        text = deck(name, segments, starts, stop, tmax, vectors, divider, vddr_start, preset,
                    waves_file(name))
        try:
            seconds += spice.run(text, folder, name)[1]
        except spice.SimulationError as error:
            seconds += error.seconds
            last = index == len(attempts) - 1
            if last or "timestep too small" not in str(error).lower():
                raise
            print(f"# {name}: a time step too small at a {tmax * 1e12:.2f} ps cap after "
                  f"{error.seconds / 60:.2f} CPU minutes, so it is rerun at half the cap",
                  flush=True)
            continue
        break
    return measure.read_waves(folder / waves_file(name)), np.array(starts), seconds


# FREQUENCY OF ONE SETTING

def setting_frequency(time, ring, level, start, stop):
    """Ring frequency from the crossings in [START, STOP), of either sense.

    Each sense with two crossings or more gives its own mean period, and the senses found are
    averaged, so one and a half periods of window always give a figure.
    """
    periods = []
    for edge in ("rise", "fall"):
        found = crossings_in(time, ring, level, edge, start, stop)
        if found.size >= 2:
            periods.append((found[-1] - found[0]) / (found.size - 1))
    if not periods:
        raise measure.MeasurementError(
            f"no whole ring period in [{start:.4g}, {stop:.4g})")
    return 1 / float(np.mean(periods))


def crossings_in(time, signal, level, edge, start, stop):
    found = measure.crossings(time, signal, level, edge)
    return found[(found >= start) & (found < stop)]


def cycle_mean(time, signal, ring, level, start, stop, which):
    """Mean of SIGNAL over the first or last whole ring period in [START, STOP)."""
    for edge in ("rise", "fall"):
        found = crossings_in(time, ring, level, edge, start, stop)
        if found.size >= 2:
            break
    else:
        raise measure.MeasurementError("no whole ring period in the window")
    low, high = (found[0], found[1]) if which == "first" else (found[-2], found[-1])
    window = (time >= low) & (time <= high)
    if np.count_nonzero(window) < 3:
        raise measure.MeasurementError("too few time points in one ring period")
    return float(np.trapezoid(signal[window], time[window]) / (time[window][-1] - time[window][0]))


def read_settings(waves, starts, segments):
    """Frequency, vddr and supply current of every measured segment, keyed (band, code).

    vddr is averaged over whole ring periods. Its drift is the change between the first and
    the last period of the measured window, and after a settling segment, which runs the same
    band as the setting after it, also the change from the settling segment's last period.
    """
    time = waves["time"]
    ring = waves["ring0"]
    result = {}
    settled = None
    for start, segment in zip(starts, segments):
        stop = start + segment["dwell"]
        if segment.get("settle"):
            window = (time >= start) & (time < stop)
            level = float(np.mean(waves["vddr"][window])) / 2
            settled = cycle_mean(time, waves["vddr"], ring, level, start, stop, "last")
            continue
        begin = start + SETTLE_PERIODS / segment["estimate"]
        window = (time >= begin) & (time < stop)
        level = float(np.mean(waves["vddr"][window])) / 2
        frequency = setting_frequency(time, ring, level, begin, stop)
        first = cycle_mean(time, waves["vddr"], ring, level, begin, stop, "first")
        last = cycle_mean(time, waves["vddr"], ring, level, begin, stop, "last")
        current = -cycle_mean(time, waves["i(Vdd)"], ring, level, begin, stop, "last")
        drift = abs(last - first)
        if settled is not None:
            drift = max(drift, abs(last - settled))
            settled = None
        result[(segment["band"], segment["code"])] = {
            "hz": frequency, "vddr": last, "drift": drift, "current": current}
    return result


# TABLE

def dwell(frequency):
    return (SETTLE_PERIODS + MEASURE_PERIODS) / (DWELL_MARGIN * frequency)


def plan(bands, codes, estimate, first_settle):
    """Segments for BANDS at each of CODES from the lowest, every sweep from the slowest band.

    A unit switched in takes its charge from the ring and dips vddr for a few tenths of a
    nanosecond, while a unit switched out leaves it alone, so each sweep only removes units.
    ESTIMATE(band) is about the ring frequency at the lowest code, which sets each dwell;
    higher codes only run faster. The first code starts from a vddr already close, so it
    settles for FIRST_SETTLE, and every later code for CODE_SETTLE.
    """
    segments = []
    order = sorted(bands, reverse=True)
    for index, code in enumerate(sorted(codes)):
        settle = max(first_settle if index == 0 else CODE_SETTLE,
                     SETTLE_CYCLES / (DWELL_MARGIN * estimate(order[0])))
        segments.append({"band": order[0], "code": code, "settle": True, "dwell": settle})
        for band in order:
            segments.append({"band": band, "code": code, "estimate": estimate(band),
                             "dwell": dwell(estimate(band))})
    return segments


def probe(folder, bands, code, steps_per_cycle):
    """Frequencies of the end BANDS at CODE and vddr, at a coarse step, to size the table's runs.

    Each dwell allows for the slowest corner, at less than half the typical frequency. The
    slow band's figure comes just after its units were switched in, which is close enough for
    a dwell but not for the table.
    """
    ends = sorted({min(bands), max(bands)})
    slow = {band: 0.45 * core.expected_frequency(band) for band in ends}
    segments = [{"band": ends[0], "code": code, "settle": True,
                 "dwell": max(FIRST_SETTLE, SETTLE_CYCLES / slow[ends[0]])}]
    segments += [{"band": band, "code": code, "estimate": slow[band],
                  "dwell": dwell(slow[band])} for band in ends]
    waves, starts, seconds = run(folder, "ring_probe", segments, slow[ends[0]] / 0.45,
                                 steps_per_cycle)
    settings = read_settings(waves, starts, segments)
    return ({band: settings[(band, code)]["hz"] for band in ends},
            settings[(ends[0], code)]["vddr"], seconds)


def interpolate(measured, band):
    """Geometric interpolation between the measured end bands; the band steps are even."""
    ends = sorted(measured)
    low, high = ends[0], ends[-1]
    if high == low:
        return measured[low]
    share = (band - low) / (high - low)
    return measured[low] * (measured[high] / measured[low]) ** share


def ring_table(folder, codes=(0, 256, 512, 768, 1023), bands=range(16), steps_per_cycle=50,
               groups=3, details=False):
    """Free-running ring frequency at every band and code, injection off.

    A coarse probe of the end bands at the lowest code sets the dwell of every setting. The
    bands then run in GROUPS of neighbours, one transient each, so the step cap follows the
    group's fastest band. Returns codes, bands, band_hz (bands by codes) and cpu in seconds;
    with DETAILS also vddr, the supply current and the largest vddr drift over a measured
    window. A setting whose vddr moved more than 1 mV fails.
    """
    folder = spice.run_folder(folder) if isinstance(folder, str) else folder
    codes = [int(code) for code in codes]
    bands = sorted(int(band) for band in bands)
    if not codes or not bands:
        raise ValueError("ring_table needs at least one code and one band")
    if any(not 0 <= code <= 1023 for code in codes) or any(not 0 <= b <= 15 for b in bands):
        raise ValueError("codes run from 0 to 1023 and bands from 0 to 15")
    if len(set(codes)) != len(codes) or len(set(bands)) != len(bands):
        raise ValueError("codes and bands must not repeat")

    measured, vddr, seconds = probe(folder, bands, min(codes), PROBE_STEPS)

    def estimate(band):
        return interpolate(measured, band)

    def measure_group(group):
        group = [int(band) for band in group]
        segments = plan(group, codes, estimate, FIRST_SETTLE)
        fastest = estimate(min(group)) * TOP_CODE_GAIN
        waves, starts, cost = run(folder, f"ring_bands_{group[0]}_{group[-1]}", segments,
                                  fastest, steps_per_cycle, vddr_start=vddr)
        return read_settings(waves, starts, segments), cost

    # The groups are independent runs, so they run side by side: the same decks and figures
    # as one after another, in a third of the wall time.
    settings = {}
    split = np.array_split(np.array(bands), min(groups, len(bands)))
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(split)) as pool:
        for found, cost in pool.map(measure_group, split):
            settings.update(found)
            seconds += cost

    worst = max(settings, key=lambda key: settings[key]["drift"])
    drift = settings[worst]["drift"]
    if drift > VDDR_TOLERANCE:
        raise measure.MeasurementError(
            f"vddr moved {drift * 1e3:.2f} mV within the measured window of band {worst[0]} "
            f"at code {worst[1]}, more than {VDDR_TOLERANCE * 1e3:.0f} mV")
    band_hz = np.array([[settings[(band, code)]["hz"] for code in codes] for band in bands])
    table = {"codes": codes, "bands": bands, "band_hz": band_hz, "cpu": seconds}
    if details:
        table["vddr"] = np.array([[settings[(b, c)]["vddr"] for c in codes] for b in bands])
        table["current"] = np.array([[settings[(b, c)]["current"] for c in codes]
                                     for b in bands])
        table["vddr_drift"] = drift
    return table


def main(argv):
    name = argv[1] if len(argv) > 1 else "ring_table_" + spice.corner_params()["corner"]
    table = ring_table(spice.run_folder(name), details=True)
    print("# band  " + "  ".join(f"code {code:4d}" for code in table["codes"]) + "   GHz")
    for band, row in zip(table["bands"], table["band_hz"]):
        print(f"# {band:4d} " + " ".join(f"{value / 1e9:10.4f}" for value in row))
    print(f"vddr_drift_mv = {table['vddr_drift'] * 1e3:.3f}")
    print(f"cpu_minutes = {table['cpu'] / 60:.2f}")
    return 0


if __name__ == "__main__":
    import sys

    sys.exit(main(sys.argv))
