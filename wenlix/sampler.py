import math
import re
import resource

import numpy as np

from wenlix import measure, parallel, spice

# vddr in steady lock at N = 32 (8 GHz), injection measurement, schematic, settled
VDDR_8GHZ = {"tt": 0.6136, "ss": 0.5891, "ff": 0.6492}

# At 200 ps the hold nodes' charge, returned to the source when the switches close after a
# decision, still sat 86 uV off the staircase at the next strobe (tt). The core strobes every 4 ns.
PERIOD = 300e-12
STROBE_HIGH = 90e-12      # the pulse generator's evaluate phase at tt
EDGE = 10e-12
FIRST_STROBE = 200e-12
INPUT_LEAD = 100e-12      # inputs move this long before a rising strobe, in the reset phase
READ_LEAD = 10e-12
OUTPUT_STEP = 5e-12
WARMUP = 2
SOURCE_OHMS = 5e3         # a ring node near its crossing, as in the flop's block check
SOURCE_FARADS = 2e-15
TMAX = 0.5e-12            # 2 ps moved a latch device's share of the offset by 4 %
QUICK_TMAX = 2e-12

# Coarse to fine. The first stage spans the window, and each later stage spans the bracket
# found before it, MARGIN of its own steps wider on each side. The last stage runs up and
# then down.
FIRST_STAGE = (4e-3, 48e-3)      # step and half span (V), wide enough for a planted 3 sigma
NEAR_STAGE = (2e-3, 12e-3)       # a single 10 mV shift moves the offset by less than 6 mV
FINER_STEPS = (0.25e-3, 0.05e-3)
# The quick runs of the loop's offset points stop at 0.25 mV, about a fiftieth of the spread they
# read: at ss and 125 C with doubled wire load the kick left at the strobe differs by 12 uV
# from step to step, a quarter of the finest step.
QUICK_FINER_STEPS = (0.25e-3,)
# A decision within 0.1 mV of the threshold can differ between runs at ff and ss, so each
# later stage reaches MARGIN steps past the bracket on either side.
MARGIN = 3
SETTLE_SHARE = 0.1        # steps between strobes must match the staircase to this share
DECIDED = 0.2             # a read level within this share of vdd of a rail is a decision
CHATTER = 0.2e-3          # widest band of mixed decisions (V), 0.1 mV seen at ss

DELVTRAND_V = 0.01
SEEDS = range(30)
FLOPS_PER_DECK = 16


class Bench:
    """Corner values the flop bench runs at."""

    def __init__(self, vddr=None, common_mode=None):
        params = spice.corner_params()
        self.vdd = float(params["vdd"])
        self.vddr = VDDR_8GHZ.get(params["process"], 0.88 * self.vdd) if vddr is None else vddr
        self.common_mode = self.vddr / 4 if common_mode is None else common_mode


# SUBCIRCUIT COPIES

def subcircuit(cells_text, name="sense_flop"):
    """The lines of subcircuit NAME in CELLS_TEXT, from .subckt to .ends."""
    lines = cells_text.splitlines()
    start = [index for index, line in enumerate(lines)
             if re.match(rf"\.subckt\s+{re.escape(name)}\s", line, re.IGNORECASE)]
    if len(start) != 1:
        raise ValueError(f"the netlist holds {len(start)} definitions of {name}")
    for stop in range(start[0] + 1, len(lines)):
        if re.match(r"\.ends\b", lines[stop], re.IGNORECASE):
            return lines[start[0]:stop + 1]
    raise ValueError(f"{name} has no .ends")


def devices(cells_text, source="sense_flop"):
    """Transistor names inside SOURCE, in netlist order."""
    return [line.split()[0] for line in subcircuit(cells_text, source)
            if line[:1].upper() == "N" and "mos_" in line]


def renamed_copy(cells_text, name, shifts=None, source="sense_flop"):
    """SOURCE under NAME, each device in SHIFTS given that delvtrand (V)."""
    shifts = dict(shifts or {})
    unknown = set(shifts) - set(devices(cells_text, source))
    if unknown:
        raise ValueError(f"{source} holds no device " + ", ".join(sorted(unknown)))
    lines = subcircuit(cells_text, source)
    header = lines[0].split()
    header[1] = name
    copy = [" ".join(header)]
    for line in lines[1:-1]:
        device = line.split()[0] if line.strip() else ""
        if device in shifts:
            body, _, note = line.partition("$")
            if "delvtrand" in body:
                raise ValueError(f"{device} in {source} already carries delvtrand")
            line = f"{body.rstrip()} delvtrand={shifts[device]:.6g}" + (f" ${note}" if note else "")
        copy.append(line)
    copy.append(f".ends {name}")
    return "\n".join(copy)


