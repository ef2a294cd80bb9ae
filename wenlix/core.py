import os
import re

import numpy as np

from wenlix import cosim, measure, parallel, spice

FREF = 250e6
TREF = 1 / FREF
EDGE = 20e-12
REF_HIGH = TREF / 2

THERM = [f"therm{i}" for i in range(15)]
BINARY = [f"bin{i}" for i in range(6)]
BAND = [f"band{i}" for i in range(4)]
RATIO = [f"ratio{i}" for i in range(6)]
CORE_PORTS = (["ref", "inject_en", "width0", "width1"] + BAND + THERM + BINARY + ["dac_enable"]
              + RATIO + ["post_sel0", "post_sel1", "out_enable", "sample", "sample_b", "crossing",
                         "crossing_b", "div_out", "clk_out", "vdd", "0"])

# Nets of the bench itself, each with its wire load.
BENCH_NETS = ["ref", "ref_source", "inject_en", "sample", "sample_b", "crossing", "crossing_b",
              "div_out", "clk_out"]


def bits(value, count):
    return [(value >> index) & 1 for index in range(count)]


def code_bits(code):
    """Thermometer and binary levels of a 10-bit DAC code."""
    units = code >> 6
    return [int(index < units) for index in range(15)] + bits(code & 63, 6)


def pwl(points):
    return "PWL(" + " ".join(f"{time:.6e} {value}" for time, value in points) + ")"


def steps(node, segments, edge=EDGE):
    """A source for NODE holding each (start, level) from its start time, with real edges."""
    points = [(0.0, f"{{{segments[0][1]}*vdd}}")]
    for (start, level), (_, previous) in zip(segments[1:], segments):
        if level != previous:
            points += [(start, f"{{{previous}*vdd}}"), (start + edge, f"{{{level}*vdd}}")]
    return f"V{node} {node} 0 " + pwl(points)


def reference(rises, high=REF_HIGH, edge=EDGE, first_high=None):
    """Reference source with rising edges at RISES, fed through a 100 ohm driver resistance.

    FIRST_HIGH shortens the first pulse, for an early edge that only clocks the logic.
    """
    points = [(0.0, 0)]
    for index, rise in enumerate(rises):
        width = first_high if index == 0 and first_high else high
        points += [(rise - edge / 2, 0), (rise + edge / 2, "{vdd}"),
                   (rise + width - edge / 2, "{vdd}"), (rise + width + edge / 2, 0)]
    return ("Vref ref_source 0 " + pwl(points) + "\n"
            "Rref ref_source ref {100*res_scale}")


def static(node, level):
    return f"V{node} {node} 0 {{{level}*vdd}}"


def control_sources(band, ratio=32, width=1, post_sel=0, out_enable=1):
    lines = [static(node, level) for node, level in zip(BAND, bits(band, 4))]
    lines += [static(node, level) for node, level in zip(RATIO, bits(ratio, 6))]
    lines += [static("width0", width & 1), static("width1", width >> 1),
              static("post_sel0", post_sel & 1), static("post_sel1", post_sel >> 1),
              static("out_enable", out_enable), static("dac_enable", 1)]
    return "\n".join(lines)


def bench_loads():
    loads = [f"Cw_{net} {net} 0 {{0.15f*wire_scale*cap_scale}}" for net in BENCH_NETS]
    loads.append("Cload clk_out 0 {50f*cap_scale}")
    loads.append("Ndiv_load_n div_load div_out 0 0 nmos_lvt l=20n nfin=2 $ counter input")
    loads.append("Ndiv_load_p div_load div_out vdd vdd pmos_lvt l=20n nfin=2 $ counter input")
    return "\n".join(loads)


# SAMPLE FLOP
# The loop's offset points plant the sampler's offset in the phase flop alone. The crossing
# flop is the same cell with its own mismatch, so it keeps the nominal one. SAMPLE_FLOP names
# the subcircuit that the core's phase flop takes instead of sense_flop.
SAMPLE_FLOP = "WENLIX_SAMPLE_FLOP"
PHASE_FLOP = "Xflop strobe ring1 ring2 sample sample_b vddr vdd vss sense_flop"


