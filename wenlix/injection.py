import math
import time

import numpy as np

from wenlix import core, measure, sampler, spice, tuning

SETTLE = 2.6e-9  # at ss with doubled wire load vddr was 1.01 mV from its final value at 2.2 ns
SETTLE_PERIODS = 12
SETTLED_MV = 1.0
TIMING_EDGE = 0.25e-9
TIMING_HIGH = 0.2e-9
MIN_SPACING = 0.33e-9
TAIL_PERIODS = 3.0
READ_SHARE = 0.6
RAMP_EDGES = 14
RAMP_PS = 6.0
SWEEP_EDGES = 12
GOLDEN = (math.sqrt(5) - 1) / 2
FILL_GAP = 0.16          # under the fit's bound of a fifth of the period
MAX_FILLS = 2
MAX_ROUNDS = 3           # runs of aimed edges, each quartering the null's and window edge's brackets
SLOPE_SPAN = 8e-12
# A probe run starts from the free run's end state, and its windows before the first edge
# (vddr's settling and the ring's free phase) need half a nanosecond clear of the restart.
RESTART_LEAD = 0.7e-9
STATE = "free_state.txt"

# A ring crossing less than CLEAR_AFTER periods after a strobe, or CLEAR_BEFORE periods before
# the next, is left out of the phase, because a pulse still moves it.
CLEAR_AFTER = 0.75
CLEAR_BEFORE = 0.5

VECTORS = ["v(xcore.ring0)", "v(xcore.ring1)", "v(xcore.ring2)", "v(xcore.vddr)",
           "v(xcore.strobe)", "v(sample)", "v(crossing)", "v(ref)"]


# DECK

def body(band, code, width, ratio, rises, high, inject=1, first_high=None, kick=True):
    """The core with the DAC frozen at CODE and reference edges at RISES; KICK starts the ring."""
    lines = [core.reference(rises, high=high, first_high=first_high) if len(rises) else
             "Vref ref_source 0 0\nRref ref_source ref {100*res_scale}",
             core.control_sources(band, ratio, width),
             core.static("inject_en", inject)]
    lines += [core.static(node, level) for node, level in
              zip(core.THERM + core.BINARY, core.code_bits(code))]
    if kick:
        lines.append(".ic v(xcore.ring0)=0 v(xcore.ring1)={vdd}")
    return "\n".join(lines)


def simulate(folder, name, band, code, width, ratio, rises, high, stop, steps_per_cycle,
             first_high=None, state=None, state_data=None, vectors=()):
    """One run of the core; from STATE, an earlier run's end state, where given."""
    text = body(band, code, width, ratio, rises, high, first_high=first_high, kick=state is None)
    deck = core.deck(name, text, stop, VECTORS + list(vectors), steps_per_cycle, state=state,
                     state_data=state_data)
    _, cpu = spice.run(deck, folder, name)
    return measure.read_waves(folder / "out.txt"), cpu


# SETTLING

def period_means(time_axis, values, period, stop, count=3):
    """Means of VALUES over each of the COUNT ring periods ending at STOP, earliest first.

    Each window runs exactly one period, its ends interpolated. A band capacitor swings by
    about 350 mV a period, so a window cut at the time points, up to a step short, moved its
    mean by 1.6 mV from one period to the next (ff, doubled wire load).
    """
    means = []
    for index in range(count, 0, -1):
        start = stop - index * period
        end = start + period
        inside = (time_axis > start) & (time_axis < end)
        if np.count_nonzero(inside) < 8 or start < time_axis[0]:
            raise measure.MeasurementError("too few points in the periods before the first edge")
        times = np.concatenate([[start], time_axis[inside], [end]])
        levels = np.concatenate([[np.interp(start, time_axis, values)], values[inside],
                                 [np.interp(end, time_axis, values)]])
        means.append(float(np.trapezoid(levels, times) / period))
    return means


def vddr_settling(time_axis, vddr, period, stop):
    """Distance in mV of vddr before STOP from its extrapolated final value, and that value.

    vddr is averaged over one ring period in each of three windows ending at STOP, and the
    final value is extrapolated by Aitken's rule. Means that do not converge steadily count
    their whole movement as distance.
    """
    first, second, last = period_means(time_axis, vddr, period, stop)
    curvature = (last - second) - (second - first)
    steady = (last - second) * (second - first) > 0 and abs(last - second) < abs(second - first)
    if steady:
        final = last - (last - second) ** 2 / curvature
        return abs(last - final) * 1e3, final
    return (abs(last - second) + abs(second - first)) * 1e3, last