# BENCH DECK

def schedule(staircase):
    """Rising strobe times of the warm-up and of every step of STAIRCASE."""
    count = WARMUP + len(staircase)
    return FIRST_STROBE + PERIOD * np.arange(count)


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6e} {value:.9f}" for time, value in points) + ")"


def input_points(staircase, sign, bench):
    """Piecewise-linear source of one input; SIGN is +1 for inp and -1 for inn."""
    warmup = [0.02 * (-1) ** index for index in range(WARMUP - 1)] + [staircase[0]]
    levels = warmup + list(staircase)
    rises = schedule(staircase)
    points = [(0.0, bench.common_mode + sign * levels[0] / 2)]
    for index in range(1, len(levels)):
        move = rises[index] - INPUT_LEAD
        points.append((move, bench.common_mode + sign * levels[index - 1] / 2))
        points.append((move + EDGE, bench.common_mode + sign * levels[index] / 2))
    return points


def strobe_points(count):
    """strobe_b, the driver input: low while the strobe is high."""
    points = [(0.0, "vdd")]
    for rise in FIRST_STROBE + PERIOD * np.arange(count):
        start = rise - EDGE / 2
        end = rise + STROBE_HIGH - EDGE / 2
        points += [(start, "vdd"), (start + EDGE, "0"), (end, "0"), (end + EDGE, "vdd")]
    return "pwl(" + " ".join(f"{time:.6e} {{{value}}}" if value == "vdd" else f"{time:.6e} 0"
                             for time, value in points) + ")"


WIRE = "{0.15f*wire_scale*cap_scale}"


def flop_block(k, subckt, staircase, bench):
    """Flop K with its own strobe driver, source impedance and output load."""
    nets = [f"inp_src{k}", f"inn_src{k}", f"inp{k}", f"inn{k}", f"strobe{k}", f"sample{k}",
            f"sample_b{k}", f"sample_in{k}", f"sample_b_in{k}"]
    lines = [
        f"Vinp{k} inp_src{k} 0 {pwl(input_points(staircase, 1, bench))}",
        f"Vinn{k} inn_src{k} 0 {pwl(input_points(staircase, -1, bench))}",
        f"Rinp{k} inp_src{k} inp{k} {{{SOURCE_OHMS:g}*res_scale}}",
        f"Rinn{k} inn_src{k} inn{k} {{{SOURCE_OHMS:g}*res_scale}}",
        f"Cinp{k} inp{k} 0 {{{SOURCE_FARADS:g}*cap_scale}}",
        f"Cinn{k} inn{k} 0 {{{SOURCE_FARADS:g}*cap_scale}}",
        f"Nstrobe_n{k} strobe{k} strobe_b 0 0 nmos_lvt l=20n nfin=12 $ pulse generator strobe driver",
        f"Nstrobe_p{k} strobe{k} strobe_b vdd vdd pmos_lvt l=20n nfin=12 $ pulse generator strobe driver",
        f"Xflop{k} strobe{k} inp{k} inn{k} sample{k} sample_b{k} vddr vdd 0 {subckt}",
        f"Nsample_n{k} sample_in{k} sample{k} 0 0 nmos_lvt l=20n nfin=2 $ next stage",
        f"Nsample_p{k} sample_in{k} sample{k} vdd vdd pmos_lvt l=20n nfin=2 $ next stage",
        f"Nsample_b_n{k} sample_b_in{k} sample_b{k} 0 0 nmos_lvt l=20n nfin=2 $ next stage",
        f"Nsample_b_p{k} sample_b_in{k} sample_b{k} vdd vdd pmos_lvt l=20n nfin=2 $ next stage",
    ]
    lines += [f"Cw_{net} {net} 0 {WIRE}" for net in nets]
    return lines