def node_dummies():
    """The core's ring-node dummies for a bench that places the ring's readers itself.

    The lines come from wenlix_core with vss as 0, their wire loads and the junction functions
    they use.
    """
    text = (spice.ROOT / "spice" / "wenlix_core.sp").read_text()
    lines = [line for line in text.splitlines()
             if line.startswith(".func") or line.startswith("Ndummy")
             or line.startswith("Cw_dummy")]
    if not any(line.startswith("Ndummy") for line in lines):
        raise ValueError("wenlix_core holds no ring-node dummies")
    return [" ".join("0" if word == "vss" else word for word in line.split("$")[0].split())
            for line in lines]


def core_netlist():
    text = (spice.ROOT / "spice" / "wenlix_core.sp").read_text()
    name = os.environ.get(SAMPLE_FLOP)
    if not name:
        return text
    if text.count(PHASE_FLOP + "\n") != 1:
        raise ValueError("the core holds no single phase flop to give its own subcircuit")
    return text.replace(PHASE_FLOP + "\n", PHASE_FLOP.rsplit(" ", 1)[0] + f" {name}\n")


STATIC_SOURCE = re.compile(r"^V(\w+) (\w+) 0 (?:\{([01])\*vdd\}|PWL\(0\.000000e\+00 \{([01])\*vdd\}\))$")
HEADER_UNITS = 15
UNIT_CODES = 64
# The loop's integrator moves the code one LSB a cycle at most, so a run of a few tens of cycles
# stays within this many LSB of its start.
LOOP_CODE_SPAN = 32


def static_levels(body):
    """Level (0 or 1 of vdd) of every node that BODY holds with a static source, and None for a
    node whose source moves."""
    levels = {}
    for line in body.splitlines():
        fields = line.split()
        if len(fields) < 3 or not line.startswith("V") or fields[2] != "0":
            continue
        node = fields[1]
        if node in levels:
            raise ValueError(f"node {node} has two sources")
        match = STATIC_SOURCE.match(line.strip())
        levels[node] = int(match.group(3) or match.group(4)) \
            if match and match.group(1) == node else None
    return levels


def static_band(body):
    """The band that BODY holds with a static source on each band pin, or None where a band pin
    has a source that moves or none."""
    levels = static_levels(body)
    if any(levels.get(node) is None for node in BAND):
        return None
    return sum(levels[node] << index for index, node in enumerate(BAND))


def dac_groups_for(levels):
    """The header's units whose thermometer bits LEVELS holds high, then those it holds low."""
    return [[unit for unit, level in enumerate(levels) if level == held] for held in (1, 0)]


def static_dac_groups(body):
    """Header units alike through a run of BODY: those whose bits it holds high and those it
    holds low, leaving any whose bit moves or has no source of BODY's."""
    levels = static_levels(body)
    return dac_groups_for([levels.get(node) for node in THERM])


def code_span_groups(low, high):
    """Header units whose bits stay at one level for every code from LOW to HIGH."""
    levels = []
    for unit in range(HEADER_UNITS):
        edge = UNIT_CODES * (unit + 1)
        levels.append(1 if edge <= low else 0 if edge > high else None)
    return dac_groups_for(levels)


def check_code_span(codes, low, high):
    """Fail where a code the logic drove left LOW to HIGH, the span whose units ran as one."""
    codes = np.round(np.asarray(codes, dtype=float)).astype(int)
    outside = codes[(codes < low) | (codes > high)]
    if len(outside):
        raise measure.MeasurementError(
            f"the logic drove code {outside[0]}, outside {low} to {high}, where the deck ran the "
            "header units of those codes as one")