def report_settling(settling_mv, final, band, code, where="at the first probe edge"):
    print(f"# band {band} code {code}: vddr {settling_mv:.3f} mV from its final "
          f"{final * 1e3:.1f} mV {where}")
    if settling_mv > SETTLED_MV:
        raise measure.MeasurementError(f"vddr is {settling_mv:.2f} mV from its final value at "
                                       "the first probe edge")


def settled_period(waves, stop, count=4):
    """Free-running period of the wanted crossing over its last COUNT periods before STOP."""
    crossings = core.ring_crossings(waves)
    crossings = crossings[crossings < stop]
    if len(crossings) < count + 1:
        raise measure.MeasurementError("the ring is not running before the first probe edge")
    crossings = crossings[-count - 1:]
    period = float(np.mean(np.diff(crossings)))
    if stop - crossings[-1] > 2 * period:
        raise measure.MeasurementError("the ring stopped before the first probe edge")
    return period, crossings


# FREE RUN AT TWO CODES
# The loop's entry reads the whole core's period at the curve's code and at a second code, in
# one run from the free run's end state, each over the same number of periods. The first code
# continues the settled state, so its read starts soon after the restart. vddr must settle to
# well under the change one LSB makes before the second code is read.
FIRST_READ_LEAD = 0.3e-9
SECOND_SETTLE = 1.5e-9
READ_PERIODS = 8
SECOND_SETTLED_MV = 0.05


def free_origin(band):
    """Length of the curve's free run from uic, where every later run of the curve starts."""
    return max(SETTLE, SETTLE_PERIODS / core.expected_frequency(band)) + 0.1e-9


def off_plates(band):
    """The ring0 capacitor node of the first unit BAND leaves off, which the whole-core decks
    share among all the units it leaves off (wenlix.parallel)."""
    return [f"xring.cb0_{band + 1}"] if band < 15 else []


def plate_levels(waves, nodes, period, stop):
    """Each plate's mean over the first and the last ring period before STOP, in mV."""
    time_axis = waves["time"]
    levels = {}
    for node in nodes:
        values = waves[f"xcore.{node}"]
        first = period_means(time_axis, values, period, time_axis[0] + period, count=1)[0]
        last = period_means(time_axis, values, period, stop, count=1)[0]
        levels[node] = (first * 1e3, last * 1e3)
    return levels


def two_codes(folder, band, first, second, period, width=3, ratio=32, steps_per_cycle=100,
              settle=SECOND_SETTLE, periods=READ_PERIODS, name="free_codes"):
    """Settled free-running periods and vddr of the whole core at FIRST and SECOND.

    The run starts from the free run's end state at FIRST, whose PERIOD (s) sizes it. Returns
    each code's period (s), vddr (V) and vddr's distance from its final value (mV), the off
    band plates' levels (mV) at the run's start and end, and the CPU seconds.
    """
    began = time.process_time()
    state = tuning.read_state(folder / STATE, required="xcore.vddr")
    plates = off_plates(band)
    switch = FIRST_READ_LEAD + (periods + 1) * period
    stop = switch + settle + (periods + 1) * period
    lines = ["Vref ref_source 0 0\nRref ref_source ref {100*res_scale}",
             core.control_sources(band, ratio, width), core.static("inject_en", 1)]
    levels = [core.code_bits(code) for code in (first, second)]
    for index, node in enumerate(core.THERM + core.BINARY):
        lines.append(core.steps(node, [(0.0, levels[0][index]), (switch, levels[1][index])]))
    text = core.deck(name, "\n".join(lines), stop,
                     VECTORS + [f"v(xcore.{node})" for node in plates], steps_per_cycle,
                     state=state)
    _, cpu = spice.run(text, folder, name)
    waves = measure.read_waves(folder / "out.txt")

    found = {}
    for code, end, earliest in ((first, switch, FIRST_READ_LEAD),
                                (second, stop, switch + settle)):
        measured, crossings = settled_period(waves, end, count=periods)
        if crossings[0] < earliest:
            raise measure.MeasurementError(f"fewer than {periods} periods at code {code} after "
                                           f"{earliest * 1e9:.1f} ns")
        settling_mv, final = vddr_settling(waves["time"], waves["xcore.vddr"], measured, end)
        if settling_mv > SECOND_SETTLED_MV:
            raise measure.MeasurementError(f"vddr is {settling_mv:.3f} mV from its final value "
                                           f"at code {code}")
        found[code] = {"period": measured, "vddr": final, "vddr_settled_mv": settling_mv}
    return {"codes": found, "plates_mv": plate_levels(waves, plates, period, stop),
            "from_uic_ns": (free_origin(band) * 1e9, (free_origin(band) + stop) * 1e9),
            "cpu": cpu + time.process_time() - began}


# CURVE EXTRACTION