def deck(title, variants, staircases, bench, cells_text, source="sense_flop", tmax=TMAX):
    """One transient of every flop in VARIANTS ({device: delvtrand}) on its own staircase."""
    count = WARMUP + max(len(steps) for steps in staircases)
    if any(len(steps) != count - WARMUP for steps in staircases):
        raise ValueError("every flop of one deck takes a staircase of the same length")
    stop = FIRST_STROBE + PERIOD * count
    body = []
    for index, (shifts, steps) in enumerate(zip(variants, staircases)):
        body.append(renamed_copy(cells_text, f"sense_flop_bench{index}", shifts, source))
        body += flop_block(index, f"sense_flop_bench{index}", steps, bench)
    vectors = []
    for index in range(len(variants)):
        vectors += [f"v(sample{index})", f"v(inp{index})", f"v(inn{index})"]
    return "\n".join([
        f"* {title}", spice.header(),
        "Vdd vdd 0 {vdd}",
        f"Vddr vddr 0 {bench.vddr:.6f}",
        f"Vstrobe_b strobe_b 0 {strobe_points(count)}",
        f"Cw_strobe_b strobe_b 0 {WIRE}",
        f"Cw_vddr vddr 0 {WIRE}",
        parallel.for_deck("\n".join(body)),
        ".options method=trap interp",
        spice.control(f"tran {OUTPUT_STEP:.4e} {stop:.6e} 0 {tmax:.4e}", vectors),
        ".end", ""])


# DECISION ANALYSIS

def read_times(count):
    """Decision k is read just before strobe k + 1 rises, and the inputs just before strobe k."""
    rises = FIRST_STROBE + PERIOD * np.arange(count)
    return rises + PERIOD - READ_LEAD, rises - READ_LEAD


def sample_at(time, signal, instants):
    if instants.min() < time[0] or instants.max() > time[-1]:
        raise measure.MeasurementError("the run ends before the last decision is read")
    return np.interp(instants, time, signal)


def decisions(waves, index, steps, vdd):
    """Bits and pin differences of flop INDEX over STEPS decisions after the warm-up."""
    count = WARMUP + steps
    decided, strobed = read_times(count)
    time = waves["time"]
    try:
        sample = sample_at(time, waves[f"sample{index}"], decided)[WARMUP:]
        difference = sample_at(time, waves[f"inp{index}"] - waves[f"inn{index}"], strobed)[WARMUP:]
    except KeyError as error:
        raise measure.MeasurementError(f"no vector {error} in the flop bench's output") from error
    undecided = (sample > DECIDED * vdd) & (sample < (1 - DECIDED) * vdd)
    if np.any(undecided):
        where = int(np.argmax(undecided))
        raise measure.MeasurementError(
            f"flop {index} left sample at {sample[where]:.3f} V after decision {where}")
    return (sample > vdd / 2).astype(int), difference


def analyse(path, plans, vdd):
    """Bits and pin differences of every flop in an output file, one staircase each."""
    waves = measure.read_waves(path)
    return [decisions(waves, index, len(plan), vdd) for index, plan in enumerate(plans)]


def flip(differences, bits):
    """Bracket (low, high) of the inp minus inn at which sample turns from 0 to 1.

    DIFFERENCES must run one way, up or down. sample must be low at the lowest step and high
    at the highest. Near the threshold a slow corner can decide either way over a few steps,
    so the bracket is placed by the count of low decisions, and a band of mixed decisions
    wider than CHATTER fails.
    """
    differences = np.asarray(differences, dtype=float)
    bits = np.asarray(bits, dtype=int)
    if differences.size != bits.size or differences.size < 2:
        raise measure.MeasurementError("a staircase needs two steps or more, one bit each")
    steps = np.diff(differences)
    if not (np.all(steps > 0) or np.all(steps < 0)):
        raise measure.MeasurementError("the staircase does not run one way")
    if np.any((bits != 0) & (bits != 1)):
        raise measure.MeasurementError("decisions must be 0 or 1")
    order = np.argsort(differences)
    differences, bits = differences[order], bits[order]
    if bits[0] == 1 and bits[-1] == 0:
        raise measure.MeasurementError("sample is high where inp is below inn: swapped inputs")
    if bits[0] == bits[-1]:
        raise measure.MeasurementError(
            f"no flip between {differences[0] * 1e3:.3f} and {differences[-1] * 1e3:.3f} mV")
    band = differences[np.flatnonzero(bits == 0)[-1]] - differences[np.flatnonzero(bits)[0]]
    if band > CHATTER:
        raise measure.MeasurementError(
            f"the decision flips back and forth over {band * 1e3:.3f} mV")
    low = np.count_nonzero(bits == 0) - 1
    return float(differences[low]), float(differences[low + 1])


