import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from wenlix import core, cpu, duty, measure, mismatch, parallel, spice, tuning  # noqa: E402

TARGET = 8e9
SEEDS = range(1, 31)
SIGMA_VT = mismatch.SIGMA_VT
# At typical, 50 steps a ring cycle read the same mean, sigma and three-sigma bounds as 100
# within 0.05 % of duty (46.26 against 46.30 % mean, 1.036 against 1.03 % sigma), in 60 % of
# the CPU time, and at 35 steps single periods scatter by 0.2 %. At ff the sharper output
# edges beat with the 2.5 ps step: one seed reads 44.72 % with 0.12 % of ripple over 16
# periods against a flat 44.81 % at 100 steps, so the bounds there move by up to 0.1 % with
# the periods measured.
STEPS_PER_CYCLE = 50
PROBE_BANDS = (0, 8)
PROBE_CODE = 512
PROBE_SETTLE = 1.2e-9     # from rest, enough for a coarse figure, and the table settles again
PROBE_SLOW = 0.6          # of the typical curve, where ss runs near 0.65
PROBE_STEPS = 25
CODE_SPAN = (0.88, 1.066)  # ring frequency at codes 0 and 1023 over code 512, at every corner
TABLE_CODES = (512, 1023, 0)
TABLE_SETTLES = (0.8e-9, 1.6e-9, 2.0e-9)
TABLE_STEPS = 50

NOMINAL_SETTLE = 2.4e-9   # from rest vddr dips 34 mV and is back within 0.02 mV at ss, 125 C, wire 2
NOMINAL_PERIODS = 8       # the output's duty repeats every 8 periods at typical
NOMINAL_SHIFT = 2
VDDR_TOLERANCE = 1e-3
EDGE_TOLERANCE = 0.02     # % of duty and % of the period, three times the run's own scatter

SEED_LEAD = 1.0           # ring periods from a seed's start to its first measured edge
SEED_EARLY = 0.15         # of a period, ahead of the first measured edge as the fit puts it
SEED_MARGIN = 0.1         # of a period, after the last one
SEED_PERIODS = 2
SEED_TOLERANCE = 0.25e-3
ATTEMPTS = 3

RING_NODES = {"ring0", "ring1", "ring2"}

# Nets of the bench, each with its wire load. The loads on ring0 to ring2, vddr, inject, strobe
# and post_out stand for the core's own.
NETS = ["inject", "strobe", "ring0", "ring1", "ring2", "vddr", "sample", "sample_b",
        "crossing", "crossing_b", "divider_in", "post_out", "clk_out", "inject_b", "strobe_b"]


# SETTINGS THAT REACH 8 GHZ
# A coarse probe of two bands at mid code, from rest, points to the bands that may reach
# 8 GHz, and a ring table measures them at three codes. Every band whose span holds 8 GHz
# reaches it, the fastest at its lowest code and the slowest at its highest. The faster
# neighbour is measured at code 0 and the slower one at code 1023 only, which is enough to
# show that no band beyond them reaches; where a neighbour does reach, the table runs again
# with it.
# The probe runs its slow band first and ends with units removed, which leaves vddr alone, so
# the table goes on from a settled state at the probe's code. The step from code 1023 to 0
# moves vddr most (64 mV at ss, where the header's time constant is 0.35 ns), so it comes
# last and waits longest. The table's time step is set for 8 GHz, where the codes are read,
# not for its fastest setting.