def wrap(values, period):
    return (np.asarray(values, dtype=float) + period / 2) % period - period / 2


def interval_phases(crossings, strobes, period, stop):
    """Circular mean phase of the wanted crossings between each pair of strobes.

    The interval after the last strobe runs to STOP. Crossings within CLEAR_AFTER periods
    after a strobe or CLEAR_BEFORE periods before the next are left out.
    """
    bounds = list(strobes) + [stop + CLEAR_BEFORE * period]
    phases = []
    for start, end in zip(bounds[:-1], bounds[1:]):
        inside = crossings[(crossings > start + CLEAR_AFTER * period)
                           & (crossings < end - CLEAR_BEFORE * period)]
        if len(inside) == 0:
            raise measure.MeasurementError(
                f"no clean ring crossing between the strobes at {start:.4e} and {end:.4e} s")
        angle = np.angle(np.mean(np.exp(2j * np.pi * inside / period)))
        phases.append(angle * period / (2 * np.pi))
    return np.array(phases)


def curve_points(crossings, strobes, period, stop, before):
    """Error and correction at each strobe.

    BEFORE is the circular mean phase of the free-running crossings before the first strobe.
    The error is the predicted wanted crossing nearest the strobe less the strobe time, so a
    late ring reads positive. The correction is the shift of the later crossings against
    the extrapolation, so a late ring pulled earlier reads negative.
    """
    crossings = np.asarray(crossings, dtype=float)
    strobes = np.asarray(strobes, dtype=float)
    if strobes.size == 0:
        raise measure.MeasurementError("no strobe in the run")
    if np.any(np.diff(strobes) < 1.5 * period):
        raise measure.MeasurementError("strobes closer than one and a half ring periods")
    after = interval_phases(crossings, strobes, period, stop)
    phases = np.concatenate([[before], after])
    errors = wrap(phases[:-1] - strobes, period)
    corrections = wrap(phases[1:] - phases[:-1], period)
    return errors, corrections


def held_points(crossings, strobes, period, start, stop):
    """Error and correction at each strobe, and the ring period of each interval after one.

    Between strobes a whole reference period apart a period error of 0.1 ps would add 3 ps
    to the correction at N = 32, and vddr may still creep by a fraction of a millivolt, so
    every interval gets its own period. START opens the free-running interval before the
    first strobe and STOP closes the last.
    """
    crossings = np.asarray(crossings, dtype=float)
    strobes = np.asarray(strobes, dtype=float)
    if strobes.size == 0:
        raise measure.MeasurementError("no strobe in the run")
    bounds = [start] + list(strobes) + [stop + CLEAR_BEFORE * period]
    lines = []
    for first, last in zip(bounds[:-1], bounds[1:]):
        inside = crossings[(crossings > first + CLEAR_AFTER * period)
                           & (crossings < last - CLEAR_BEFORE * period)]
        if len(inside) < 3:
            raise measure.MeasurementError(
                f"fewer than three clean ring crossings between {first:.4e} and {last:.4e} s")
        index = np.round((inside - inside[0]) / period)
        slope, intercept = np.polyfit(index, inside, 1)
        lines.append((intercept, slope))

    def nearest(line, moment):
        intercept, slope = line
        return intercept + np.round((moment - intercept) / slope) * slope

    errors, corrections = [], []
    for index, strobe in enumerate(strobes):
        before = nearest(lines[index], strobe)
        after = nearest(lines[index + 1], before)
        errors.append(before - strobe)
        corrections.append(after - before)
    periods = np.array([slope for _, slope in lines[1:]])
    return wrap(errors, period), wrap(corrections, period), periods


def read_bits(time_axis, signal, strobes, spacing, level):
    times = np.asarray(strobes) + READ_SHARE * np.asarray(spacing)
    return (np.interp(times, time_axis, signal) > level).astype(int)


def stable_zero(errors, corrections, period):
    """The zero of the correction nearest the wanted crossing where a late ring is pulled earlier."""
    order = np.argsort(errors)
    errors, corrections = np.asarray(errors)[order], np.asarray(corrections)[order]
    falling = np.flatnonzero((corrections[:-1] > 0) & (corrections[1:] <= 0)
                             & (np.diff(errors) > 0))
    zeros = [errors[index] - corrections[index] * (errors[index + 1] - errors[index])
             / (corrections[index + 1] - corrections[index]) for index in falling]
    zeros = [zero for zero in zeros if abs(zero) < period / 4]
    if not zeros:
        raise measure.MeasurementError("no zero of the correction where a late ring is pulled "
                                       "earlier within a quarter period of the strobe")
    return float(min(zeros, key=abs))