def staircase(low, high, step, direction=1):
    """Steps of STEP from LOW to HIGH inclusive, reversed for DIRECTION -1."""
    count = int(round((high - low) / step)) + 1
    steps = low + step * np.arange(count)
    return steps if direction > 0 else steps[::-1]


# OFFSET RUNS

def children_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def settled_check(differences, planned, step, index):
    """Largest distance (V) of the pins from the staircase, which must step as planned.

    At ss and 125 C the reset kick still decays by a few uV at the strobe, much the same at
    every step, so the steps between strobes are held to SETTLE_SHARE of a step and the pins
    to half a step. The flip is read from the pins.
    """
    differences = np.asarray(differences, dtype=float)
    planned = np.asarray(planned, dtype=float)
    stepping = float(np.max(np.abs(np.diff(differences) - np.diff(planned))))
    worst = float(np.max(np.abs(differences - planned)))
    if stepping > SETTLE_SHARE * step or worst > step / 2:
        raise measure.MeasurementError(
            f"flop {index}: the pins sat {worst * 1e6:.1f} uV from the staircase and stepped "
            f"{stepping * 1e6:.1f} uV off it at a strobe")
    return worst


def offsets(folder, name, variants, bench=None, cells_text=None, first=FIRST_STAGE,
            centre=0.0, source="sense_flop", tmax=TMAX, finer=FINER_STEPS):
    """Input-referred offsets (V) of one flop for each of VARIANTS, and the run's record.

    Each stage runs every flop in one transient, each on its own staircase; FINER are the
    steps of the stages after the first.
    """
    folder = spice.run_folder(folder) if isinstance(folder, str) else folder
    bench = bench or Bench()
    cells_text = spice.cells_netlist() if cells_text is None else cells_text
    variants = list(variants)
    stages = [first] + [(step, None) for step in finer]
    before = children_seconds()
    lows = [centre - first[1]] * len(variants)
    count = int(round(2 * first[1] / first[0])) + 1
    result = [None] * len(variants)
    hysteresis = [None] * len(variants)
    settled = 0.0
    for number, (step, _) in enumerate(stages):
        last = number == len(stages) - 1
        if number:
            count = int(round(stages[number - 1][0] / step)) + 1 + 2 * MARGIN
        plans = []
        for low in lows:
            start = step * math.floor(low / step + 1e-9)
            up = staircase(start, start + step * (count - 1), step)
            plans.append(np.concatenate([up, up[::-1]]) if last else up)
        text = deck(f"{source} offset, stage {number + 1}", variants, plans, bench, cells_text,
                    source, tmax)
        spice.run(text, folder, f"{name}_stage{number + 1}")
        read = analyse(folder / "out.txt", plans, bench.vdd)
        lows = []
        for index, (plan, (bits, pins)) in enumerate(zip(plans, read)):
            worst = settled_check(pins, plan, step, index)
            if last:
                settled = max(settled, worst)
                up = sum(flip(pins[:count], bits[:count])) / 2
                down = sum(flip(pins[count:], bits[count:])) / 2
                result[index] = (up + down) / 2
                hysteresis[index] = up - down
            else:
                lows.append(flip(pins, bits)[0] - MARGIN * stages[number + 1][0])
    record = {"settled_uv": settled * 1e6, "hysteresis_mv": [value * 1e3 for value in hysteresis],
              "cpu": children_seconds() - before, "vddr": bench.vddr,
              "common_mode": bench.common_mode}
    return result, record


def offset_mv(folder, name, shifts=None, common_mode=None, vddr=None, cells_text=None,
              subckt="sense_flop", near_mv=None, finer=FINER_STEPS):
    """inp minus inn (mV) at which the flop's decision flips, SHIFTS {device: delvtrand V} applied.

    The flop (SUBCKT of CELLS_TEXT, by default sense_flop of spice.cells_netlist()) runs alone
    at the corner of spice.header(), fed through a 5 kohm source at the common mode of the lock
    crossing (a quarter of vddr), its strobe from a copy of the pulse generator's strobe driver
    and its outputs into the next stage's inverters. The shifts go into a copy of the flop.
    NEAR_MV, where given, narrows the first staircase to 12 mV either side of it.
    """
    first, centre = (FIRST_STAGE, 0.0) if near_mv is None else (NEAR_STAGE, near_mv * 1e-3)
    found, _ = offsets(folder, name, [shifts or {}], Bench(vddr, common_mode), cells_text,
                       first, centre, subckt, finer=finer)
    return found[0] * 1e3