def deck(title, body, analysis, vectors, steps_per_cycle, fring=8e9, data="out.txt",
         state=None, state_data=None, code_span=None):
    """Header, cells, core and BODY, with trap and a step cap of one ring period over STEPS_PER_CYCLE.

    The waves go to DATA in the run folder. STATE, an earlier run's end state, replaces the
    uic start, and STATE_DATA names a file for this run's own end state. Where BODY holds the
    band static, the ring's units it leaves off run as one, and the header's units run as one
    where their bits are alike through the run: held by BODY's sources, or over CODE_SPAN, the
    codes (low, high) that the caller checks the run kept to (wenlix.parallel). The state's
    levels of the nodes merged away are dropped.
    """
    tmax = 1 / fring / steps_per_cycle
    core = core_netlist()
    bench = ["Vdd vdd 0 {vdd}", "Xcore " + " ".join(CORE_PORTS) + " wenlix_core",
             bench_loads(), body]
    band = static_band(body)
    groups = static_dac_groups(body) if code_span is None else code_span_groups(*code_span)
    cells = parallel.for_deck(spice.cells_netlist() + "\n" + core, band, groups)
    if state is not None and os.environ.get(parallel.APART) != "1":
        gone = {f"xcore.xdac.{node}" for node in parallel.dac_renames(
            [group for group in groups if len(group) > 1])}
        if band is not None:
            gone |= {f"xcore.xring.{node}" for node in parallel.unit_renames(band)}
        state = {node: volts for node, volts in state.items() if node.lower() not in gone}
    initial = [] if state is None else [spice.initial_conditions(state,
                                                                 spice.driven_nodes(bench))]
    run = spice.transient(tmax, analysis, "uic" if state is None else "", state_data)
    return "\n".join([
        f"* {title}", spice.header(), cells,
        *bench, *initial,
        ".options method=trap",
        spice.control(run, vectors, data),
        ".end", ""])


# The loop locks where ring1 falls through ring2. That crossing sits near a quarter of vddr,
# where the injection switch has most overdrive; the other, near three quarters, gives
# roughly half the correction slope.
LOCK_CROSSING = "fall"


def ring_crossings(waves, kind=LOCK_CROSSING):
    """Crossings of ring1 through ring2; 'rise' is ring1 going above ring2."""
    difference = waves["xcore.ring1"] - waves["xcore.ring2"]
    return measure.crossings(waves["time"], difference, 0.0, kind)


# CALIBRATION
# With injection off and the DAC driven from the bench, one run steps through the bands at
# mid code and a second through codes of the chosen band. The preset is interpolated from
# what they measure, and the strobe delay is read from one reference edge.

BAND_DWELL = 0.45e-9
CODE_DWELL = 0.9e-9
FINE_DWELL = 1.2e-9
FIRST_SEGMENT = 0.3e-9


def stepped(folder, name, segments, steps_per_cycle, fring=8e9, vectors=()):
    """One run through SEGMENTS, dicts of band, code, dwell and optionally ratio, injection off.

    Returns the waves and the start time of each segment.
    """
    starts = [FIRST_SEGMENT]
    for segment in segments[:-1]:
        starts.append(starts[-1] + segment["dwell"])
    body = [reference([FIRST_SEGMENT]), static("inject_en", 0)]
    levels = [bits(segment["band"], 4) for segment in segments]
    for index, node in enumerate(BAND):
        body.append(steps(node, [(start, level[index]) for start, level in zip(starts, levels)]))
    levels = [code_bits(segment["code"]) for segment in segments]
    for index, node in enumerate(THERM + BINARY):
        body.append(steps(node, [(start, level[index]) for start, level in zip(starts, levels)]))
    levels = [bits(segment.get("ratio", 32), 6) for segment in segments]
    for index, node in enumerate(RATIO):
        body.append(steps(node, [(start, level[index]) for start, level in zip(starts, levels)]))
    body += [static("width0", 1), static("width1", 0), static("post_sel0", 0),
             static("post_sel1", 0), static("out_enable", 1), static("dac_enable", 1),
             ".ic v(xcore.ring0)=0 v(xcore.ring1)={vdd}"]
    stop = starts[-1] + segments[-1]["dwell"]
    names = ["v(xcore.ring0)", "v(ref)", "v(xcore.strobe)", "v(xcore.vddr)", "i(Vdd)"]
    text = deck(name, "\n".join(body), stop, names + list(vectors), steps_per_cycle, fring)
    log, cpu = spice.run(text, folder, name)
    return measure.read_waves(folder / "out.txt"), np.array(starts), cpu


def segment_frequencies(waves, starts, dwells, share=0.55):
    """Ring frequency over the last SHARE of each segment."""
    level = float(np.mean(waves["xcore.vddr"])) / 2
    return np.array([measure.frequency(waves["time"], waves["xcore.ring0"], level,
                                       start + dwell * (1 - share), start + dwell)
                     for start, dwell in zip(starts, dwells)])


