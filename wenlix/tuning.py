import concurrent.futures
import math
import pathlib

import numpy as np

from wenlix import core, duty, measure, parallel, spice

SETTLE_PERIODS = 1.0
# After a band change, within a chained run or from the run before, vddr follows the load's step
# with the header's time constant. At ff and 125 C it still moved 1.06 mV over band 0's window at
# code 1023 one period after band 1 (ring bench at 88543f8), so those windows wait two periods.
BAND_SETTLE_PERIODS = 2.0
MEASURE_PERIODS = 2.0    # ring0 is high for up to 67% of a period at 0.3 of vddr
DWELL_MARGIN = 0.85
CODE_SETTLE = 1.6e-9     # five header time constants at ss and 125 C, where it is 0.3 ns
FIRST_SETTLE = 2.4e-9    # the units' capacitors charge from 0 V at the start and dip vddr
SETTLE_CYCLES = 3        # a settling segment also holds whole periods to average vddr over
FIRST_SEGMENT = 0.05e-9
PROBE_STEPS = 25
TOP_CODE_GAIN = 1.25     # the top code runs up to about 20% faster than code 0
VDDR_TOLERANCE = 1e-3
ESTIMATE_MARGIN = 1.05   # on a frequency estimate that sets a step cap
RESTART_STEPS = 40       # the start of one more run, in time steps

# Nets of the bench, each with its wire load. ring0 to ring2, vddr and inject also carry the
# core's own wire loads.
NETS = ["inject", "strobe", "ring0", "ring1", "ring2", "vddr", "sample", "sample_b",
        "crossing", "crossing_b", "divider_in", "post_in", "inject_b", "strobe_b"]


# BENCH DECK
# The ring and the header run with every reader of the ring nodes: both sense flops as they
# are, the core's node dummies, and the first stages of the feedback divider and the
# post-divider, which are their only devices on a ring node. inject and strobe come from
# copies of the pulse generator's output drivers, held low, because the pulse generator itself
# is the block that stops the solver at cold corners and is not measured here.