# SENSITIVITY
# The clock inverter, the tail and the tail clear sit on nodes both sides share, so they move
# no offset. The SR latch hangs behind the output buffers and is measured only on request.

SHARED = ("Nn_clock", "Np_clock", "Nn_delay", "Np_delay", "Nn_hold", "Np_hold", "Np_tail",
          "Nn_clear_t")
LATCH_SR = ("Np_set", "Np_keep_s", "Nn_set", "Nn_keep_s", "Np_reset", "Np_keep_r", "Nn_reset",
            "Nn_keep_r")


def movable(cells_text, with_latch=False):
    skip = set(SHARED) | (set() if with_latch else set(LATCH_SR))
    return [device for device in devices(cells_text) if device not in skip]


def sensitivity(folder, cells_text=None, bench=None, with_latch=False, name="sensitivity",
                quick=False):
    """Offset change (mV) for +10 mV of delvtrand on each device, against the nominal flop.

    Returns nominal_mv, devices (name and change, largest first), sigma_mv (the root-sum-square
    of the changes, the spread at 10 mV a device), hysteresis_mv, measured (the devices run)
    and cpu (s). QUICK runs one device of each set of parallel devices and of each mirrored
    pair at a 2 ps step cap and to a finest step of 0.25 mV, and gives the others the same
    change, or the opposite one for a mirror. It takes about a sixth of the CPU time.
    """
    cells_text = spice.cells_netlist() if cells_text is None else cells_text
    names = movable(cells_text, with_latch)
    runs = representatives(cells_text, names) if quick else {device: (device, 1)
                                                              for device in names}
    measured = sorted({device for device, _ in runs.values()}, key=names.index)
    variants = [{}] + [{device: DELVTRAND_V} for device in measured]
    found, record = offsets(folder, name, variants, bench, cells_text, NEAR_STAGE,
                            tmax=QUICK_TMAX if quick else TMAX,
                            finer=QUICK_FINER_STEPS if quick else FINER_STEPS)
    filled = expand(names, runs, found[0], dict(zip(measured, found[1:])))
    result = summary(names, [value * 1e3 for value in [found[0]] + filled])
    result.update({"hysteresis_mv": max(abs(value) for value in record["hysteresis_mv"]),
                   "settled_uv": record["settled_uv"], "cpu": record["cpu"],
                   "measured": measured})
    return result


def expand(names, runs, nominal, by_device):
    """Offsets of NAMES from the devices run in their place, a mirror's change turned round."""
    return [nominal + sign * (by_device[device] - nominal)
            for device, sign in (runs[name] for name in names)]


def mirror(device):
    """The device's counterpart on the other side of the flop, by name, or None.

    The SR latch holds a state, so its set and reset halves are not mirrors.
    """
    head, _, tail = device.rpartition("_")
    swaps = {"l": "r", "r": "l"}
    if tail in swaps and head:
        return f"{head}_{swaps[tail]}"
    for old, new in (("inp", "inn"), ("inn", "inp")):
        if tail.startswith(old):
            return f"{head}_{new}{tail[len(old):]}"
    return None


def representatives(cells_text, names):
    """{device: (device run in its place, sign of its change)} over NAMES.

    Devices with the same nets and size share a run, and a mirrored pair shares one with the
    sign turned. A mirror must have the same model and size as its device.
    """
    lines = {line.split()[0]: line.partition("$")[0].split()
             for line in subcircuit(cells_text) if line.split() and line.split()[0] in names}
    runs = {}
    for device in names:
        if device in runs:
            continue
        runs[device] = (device, 1)
        for other in names:
            if other not in runs and lines[other][1:] == lines[device][1:]:
                runs[other] = (device, 1)
        opposite = mirror(device)
        if opposite in lines and opposite not in runs:
            if lines[opposite][5:] != lines[device][5:]:
                raise ValueError(f"{opposite} is not sized as its mirror {device}")
            for other in names:
                if other not in runs and lines[other][1:] == lines[opposite][1:]:
                    runs[other] = (device, -1)
    return runs


