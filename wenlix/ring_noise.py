import re
import resource

import numpy as np
from scipy import optimize

from wenlix import injection, measure, spice, tuning

# IMPULSE SENSITIVITY
# Each kick puts KICK_CHARGE into ring1 through a 2 ps triangle. About 2% of the node's swing
# charge keeps the response linear and still moves the edges by tenths of a picosecond,
# well above the solver's crossing noise. Sixteen kicks read the ring's jitter within 1% of 24
# at tt, ss and ff.
KICKS = 16
KICK_CHARGE = 0.5e-15
KICK_WIDTH = 2e-12
KICK_SPACING = 3        # ring periods from one kick to the next
FIT_PERIODS = 1.6       # crossings this far before a kick set the undisturbed line
RECOVERY_PERIODS = 1.2  # crossings this soon after a kick still carry its amplitude disturbance
MAX_SHIFT = 0.05        # of a period, for one kick
SETTLE = 1.6e-9
# 100 steps a cycle gave the ring's diffusion and flicker within 2% of 200 steps at typical,
# for half the CPU time.
STEPS_PER_CYCLE = 100
SETTLED_MV = 1.0

# DEVICE NOISE
INSTANTS = 32
NOISE_START_HZ = 1e4
NOISE_STOP_HZ = 1e10
NOISE_POINTS_PER_DECADE = 2
GRID = 1024

# The three stages and their loads are equal, so ring1's kicks and its driving stage stand
# for every node, and the sums are tripled.
NODES = 3
STAGE_DEVICES = ("Np0", "Nn0")  # the stage that drives ring1 from ring0, its copies summed
KICKED_NODE = "ring1"

VECTORS = ["v(ring0)", "v(ring1)", "v(ring2)", "v(vddr)"]


class NoiseError(RuntimeError):
    pass


def children_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# KICKED TRANSIENT

def kick_times(start, period, count=KICKS, spacing=KICK_SPACING):
    """Kick centres that step through the cycle by one COUNT-th of a period each time."""
    return start + np.arange(count) * (spacing + 1 / count) * period


def kick_source(times, charge=KICK_CHARGE, width=KICK_WIDTH):
    peak = 2 * charge / width
    points = [(0.0, 0.0)]
    for centre in times:
        points += [(centre - width / 2, 0.0), (centre, peak), (centre + width / 2, 0.0)]
    text = " ".join(f"{time:.6e} {value:.6e}" for time, value in points)
    return f"Ikick 0 {KICKED_NODE} PWL({text})"


def band_capacitors(band):
    """The capacitor nodes of the units BAND switches in, both halves on all three ring nodes."""
    return tuning.band_capacitors(band)


def kick_deck(band, code, times, stop, period, steps=STEPS_PER_CYCLE):
    segment = {"band": band, "code": code}
    tmax = period / steps
    vectors = VECTORS + [f"v({node})" for node in band_capacitors(band)]
    text = tuning.deck(f"ring impulse sensitivity, band {band}, code {code}", [segment], [0.0],
                       stop, tmax, vectors)
    marker = ".options method=trap"
    if marker not in text:
        raise NoiseError("the ring deck has no options line to place the kicks before")
    return text.replace(marker, kick_source(times) + "\n" + marker, 1)


def edge_sequences(waves):
    """Edge times of every ring node at half of vddr, both senses, and the lock crossing."""
    time = waves["time"]
    level = float(np.mean(waves["vddr"])) / 2
    sequences = [measure.crossings(time, waves[node], level, edge)
                 for node in ("ring0", "ring1", "ring2") for edge in ("rise", "fall")]
    sequences.append(lock_crossings(waves))
    return sequences


def lock_crossings(waves):
    return measure.crossings(waves["time"], waves["ring1"] - waves["ring2"], 0.0, "fall")


def kick_shift(sequences, centre, next_centre, period):
    """Delay (s) of the ring's edges after the kick at CENTRE against the line before it.

    Every sequence keeps its own offset and all share one period, fitted with an offset step
    at the kick. Edges are counted from each sequence's first edge, not from the kick, because
    an edge half a period from the kick would round to a different count before and after it.
    """
    rows, times = [], []
    count = len(sequences)
    for index, crossings in enumerate(sequences):
        before = crossings[(crossings > centre - FIT_PERIODS * period)
                           & (crossings < centre - KICK_WIDTH)]
        after = crossings[(crossings > centre + RECOVERY_PERIODS * period)
                          & (crossings < next_centre - KICK_WIDTH)]
        if before.size < 2 or after.size < 1:
            continue
        for value, late in [(value, 0.0) for value in before] + [(value, 1.0) for value in after]:
            row = np.zeros(count + 2)
            row[index] = 1.0
            row[count] = round((value - before[0]) / period)
            row[count + 1] = late
            rows.append(row)
            times.append(value - centre)
    if len(rows) < 12:
        raise NoiseError(f"too few ring edges around the kick at {centre * 1e9:.3f} ns")
    matrix = np.array(rows)
    used = np.flatnonzero(np.any(matrix[:, :count] != 0, axis=0))
    matrix = matrix[:, list(used) + [count, count + 1]]
    solution, *_ = np.linalg.lstsq(matrix, np.array(times), rcond=None)
    return float(solution[-1])