def reaching_code(codes, hz):
    """Code at which the ring crosses 8 GHz, or None if it stays on one side.

    A quadratic through the codes follows the header's curve, which straight lines between
    them miss by a few tenths of a percent; where it does not rise over the whole span, the
    straight lines are taken.
    """
    codes = np.asarray(codes, dtype=float)
    hz = np.asarray(hz, dtype=float)
    if codes.shape != hz.shape or codes.size < 2 or not np.all(np.diff(codes) > 0):
        raise measure.MeasurementError("codes must rise and match the frequencies")
    if not np.all(np.diff(hz) > 0):
        raise measure.MeasurementError("ring frequency does not rise with the code")
    if not hz[0] <= TARGET <= hz[-1]:
        return None
    span = np.arange(codes[0], codes[-1] + 1)
    curve = np.polyval(np.polyfit(codes, hz, min(2, codes.size - 1)), span)
    if not np.all(np.diff(curve) > 0):
        curve = np.interp(span, codes, hz)
    return int(round(float(np.interp(TARGET, curve, span))))


def table_plan(codes, estimate):
    """Segments measuring each band at its CODES, every sweep from its slowest band, so that
    each one only removes units. A sweep settles on the band it measures first."""
    segments = []
    for code, settle in zip(TABLE_CODES, TABLE_SETTLES):
        order = sorted((band for band in codes if code in codes[band]), reverse=True)
        settle = max(settle, tuning.SETTLE_CYCLES / (tuning.DWELL_MARGIN * estimate(order[0])))
        segments.append({"band": order[0], "code": code, "settle": True, "dwell": settle})
        segments += [{"band": band, "code": code, "estimate": estimate(band),
                      "dwell": tuning.dwell(estimate(band))} for band in order]
    return segments


def settings(folder, cells, supply):
    order = sorted(PROBE_BANDS, reverse=True)
    slow = {band: PROBE_SLOW * core.expected_frequency(band) for band in order}
    segments = [{"band": order[0], "code": PROBE_CODE, "settle": True, "dwell": PROBE_SETTLE}]
    segments += [{"band": band, "code": PROBE_CODE, "estimate": slow[band],
                  "dwell": tuning.dwell(slow[band])} for band in order]
    tmax = 1 / core.expected_frequency(order[-1]) / PROBE_STEPS
    waves, starts, probe_state = ring_run(folder, "ring_probe", cells, segments, tmax,
                                          0.82 * supply)
    found = tuning.read_settings(waves, starts, segments)
    measured = {band: found[(band, PROBE_CODE)]["hz"] for band in PROBE_BANDS}

    def estimate(band):
        return 0.9 * tuning.interpolate(measured, band)

    low, high = TARGET / CODE_SPAN[1], TARGET / CODE_SPAN[0]
    bands = [band for band in range(16) if low <= tuning.interpolate(measured, band) <= high]
    if not bands:
        fast, slow_band = PROBE_BANDS
        share = np.log(TARGET / measured[fast]) / np.log(measured[slow_band] / measured[fast])
        bands = [int(np.clip(round(fast + share * (slow_band - fast)), 0, 15))]
    codes = sorted(TABLE_CODES)
    first, last = codes[0], codes[-1]

    while True:
        plan = {band: codes for band in bands}
        if bands[0] > 0:
            plan[bands[0] - 1] = [first]
        if bands[-1] < 15:
            plan[bands[-1] + 1] = [last]
        segments = table_plan(plan, estimate)
        waves, starts, _ = ring_run(folder, "ring_table", cells, segments,
                                    1 / TARGET / TABLE_STEPS, probe_state["vddr"],
                                    probe_state["file"])
        found = tuning.read_settings(waves, starts, segments)
        drift = max(value["drift"] for value in found.values())
        if drift > VDDR_TOLERANCE:
            raise measure.MeasurementError(f"vddr moved {1e3 * drift:.2f} mV in a setting")
        grown = list(bands)
        if bands[0] > 0 and found[(bands[0] - 1, first)]["hz"] <= TARGET:
            grown.insert(0, bands[0] - 1)
        if bands[-1] < 15 and found[(bands[-1] + 1, last)]["hz"] >= TARGET:
            grown.append(bands[-1] + 1)
        if grown == bands:
            break
        bands = grown

    print(f"# ring table, vddr settled within {1e3 * drift:.3f} mV in every setting; the "
          "neighbours only where they would reach")
    print("# band  " + "  ".join(f"code {code:4d}" for code in codes) + "   GHz")
    for band in sorted(plan):
        print(f"# {band:4d} " + " ".join(f"{found[(band, code)]['hz'] / 1e9:10.4f}"
                                         if (band, code) in found else f"{'-':>10}"
                                         for code in codes))
    reach = []
    for band in bands:
        code = reaching_code(codes, [found[(band, value)]["hz"] for value in codes])
        if code is not None:
            levels = [found[(band, value)]["vddr"] for value in codes]
            reach.append({"band": band, "code": code,
                          "vddr": float(np.interp(code, codes, levels))})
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


