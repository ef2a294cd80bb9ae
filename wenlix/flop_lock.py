"""Where the phase flop decides in steady lock, and how far its offset moves the locked null."""

import os

import numpy as np

from wenlix import core, injection, measure, spice

PLANTED_FLOP = "sense_flop_planted"
QUICK_SENSITIVITY = os.environ.get("WENLIX_QUICK_SENSITIVITY", "1") == "1"

# The flop's own nodes, saved in the steady run for its decision timing.
FLOP = "xcore.xflop"
FLOP_VECTORS = [f"v({FLOP}.track)", f"v({FLOP}.tail)", f"v({FLOP}.out_l)", f"v({FLOP}.out_r)",
                "v(xcore.inject)"]
PART_MV = 100.0

# NULL SEARCH
# A coarse ladder of walks brackets the null, and a fine ladder aimed across the bracket
# reads it. A walk is held for one reference cycle, and every strobe's sign is read at the
# static error measured there, so the ladder need not settle between its rungs.
COARSE_WALKS_PS = (8.0, 6.0, 4.0, 2.0, 0.0, -2.0, -4.0, -6.0, -8.0)
COARSE_SHIFT_PS = 14.0
COARSE_RUNS = 2
FINE_RUNGS = 5
HELD_LEAD = 0.2e-9  # a held strobe comes this much after its reference edge at most


# PLANTED OFFSET

def planted_cells(cells, shifts):
    """CELLS and a copy of sense_flop, PLANTED_FLOP, with its devices in SHIFTS given that
    delvtrand (V)."""
    from wenlix import sampler

    return cells.rstrip("\n") + "\n" + sampler.renamed_copy(cells, PLANTED_FLOP, shifts) + "\n"


def flop_offset(folder, params):
    """The flop's offset spread at the corner, and its offset planted in a copy of the netlist.

    Every later deck of this process reads the copy, and the core's phase flop takes the
    planted subcircuit. The crossing flop keeps the nominal one, because its mismatch is its
    own. The ring table's stand-in loads keep sense_flop for both, since the offset does not
    change the load.
    """
    from wenlix import sampler

    cells = spice.cells_netlist()
    spread = sampler.sensitivity(folder, cells_text=cells, quick=QUICK_SENSITIVITY)
    offset_mv = params["offset_sigma"] * spread["sigma_mv"]
    shifts = sampler.planted(cells, offset_mv, sampler.input_slope(spread))["shifts"]
    planted = planted_cells(cells, shifts)
    path = folder / "planted_cells.sp"
    path.write_text(planted)
    read_back = sampler.offset_mv(folder, "planted", cells_text=planted, subckt=PLANTED_FLOP,
                                  finer=(sampler.QUICK_FINER_STEPS if QUICK_SENSITIVITY
                                         else sampler.FINER_STEPS))
    os.environ["SIGNOFF_NETLIST"] = str(path)
    os.environ[core.SAMPLE_FLOP] = PLANTED_FLOP
    return {"sigma_mv": spread["sigma_mv"], "nominal_mv": spread["nominal_mv"],
            "offset_mv": offset_mv, "read_back_mv": read_back, "shifts": shifts,
            "devices": spread["devices"]}


def report_flop(name, flop):
    print(f"# run {name}, sampler: sense flop alone at the corner, +10 mV of delvtrand on "
          "one device of each parallel set and mirrored pair in turn, and the planted "
          "copy read back (schematic)")
    print("# largest offset changes (mV): " + ", ".join(
        f"{device} {change:+.3f}" for device, change in flop["devices"][:4]))
    print("# planted delvtrand (mV): " + ", ".join(
        f"{device} {shift * 1e3:+.3f}" for device, shift in flop["shifts"].items()))
    print(f"sampler_sigma_mv = {flop['sigma_mv']:.4f}")
    print(f"sampler_nominal_mv = {flop['nominal_mv']:.4f}")
    print(f"planted_offset_mv = {flop['offset_mv']:.4f}")
    print(f"planted_read_back_mv = {flop['read_back_mv']:.4f}", flush=True)


# DECISION TIMING

def first_after(times, moment):
    later = times[times > moment]
    return float(later[0]) if later.size else None