def kick_phase(lock, centre, period):
    """Kick centre after the last lock crossing before it, as a share of time in [0, period)."""
    earlier = lock[lock < centre - KICK_WIDTH]
    if earlier.size == 0:
        raise NoiseError("no lock crossing before a kick")
    return float((centre - earlier[-1]) % period)


def impulse_sensitivity(waves, times, period, charge=KICK_CHARGE):
    """Phases (s after the lock crossing) and sensitivities h (s of delay a coulomb), sorted."""
    sequences = edge_sequences(waves)
    lock = sequences[-1]
    ends = list(times[1:]) + [waves["time"][-1]]
    phases, shifts = [], []
    for centre, next_centre in zip(times, ends):
        phases.append(kick_phase(lock, centre, period))
        shifts.append(kick_shift(sequences, centre, next_centre, period))
    largest = max(abs(shift) for shift in shifts)
    if largest > MAX_SHIFT * period:
        raise NoiseError(f"a kick moved the ring by {largest * 1e12:.2f} ps, more than "
                         f"{MAX_SHIFT} of a period, so the edges were miscounted or the "
                         "response is not small")
    order = np.argsort(phases)
    return np.array(phases)[order], np.array(shifts)[order] / charge


def span_movement(time_axis, values, period, end, periods):
    """How far VALUES move (V) over PERIODS periods after END.

    The one-period means over the three periods before END give two steps, and the movement
    is their geometric sequence carried on, or the last step repeated where the steps do not
    shrink. Aitken's final value divides by the steps' difference, which is near zero on a
    slow drift, so a band capacitor creeping a few uV a period (ff, -40 C) read 2 mV from its
    final value on one time step and 0.01 mV on another.
    """
    means = injection.period_means(time_axis, values, period, end)
    first_step, last_step = means[1] - means[0], means[2] - means[1]
    if first_step * last_step <= 0:
        return abs(first_step) + abs(last_step)
    ratio = last_step / first_step
    if ratio >= 1 - 1e-9:
        return abs(last_step) * periods
    return abs(last_step) * ratio * (1 - ratio ** periods) / (1 - ratio)


def settled_ring(waves, first_kick, slow=(), periods=KICKS * KICK_SPACING + 1):
    """Lock crossing period and vddr's distance (mV) from its final value before the kicks.

    Returns the period, vddr's distance and final value, and the largest movement (mV) of the
    further SLOW nodes over the PERIODS of the kicks, zero without any.
    """
    lock = lock_crossings(waves)
    lock = lock[lock < first_kick - KICK_WIDTH]
    if lock.size < 6:
        raise NoiseError("the ring is not running before the first kick")
    period = float(np.mean(np.diff(lock[-5:])))
    missing = [node for node in slow if node not in waves]
    if missing:
        raise NoiseError("the kicked ring's waves lack " + ", ".join(missing))
    distance, final = injection.vddr_settling(waves["time"], waves["vddr"], period,
                                              first_kick - KICK_WIDTH)
    moved = [span_movement(waves["time"], waves[node], period, first_kick - KICK_WIDTH,
                           periods) * 1e3 for node in slow]
    return period, distance, final, max(moved, default=0.0)


# DEVICE NOISE AT THE BIAS POINTS OF ONE CYCLE

def stage_devices(netlist):
    """Model, length and fins of ring1's driving devices, read from the ring's subcircuit."""
    body = re.search(r"^\.subckt ring_oscillator .*?^\.ends", netlist, re.MULTILINE | re.DOTALL)
    if not body:
        raise NoiseError("the netlist has no ring_oscillator subcircuit")
    devices = {}
    for line in body.group(0).splitlines():
        fields = line.partition("$")[0].split()
        if len(fields) < 6 or not fields[0].startswith("N") or fields[1:3] != ["ring1", "ring0"]:
            continue
        source, model, rest = fields[3], fields[5], " ".join(fields[6:])
        if source not in ("vddr", "vss"):
            continue
        length = re.search(r"\bl=(\S+)", rest)
        fins = re.search(r"\bnfin=(\d+)", rest)
        if not length or not fins:
            raise NoiseError(f"{fields[0]} has no length or fin count")
        name = STAGE_DEVICES[0] if source == "vddr" else STAGE_DEVICES[1]
        seen = devices.setdefault(name, {"model": model, "l": length.group(1), "nfin": 0,
                                         "pmos": source == "vddr"})
        if (seen["model"], seen["l"]) != (model, length.group(1)):
            raise NoiseError(f"{fields[0]} differs from the other copies of its stage device")
        seen["nfin"] += int(fins.group(1))
    for name in STAGE_DEVICES:
        if name not in devices:
            raise NoiseError(f"ring_oscillator has no device {name} driving ring1 from ring0")
        devices[name]["nfin"] = str(devices[name]["nfin"])
    return devices


