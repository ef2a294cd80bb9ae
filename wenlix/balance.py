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

    rows = []
    for first, second in zip(inside[:-1], inside[1:]):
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
