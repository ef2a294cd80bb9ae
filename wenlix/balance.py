import math
import pathlib

import numpy as np

from wenlix.measure import MeasurementError

SPAN = 128  # cycles over which the lock threshold bounds the sign sum


class OutsideSweep(MeasurementError):
    """The flop read the same sign at every code swept.

    DIRECTION is +1 when the balance lies above the highest code swept (the ring was late at
    every code) and -1 when it lies below the lowest.
    """

    def __init__(self, message, direction):
        super().__init__(message)
        self.direction = direction


# SHARES AND BALANCE CODE

def high_shares(codes, samples, skip=0):
    """Share of high samples at each code, from one code and one sample a cycle.

    CODES[k] is the DAC code held through the cycle that ends at sample k. The first SKIP
    samples after every change of code are left out, because the phase is still moving there.
    Returns {code: (highs, count)} for the codes that kept at least one sample.
    """
    codes = np.asarray(codes)
    samples = np.asarray(samples)
    if codes.ndim != 1 or codes.shape != samples.shape or codes.size == 0:
        raise MeasurementError("codes and samples must be 1-D arrays of one length")
    if not np.issubdtype(codes.dtype, np.integer):
        raise MeasurementError("codes must be whole numbers")
    if not np.all(np.isin(samples, (0, 1))):
        raise MeasurementError("samples must be 0 or 1")
    if skip < 0:
        raise MeasurementError(f"skip must not be negative, not {skip}")

    shares = {}
    held = 0
    for index, (code, sample) in enumerate(zip(codes.tolist(), samples.tolist())):
        held = held + 1 if index and code == codes[index - 1] else 1
        if held <= skip:
            continue
        highs, count = shares.get(code, (0, 0))
        shares[code] = (highs + int(sample), count + 1)
    if not shares:
        raise MeasurementError(f"no code was held for more than {skip} cycles")
    return shares


def bracket(shares):
    """The codes swept on either side of the balance, as (late, early).

    A high sample asks for a higher code, so the share of high samples must fall with the
    code. LATE is the highest code that reads high at least half the time, and every code
    swept below it must do the same, while EARLY and every code above it read high less.
    """
    if not shares:
        raise MeasurementError("no codes to search")
    codes = sorted(shares)
    if any(shares[code][1] < 1 for code in codes):
        raise MeasurementError("a code with no samples")
    late = np.array([shares[code][0] >= shares[code][1] / 2 for code in codes])
    if late.all():
        raise OutsideSweep(f"the flop reads high at every code up to {codes[-1]}", +1)
    if not late.any():
        raise OutsideSweep(f"the flop reads low at every code down to {codes[0]}", -1)

    last = int(np.flatnonzero(late)[-1])
    if not late[:last + 1].all() or late[last + 1:].any():
        raise MeasurementError("the share of high samples does not fall with the code: "
                               + " ".join(f"{code}:{shares[code][0]}/{shares[code][1]}"
                                          for code in codes))
    return codes[last], codes[last + 1]


def balance_code(shares):
    """The highest code that reads high at least half the time, with the next code swept."""
    late, early = bracket(shares)
    if early != late + 1:
        raise MeasurementError(f"the balance lies between codes {late} and {early}, which "
                               "are not adjacent")
    return late


# SIGN BALANCE OVER A WINDOW

def sign_bound(threshold, cycles, span=SPAN):
    """Largest |highs - lows| over CYCLES allowed by a lock threshold set for SPAN cycles."""
    if threshold < 0 or cycles < 1 or span < 1:
        raise MeasurementError(f"bad threshold {threshold}, cycles {cycles} or span {span}")
    return int(np.floor(threshold * cycles / span))


def signs_balanced(samples, threshold, span=SPAN):
    """Both signs present, and the sign sum within the lock threshold scaled to the window."""
    samples = np.asarray(samples)
    if samples.ndim != 1 or samples.size == 0 or not np.all(np.isin(samples, (0, 1))):
        raise MeasurementError("samples must be a non-empty 1-D array of 0 and 1")
    highs = int(samples.sum())
    lows = samples.size - highs
    return highs > 0 and lows > 0 and abs(highs - lows) <= sign_bound(threshold, samples.size,
                                                                       span)


# WALK AND DISPLACEMENT

def boundary_shift(reference_edges, output_edges, ratio):
    """Offset (s) from each reference edge to a cycle boundary midway between output edges.

    An output edge that lies within its jitter of a reference edge falls on either side of it
    from cycle to cycle, which reads N + 1 edges in one cycle and N - 1 in the next. The
    boundary is moved by the circular mean of the delay from each reference edge to the next
    output edge, less half an output period, so it lies as far as it can from every edge.
    """
    reference_edges = np.asarray(reference_edges, dtype=float)
    output_edges = np.asarray(output_edges, dtype=float)
    period = float(np.mean(np.diff(reference_edges))) / ratio
    following = np.searchsorted(output_edges, reference_edges)
    if following.size == 0 or np.any(following >= output_edges.size):
        raise MeasurementError("no output edge after a reference edge of the window")
    delays = output_edges[following] - reference_edges
    angle = np.angle(np.mean(np.exp(2j * np.pi * delays / period)))
    return float((np.mod(angle / (2 * np.pi), 1.0) - 0.5) * period)