def bias_points(waves, start, period, count=INSTANTS):
    """ring0, ring1 and vddr at COUNT instants of the cycle that starts at lock crossing START."""
    time = waves["time"]
    instants = np.arange(count) * period / count
    return {"phase": instants,
            "ring0": np.interp(start + instants, time, waves["ring0"]),
            "ring1": np.interp(start + instants, time, waves["ring1"]),
            "vddr": np.interp(start + instants, time, waves["vddr"])}


def noise_deck(devices, bias):
    """One biased copy of each stage device at each instant, its drain current read by a CCVS."""
    lines = ["* ring stage device noise at the bias points of one cycle", spice.header()]
    analyses = []
    for index in range(len(bias["phase"])):
        for name, device in devices.items():
            tag = f"{name.lower()}_{index}"
            source = f"s_{tag}" if device["pmos"] else "0"
            if device["pmos"]:
                lines.append(f"Vs_{tag} s_{tag} 0 DC {bias['vddr'][index]:.6f}")
            lines += [
                f"Vg_{tag} g_{tag} 0 DC {bias['ring0'][index]:.6f} AC 1",
                f"Vd_{tag} f_{tag} 0 DC {bias['ring1'][index]:.6f}",
                f"Vm_{tag} d_{tag} f_{tag} DC 0",
                f"H_{tag} o_{tag} 0 Vm_{tag} 1",
                f"N{tag} d_{tag} g_{tag} {source} {source} {device['model']} "
                f"l={device['l']} nfin={device['nfin']}"]
            analyses.append(tag)
    control = [".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=12"]
    for number, tag in enumerate(analyses):
        control += [f"noise v(o_{tag}) Vg_{tag} dec {NOISE_POINTS_PER_DECADE} "
                    f"{NOISE_START_HZ:g} {NOISE_STOP_HZ:g}",
                    f"setplot noise{2 * number + 1}",
                    f"wrdata noise_{tag}.txt onoise_spectrum"]
    control += ["echo WENLIX END", ".endc"]
    return "\n".join(lines + control + [".end", ""]), analyses


def white_and_flicker(frequency, density):
    """S(f) = white + flicker / f fitted to a current noise density (A/sqrt(Hz)), both >= 0."""
    frequency = np.asarray(frequency, float)
    power = np.asarray(density, float) ** 2
    if frequency.size < 3 or power.shape != frequency.shape or not np.all(power > 0):
        raise NoiseError("a noise spectrum needs three positive points or more")
    matrix = np.column_stack([1 / power, 1 / (frequency * power)])
    (white, flicker), _ = optimize.nnls(matrix, np.ones(frequency.size))
    return float(white), float(flicker)


def device_noise(folder, devices, bias):
    """White (A^2/Hz) and flicker (A^2) of each stage device at each instant, and CPU seconds."""
    text, analyses = noise_deck(devices, bias)
    _, cpu = spice.run(text, folder, "ring_device_noise")
    count = len(bias["phase"])
    result = {name: {"white": np.zeros(count), "flicker": np.zeros(count)} for name in devices}
    for tag in analyses:
        name, index = tag.rsplit("_", 1)
        name = next(key for key in devices if key.lower() == name)
        waves = measure.read_waves(folder / f"noise_{tag}.txt", scale="frequency")
        white, flicker = white_and_flicker(waves["frequency"], waves["onoise_spectrum"])
        result[name]["white"][int(index)] = white
        result[name]["flicker"][int(index)] = flicker
    return result, cpu


# COMBINATION

def periodic(phases, values, period, grid):
    phases = np.asarray(phases, float)
    values = np.asarray(values, float)
    return np.interp(grid, phases, values, period=period)