def side_slope(errors, corrections, zero, side, span=SLOPE_SPAN):
    """Slope -dc/de of a line through the zero, fitted to the points within SPAN on one side."""
    offset = np.asarray(errors) - zero
    inside = (offset < 0) & (offset > -span) if side == "early" else (offset > 0) & (offset < span)
    if np.count_nonzero(inside) < 2:
        raise measure.MeasurementError(f"fewer than two points on the {side} side of the zero")
    offset, values = offset[inside], np.asarray(corrections)[inside]
    return float(-np.sum(offset * values) / np.sum(offset * offset))


def sign_change(errors, bits, centre, period):
    """Where BITS change from 0 to 1 with rising error, within a quarter period of CENTRE.

    Returns the midpoint of the gap, chosen to misread the fewest points, and raises when the
    flop reads high on the early side.
    """
    errors = np.asarray(errors, dtype=float)
    bits = np.asarray(bits, dtype=int)
    near = np.abs(wrap(errors - centre, period)) < period / 4
    offsets = wrap(errors[near] - centre, period)
    values = bits[near]
    order = np.argsort(offsets)
    offsets, values = offsets[order], values[order]
    if values.size < 4 or values.min() == values.max():
        raise measure.MeasurementError("the flop reads one sign over the whole zone of the zero")
    thresholds = np.concatenate([[offsets[0] - 1e-15], (offsets[:-1] + offsets[1:]) / 2,
                                 [offsets[-1] + 1e-15]])
    misread = np.array([np.count_nonzero(values != (offsets > threshold)) for threshold in thresholds])
    reversed_misread = np.array([np.count_nonzero(values != (offsets < threshold))
                                 for threshold in thresholds])
    if reversed_misread.min() < misread.min():
        raise measure.MeasurementError("the flop reads high on the early side of the zero")
    best = np.flatnonzero(misread == misread.min())
    return float(centre + np.mean(thresholds[best])), int(misread.min())


def window_edges(errors, bits, period, centre=None):
    """Errors where a flop's output goes from 0 to 1 and from 1 to 0, going round the period.

    With CENTRE read high, the window is the run of high points around it. Where a
    pulse pulls ring1 hard at the strobe, the crossing flop misreads single points near the
    window's edges, and the run then ends at the first of them, the narrower window.
    """
    errors = np.asarray(errors, dtype=float)
    order = np.argsort(errors)
    errors, bits = errors[order], np.asarray(bits, dtype=int)[order]
    following = np.roll(bits, -1)
    gaps = np.roll(errors, -1) - errors
    gaps[-1] += period
    middles = wrap(errors + gaps / 2, period)
    distance = np.abs(wrap(errors - (0.0 if centre is None else centre), period))
    if centre is None or not bits[int(np.argmin(distance))]:
        rises = middles[(bits == 0) & (following == 1)]
        falls = middles[(bits == 1) & (following == 0)]
        if len(rises) != 1 or len(falls) != 1:
            raise measure.MeasurementError(f"the crossing flop changes {len(rises)} times up "
                                           f"and {len(falls)} times down over a ring period, "
                                           "not once each")
        return float(rises[0]), float(falls[0])
    if bits.all() or not bits.any():
        raise measure.MeasurementError("the crossing flop reads one level over the whole period")
    start = int(np.argmin(distance))
    size = errors.size
    last = start
    while bits[(last + 1) % size]:
        last += 1
    first = start
    while bits[(first - 1) % size]:
        first -= 1
    return float(middles[(first - 1) % size]), float(middles[last % size])


def window_misreads(errors, bits, period, edges):
    """High points of the crossing flop outside the window EDGES."""
    low, high = edges
    width = np.mod(high - low, period)
    offsets = np.mod(np.asarray(errors, dtype=float) - low, period)
    return int(np.sum((np.asarray(bits, dtype=int) == 1) & (offsets > width)))


def largest_gap(errors, period):
    ordered = np.sort(np.asarray(errors, dtype=float))
    gaps = np.diff(np.concatenate([ordered, [ordered[0] + period]]))
    return float(gaps.max())