def loads(divider=False, strobe_high=False):
    lines = [
        "Xsample strobe ring1 ring2 sample sample_b vddr vdd 0 sense_flop",
        "Xcrossing strobe ring0 ring1 crossing crossing_b vddr vdd 0 sense_flop",
        *core.node_dummies(),
        "Npost_in_p post_in ring0 vddr vddr pmos_lvt l=20n nfin=3 $ post-divider input stage",
        "Npost_in_n post_in ring0 0 0 nmos_lvt l=20n nfin=2 $ post-divider input stage",
        "Ninject_n inject inject_b 0 0 nmos_lvt l=20n nfin=12 $ pulse generator inject driver",
        "Ninject_p inject inject_b vdd vdd pmos_lvt l=20n nfin=12 $ pulse generator inject driver",
        "Nstrobe_n strobe strobe_b 0 0 nmos_lvt l=20n nfin=12 $ pulse generator strobe driver",
        "Nstrobe_p strobe strobe_b vdd vdd pmos_lvt l=20n nfin=12 $ pulse generator strobe driver",
        "Vinject_b inject_b 0 {vdd}",
        "Vstrobe_b strobe_b 0 " + ("0" if strobe_high else "{vdd}"),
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
         preset=None, data="out.txt", state=None, state_data=None, strobe_high=False):
    """The ring bench deck stepping through SEGMENTS (band, code and optionally ratio).

    PRESET maps further nodes to their initial voltages; the waves go to DATA. STATE, the node
    voltages at the end of an earlier run of the same bench, replaces the usual start, and
    STATE_DATA names a file for this run's own end state.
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
    bench = ["Vdd vdd 0 {vdd}", core.static("dac_enable", 1),
             "Xdac " + " ".join(core.THERM + core.BINARY) + " dac_enable vddr vdd 0 header_dac",
             "Xring inject " + " ".join(core.BAND) + " ring0 ring1 ring2 vddr 0 ring_oscillator",
             loads(divider, strobe_high), "\n".join(body)]
    start = "uic"
    if state:
        initial = spice.initial_conditions(state, spice.driven_nodes(bench))
        start = ""
    else:
        vddr_start = "{0.82*vdd}" if vddr_start is None else f"{vddr_start:.4f}"
        initial = f".ic v(ring0)=0 v(ring1)={{vdd}} v(vddr)={vddr_start}"
    if preset:
        initial += "\n.ic " + " ".join(f"v({node})={volts:.4f}" for node, volts in preset.items())

    analysis = spice.transient(tmax, stop, start, state_data)
    return "\n".join([
        f"* {title}", spice.header(), parallel.for_deck(spice.cells_netlist()), *bench, initial,
        ".options method=trap", spice.control(analysis, vectors, data), ".end", ""])


# END STATE OF A RUN
# A run can go on from where an earlier run of the same bench ended (spice.initial_conditions).

def state_file(name):
    return f"{name}_state.txt"


def read_state(path, required="vddr"):
    """Node voltages of the last row of a state file written by a deck with STATE_DATA."""
    path = pathlib.Path(path)
    try:
        lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    except OSError as error:
        raise measure.MeasurementError(f"{path}: cannot read ({error.strerror})") from error
    if len(lines) < 2 or len(lines[-1]) != len(lines[0]):
        raise measure.MeasurementError(f"{path}: no complete end state")
    try:
        values = [float(value) for value in lines[-1]]
    except ValueError as error:
        raise measure.MeasurementError(f"{path}: {error}") from error
    state = {name: value for name, value in zip(lines[0], values)
             if name != "time" and "#" not in name}
    if required not in state or not np.all(np.isfinite(list(state.values()))):
        raise measure.MeasurementError(f"{path}: {required} is missing or a value is not finite")
    return state


def waves_file(name):
    """The data file of the run NAME; each run has its own, so runs can share a folder at once."""
    return f"{name}_waves.txt"


def run(folder, name, segments, fastest, steps_per_cycle, divider=False, vddr_start=None,
        extra=(), preset=None, longest_step=None, state=None, keep_state=False,
        strobe_high=False):
    """One transient through SEGMENTS; returns waves, segment starts and CPU seconds.

    The step is capped at a ring period of FASTEST over STEPS_PER_CYCLE, and at LONGEST_STEP
    where given. Where the kit's models stop with a step too small, the run is repeated at
    two, four and eight times the steps; the divider at its slowest setting at ff and -40 C
    needs a cap near 1.5 ps. Every attempt is counted. With KEEP_STATE the run also writes its
    end state, for a later run's STATE.
    """
    starts = [FIRST_SEGMENT]
    for segment in segments[:-1]:
        starts.append(starts[-1] + segment["dwell"])
    stop = starts[-1] + segments[-1]["dwell"]
    vectors = ["v(ring0)", "v(vddr)", "i(Vdd)"] + list(extra)
    attempts = [1, 2, 4, 8]
    seconds = 0.0
    for index, factor in enumerate(attempts):
        tmax = 1 / fastest / steps_per_cycle
        if longest_step is not None:
            tmax = min(tmax, longest_step)
        tmax /= factor
        text = deck(name, segments, starts, stop, tmax, vectors, divider, vddr_start, preset,
                    waves_file(name), state, state_file(name) if keep_state else None,
                    strobe_high)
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
    averaged. A window of one period and the longer of the node's high and low times at LEVEL
    always gives a figure.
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


def read_settings(waves, starts, segments, slow=None, share=0.5, with_duty=False):
    """Frequency, vddr and supply current of every measured segment, keyed (band, code).

    Ring periods run between crossings of SHARE of vddr. vddr is averaged over whole ring
    periods. Its drift is the change between the first and
    the last period of the measured window, and after a settling segment, which runs the same
    band as the setting after it, also the change from the settling segment's last period.
    With SLOW(band), the further slow nodes of a setting, every setting also gets settle_drift
    for vddr and slow_drift for the largest of the others: the change to the latest whole
    period of either sense in the window from the earliest one in the segment, which may
    start in the skipped period, and from a settling segment's latest period. With WITH_DUTY
    every setting also gets duty, ring0's mid-swing duty in percent over its first whole period
    in the window.
    """
    time = waves["time"]
    ring = waves["ring0"]
    result = {}
    settled = None
    latest = None
    for start, segment in zip(starts, segments):
        stop = start + segment["dwell"]
        nodes = ["vddr"] + list(slow(segment["band"])) if slow else []
        if segment.get("settle"):
            window = (time >= start) & (time < stop)
            level = float(np.mean(waves["vddr"][window])) * share
            settled = cycle_mean(time, waves["vddr"], ring, level, start, stop, "last")
            span = whole_periods(time, ring, level, start, stop)[-1]
            latest = {node: span_mean(time, waves[node], span) for node in nodes}
            continue
        begin = start + segment.get("settle_periods", SETTLE_PERIODS) / segment["estimate"]
        window = (time >= begin) & (time < stop)
        level = float(np.mean(waves["vddr"][window])) * share
        frequency = setting_frequency(time, ring, level, begin, stop)
        first = cycle_mean(time, waves["vddr"], ring, level, begin, stop, "first")
        last = cycle_mean(time, waves["vddr"], ring, level, begin, stop, "last")
        current = -cycle_mean(time, waves["i(Vdd)"], ring, level, begin, stop, "last")
        drift = abs(last - first)
        if settled is not None:
            drift = max(drift, abs(last - settled))
            settled = None
        found = {"hz": frequency, "vddr": last, "drift": drift, "current": current}
        if with_duty:
            found["duty"] = duty.node_duty(time, ring, begin, stop, last)
        if slow:
            spans = whole_periods(time, ring, level, start, stop)
            moved = {}
            for node in nodes:
                end = span_mean(time, waves[node], spans[-1])
                moved[node] = abs(end - span_mean(time, waves[node], spans[0]))
                if latest is not None and node in latest:
                    moved[node] = max(moved[node], abs(end - latest[node]))
            found["settle_drift"] = moved["vddr"]
            found["slow_drift"] = max([moved[node] for node in nodes[1:]], default=0.0)
        latest = None
        result[(segment["band"], segment["code"])] = found
    return result


def whole_periods(time, ring, level, start, stop):
    """Every whole ring period of either sense in [START, STOP), by the time it starts."""
    spans = []
    for edge in ("rise", "fall"):
        found = crossings_in(time, ring, level, edge, start, stop)
        spans += list(zip(found[:-1], found[1:]))
    if not spans:
        raise measure.MeasurementError("no whole ring period in the window")
    return sorted(spans)


def span_mean(time, signal, span):
    """Mean of SIGNAL over SPAN, its ends interpolated, so every whole period of a periodic
    signal gives the same mean."""
    inside = (time > span[0]) & (time < span[1])
    if np.count_nonzero(inside) < 2:
        raise measure.MeasurementError("too few time points in one ring period")
    times = np.concatenate([[span[0]], time[inside], [span[1]]])
    values = np.concatenate([[np.interp(span[0], time, signal)], signal[inside],
                             [np.interp(span[1], time, signal)]])
    return float(np.trapezoid(values, times) / (span[1] - span[0]))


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


def probe(folder, bands, code, steps_per_cycle, keep_state=False, longest_step=None):
    """Frequencies of the end BANDS at CODE and vddr, at a coarse step, to size the table's runs.

    Each dwell allows for the slowest corner, at less than half the typical frequency. The
    slow band's figure comes just after its units were switched in, which is close enough for
    a dwell but not for the table. The run ends on the slowest band.
    """
    ends = sorted({min(bands), max(bands)})
    slow = {band: 0.45 * core.expected_frequency(band) for band in ends}
    segments = [{"band": ends[0], "code": code, "settle": True,
                 "dwell": max(FIRST_SETTLE, SETTLE_CYCLES / slow[ends[0]])}]
    segments += [{"band": band, "code": code, "estimate": slow[band],
                  "dwell": dwell(slow[band])} for band in ends]
    waves, starts, seconds = run(folder, "ring_probe", segments, slow[ends[0]] / 0.45,
                                 steps_per_cycle, keep_state=keep_state,
                                 longest_step=longest_step)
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


def checked_settings(codes, bands):
    codes = [int(code) for code in codes]
    bands = sorted(int(band) for band in bands)
    if not codes or not bands:
        raise ValueError("a ring table needs at least one code and one band")
    if any(not 0 <= code <= 1023 for code in codes) or any(not 0 <= b <= 15 for b in bands):
        raise ValueError("codes run from 0 to 1023 and bands from 0 to 15")
    if len(set(codes)) != len(codes) or len(set(bands)) != len(bands):
        raise ValueError("codes and bands must not repeat")
    return codes, bands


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
    codes, bands = checked_settings(codes, bands)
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

    # The groups are independent runs, so outside signoff they run side by side: the same
    # decks and figures as one after another, in a third of the wall time.
    settings = {}
    split = np.array_split(np.array(bands), min(groups, len(bands)))
    with concurrent.futures.ThreadPoolExecutor(max_workers=spice.workers(len(split))) as pool:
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


# CHAINED TABLE
# Sign-off runs measure one band group at one code a transient, each going on from where the
# run before it ended. The probe settles the slowest band at the lowest code, every later code
# settles once on the slowest band, where the step is longest, and every other run goes on to
# faster bands, which only removes units. Each run's step follows its own fastest setting, so
# no setting runs at much more than steps_per_cycle. A run is sized from the bands already
# measured: the nearest two at the lowest code, and the least and largest code gain at its own
# code.

MEASURED_MARGIN = 0.95   # on a dwell from measured frequencies and gains
# Below 0 C the kit's models stopped table runs with a time step too small on steps of 20 ps
# (ss, doubled wire load), so every step there is capped.
COLD_STEP = 10e-12

# A sweep that starts again on the slowest band switches every unit in at once, and their
# plates, held at vss while off, charge from the ring. At ss and -40 C the ring stopped for 2.3 ns,
# vddr overshot its new level by 58 mV, and 5.4 ns after the change it still moved 1.4 mV a ns,
# so that settling runs longer.
RETURN_SETTLE = 8e-9

# Periods run between crossings of 0.3 vddr, where both edges of ring0 are straight. Near half
# vddr the band switches turn on and bend the falling edge, and at 50 steps a cycle single
# falling periods there scattered by 0.15 % at ss and -40 C and by 0.26 % at ss and 125 C,
# against 0.03 % at 0.3 vddr.
CROSSING_SHARE = 0.3


def partition(bands, cost):
    """Contiguous groups of BANDS, slowest first, with the least total COST(group, first)."""
    order = sorted(bands, reverse=True)
    best = [0.0] + [math.inf] * len(order)
    cut = [0] * (len(order) + 1)
    for end in range(1, len(order) + 1):
        for begin in range(end):
            total = best[begin] + cost(order[begin:end], begin == 0)
            if total < best[end]:
                best[end], cut[end] = total, begin
    groups = []
    end = len(order)
    while end:
        groups.append(order[cut[end]:end])
        end = cut[end]
    return groups[::-1]


def extrapolate(measured, band):
    """Frequency of BAND from the nearest two MEASURED bands, geometric in the band; from one,
    at the typical band step."""
    if band in measured:
        return measured[band]
    nearest = sorted(measured, key=lambda known: (abs(known - band), known))[:2]
    if len(nearest) == 1:
        known = nearest[0]
        return measured[known] * core.expected_frequency(band) / core.expected_frequency(known)
    low, high = sorted(nearest)
    share = (band - low) / (high - low)
    return measured[low] * (measured[high] / measured[low]) ** share


def cold_step(temp):
    """The longest table step at TEMP (C), or None where the bands' own steps serve."""
    return COLD_STEP if temp < 0 else None