def _stepped_run(folder, name, segments, dwell, band_of, code_of, steps_per_cycle, settle=0.0):
    """SETTLE (s), where given, opens the run in the first segment's setting, unmeasured."""
    plan = [{"band": band_of(seg), "code": code_of(seg), "dwell": dwell} for seg in segments]
    if settle:
        plan.insert(0, dict(plan[0], dwell=settle))
    waves, starts, cpu = stepped(folder, name, plan, steps_per_cycle)
    if settle:
        starts = starts[1:]
    frequencies = segment_frequencies(waves, starts, [dwell] * len(segments))
    half = spice.corner_params()["vdd"] / 2
    strobe = measure.crossings(waves["time"], waves["xcore.strobe"], half, "rise")
    ref = measure.crossings(waves["time"], waves["ref"], half, "rise")
    if len(ref) < 1 or not np.any(strobe > ref[0]):
        raise measure.MeasurementError("no strobe after the calibration reference edge")
    return frequencies, strobe[strobe > ref[0]][0] - ref[0], cpu


def expected_frequency(band):
    """Rough typical tuning curve at mid code, used only to size dwell times and the band scan.

    The graded band units give even steps of about 12%.
    """
    return 12.45e9 / 1.118 ** band


def band_dwell(band, periods=3.0, settle=0.12e-9, slow=0.7):
    return settle + periods / (slow * expected_frequency(band))


# The band scan of the calibration reaches from 0.45 to 1.6 times the target on the typical
# curve, because at ff and -40 C the ring at 8 GHz lies in band 9, where the typical curve
# reads 4.6 GHz. Each band dwells for three periods at half its typical frequency, since at ss
# and 125 C the ring runs at 0.57 to 0.6 of it, and the scan opens with SCAN_SETTLE in its
# first band, while the header charges vddr from the start.
SCAN_LOW, SCAN_HIGH = 0.45, 1.6
SCAN_SLOW = 0.5
SCAN_SETTLE = 1.0e-9


# SETTLED, the calibration of the loop's offset points: at ss and 125 C vddr charges from the
# start for about 4 ns and moves for most of 0.9 ns after each code step, so the code runs
# open with 2.4 ns unmeasured at their first code and dwell longer. The offset points fit the
# model from a table 24 codes either side of the calibrated code, a frequency span of 0.7 %.
# The typical point keeps the shorter runs, because its balance search starts from them and
# moves its sweep until it brackets the balance.
SETTLED = {"settle": 2.4e-9, "code_dwell": 1.6e-9, "fine_dwell": 2.0e-9}


def calibrate(folder, target, steps_per_cycle=100, settle=0.0, code_dwell=CODE_DWELL,
              fine_dwell=FINE_DWELL):
    """Band and code that put the free-running ring nearest TARGET, and the strobe delay.

    SETTLE opens the code runs unmeasured at their first code.
    """
    bands = [band for band in range(16)
             if SCAN_LOW * target < expected_frequency(band) < SCAN_HIGH * target]
    plan = [{"band": band, "code": 512, "dwell": band_dwell(band, slow=SCAN_SLOW)}
            for band in bands]
    plan[0]["dwell"] += SCAN_SETTLE
    waves, starts, cpu_bands = stepped(folder, "cal_bands", plan, steps_per_cycle)
    opens = starts + 0.12e-9
    opens[0] += SCAN_SETTLE
    band_freqs = np.array([measure.frequency(waves["time"], waves["xcore.ring0"],
                                             float(np.mean(waves["xcore.vddr"])) / 2,
                                             begin, start + seg["dwell"])
                           for begin, start, seg in zip(opens, starts, plan)])
    nearest = int(np.argmin(np.abs(band_freqs - target)))
    if nearest in (0, len(bands) - 1) and bands[nearest] not in (0, 15):
        raise measure.MeasurementError(f"the band nearest {target / 1e9:.3f} GHz lies at the "
                                       "edge of the scan")
    band = bands[nearest]
    half = spice.corner_params()["vdd"] / 2
    strobe = measure.crossings(waves["time"], waves["xcore.strobe"], half, "rise")
    ref = measure.crossings(waves["time"], waves["ref"], half, "rise")
    if len(ref) < 1 or not np.any(strobe > ref[0]):
        raise measure.MeasurementError("no strobe after the calibration reference edge")
    strobe_delay = strobe[strobe > ref[0]][0] - ref[0]

    codes = [0, 256, 512, 768, 1023]
    code_freqs, _, cpu_codes = _stepped_run(
        folder, "cal_codes", codes, code_dwell, lambda code: band, lambda code: code,
        steps_per_cycle, settle)
    if not (code_freqs.min() <= target <= code_freqs.max()):
        raise measure.MeasurementError(
            f"band {band} spans {code_freqs.min()/1e9:.3f} to {code_freqs.max()/1e9:.3f} GHz, "
            f"not the target {target/1e9:.3f} GHz")
    coarse = float(np.interp(target, code_freqs, codes))

    fine_codes = [int(max(0, min(1023, round(coarse) + offset))) for offset in (-12, 12)]
    fine_freqs, _, cpu_fine = _stepped_run(
        folder, "cal_fine", fine_codes, fine_dwell, lambda code: band, lambda code: code,
        steps_per_cycle, settle)
    slope = (fine_freqs[1] - fine_freqs[0]) / (fine_codes[1] - fine_codes[0])
    if slope <= 0:
        raise measure.MeasurementError(f"DAC slope not positive near code {coarse:.0f}")
    code = int(round(fine_codes[0] + (target - fine_freqs[0]) / slope))
    code = max(0, min(1023, code))
    return {
        "band": band, "code": code, "strobe_delay": strobe_delay,
        "bands": bands, "band_freqs": band_freqs, "code_freqs": code_freqs, "codes": codes,
        "lsb_hz": slope, "cpu": cpu_bands + cpu_codes + cpu_fine,
    }