def ring_shifts(netlist):
    """Sums of the delvtrand values on the ring's pmos and on its nmos devices."""
    sums = {"pmos": 0.0, "nmos": 0.0}
    cell = None
    for line in netlist.splitlines():
        fields = line.partition("$")[0].split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt":
            cell = fields[1]
        elif fields[0].lower() == ".ends":
            cell = None
        elif cell == "ring_oscillator" and fields[0][0] in "Nn":
            shift = [field for field in fields if field.lower().startswith("delvtrand=")]
            kind = [name for name in sums if name in fields[5].lower()] if len(fields) > 5 else []
            if shift and kind:
                sums[kind[0]] += float(shift[0].split("=", 1)[1])
    return sums["pmos"], sums["nmos"]


def merged(netlist):
    """NETLIST with each group of identical parallel devices of one cell run as one device with
    m, and the number of devices left."""
    text, counts = parallel.merged(netlist)
    return text, counts["after"]


# BENCH DECK
# The ring and its header, with every reader of the ring nodes as in the core: both sense
# flops, the feedback divider's input stage (its only devices on ring0), the core's dummies on
# ring2 and the whole post-divider at divide by 1 into the output buffer and 50 fF. inject and
# strobe come from copies of the pulse generator's output drivers, held low. The band and code
# step through SEGMENTS, each a dict with band, code and dwell, from time 0.
# A run from rest starts with uic. A run that goes on from a saved state includes its .ic
# lines, so the operating point holds every node there and solves only the device-internal
# nodes, and the transient starts from that point.

SOURCES = ["vdd", "dac_enable", *core.BAND, *core.THERM, *core.BINARY, "post_sel0",
           "post_sel1", "out_enable", "inject_b", "strobe_b"]
VECTORS = ["v(ring0)", "v(vddr)", "v(clk_out)"]


def starts_of(segments):
    return np.concatenate([[0.0], np.cumsum([item["dwell"] for item in segments])[:-1]])


def deck(title, cells, segments, tmax, vddr, state=None, raw=None, vectors=VECTORS):
    starts = starts_of(segments)
    stop = starts[-1] + segments[-1]["dwell"]
    levels = {node: [] for node in core.BAND + core.THERM + core.BINARY}
    for start, segment in zip(starts, segments):
        for node, level in zip(core.BAND, core.bits(segment["band"], 4)):
            levels[node].append((start, level))
        for node, level in zip(core.THERM + core.BINARY, core.code_bits(segment["code"])):
            levels[node].append((start, level))
    lines = [f"* {title}", spice.header(), f".include {cells}", "Vdd vdd 0 {vdd}",
             core.static("dac_enable", 1)]
    lines += [core.static(node, steps[0][1]) if len(segments) == 1 else core.steps(node, steps)
              for node, steps in levels.items()]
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
        *core.node_dummies(),
        "Ninject_n inject inject_b 0 0 nmos_lvt l=20n nfin=12 $ pulse generator inject driver",
        "Ninject_p inject inject_b vdd vdd pmos_lvt l=20n nfin=12 $ pulse generator inject driver",
        "Nstrobe_n strobe strobe_b 0 0 nmos_lvt l=20n nfin=12 $ pulse generator strobe driver",
        "Nstrobe_p strobe strobe_b vdd vdd pmos_lvt l=20n nfin=12 $ pulse generator strobe driver",
    ]
    lines += [f"Cw_{net} {net} 0 {{0.15f*wire_scale*cap_scale}}" for net in NETS]
    if state is None:
        lines.append(f".ic v(ring0)=0 v(ring1)={{vdd}} v(vddr)={vddr:.5f}")
        start = " uic"
    else:
        lines += [f".include {state}", f".ic v(vddr)={vddr:.6f}"]
        start = ""
    analysis = f"set xtrtol=7\ntran {tmax:.4e} {stop:.6e} 0 {tmax:.4e}{start}"
    if raw:
        analysis += f"\nset filetype=binary\nwrite {raw}"
    lines += [".options method=trap", spice.control(analysis, vectors, f"{title}.txt"), ".end", ""]
    return "\n".join(lines)