def summary(names, found_mv):
    """Changes against the nominal (the first of FOUND_MV), largest first, and their RSS."""
    if len(found_mv) != len(names) + 1:
        raise ValueError("one offset for the nominal flop and one for each device")
    nominal = found_mv[0]
    changes = [(device, value - nominal) for device, value in zip(names, found_mv[1:])]
    changes.sort(key=lambda item: abs(item[1]), reverse=True)
    return {"nominal_mv": nominal, "devices": changes,
            "sigma_mv": math.sqrt(sum(change ** 2 for _, change in changes))}


# PLANTED OFFSET

INPUT_P = re.compile(r"Np_inp\d+$")
INPUT_N = re.compile(r"Np_inn\d+$")
PLANTED = "sense_flop_planted"


def input_devices(names):
    """The inp and inn copies of the input pair among NAMES, which must match in number."""
    plus = [name for name in names if INPUT_P.match(name)]
    minus = [name for name in names if INPUT_N.match(name)]
    if not plus or len(plus) != len(minus):
        raise ValueError(f"the flop holds {len(plus)} inp and {len(minus)} inn input devices")
    return plus, minus


def input_slope(sensitivity_result):
    """Offset (mV) for 1 mV of delvtrand split as +0.5 mV on inp and -0.5 mV on inn devices."""
    changes = dict(sensitivity_result["devices"])
    plus, minus = input_devices(changes)
    total = sum(changes[device] for device in plus) - sum(changes[device] for device in minus)
    slope = total / 2 / (DELVTRAND_V * 1e3)
    if abs(slope) < 0.1:
        raise ValueError(f"the input devices move the offset by only {slope:.3f} mV a mV")
    return slope


def planted(cells_text, offset_mv, slope, name=PLANTED):
    """A copy of CELLS_TEXT with a flop NAME that carries an offset of about OFFSET_MV.

    The input devices take delvtrand of +x/2 on the inp side and -x/2 on the inn side, with
    x = OFFSET_MV / SLOPE (input_slope of a sensitivity run). sense_flop itself is left as it
    is, because the crossing flop shares it. The loop deck takes the returned netlist in place
    of spice.cells_netlist() and instantiates the sample flop (Xflop in wenlix_core, ring1
    against ring2) as NAME, for example through core_text(). Read the offset back with
    offset_mv(folder, name, cells_text=netlist, subckt=NAME) before trusting it.
    """
    if not math.isfinite(offset_mv) or not math.isfinite(slope) or slope == 0:
        raise ValueError("planted needs a finite offset and a non-zero slope")
    shift = offset_mv / slope * 1e-3
    plus, minus = input_devices(devices(cells_text))
    shifts = {device: shift / 2 for device in plus}
    shifts.update({device: -shift / 2 for device in minus})
    copy = renamed_copy(cells_text, name, shifts)
    return {"netlist": cells_text.rstrip("\n") + "\n" + copy + "\n", "subckt": name,
            "shifts": shifts}


def core_text(core, subckt):
    """wenlix_core text with the ring1 against ring2 flop instantiated as SUBCKT."""
    lines = core.splitlines()
    hits = [index for index, line in enumerate(lines)
            if re.match(r"X\S+\s+strobe\s+ring1\s+ring2\s.*\ssense_flop\s*$", line)]
    if len(hits) != 1:
        raise ValueError(f"the core holds {len(hits)} ring1 against ring2 flops")
    lines[hits[0]] = re.sub(r"sense_flop\s*$", subckt, lines[hits[0]])
    return "\n".join(lines) + ("\n" if core.endswith("\n") else "")


# SEEDED SPREAD

def seed_shifts(cells_text, seed, sigma=DELVTRAND_V):
    """delvtrand (V) drawn for every device of the flop from one fixed seed."""
    generator = np.random.default_rng(seed)
    return {device: float(generator.normal(0.0, sigma)) for device in devices(cells_text)}