# CLOSED LOOP
# The logic runs in d_cosim. One early reference edge loads the preset while reset is held,
# injection is enabled before the first timed edge, and a short pre-run of the same deck
# gives the free-running phase so that the first timed edge meets the ring with the wanted
# phase error. ENABLE_AT holds the integrator through the first pulses, which capture the phase.

PRESET_EDGE = 0.05e-9
PRESET_HIGH = 0.3e-9
RESET_RELEASE = 0.6e-9
INJECT_ON = 0.9e-9
PRE_RUN = 1.8e-9

# The flop's SR latch keeps its decision until the next strobe, so it is read well before then.
SAMPLE_READ = 0.4e-9


def loop_body(band, timed_edges, ratio=32, width=1, enable_at=None, vddr=None):
    rises = [PRESET_EDGE] + list(timed_edges)
    if enable_at is None:
        enable = static("enable", 1)
    else:
        enable = steps("enable", [(0.0, 0), (enable_at, 1)])
    body = [reference(rises, first_high=PRESET_HIGH),
            control_sources(band, ratio, width),
            steps("inject_en", [(0.0, 0), (INJECT_ON, 1)]),
            steps("rst_n", [(0.0, 0), (RESET_RELEASE, 1)]),
            enable,
            cosim.netlist(),
            "Bcode code 0 V = (" + " + ".join(f"v({node})" for node in THERM) + ")/{vdd}*64"
            + "".join(f" + v(bin{index})/{{vdd}}*{1 << index}" for index in range(6)),
            ".ic v(xcore.ring0)=0 v(xcore.ring1)={vdd}"
            + ("" if vddr is None else f" v(xcore.vddr)={vddr:.6f}")]
    return "\n".join(body)


LOOP_VECTORS = ["v(ref)", "v(xcore.ring1)", "v(xcore.ring2)", "v(xcore.strobe)", "v(clk_out)",
                "v(sample)", "v(code)", "v(xcore.vddr)"]


def run_loop(folder, band, code, timed_edges, stop, steps_per_cycle, sample_raises_code,
             name="loop", gain_shift=0, width=1, acquire_cycles=8, enable_at=None, vddr=None,
             preset_fraction=cosim.HALF_LSB, entry_cycles=0, vectors=()):
    cosim.compile(folder, preset_code=code, gain_shift=gain_shift,
                  sample_raises_code=sample_raises_code, acquire_cycles=acquire_cycles,
                  preset_fraction=preset_fraction, entry_cycles=entry_cycles)
    span = (code - LOOP_CODE_SPAN, code + LOOP_CODE_SPAN)
    text = deck(name, loop_body(band, timed_edges, width=width, enable_at=enable_at, vddr=vddr),
                stop, LOOP_VECTORS + list(vectors), steps_per_cycle, code_span=span)
    log, cpu = spice.run(text, folder, name, timeout=3 * 3600)
    cosim.check_log(log)
    waves = measure.read_waves(folder / "out.txt")
    # The code the logic drove, once reset has let it go, read mid-cycle and at the end.
    reads = [time + TREF / 2 for time in timed_edges if time + TREF / 2 < waves["time"][-1]]
    reads.append(waves["time"][-1])
    check_code_span(np.interp(reads, waves["time"], waves["code"]), *span)
    return waves, cpu