def ring_run(folder, name, cells, segments, tmax, vddr, state=None):
    """A ring run through SEGMENTS; returns its waves, segment starts and final state."""
    raw = folder / f"{name}.raw"
    spice.run(deck(name, cells, segments, tmax, vddr, state, raw.name, VECTORS + ["i(Vdd)"]),
              folder, name)
    waves = measure.read_waves(folder / f"{name}.txt")
    names, values = read_raw(raw)
    raw.unlink()
    return waves, starts_of(segments), save_state(folder, name, names, values[-1])


# SAVED STATES

def read_raw(path):
    """Vector names and values (a row a time point) of a real binary ngspice rawfile."""
    path = pathlib.Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise measure.MeasurementError(f"{path}: cannot read ({error.strerror})") from error
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise measure.MeasurementError(f"{path}: no binary section")
    fields = {}
    names = []
    listing = False
    for line in data[:marker].decode(errors="replace").splitlines():
        if listing and line[:1].isspace():
            parts = line.split()
            if len(parts) >= 3 and parts[0] == str(len(names)):
                names.append(parts[1])
                continue
            raise measure.MeasurementError(f"{path}: garbled variable line {line.strip()!r}")
        key, _, value = line.partition(":")
        listing = key == "Variables"
        fields[key] = value.strip()
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError) as error:
        raise measure.MeasurementError(f"{path}: no vector or point count") from error
    if fields.get("Flags", "").split() != ["real"]:
        raise measure.MeasurementError(f"{path}: flags {fields.get('Flags')!r}, need real")
    if len(names) != count or count < 2 or points < 2 or names[0] != "time":
        raise measure.MeasurementError(f"{path}: {len(names)} vectors listed for {count}, "
                                       "time first")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) < 8 * count * points:
        raise measure.MeasurementError(f"{path}: {len(body)} bytes of data for {points} "
                                       f"points of {count} vectors")
    values = np.frombuffer(body, dtype="<f8", count=count * points).reshape(points, count)
    if not np.all(np.isfinite(values)) or not np.all(np.diff(values[:, 0]) > 0):
        raise measure.MeasurementError(f"{path}: non-finite values or time not rising")
    return names, values


def node_columns(names):
    """Columns of the node voltages in NAMES, without the device-internal nodes."""
    return {name[2:-1]: index for index, name in enumerate(names)
            if name.startswith("v(") and "#" not in name}


def save_state(folder, name, names, row):
    """.ic lines for every node of ROW but vddr and the sources, and vddr itself."""
    columns = node_columns(names)
    values = [f"v({node})={row[index]:.6f}" for node, index in columns.items()
              if node != "vddr" and node not in SOURCES]
    path = folder / f"state_{name}.ic"
    path.write_text("".join(".ic " + " ".join(values[start:start + 8]) + "\n"
                            for start in range(0, len(values), 8)))
    return {"file": path.name, "vddr": float(row[columns["vddr"]]), "time": float(row[0])}