def combine(isf_phases, sensitivity, noise, bias_phases, period, nodes=NODES, grid=GRID):
    """Timing diffusion (s) and flicker coefficient (s^2/C^2 times A^2) of the whole ring.

    With h(t) the delay a coulomb and S(t, f) = W(t) + K(t)/f each device's drain current noise
    over the cycle, a free-running ring at f0 has

        L(f) = f0^2 * D / f^2 + f0^2 * F / (2 f^3),  D = <h^2 W> / 2,  F = sum <h sqrt(K)>^2,

    where <> is the mean over one period, W adds over devices and F over independent devices.
    """
    times = np.arange(grid) * period / grid
    h = periodic(isf_phases, sensitivity, period, times)
    white = sum(periodic(bias_phases, device["white"], period, times) for device in noise.values())
    diffusion = nodes * 0.5 * float(np.mean(h ** 2 * white))
    flicker = nodes * sum(float(np.mean(h * np.sqrt(periodic(bias_phases, device["flicker"],
                                                              period, times)))) ** 2
                          for device in noise.values())
    return diffusion, flicker


def coefficients(diffusion, flicker, f0):
    """L(f) = a / f^2 + a3 / f^3 of a free-running ring at F0, from the timing coefficients."""
    return f0 ** 2 * diffusion, f0 ** 2 * flicker / 2


# WHOLE MEASUREMENT

def ring_sources(folder, band, code, frequency_hz, kicks=KICKS, steps=STEPS_PER_CYCLE):
    """The ring's noise at BAND and CODE, running near FREQUENCY_HZ; every figure an estimate.

    Returns the phases and h of the kicks, the bias points and device noise, the timing
    diffusion and flicker coefficients, a and a3 at the measured frequency, the lock
    crossing's slew (V/s, ring1 - ring2), vddr's settling distance and final value, the band
    capacitors' largest settling distance, and the CPU seconds.
    """
    before = children_seconds()
    period_estimate = 1 / frequency_hz
    first = SETTLE + 0.3 * period_estimate
    times = kick_times(first, period_estimate, kicks)
    stop = times[-1] + (KICK_SPACING + 1) * period_estimate
    for factor in (1, 2):
        deck = kick_deck(band, code, times, stop, period_estimate, steps * factor)
        try:
            spice.run(deck, folder, "ring_kicks")
        except spice.SimulationError as error:
            if factor == 2 or "timestep too small" not in str(error).lower():
                raise
            print(f"# the kicked ring stopped on a time step too small at {steps} steps a cycle, "
                  "so it is rerun at twice the steps")
            continue
        break
    waves = measure.read_waves(folder / "out.txt")

    capacitors = band_capacitors(band)
    period, settling_mv, final, capacitor_mv = settled_ring(
        waves, times[0], capacitors, (stop - times[0]) / period_estimate)
    held = (f", the band capacitors move {capacitor_mv:.3f} mV at most over the kicks"
            if capacitors else "")
    print(f"# ring noise at band {band}, code {code}: vddr {settling_mv:.3f} mV from its final "
          f"{final * 1e3:.1f} mV at the first kick{held}, ring at {1e-9 / period:.4f} GHz")
    if settling_mv > SETTLED_MV:
        raise NoiseError(f"vddr is {settling_mv:.2f} mV from its final value at the first kick")
    if capacitor_mv > SETTLED_MV:
        raise NoiseError(f"a band capacitor moves {capacitor_mv:.2f} mV over the kicks")
    phases, sensitivity = impulse_sensitivity(waves, times, period)

    lock = lock_crossings(waves)
    start = float(lock[lock < times[0] - KICK_WIDTH][-2])
    bias = bias_points(waves, start, period)
    slew = lock_slew(waves, SETTLE / 2, times[0] - KICK_WIDTH)
    devices = stage_devices(spice.cells_netlist())
    noise, _ = device_noise(folder, devices, bias)

    diffusion, flicker = combine(phases, sensitivity, noise, bias["phase"], period)
    a, a3 = coefficients(diffusion, flicker, 1 / period)
    return {"band": band, "code": code, "period_s": period, "kick_charge_c": KICK_CHARGE,
            "phases_s": phases, "sensitivity_s_per_c": sensitivity, "bias": bias,
            "noise": noise, "diffusion_s": diffusion, "flicker": flicker, "a": a, "a3": a3,
            "lock_slew_v_per_s": slew, "vddr_settled_mv": settling_mv, "vddr_v": final,
            "capacitors_settled_mv": capacitor_mv, "steps_per_cycle": steps * factor,
            "cpu": children_seconds() - before}


def lock_slew(waves, start, stop):
    """Mean slope of ring1 - ring2 at the lock crossings in [START, STOP) (V/s, negative)."""
    time = waves["time"]
    difference = waves["ring1"] - waves["ring2"]
    crossings = lock_crossings(waves)
    crossings = crossings[(crossings >= start) & (crossings < stop)]
    if crossings.size == 0:
        raise NoiseError("no lock crossing to read the slew at")
    return float(np.mean(np.interp(crossings, time, np.gradient(difference, time))))