def parting(time_axis, left, right, start, level):
    """First moment after START at which |LEFT - RIGHT| reaches LEVEL, interpolated."""
    gap = np.abs(left - right)
    found = measure.crossings(time_axis, gap, level, "rise")
    return first_after(found, start)


def decision_timing(waves, references, vdd, part_mv=PART_MV):
    """Median times (ps) after each reference rise in REFERENCES of the flop's events.

    inject above half of vdd (on, off, and the mid-point of that window), the strobe's
    half-vdd rise, the hold (the flop's track falling through half of vdd, which turns its
    switches off), the tail rising through half of vddr, and the outputs parting by
    PART_MV. A reference edge with an event missing before the next edge fails.
    """
    time_axis = waves["time"]
    try:
        inject = waves["xcore.inject"]
        strobe = waves["xcore.strobe"]
        inner = waves[f"{FLOP}.track"]
        tail = waves[f"{FLOP}.tail"]
        left, right = waves[f"{FLOP}.out_l"], waves[f"{FLOP}.out_r"]
        vddr = waves["xcore.vddr"]
    except KeyError as error:
        raise measure.MeasurementError(f"no vector {error} for the decision timing") from error
    references = np.asarray(references, dtype=float)
    if references.size == 0:
        raise measure.MeasurementError("no reference edge to time the decision against")
    rises = measure.crossings(time_axis, inject, vdd / 2, "rise")
    falls = measure.crossings(time_axis, inject, vdd / 2, "fall")
    strobes = measure.crossings(time_axis, strobe, vdd / 2, "rise")
    holds = measure.crossings(time_axis, inner, vdd / 2, "fall")
    tail_level = float(np.median(vddr)) / 2
    tails = measure.crossings(time_axis, tail, tail_level, "rise")
    ends = np.concatenate([references[1:], [time_axis[-1]]])
    rows = []
    for edge, end in zip(references, ends):
        on = first_after(rises, edge)
        off = None if on is None else first_after(falls, on)
        at_strobe = first_after(strobes, edge)
        hold = None if at_strobe is None else first_after(holds, at_strobe)
        tail_on = first_after(tails, edge)
        part = None if at_strobe is None else parting(time_axis, left, right, at_strobe,
                                                      part_mv * 1e-3)
        events = (on, off, at_strobe, hold, tail_on, part)
        if any(event is None or event >= end for event in events):
            raise measure.MeasurementError(f"an event of the flop is missing after the "
                                           f"reference edge at {edge * 1e9:.3f} ns")
        rows.append([(event - edge) * 1e12 for event in events])
    rows = np.median(np.array(rows), axis=0)
    on, off, at_strobe, hold, tail_on, part = (float(value) for value in rows)
    return {"inject_on_ps": on, "inject_off_ps": off, "pulse_mid_ps": (on + off) / 2,
            "strobe_ps": at_strobe, "hold_ps": hold, "tail_on_ps": tail_on, "part_ps": part,
            "hold_less_mid_ps": hold - (on + off) / 2}


# NULL IN STEADY LOCK

def fine_walks(errors, walks, low, high, rungs=FINE_RUNGS):
    """Walks (ps) expected to hold the ring at RUNGS errors spread inside LOW to HIGH.

    The held walk against the held error of the coarse ladder is read by straight lines
    between the rungs that bound the bracket, which need it monotonic. The outer rungs are
    left out, because a walk of 8 ps can hold the ring near the next crossing, where the
    held error jumps.
    """
    errors = np.asarray(errors, dtype=float)
    walks = np.asarray(walks, dtype=float)
    order = np.argsort(errors)
    errors, walks = errors[order], walks[order]
    if errors.size < 2 or np.any(np.diff(errors) <= 0):
        raise measure.MeasurementError("the coarse ladder's held errors are not distinct")
    if not (errors[0] <= low < high <= errors[-1]):
        raise measure.MeasurementError("the null's bracket lies outside the coarse ladder")
    first = int(np.searchsorted(errors, low, side="right")) - 1
    last = int(np.searchsorted(errors, high, side="left"))
    errors, walks = errors[first:last + 1], walks[first:last + 1]
    if not (np.all(np.diff(walks) < 0) or np.all(np.diff(walks) > 0)):
        raise measure.MeasurementError("the held walk is not monotonic across the bracket")
    targets = low + (high - low) * (np.arange(rungs) + 0.5) / rungs
    return np.interp(targets, errors, walks).tolist()