def summarize(errors, corrections, samples, crossings, period):
    """Zero, flop null, slopes and the crossing flop's window of one measured curve."""
    errors = np.asarray(errors, dtype=float)
    if not (errors.size == len(corrections) == len(samples) == len(crossings)) or errors.size < 8:
        raise measure.MeasurementError("the curve needs at least 8 points with every column")
    zero = stable_zero(errors, corrections, period)
    null, misread = sign_change(errors, samples, zero, period)
    low, high = window_edges(errors, crossings, period, centre=zero)
    order = np.argsort(errors)
    return {
        "error_ps": (errors[order] * 1e12).tolist(),
        "correction_ps": (np.asarray(corrections)[order] * 1e12).tolist(),
        "sample": np.asarray(samples, dtype=int)[order].tolist(),
        "crossing": np.asarray(crossings, dtype=int)[order].tolist(),
        "zero_ps": zero * 1e12,
        "null_ps": null * 1e12,
        "null_misread": misread,
        "beta_early": side_slope(errors, corrections, zero, "early"),
        "beta_late": side_slope(errors, corrections, zero, "late"),
        "crossing_misreads": window_misreads(errors, crossings, period, (low, high)),
        "crossing_low_ps": low * 1e12,
        "crossing_high_ps": high * 1e12,
        "period_ps": period * 1e12,
        "largest_gap_ps": largest_gap(errors, period) * 1e12,
    }


# MEASUREMENT

def edge_plan(first_crossing, period, strobe_delay, start, ramp_edges=RAMP_EDGES,
              sweep_edges=SWEEP_EDGES, ramp_ps=RAMP_PS):
    """Reference edges for one run: a detuning ramp across the zero, then a sweep of the period.

    The ramp's edges lie whole ring periods apart plus a detuning that steps from -RAMP_PS to
    +RAMP_PS, more finely near the middle, so the injection holds the ring where the correction
    cancels the detuning and walks that static error across the zero. In the sweep each edge
    adds a further fraction of a period, taken in golden steps, to where the last pulse left
    the ring. A fixed fraction would not do, because the strong correction locks the ring
    into a short cycle of phases.
    """
    multiple = max(3, math.ceil(MIN_SPACING / period))
    spacing = multiple * period
    predicted = first_crossing + math.ceil((start + strobe_delay - first_crossing) / period) * period
    rises = [predicted - strobe_delay]
    steps = np.linspace(-1, 1, ramp_edges - 1)
    for detune in ramp_ps * 1e-12 * (steps + steps ** 3) / 2:
        rises.append(rises[-1] + spacing + detune)
    for index in range(sweep_edges):
        rises.append(rises[-1] + spacing + ((index + 0.5) * GOLDEN % 1) * period)
    return np.array(rises), spacing


def probe(folder, name, band, code, width, ratio, rises, high, stop, steps_per_cycle, vdd,
          period, state):
    """One probe run from the free run's end STATE; its points and vddr settling.

    PERIOD is the free run's, for the settling check before the first edge.
    """
    waves, cpu = simulate(folder, name, band, code, width, ratio, rises, high, stop,
                          steps_per_cycle, state=state)
    time_axis = waves["time"]
    strobes = measure.crossings(time_axis, waves["xcore.strobe"], vdd / 2, "rise")
    strobes = strobes[strobes > rises[0]]
    if len(strobes) != len(rises):
        raise measure.MeasurementError(f"{len(strobes)} strobes for {len(rises)} reference edges")
    first = strobes[0]
    all_crossings = core.ring_crossings(waves)
    settling_mv, final = vddr_settling(time_axis, waves["xcore.vddr"], period,
                                       rises[0] - 0.05e-9)
    free_before = all_crossings[(all_crossings > first - 0.5e-9)
                                & (all_crossings < first - CLEAR_BEFORE * period)]
    period, _ = settled_period(waves, first - CLEAR_BEFORE * period)
    before = np.angle(np.mean(np.exp(2j * np.pi * free_before / period))) * period / (2 * np.pi)
    errors, corrections = curve_points(all_crossings, strobes, period, stop, before)
    spacings = np.diff(np.concatenate([strobes, [stop]]))
    points = {
        "errors": errors, "corrections": corrections, "period": period, "strobes": strobes,
        "samples": read_bits(time_axis, waves["sample"], strobes, spacings, vdd / 2),
        "crossing": read_bits(time_axis, waves["crossing"], strobes, spacings, vdd / 2),
    }
    return points, settling_mv, final, cpu


def neighbours(errors, edge, period):
    """The measured errors nearest EDGE below and above it, going round the period."""
    offsets = wrap(np.asarray(errors, dtype=float) - edge, period)
    below, above = offsets[offsets < 0], offsets[offsets > 0]
    if below.size == 0 or above.size == 0:
        raise measure.MeasurementError("no measured error on one side of the edge")
    return float(edge + below.max()), float(edge + above.min())


def widest_gap(errors, period):
    """Start and length of the widest stretch of the period with no measured error."""
    ordered = np.sort(wrap(errors, period))
    ends = np.concatenate([ordered[1:], [ordered[0] + period]])
    widest = int(np.argmax(ends - ordered))
    return float(ordered[widest]), float(ends[widest] - ordered[widest])