def ramp(reference_edges, output_edges, ratio, start, stop):
    """The folded ramp of the output edges against the reference.

    Every reference cycle in [START, STOP] must hold exactly RATIO output edges. Each edge's
    delay from its place on the reference grid is averaged over the cycles. Between two
    pulses the free-running ring makes that delay a ramp, and the pulse takes it back. The
    fold is turned so that the step at the pulse falls at its ends, and a line is fitted to
    all but the two edges beside the pulse.

    Returns the walk (ramp over one reference cycle, positive when the ring runs slow), the
    displacement (largest distance of any folded edge from the line) and the folded delays,
    all in seconds.
    """
    reference_edges = np.asarray(reference_edges, dtype=float)
    output_edges = np.asarray(output_edges, dtype=float)
    for name, edges in (("reference", reference_edges), ("output", output_edges)):
        if edges.ndim != 1 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
            raise MeasurementError(f"{name} edges must be finite and strictly increasing")
    if ratio < 4 or ratio != int(ratio):
        raise MeasurementError(f"ratio {ratio} must be a whole number of 4 or more")
    inside = reference_edges[(reference_edges >= start) & (reference_edges <= stop)]
    if inside.size < 3:
        raise MeasurementError(f"{inside.size} reference edges in the window, need 3")

    shift = boundary_shift(inside, output_edges, ratio)
    rows = []
    for first, second in zip(inside[:-1] + shift, inside[1:] + shift):
        edges = output_edges[(output_edges >= first) & (output_edges < second)]
        if edges.size != ratio:
            raise MeasurementError(f"{edges.size} output edges in the reference cycle at "
                                   f"{first:.6g} s, expected {ratio}")
        rows.append(edges - first - np.arange(ratio) * (second - first) / ratio)
    folded = np.mean(rows, axis=0)

    steps = np.diff(np.append(folded, folded[0]))
    pulse = int(np.argmax(np.abs(steps - np.median(steps))))
    turned = np.roll(folded, -(pulse + 1))
    index = np.arange(ratio)
    slope, offset = np.polyfit(index[1:-1], turned[1:-1], 1)
    displacement = float(np.max(np.abs(turned - (offset + slope * index))))
    return {"walk": float(slope * ratio), "displacement": displacement, "folded": folded}


# SETTLING RUN