def band_capacitors(band):
    """The capacitor nodes of the units BAND switches in, both halves on all three ring nodes."""
    return [f"xring.{half}{side}_{unit}" for unit in range(1, band + 1) for half in ("cb", "cp")
            for side in range(3)]


def chained_table(folder, codes, bands, steps_per_cycle=50, longest_step=None):
    """Free-running ring frequency at every band and code from chained runs, injection off.

    Returns what ring_table returns with DETAILS, and also settle_drift and settle_worst, the
    largest change of vddr from the first whole period after a change to the end of a window
    and its setting, slow_drift, the same for the band capacitors, duty, ring0's mid-swing duty
    at every setting, states, the end state of every run keyed by its last setting, and runs,
    each run's name and CPU seconds.
    LONGEST_STEP caps every step.
    """
    folder = spice.run_folder(folder) if isinstance(folder, str) else folder
    codes, bands = checked_settings(codes, bands)
    lowest, slowest = min(codes), max(bands)
    probed, _, seconds = probe(folder, [slowest], lowest, PROBE_STEPS, keep_state=True,
                               longest_step=longest_step)
    runs = [("ring_probe", seconds)]
    print(f"# ring_probe: {seconds / 60:.2f} CPU minutes", flush=True)
    last = (slowest, lowest)
    states = {last: read_state(folder / state_file("ring_probe"))}
    settings = {}

    def base(band):
        measured = {known: settings[(known, lowest)]["hz"] for known in bands
                    if (known, lowest) in settings}
        return extrapolate(measured or probed, band)

    def gains(code):
        return [settings[(band, code)]["hz"] / settings[(band, lowest)]["hz"] for band in bands
                if (band, code) in settings]

    def low(band, code):
        """A frequency no higher than the setting's, and the margin its dwell still needs."""
        if code == lowest:
            measured = sum((known, lowest) in settings for known in bands)
            return base(band), MEASURED_MARGIN if measured >= 2 else DWELL_MARGIN
        found = gains(code)
        if not found:
            return base(band), DWELL_MARGIN
        return base(band) * min(found), MEASURED_MARGIN

    def high(band, code):
        found = [1.0] if code == lowest else gains(code)
        gain = min(TOP_CODE_GAIN, max(found) * ESTIMATE_MARGIN) if found else TOP_CODE_GAIN
        return base(band) * gain

    def segments_of(group, code, settle):
        segments = []
        if settle:
            frequency, margin = low(group[0], code)
            floor = RETURN_SETTLE if group[0] > last[0] else CODE_SETTLE
            segments.append({"band": group[0], "code": code, "settle": True,
                             "dwell": max(floor, SETTLE_CYCLES / (margin * frequency))})
        # The skip after a band change stays a period at the lowest code's frequency, as in
        # ring_table, because in band 0 at the top code the first period after the change
        # still ran 2% slow.
        for index, band in enumerate(group):
            frequency, margin = low(band, code)
            changed = index > 0 or (not settle and band != last[0])
            periods = BAND_SETTLE_PERIODS if changed else SETTLE_PERIODS
            segments.append({"band": band, "code": code, "estimate": base(band),
                             "settle_periods": periods,
                             "dwell": (periods / base(band) + MEASURE_PERIODS / frequency)
                             / margin})
        return segments

    def steps(group, code, settle):
        tmax = 1 / (high(group[-1], code) * steps_per_cycle)
        if longest_step is not None:
            tmax = min(tmax, longest_step)
        span = sum(segment["dwell"] for segment in segments_of(group, code, settle))
        return span / tmax + RESTART_STEPS

    for code in sorted(codes):
        settle = code != last[1] or slowest > last[0]
        groups = partition(bands, lambda group, first: steps(group, code, settle and first))
        for index, group in enumerate(groups):
            segments = segments_of(group, code, settle and index == 0)
            name = f"ring_code{code}_bands_{group[-1]}_{group[0]}"
            waves, starts, cost = run(folder, name, segments, high(group[-1], code),
                                      steps_per_cycle, longest_step=longest_step,
                                      state=states[last], keep_state=True,
                                      extra=[f"v({node})" for node in band_capacitors(group[0])])
            found = read_settings(waves, starts, segments, band_capacitors, CROSSING_SHARE,
                                  with_duty=True)
            settings.update(found)
            last = (group[-1], code)
            states[last] = read_state(folder / state_file(name))
            seconds += cost
            runs.append((name, cost))
            print(f"# {name}: {cost / 60:.2f} CPU minutes; vddr moved "
                  + ", ".join(f"{value['drift'] * 1e3:.3f}" for value in found.values())
                  + " mV within each window and "
                  + ", ".join(f"{value['settle_drift'] * 1e3:.3f}" for value in found.values())
                  + " mV from the first period after the change, a band capacitor "
                  f"{max(value['slow_drift'] for value in found.values()) * 1e3:.3f} mV at most",
                  flush=True)

    worst = max(settings, key=lambda key: settings[key]["drift"])
    drift = settings[worst]["drift"]
    if drift > VDDR_TOLERANCE:
        raise measure.MeasurementError(
            f"vddr moved {drift * 1e3:.2f} mV within the measured window of band {worst[0]} "
            f"at code {worst[1]}, more than {VDDR_TOLERANCE * 1e3:.0f} mV")

    def grid(key):
        return np.array([[settings[(band, code)][key] for code in codes] for band in bands])

    unsettled = max(settings, key=lambda key: settings[key]["settle_drift"])
    return {"codes": codes, "bands": bands, "band_hz": grid("hz"), "cpu": seconds,
            "vddr": grid("vddr"), "current": grid("current"), "duty": grid("duty"),
            "vddr_drift": drift,
            "settle_drift": settings[unsettled]["settle_drift"], "settle_worst": unsettled,
            "slow_drift": float(grid("slow_drift").max()), "states": states, "runs": runs}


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