def aimed_rises(first, aims, period, spacing, correction):
    """Reference edges that meet the ring at errors AIMS, one after another.

    FIRST is the edge that meets the free-running ring at zero error. Each pulse moves the
    ring's later crossings by CORRECTION(error), so every later edge is moved with the sum of
    the corrections before it, and by whole periods to lie at least SPACING after the last.
    """
    rises, shift = [], 0.0
    for aim in aims:
        rise = first - aim + shift
        if rises:
            rise += math.ceil((rises[-1] + spacing - rise) / period) * period
        rises.append(rise)
        shift += correction(aim)
    return np.array(rises)


def correction_curve(folder, band, code, width=3, ratio=32, steps_per_cycle=100,
                     ramp_edges=RAMP_EDGES, sweep_edges=SWEEP_EDGES, ramp_ps=RAMP_PS,
                     aims=(), resolve=None, edge_resolve=None, rounds=MAX_ROUNDS):
    """Correction c(e) of one pulse and the flops' signs over a ring period, on a settled core.

    A free run gives the settled period and the ring's phase. The probe run repeats it exactly
    up to its first reference edge, so that edge meets the ring at a planned error. Its pulses
    come a few ring periods apart, which reads the same null as a lock at the reference rate
    only because neither the flop nor the strobe keeps a memory of the last edge. Recheck
    against steady_lock after a change to either.

    AIMS are distances (s) from the flop's null, read from the points measured so far, at
    which one more edge each is aimed, so that the curve is measured where a reference step
    from the held lock lands, not interpolated across a gap. RESOLVE (s), where given, is the
    widest bracket of measured points left around the flop's null, and EDGE_RESOLVE (RESOLVE
    where not given) around the later edge of the crossing window, each quartered in up to
    ROUNDS runs.
    """
    began = time.process_time()
    folder = spice.run_folder(folder) if isinstance(folder, str) else folder
    vdd = spice.corner_params()["vdd"]

    # Free run
    # One settling run from uic, with the timing edge, ends in the state that every later run
    # starts from, so each repeats the others exactly up to its first edge. Its time origin is
    # the free run's end.
    origin = free_origin(band)
    free, cpu = simulate(folder, "free", band, code, width, ratio, [TIMING_EDGE], TIMING_HIGH,
                         origin, steps_per_cycle, state_data=STATE)
    period, crossings = settled_period(free, origin)
    free_period = period
    settling_mv, final = vddr_settling(free["time"], free["xcore.vddr"], period, origin)
    report_settling(settling_mv, final, band, code, "at the free run's end")
    state = tuning.read_state(folder / STATE, required="xcore.vddr")
    strobes = measure.crossings(free["time"], free["xcore.strobe"], vdd / 2, "rise")
    strobes = strobes[strobes > TIMING_EDGE]
    if len(strobes) != 1:
        raise measure.MeasurementError(f"{len(strobes)} strobes for the timing edge")
    strobe_delay = strobes[0] - TIMING_EDGE
    rises, spacing = edge_plan(crossings[-1] - origin, period, strobe_delay, RESTART_LEAD,
                               ramp_edges, sweep_edges, ramp_ps)
    high = min(core.REF_HIGH, spacing / 2)
    stop = rises[-1] + spacing + TAIL_PERIODS * period

    points, settling_mv, final, spent = probe(folder, "probe", band, code, width, ratio, rises,
                                              high, stop, steps_per_cycle, vdd, period, state)
    cpu += spent
    report_settling(settling_mv, final, band, code)
    period = points["period"]
    # The restart moves the ring's phase a little, so later runs aim from where the first
    # probe edge met it.
    first_met = rises[0] + points["errors"][0]

    # Aimed edges
    # The edges of a round share one run. The first edge after the free run meets the ring
    # exactly where it is planned, and each later one is planned from the corrections measured
    # so far, which the ring carries from the edges before it. Fills go last in a round, since
    # their own corrections are predicted across a gap.
    added = {"fill": 0, "aimed": 0}

    def predicted(error):
        measured = wrap(points["errors"], period)
        order = np.argsort(measured)
        return float(np.interp(wrap(error, period), measured[order],
                               np.asarray(points["corrections"])[order], period=period))

    def aimed_round(name, plan):
        """One run with an edge aimed at each (kind, label, error) of PLAN; the errors met."""
        nonlocal cpu
        edges = aimed_rises(first_met, [aim for _, _, aim in plan], period, spacing, predicted)
        found, found_mv, found_final, spent = probe(
            folder, name, band, code, width, ratio, edges, high,
            edges[-1] + spacing + TAIL_PERIODS * period, steps_per_cycle, vdd, free_period,
            state)
        cpu += spent
        report_settling(found_mv, found_final, band, code)
        for key in ("errors", "corrections", "samples", "crossing"):
            points[key] = np.concatenate([points[key], found[key]])
        for (kind, label, aim), met in zip(plan, found["errors"]):
            added[kind] += 1
            print(f"# {label}: measured at {met * 1e12:.1f} ps (aimed at "
                  f"{float(wrap(aim, period)) * 1e12:.1f} ps)")

    def null_now():
        zero = stable_zero(points["errors"], points["corrections"], period)
        return sign_change(points["errors"], points["samples"], zero, period)[0]

    def window_edge_now():
        zero = stable_zero(points["errors"], points["corrections"], period)
        return window_edges(points["errors"], points["crossing"], period, centre=zero)[1]

    # Where the pulses pull the ring toward the zero faster than the sweep moves it, a stretch
    # of the period is never reached from a held ring, so the first round fills the widest.
    fills = []
    planned = list(points["errors"])
    for index in range(MAX_FILLS):
        low, gap = widest_gap(planned, period)
        if gap <= FILL_GAP * period:
            break
        fills.append(("fill", f"gap of {gap * 1e12:.1f} ps", low + gap / 2))
        planned.append(low + gap / 2)

    # A null far from the zero can share one gap with the crossing window's later edge, so
    # each is closed in on by quartering its bracket. The aims are read from the null so far
    # and go first, where the ramp's dense points predict the corrections best. At ss a round
    # that put them after the window edge's points landed them 7.5 ps from their aim.
    for index in range(rounds):
        plan = []
        if index == 0 and len(aims):
            null = null_now()
            plan += [("aimed", f"{distance * 1e12:+.1f} ps from the null at "
                      f"{null * 1e12:.1f} ps", null + distance) for distance in aims]
        if resolve is not None:
            for label, edge, widest in (("null", null_now, resolve),
                                        ("edge", window_edge_now, edge_resolve or resolve)):
                below, above = neighbours(points["errors"], edge(), period)
                if above - below > widest:
                    plan += [("aimed", f"{label} between {below * 1e12:.1f} and "
                              f"{above * 1e12:.1f} ps", below + share * (above - below))
                             for share in (0.25, 0.5, 0.75)]
        if index == 0:
            plan += fills
        if not plan:
            break
        aimed_round(f"aimed{index}", plan)

    # A gap still open after the rounds gets a run of its own, whose single edge meets the ring
    # where it is planned. With the strobe on the pulse centre, edges aimed across a gap of
    # 40 ps at typical landed up to 40 ps from their aims, predicted from corrections that the
    # gap did not show.
    for index in range(MAX_FILLS):
        low, gap = widest_gap(list(points["errors"]), period)
        if gap <= FILL_GAP * period:
            break
        aimed_round(f"fill{index}", [("fill", f"gap of {gap * 1e12:.1f} ps", low + gap / 2)])
    errors, corrections = points["errors"], points["corrections"]
    samples, crossing = points["samples"], points["crossing"]
    strobes = points["strobes"]

    result = summarize(errors, corrections, samples, crossing, period)
    print(f"# crossing flop window {result['crossing_low_ps']:.1f} to "
          f"{result['crossing_high_ps']:.1f} ps about the zero, {result['crossing_misreads']} "
          "high points outside it")
    result.update({
        "band": band, "code": code, "width": width, "ratio": ratio,
        "steps_per_cycle": steps_per_cycle,
        "vddr_settled_mv": settling_mv, "vddr_final_mv": final * 1e3,
        "strobe_delay_ps": float(np.mean(strobes - rises)) * 1e12,
        "fills": added["fill"],
        "aimed": added["aimed"],
        "ramp_points": ramp_edges,
        "cpu": cpu + time.process_time() - began,
    })
    return result