def code_drift(codes, tail=256):
    """Mean code over the second half of the last TAIL cycles less that over the first half.

    The settling run in the harness is settled only if this stays within a fraction of an LSB.
    """
    codes = np.asarray(codes, dtype=float)
    if codes.ndim != 1 or not np.all(np.isfinite(codes)):
        raise MeasurementError("codes must be a 1-D array of finite numbers")
    if tail < 4 or tail % 2 or codes.size < tail:
        raise MeasurementError(f"need {tail} codes for the settling check, found {codes.size}")
    last = codes[-tail:]
    return float(last[tail // 2:].mean() - last[:tail // 2].mean())


def read_trace(path):
    """Cycle, code and phase error (ps) columns of a harness trace."""
    try:
        lines = pathlib.Path(path).read_text().splitlines()
    except OSError as error:
        raise MeasurementError(f"{path}: cannot read ({error.strerror})") from error
    if not lines:
        raise MeasurementError(f"{path}: empty trace")
    names = lines[0].split(",")
    wanted = ("cycle", "code", "phase_error_ps", "inject_en")
    if any(name not in names for name in wanted):
        raise MeasurementError(f"{path}: the header does not name " + ", ".join(wanted))
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split(",")
        if len(fields) != len(names):
            raise MeasurementError(f"{path}: line {number} has {len(fields)} fields")
        try:
            rows.append([float(fields[names.index(name)]) for name in wanted])
        except ValueError as error:
            raise MeasurementError(f"{path}: line {number}: {error}") from error
    if len(rows) < 2:
        raise MeasurementError(f"{path}: fewer than two cycles")
    data = np.array(rows)
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise MeasurementError(f"{path}: cycles must rise and every value be finite")
    return {name: data[:, index] for index, name in enumerate(wanted)}


# STEP RECOVERY
# A reference step of S moves the error at the next strobe by -S (a later reference finds the
# ring early). Each later pulse then corrects by c(e) - c(e0) beyond the correction that holds
# the walk at the settled error e0.

def model_recovery(correction, settled_ps, steps_ps, pulses):
    """Per-pulse corrections (ps) of the model after each reference step in STEPS_PS.

    CORRECTION(e) is the model's c(e) in ps and SETTLED_PS its settled error. PULSES follow
    each step, and the next step starts from where they left the error. Returns one row a step.
    """
    if pulses < 1 or not len(steps_ps) or not math.isfinite(settled_ps):
        raise MeasurementError("a recovery needs a finite settled error, a step and a pulse")
    held = correction(settled_ps)
    error = settled_ps
    rows = []
    for step in steps_ps:
        if not math.isfinite(step):
            raise MeasurementError(f"step {step} is not finite")
        error -= step
        row = []
        for _ in range(pulses):
            extra = correction(error) - held
            row.append(extra)
            error += extra
        rows.append(row)
    return np.array(rows)


def step_corrections(corrections, first, settled, pulses):
    """The transistor's per-pulse corrections from pulse FIRST on, less the settled correction."""
    corrections = np.asarray(corrections, dtype=float)
    if corrections.ndim != 1 or not np.all(np.isfinite(corrections)):
        raise MeasurementError("corrections must be a 1-D array of finite values")
    if first < 0 or first + pulses > corrections.size:
        raise MeasurementError(f"pulses {first} to {first + pulses - 1} are not in the run")
    return corrections[first:first + pulses] - settled


def step_agreement(transistor, model):
    """Disagreement of two sets of per-pulse corrections, percent of the model's rms.

    100 * rms(transistor - model) / rms(model) over every pulse of every step, taken pulse by
    pulse, so a correction of twice the size reads 100 % and one of the wrong sign 200 %.
    """
    transistor = np.concatenate([np.ravel(np.asarray(values, dtype=float))
                                 for values in transistor])
    model = np.concatenate([np.ravel(np.asarray(values, dtype=float)) for values in model])
    if transistor.size == 0 or transistor.shape != model.shape:
        raise MeasurementError("transistor and model corrections must pair up pulse by pulse")
    if not (np.all(np.isfinite(transistor)) and np.all(np.isfinite(model))):
        raise MeasurementError("corrections must be finite")
    scale = math.sqrt(float(np.mean(model ** 2)))
    if scale == 0:
        raise MeasurementError("the model corrects nothing after the steps")
    return 100 * math.sqrt(float(np.mean((transistor - model) ** 2))) / scale


# START CODE
# A sign integrator with about two cycles of delay dithers around the whole-code boundary
# where the walk meets the correction at the flop's null, so the transistor run starts just
# under that boundary, not at a model's mean level.

def boundary(codes, periods_ps, null_correction_ps, ratio, reference_ps):
    """Fractional code at which the walk equals what a pulse at the flop's null takes back.

    PERIODS_PS are free-running ring periods of the whole core at two CODES, taken as a line
    in code. The walk over a reference cycle is RATIO periods less REFERENCE_PS, positive when
    the ring runs slow, and the pulse at the null corrects NULL_CORRECTION_PS, so codes below
    the boundary hold the error late of the null and read high.
    """
    if len(codes) != 2 or len(periods_ps) != 2 or codes[0] == codes[1]:
        raise MeasurementError("the boundary needs periods at two different codes")
    values = [float(value) for value in (*periods_ps, null_correction_ps, reference_ps)]
    if not all(math.isfinite(value) for value in values) or min(periods_ps) <= 0:
        raise MeasurementError(f"periods {periods_ps} ps and a correction of "
                               f"{null_correction_ps} ps must be finite and the periods positive")
    if ratio < 1 or reference_ps <= 0:
        raise MeasurementError(f"ratio {ratio} and reference period {reference_ps} ps")
    (low, high), (period_low, period_high) = codes, periods_ps
    slope = (period_high - period_low) / (high - low)
    if slope >= 0:
        raise MeasurementError(f"the ring does not speed up from code {low} to {high}: "
                               f"{period_low:.4f} and {period_high:.4f} ps")
    period = (reference_ps - null_correction_ps) / ratio
    return low + (period - period_low) / slope


def entry_code(level, top=1023):
    """The code held for the entry: the whole code nearest the boundary LEVEL.

    The phase flop then reads high where the boundary lies above the held code and low where it
    lies at or below it, which is right wherever LEVEL lies within half an LSB of the true
    boundary.
    """
    if not math.isfinite(level) or not 0.5 <= level <= top + 0.5:
        raise MeasurementError(f"a boundary at code {level} is outside the DAC")
    return min(max(int(math.floor(level + 0.5)), 1), top)


def entry_side(samples, cycles):
    """Start code picked by the entry's last held sample, as the logic picks it.

    SAMPLES are the phase flop's samples from the first strobe of the run; the last of the
    CYCLES held pulses decides: a high sample keeps the held code, a low one takes the code
    under it. Returns +0 or -1.
    """
    samples = np.asarray(samples)
    if samples.ndim != 1 or cycles < 1 or samples.size < cycles:
        raise MeasurementError(f"need {cycles} entry samples, found {samples.size}")
    if not np.all(np.isin(samples[:cycles], (0, 1))):
        raise MeasurementError("samples must be 0 or 1")
    return 0 if samples[cycles - 1] else -1