# SETTLING
# vddr is averaged over each ring period from SETTLE on, and every period's mean must lie
# within 1 mV of the last one's. The nominal run also compares the duty and the period of the
# output over a whole turn of its pattern with the turn two periods later. That checks every
# slower node through the edges themselves: from rest, floating stacks in the band decoder
# and the enable synchroniser charge by leakage for tens of nanoseconds at 125 C, and they
# move neither.

def period_means(waves, settle):
    time, ring, vddr = waves["time"], waves["ring0"], waves["vddr"]
    level = float(np.mean(vddr[time >= settle])) / 2
    edges = measure.crossings(time, ring, level, "rise")
    edges = edges[edges >= settle]
    if edges.size < 3:
        raise measure.MeasurementError(f"{max(edges.size - 1, 0)} ring periods after "
                                       f"{settle * 1e9:.2f} ns")
    means = [duty.window_means(time, vddr, begin, end) for begin, end in zip(edges[:-1],
                                                                             edges[1:])]
    return edges, np.array(means)


def settled_vddr(waves, settle):
    edges, means = period_means(waves, settle)
    off = float(np.max(np.abs(means - means[-1])))
    if off > VDDR_TOLERANCE:
        raise measure.MeasurementError(
            f"vddr moved {1e3 * off:.2f} mV after {settle * 1e9:.2f} ns, more than 1 mV")
    return off, float(means[-1]), (edges.size - 1) / (edges[-1] - edges[0])


def settled_edges(time, output, level, rises, shift):
    """Change of the duty and of the mean period, both in %, from the first whole turn of
    NOMINAL_PERIODS in RISES to the turn SHIFT periods later."""
    rises = np.asarray(rises, dtype=float)
    if rises.size != NOMINAL_PERIODS + shift + 1 or shift < 1:
        raise measure.MeasurementError(f"need {NOMINAL_PERIODS} periods and {shift} more")
    first, last = rises[:NOMINAL_PERIODS + 1], rises[shift:]
    moved = (measure.duty_cycle(time, output, level, last[0], last[-1] + 1e-15)
             - measure.duty_cycle(time, output, level, first[0], first[-1] + 1e-15))
    period = 100 * ((last[-1] - last[0]) / (first[-1] - first[0]) - 1)
    if max(abs(moved), abs(period)) > EDGE_TOLERANCE:
        raise measure.MeasurementError(f"output moved {moved:+.3f} % of duty and {period:+.3f} "
                                       f"% of its period in {shift} periods")
    return moved, period


# NOMINAL RUN
# The nominal circuit settles from rest and its duty is read over the last NOMINAL_PERIODS of
# its run. Its state one ring period ahead of its last measured rising edge is saved for the
# seeds.

def nominal(folder, label, cells, setting, supply):
    name = f"nominal_{label}"
    raw = folder / f"{name}.raw"
    periods = NOMINAL_PERIODS + NOMINAL_SHIFT
    stop = NOMINAL_SETTLE + (periods + 1.5) / (0.9 * TARGET)
    segments = [dict(setting, dwell=stop)]
    spice.run(deck(name, cells, segments, 1 / TARGET / STEPS_PER_CYCLE, setting["vddr"],
                   raw=raw.name), folder, name)
    waves = measure.read_waves(folder / f"{name}.txt")
    off, vddr, frequency = settled_vddr(waves, NOMINAL_SETTLE)
    time, output = waves["time"], waves["clk_out"]
    level, rises = duty.edges(time, output, NOMINAL_SETTLE, stop, supply, periods)
    value = measure.duty_cycle(time, output, level, rises[NOMINAL_SHIFT], rises[-1] + 1e-15)
    moved = settled_edges(time, output, level, rises, NOMINAL_SHIFT)

    names, values = read_raw(raw)
    raw.unlink()
    period = (rises[-1] - rises[0]) / (rises.size - 1)
    row = int(np.searchsorted(values[:, 0], rises[-1] - SEED_LEAD * period, side="right")) - 1
    state = save_state(folder, name, names, values[row])
    return {"duty": value, "vddr": vddr, "off": off, "hz": frequency, "moved": moved,
            "state": state, "lead": float(rises[-1] - state["time"]),
            "period": period}