def zero_of(errors, corrections):
    """Held error (ps) at which the held correction crosses zero, by straight lines."""
    errors = np.asarray(errors, dtype=float)
    corrections = np.asarray(corrections, dtype=float)
    order = np.argsort(errors)
    errors, corrections = errors[order], corrections[order]
    signs = np.sign(corrections)
    for index in range(errors.size - 1):
        if signs[index] == 0:
            return float(errors[index])
        if signs[index] != signs[index + 1]:
            share = corrections[index] / (corrections[index] - corrections[index + 1])
            return float(errors[index] + share * (errors[index + 1] - errors[index]))
    if signs[-1] == 0:
        return float(errors[-1])
    raise measure.MeasurementError("the held corrections never change sign")


def locked_null(folder, band, code, width, ratio, steps_per_cycle):
    """The flop's null and the injection's zero in steady lock, with the decision timing."""
    runs = []
    walks = list(COARSE_WALKS_PS)
    for attempt in range(COARSE_RUNS):
        result = injection.steady_lock(folder, band, code, width, ratio, walks_ps=walks,
                                       steps_per_cycle=steps_per_cycle)
        runs.append(result)
        if result["null_ps"] is not None:
            break
        # Every rung read the same sign, so the ladder moves toward the side not seen.
        low, high = result["null_bracket_ps"]
        direction = 1.0 if high is None else -1.0
        walks = [walk - direction * COARSE_SHIFT_PS for walk in walks]
    coarse = runs[-1]
    if coarse["null_ps"] is None:
        raise measure.MeasurementError(f"no sign change over {COARSE_RUNS} coarse ladders")
    low, high = coarse["null_bracket_ps"]
    walks = fine_walks(coarse["error_ps"], coarse["held_walk_ps"], low, high)
    fine = injection.steady_lock(folder, band, code, width, ratio, walks_ps=walks,
                                 steps_per_cycle=steps_per_cycle, vectors=FLOP_VECTORS,
                                 keep_waves=True)
    runs.append(fine)

    errors = np.concatenate([run["error_ps"] for run in runs[-2:]])
    samples = np.concatenate([run["sample"] for run in runs[-2:]])
    corrections = np.concatenate([run["correction_ps"] for run in runs[-2:]])
    null, low, high = injection.held_null(errors, samples)
    if null is None:
        raise measure.MeasurementError("the ladders together read one sign only")
    vdd = spice.corner_params()["vdd"]
    waves = fine["waves"]
    references = measure.crossings(waves["time"], waves["ref"], vdd / 2, "rise")
    held = references[references > fine["strobes"][0] - HELD_LEAD]
    timing = decision_timing(waves, held, vdd)
    return {"null_ps": null, "bracket_ps": (low, high), "zero_ps": zero_of(errors, corrections),
            "slew_mv_per_ps": fine["slew_mv_per_ps"], "timing": timing,
            "vddr_settled_mv": max(run["vddr_settled_mv"] for run in runs[-2:]),
            "period_ps": coarse["period_ps"], "cpu": sum(run["cpu"] for run in runs)}


# SUMMARY

def movement(points):
    """Null movement per mV of planted offset, and the compression against the slew.

    POINTS maps a planted offset (mV) to a locked null (ps); the slope is the least-squares
    line through them. The compression is that slope times the free-running slew (mV/ps), so
    1 means the null moves as far as the slew alone predicts.
    """
    offsets = np.array(sorted(points), dtype=float)
    if offsets.size < 2 or np.ptp(offsets) == 0:
        raise measure.MeasurementError("need nulls at two planted offsets at least")
    nulls = np.array([points[offset] for offset in offsets], dtype=float)
    if not np.all(np.isfinite(nulls)):
        raise measure.MeasurementError("a planted offset has no finite null")
    slope = float(np.polyfit(offsets, nulls, 1)[0])
    return slope