def spread(values_mv):
    values = np.asarray(values_mv, dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise measure.MeasurementError("a spread needs two finite offsets or more")
    return float(np.mean(values)), float(np.std(values, ddof=1))


def seeded(folder, seeds=SEEDS, cells_text=None, bench=None, name="seeded"):
    """Offsets (mV) of the flop under 10 mV delvtrand on every device, one fixed seed each.

    Returns seeds, offsets_mv, mean_mv, sigma_mv (sample deviation) and cpu (s).
    """
    cells_text = spice.cells_netlist() if cells_text is None else cells_text
    seeds = [int(seed) for seed in seeds]
    found, cpu = [], 0.0
    for start in range(0, len(seeds), FLOPS_PER_DECK):
        group = seeds[start:start + FLOPS_PER_DECK]
        variants = [seed_shifts(cells_text, seed) for seed in group]
        values, record = offsets(folder, f"{name}_{group[0]}", variants, bench, cells_text)
        found += [value * 1e3 for value in values]
        cpu += record["cpu"]
    mean, sigma = spread(found)
    return {"seeds": seeds, "offsets_mv": found, "mean_mv": mean, "sigma_mv": sigma, "cpu": cpu}


# NOISE ESTIMATE
# ngspice devices are silent in a transient, so the noise comes from .noise at the bias of the
# integration phase. The strobe is held high, and the input pair's drains and the latch outputs
# are held by sources at their mean levels over the integration window. The output is the
# difference between the two sides of the current into the holds, so the latch pmos, which
# only moves current between holds of one side, drop out. The input-referred density is
# weighted by the integrate-and-dump response of the window, |sinc(pi f T)|^2, whose noise
# bandwidth is 1/(2T). The track switches are off while the strobe is high, so the noise copy
# ties their gates to vdd and the input reaches the held gates. The hold capacitors' sampled
# kT/C is not in this estimate.

LATCH_THRESHOLD = 0.25    # V, about where the latch nmos turn on and regeneration takes over
HELD = ("left", "right", "out_l", "out_r")
TRACK = ("Nn_track_l", "Nn_track_r")


def integration_window(time, strobe, nodes, vdd, start):
    """From the strobe's rise after START to the outputs' mean reaching LATCH_THRESHOLD.

    NODES maps left, right, out_l and out_r to their waves. Returns the window (s) and the
    mean level of each node over it (V).
    """
    rises = measure.crossings(time, strobe, vdd / 2, "rise")
    rises = rises[rises >= start]
    if rises.size == 0:
        raise measure.MeasurementError("no strobe edge after the settling time")
    common = (nodes["out_l"] + nodes["out_r"]) / 2
    ends = measure.crossings(time, common, LATCH_THRESHOLD, "rise")
    ends = ends[ends > rises[0]]
    if ends.size == 0:
        raise measure.MeasurementError("the latch outputs never reach the threshold")
    inside = (time >= rises[0]) & (time <= ends[0])
    if np.count_nonzero(inside) < 3:
        raise measure.MeasurementError("too few time points in the integration window")
    span = time[inside][-1] - time[inside][0]
    levels = {node: float(np.trapezoid(nodes[node][inside], time[inside]) / span)
              for node in HELD}
    return float(ends[0] - rises[0]), levels


def integrated_noise(frequency, density, window):
    """rms (V) of an input density (V/sqrt(Hz)) through an integrate-and-dump of WINDOW (s)."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.size < 2 or frequency.shape != density.shape or not window > 0:
        raise measure.MeasurementError("a noise spectrum needs two points or more and a window")
    if np.any(np.diff(frequency) <= 0) or not np.all(np.isfinite(density)):
        raise measure.MeasurementError("the noise spectrum is not a rising, finite table")
    weight = np.sinc(frequency * window) ** 2
    return float(np.sqrt(np.trapezoid(density ** 2 * weight, frequency)))


def window_deck(bench, cells_text, source="sense_flop"):
    steps = [0.0, 0.0]
    stop = FIRST_STROBE + PERIOD * (WARMUP + len(steps))
    return "\n".join([
        "* sense_flop integration window", spice.header(),
        renamed_copy(cells_text, "sense_flop_bench0", {}, source),
        "Vdd vdd 0 {vdd}", f"Vddr vddr 0 {bench.vddr:.6f}",
        f"Vstrobe_b strobe_b 0 {strobe_points(WARMUP + len(steps))}",
        f"Cw_strobe_b strobe_b 0 {WIRE}", f"Cw_vddr vddr 0 {WIRE}",
        "\n".join(flop_block(0, "sense_flop_bench0", steps, bench)),
        ".options method=trap",
        spice.control(f"tran 0.1p {stop:.6e} 0 {TMAX:.4e}",
                      ["v(strobe0)"] + [f"v(xflop0.{node})" for node in HELD]),
        ".end", ""])


def tracking(line):
    """A device line of the flop with a track switch's gate tied to vdd."""
    words = line.split()
    if words and words[0] in TRACK:
        words[2] = "vdd"
        return " ".join(words)
    return line


def noise_deck(bench, cells_text, levels, source="sense_flop"):
    lines = subcircuit(cells_text, source)
    copy = [lines[0].replace(source, "sense_flop_noise", 1) + " " + " ".join(HELD)]
    holds = [f"Vhold_{node} held_{node} 0 {levels[node]:.6f}" for node in HELD]
    return "\n".join([
        "* sense_flop noise at the integration bias", spice.header(),
        "\n".join(copy + [tracking(line) for line in lines[1:-1]]), ".ends sense_flop_noise",
        "Vdd vdd 0 {vdd}", f"Vddr vddr 0 {bench.vddr:.6f}",
        "Vstrobe strobe 0 {vdd}",
        f"Vinp inp 0 dc {bench.common_mode:.6f} ac 1",
        f"Vinn inn 0 {bench.common_mode:.6f}",
        "Xflop strobe inp inn sample sample_b vddr vdd 0 " + " ".join(f"held_{node}"
                                                                     for node in HELD)
        + " sense_flop_noise",
        "\n".join(holds),
        "Hleft sense_a 0 Vhold_left 1", "Hout_l sense_b sense_a Vhold_out_l 1",
        "Hright sense_c sense_b Vhold_right -1", "Hout_r sense_out sense_c Vhold_out_r -1",
        "Nsample_n sample_in sample 0 0 nmos_lvt l=20n nfin=2 $ next stage",
        "Nsample_p sample_in sample vdd vdd pmos_lvt l=20n nfin=2 $ next stage",
        "Nsample_b_n sample_b_in sample_b 0 0 nmos_lvt l=20n nfin=2 $ next stage",
        "Nsample_b_p sample_b_in sample_b vdd vdd pmos_lvt l=20n nfin=2 $ next stage",
        ".control", "noise v(sense_out) Vinp dec 20 1e3 1e12",
        "setplot noise1", "set wr_singlescale", "set wr_vecnames", "set numdgt=12",
        "wrdata noise.txt inoise_spectrum onoise_spectrum", "echo WENLIX END", ".endc",
        ".end", ""])


def noise_mv(folder, cells_text=None, bench=None, source="sense_flop"):
    """Input-referred rms noise (mV) of the flop, an estimate from .noise.

    Returns noise_mv, window_ps (the integration window from the transient), levels (the held
    nodes' bias, V), density_nv (input density at 1 GHz, nV/sqrt(Hz)) and cpu (s).
    """
    folder = spice.run_folder(folder) if isinstance(folder, str) else folder
    bench = bench or Bench()
    cells_text = spice.cells_netlist() if cells_text is None else cells_text
    before = children_seconds()
    spice.run(window_deck(bench, cells_text, source), folder, "noise_window")
    waves = measure.read_waves(folder / "out.txt")
    settle = FIRST_STROBE + PERIOD * WARMUP - PERIOD / 2
    window, levels = integration_window(
        waves["time"], waves["strobe0"], {node: waves[f"xflop0.{node}"] for node in HELD},
        bench.vdd, settle)
    spice.run(noise_deck(bench, cells_text, levels, source), folder, "noise")
    spectrum = measure.read_waves(folder / "noise.txt", scale="frequency")
    frequency, density = spectrum["frequency"], spectrum["inoise_spectrum"]
    return {"noise_mv": integrated_noise(frequency, density, window) * 1e3,
            "window_ps": window * 1e12, "levels": levels,
            "density_nv": float(np.interp(1e9, frequency, density)) * 1e9,
            "cpu": children_seconds() - before}


# DIFFERENTIAL SLEW

def slew_mv_per_ps(waves, start=0.0):
    """Mean slope (mV/ps) of ring1 minus ring2 where ring1 falls through ring2, after START.

    WAVES holds ring1 and ring2 (or xcore.ring1 and xcore.ring2) against time. Offsets and
    noise in mV divide by it to give ps at the strobe.
    """
    prefix = "" if "ring1" in waves else "xcore."
    try:
        time, difference = waves["time"], waves[prefix + "ring1"] - waves[prefix + "ring2"]
    except KeyError as error:
        raise measure.MeasurementError(f"no vector {error} for the differential slew") from error
    falls = measure.crossings(time, difference, 0.0, "fall")
    falls = falls[falls >= start]
    if falls.size == 0:
        raise measure.MeasurementError("ring1 never falls through ring2 after the start")
    slopes = np.gradient(difference, time)
    return float(np.mean(np.abs(np.interp(falls, time, slopes)))) * 1e3 * 1e-12