# SEED RUNS
# A seed starts from the nominal circuit's state with vddr where a least-squares fit over the
# seeds before it puts it: vddr and the ring frequency follow the sums of the threshold shifts
# of the ring's pmos and of its nmos, to a tenth of a mV and 0.3 %, so most seeds settle
# within a ring period and the run ends a small margin after the last measured edge. The
# output is measured over SEED_PERIODS, an even number because the divide-by-2 stage's load
# makes alternate periods differ, and vddr's mean over each of them must agree within
# SEED_TOLERANCE. A seed that misses runs again from vddr's last level, and with one period
# more if the window lacked an edge.

def predicted(shifts, known, values):
    """VALUES at SHIFTS from a least-squares fit over the KNOWN shifts, or 0 before two seeds."""
    if len(known) < 2:
        return 0.0
    known = np.array(known, dtype=float)
    if len(values) >= 3:
        known = np.column_stack([np.ones(len(values)), known])
        shifts = [1.0, *shifts]
    fit = np.linalg.lstsq(known, np.array(values, dtype=float), rcond=None)[0]
    return float(np.dot(fit, shifts))


def seed_run(folder, name, cells, setting, start, speed, reference, extra, supply):
    period = reference["period"] / (1 + speed)
    first = reference["lead"] / (1 + speed)
    begin = first - SEED_EARLY * period
    stop = first + (SEED_PERIODS + SEED_MARGIN + extra) * period
    segments = [dict(setting, dwell=stop)]
    spice.run(deck(name, cells, segments, 1 / TARGET / STEPS_PER_CYCLE, start,
                   reference["state"]["file"]), folder, name)
    waves = measure.read_waves(folder / f"{name}.txt")
    time, output = waves["time"], waves["clk_out"]
    _, rises = duty.edges(time, output, begin, stop, supply, SEED_PERIODS)
    value = duty.duty_pct(time, output, begin, stop, supply, SEED_PERIODS)
    means = np.array([duty.window_means(time, waves["vddr"], low, high)
                      for low, high in zip(rises[:-1], rises[1:])])
    return {"duty": value, "vddr": float(means[-1]), "moved": float(np.ptp(means)),
            "hz": (rises.size - 1) / (rises[-1] - rises[0])}


def seed(folder, label, base, number, setting, reference, history, supply):
    text, count = mismatched(base, number)
    shifts = ring_shifts(text)
    cells = f"cells_seed{number}.sp"
    (folder / cells).write_text(merged(text)[0])
    known = [item[0] for item in history]
    offset = predicted(shifts, known, [item[1] for item in history])
    speed = predicted(shifts, known, [item[2] for item in history])
    extra = 0
    for attempt in range(1, ATTEMPTS + 1):
        name = f"seed{number}_{label}" + (f"_{attempt}" if attempt > 1 else "")
        start = reference["state"]["vddr"] + offset
        try:
            result = seed_run(folder, name, cells, setting, start, speed, reference, extra,
                              supply)
        except measure.MeasurementError as error:
            if "whole periods" not in str(error) or attempt == ATTEMPTS:
                raise
            extra += 1
            continue
        if result["moved"] <= SEED_TOLERANCE:
            break
        if attempt == ATTEMPTS:
            raise measure.MeasurementError(
                f"seed {number}: vddr moved {1e3 * result['moved']:.3f} mV over the measured "
                f"periods after {ATTEMPTS} runs")
        offset = result["vddr"] - reference["vddr"]
    error = reference["vddr"] + offset - result["vddr"]
    history.append((shifts, result["vddr"] - reference["vddr"],
                    result["hz"] / reference["hz"] - 1))
    print(f"# seed {number:2d}: {count} devices, duty {result['duty']:.3f} %, "
          f"{result['hz'] / 1e9:.4f} GHz, vddr {result['vddr']:.4f} V, started "
          f"{1e3 * error:+.2f} mV from it and within {1e3 * result['moved']:.3f} mV over the "
          f"measured periods" + (f", run {attempt} times" if attempt > 1 else ""), flush=True)
    return result["duty"]