def aim(waves, strobe_delay, error, earliest):
    """A reference edge after EARLIEST whose strobe meets the free-running ring ERROR late."""
    crossings = ring_crossings(waves)
    crossings = crossings[crossings > waves["time"][-1] - 0.6e-9]
    if len(crossings) < 3:
        raise measure.MeasurementError("the ring did not start in the pre-run")
    period = float(np.mean(np.diff(crossings)))
    count = int(np.ceil((earliest + strobe_delay + error - crossings[-1]) / period))
    return crossings[-1] + count * period - strobe_delay - error, period


def first_edge(folder, band, code, strobe_delay, error, steps_per_cycle, sample_raises_code,
               width=1, **logic):
    """Time of the first timed reference edge that meets the ring ERROR late at the strobe."""
    waves, cpu = run_loop(folder, band, code, [], PRE_RUN, steps_per_cycle, sample_raises_code,
                          name="pre_run", width=width, **logic)
    edge, period = aim(waves, strobe_delay, error, PRE_RUN + 0.1e-9)
    return edge, period, cpu


# BALANCE SWEEP
# Injection is on from the first timed edge and the bench drives the DAC: the first code for
# LEAD cycles, then one code a reference cycle. Each code changes just after its reference
# edge, as the logic's output would.

CODE_DELAY = 10e-12

SWEEP_VECTORS = ["v(ref)", "v(xcore.ring1)", "v(xcore.ring2)", "v(xcore.strobe)", "v(sample)",
                 "v(xcore.vddr)", "v(clk_out)"]


def sweep_body(band, timed_edges, segments, width):
    if len(timed_edges):
        source = reference(timed_edges)
    else:
        source = "Vref ref_source 0 0\nRref ref_source ref {100*res_scale}"
    body = [source, control_sources(band, width=width), static("inject_en", 1)]
    levels = [code_bits(code) for _, code in segments]
    for index, node in enumerate(THERM + BINARY):
        body.append(steps(node, [(start, level[index])
                                 for (start, _), level in zip(segments, levels)]))
    body.append(".ic v(xcore.ring0)=0 v(xcore.ring1)={vdd}")
    return "\n".join(body)


def sweep(folder, band, codes, strobe_delay, steps_per_cycle, width, lead=1, error=0.0,
          name="sweep"):
    """Injection on, LEAD cycles at CODES[0], then a cycle at each code.

    Returns the waves, the timed reference edges and the code held through each cycle (the
    cycle from each edge to the next). Runs named NAME_pre and NAME, with their own data
    files, so sweeps of different codes can run side by side in one folder.
    """
    text = deck(f"{name}_pre", sweep_body(band, [], [(0.0, codes[0])], width), PRE_RUN,
                SWEEP_VECTORS, steps_per_cycle, data=f"{name}_pre_waves.txt")
    _, cpu_pre = spice.run(text, folder, f"{name}_pre")
    first, _ = aim(measure.read_waves(folder / f"{name}_pre_waves.txt"), strobe_delay, error,
                   PRE_RUN + 0.1e-9)

    held = [codes[0]] * lead + list(codes)
    edges = first + np.arange(len(held) + 1) * TREF
    segments = [(0.0, codes[0])] + [(edges[lead + index] + CODE_DELAY, code)
                                    for index, code in enumerate(codes) if index]
    text = deck(name, sweep_body(band, edges, segments, width),
                edges[-1] + SAMPLE_READ + 0.05e-9, SWEEP_VECTORS, steps_per_cycle,
                data=f"{name}_waves.txt")
    _, cpu = spice.run(text, folder, name, timeout=3 * 3600)
    return (measure.read_waves(folder / f"{name}_waves.txt"), edges, np.array(held),
            cpu_pre + cpu)