STEADY_WALKS_PS = (3.0, 1.8, 0.6, -0.6, -1.8, -3.0)


def held_null(errors, samples):
    """The flop's null between the largest error read low and the smallest read high.

    Returns None for the null when every sample reads the same, with the side that was seen.
    """
    errors = np.asarray(errors, dtype=float)
    samples = np.asarray(samples)
    if errors.size == 0 or errors.size != samples.size or not np.all(np.isfinite(errors)):
        raise measure.MeasurementError("need one finite static error for every sample")
    if not np.all((samples == 0) | (samples == 1)):
        raise measure.MeasurementError("samples must read 0 or 1")
    low = float(errors[samples == 0].max()) if np.any(samples == 0) else None
    high = float(errors[samples == 1].min()) if np.any(samples == 1) else None
    if low is None or high is None:
        return None, low, high
    if low > high:
        raise measure.MeasurementError("the flop's sign is not monotonic in the static error")
    return (low + high) / 2, low, high


def steady_lock(folder, band, code, width=3, ratio=32, walks_ps=STEADY_WALKS_PS,
                start_error_ps=0.0, steps_per_cycle=100, vectors=(), keep_waves=False):
    """The ring held by an injection at every reference cycle, with the DAC frozen.

    Each reference period is RATIO settled ring periods less the walk of that cycle, so the
    free-running ring would fall WALK behind the reference in it. Once held, the pulse undoes
    the walk, and the static error is where c(e) equals minus the walk. The flop's sign is
    read there at each walk, and its null lies between the errors where it changes. The first
    edge meets the ring START_ERROR_PS late, near where the walks will hold it. VECTORS are
    saved beside the usual ones, and KEEP_WAVES returns the steady run's waves.
    """
    began = time.process_time()
    folder = spice.run_folder(folder) if isinstance(folder, str) else folder
    vdd = spice.corner_params()["vdd"]

    settle = max(SETTLE, SETTLE_PERIODS / core.expected_frequency(band))
    # The slew is read after the settling time, so the run goes on for a ring period and a half.
    free, cpu = simulate(folder, "free", band, code, width, ratio, [TIMING_EDGE], TIMING_HIGH,
                         settle + max(0.1e-9, 1.5 / core.expected_frequency(band)),
                         steps_per_cycle)
    period, crossings = settled_period(free, settle)
    slew = sampler.slew_mv_per_ps(free, settle)
    strobes = measure.crossings(free["time"], free["xcore.strobe"], vdd / 2, "rise")
    strobes = strobes[strobes > TIMING_EDGE]
    if len(strobes) != 1:
        raise measure.MeasurementError(f"{len(strobes)} strobes for the timing edge")
    strobe_delay = strobes[0] - TIMING_EDGE
    first = crossings[-1] + math.ceil((settle + strobe_delay - crossings[-1]) / period) * period
    rises = [first - strobe_delay - start_error_ps * 1e-12]
    for walk in walks_ps:
        rises.append(rises[-1] + ratio * period - walk * 1e-12)
    rises = np.array(rises)
    stop = rises[-1] + 8 * period

    waves, spent = simulate(folder, "steady", band, code, width, ratio,
                            np.concatenate([[TIMING_EDGE], rises]), core.REF_HIGH, stop,
                            steps_per_cycle, first_high=TIMING_HIGH, vectors=vectors)
    cpu += spent
    time_axis = waves["time"]
    strobes = measure.crossings(time_axis, waves["xcore.strobe"], vdd / 2, "rise")
    strobes = strobes[strobes > rises[0]]
    if len(strobes) != len(rises):
        raise measure.MeasurementError(f"{len(strobes)} strobes for {len(rises)} reference edges")
    settling_mv, final = vddr_settling(time_axis, waves["xcore.vddr"], period,
                                       rises[0] - 0.05e-9)
    report_settling(settling_mv, final, band, code)

    errors, corrections, periods = held_points(core.ring_crossings(waves), strobes, period,
                                               strobes[0] - max(0.7e-9, 6 * period), stop)
    # The ring can run at another period under injection than free, because the pulses move
    # vddr, so the walk that held it is read back from the fitted periods.
    walks = ratio * periods[:-1] - np.diff(strobes)
    spacings = np.diff(np.concatenate([strobes, [stop]]))
    samples = read_bits(time_axis, waves["sample"], strobes, np.minimum(spacings, 0.5e-9),
                        vdd / 2)
    crossing = read_bits(time_axis, waves["crossing"], strobes, np.minimum(spacings, 0.5e-9),
                         vdd / 2)

    # The first strobe meets the free-running ring, so only the later ones are held.
    held_errors = errors[1:]
    held_samples = samples[1:]
    null, low, high = held_null(held_errors, held_samples)
    result = {
        "walk_ps": list(walks_ps),
        "held_walk_ps": (walks * 1e12).tolist(),
        "held_period_ps": (periods * 1e12).tolist(),
        "error_ps": (held_errors * 1e12).tolist(),
        "correction_ps": (corrections[1:] * 1e12).tolist(),
        "sample": held_samples.tolist(),
        "crossing": crossing[1:].tolist(),
        "first_error_ps": float(errors[0] * 1e12),
        "null_ps": None if null is None else null * 1e12,
        "null_bracket_ps": [None if low is None else low * 1e12,
                            None if high is None else high * 1e12],
        "period_ps": period * 1e12,
        "slew_mv_per_ps": slew,
        "strobes": strobes[1:].tolist(),
        "vddr_settled_mv": settling_mv, "vddr_final_mv": final * 1e3,
        "cpu": cpu + time.process_time() - began,
    }
    if keep_waves:
        result["waves"] = waves
    return result