def point(folder, setting, supply):
    label = f"band{setting['band']}_code{setting['code']}"
    reference = nominal(folder, label, "cells_nominal.sp", setting, supply)
    print(f"# band {setting['band']} code {setting['code']}: nominal {reference['hz'] / 1e9:.4f} "
          f"GHz, duty {reference['duty']:.3f} %, vddr {reference['vddr']:.4f} V, within "
          f"{1e3 * reference['off']:.3f} mV of its final value from "
          f"{NOMINAL_SETTLE * 1e9:.1f} ns; output over {NOMINAL_PERIODS} periods moved "
          f"{reference['moved'][0]:+.4f} % of duty and {reference['moved'][1]:+.4f} % of its "
          f"period in {NOMINAL_SHIFT} periods", flush=True)

    base = spice.cells_netlist()
    history = []
    values = [seed(folder, label, base, number, setting, reference, history, supply)
              for number in SEEDS]
    return reference, values


def main():
    params = spice.corner_params()
    folder = spice.run_folder(f"buffer_{params['corner']}_wire{params['wire_scale']:g}")
    cells, devices = merged(spice.cells_netlist())
    (folder / "cells_nominal.sp").write_text(cells)
    print("# seeds 1 to 30: delvtrand from numpy default_rng(seed), normal, sigma 10 mV, one "
          "value a device in netlist order (ring stage devices, post-divider, output buffer)")
    print(f"# parallel devices alike in nodes and sizes run as one with m, {devices} devices "
          "left in the cells")
    chosen = settings(folder, "cells_nominal.sp", params["vdd"])
    print("# codes reaching 8 GHz: " + ", ".join(f"band {item['band']} code {item['code']}"
                                                  for item in chosen))

    # One band reaching 8 GHz gives one setting, which is then both the lowest and the
    # highest code.
    figures = {}
    everything = []
    results = {}
    for setting in chosen:
        nominal_run, values = point(folder, setting, params["vdd"])
        stats = duty.spread(values)
        print(f"# band {setting['band']} code {setting['code']}: mean {stats['mean']:.3f} %, "
              f"sigma {stats['sigma']:.3f} %, nominal {nominal_run['duty']:.3f} %")
        results[id(setting)] = (nominal_run, stats)
        everything += [(value, number, setting) for number, value in zip(SEEDS, values)]

    for end, setting in (("lowest", chosen[0]), ("highest", chosen[-1])):
        nominal_run, stats = results[id(setting)]
        figures[f"{end}_code"] = setting["code"]
        figures[f"{end}_code_band"] = setting["band"]
        figures[f"{end}_code_ghz"] = nominal_run["hz"] / 1e9
        figures[f"{end}_code_nominal_pct"] = nominal_run["duty"]
        figures[f"{end}_code_mean_pct"] = stats["mean"]
        figures[f"{end}_code_sigma_pct"] = stats["sigma"]
    figures["duty_low_pct"] = min(results[id(item)][1]["low"] for item in chosen)
    figures["duty_high_pct"] = max(results[id(item)][1]["high"] for item in chosen)

    value, number, setting = everything[duty.worst([item[0] for item in everything])]
    print(f"# worst seed {number} at band {setting['band']} code {setting['code']}: "
          f"{value:.3f} %")
    figures["worst_seed"] = number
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
