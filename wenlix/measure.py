import math
import pathlib

import numpy as np

SPUR_FLOOR_DBC = -200.0
SETTLE_TAIL = 16


class MeasurementError(ValueError):
    pass


# WAVEFORM FILES

def read_waves(path, scale="time"):
    """Columns of an ngspice wrdata file (wr_singlescale, wr_vecnames) by name.

    Every column is keyed by its header name and, for a node voltage, also by
    the bare node name (v(ring0) and ring0).
    """
    path = pathlib.Path(path)
    try:
        lines = [line for line in path.read_text().splitlines() if line.strip()]
    except OSError as error:
        raise MeasurementError(f"{path}: cannot read ({error.strerror})") from error
    if not lines:
        raise MeasurementError(f"{path}: empty file")

    names = lines[0].split()
    if names[0] != scale or len(set(names)) != len(names):
        raise MeasurementError(f"{path}: header must name {scale} and then distinct vectors, "
                               f"found {lines[0].strip()!r}")
    if len(lines) < 3:
        raise MeasurementError(f"{path}: fewer than two time points")
    try:
        data = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as error:
        raise MeasurementError(f"{path}: {error}") from error
    if data.shape[1] != len(names):
        raise MeasurementError(f"{path}: {len(names)} names in the header "
                               f"but {data.shape[1]} columns of data")
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: non-finite value in the data")
    if not np.all(np.diff(data[:, 0]) > 0):
        row = int(np.argmax(np.diff(data[:, 0]) <= 0)) + 2
        raise MeasurementError(f"{path}: {scale} does not increase at data row {row}")

    waves = {name: data[:, column] for column, name in enumerate(names)}
    for column, name in enumerate(names):
        if name.startswith("v(") and name.endswith(")"):
            node = name[2:-1]
            if node in waves:
                raise MeasurementError(f"{path}: {node} names two columns")
            waves[node] = data[:, column]
    return waves


# INPUT CHECKS

def _edges(edges, name):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)):
        raise MeasurementError(f"{name} must be a 1-D array of finite times")
    if np.any(np.diff(edges) <= 0):
        raise MeasurementError(f"{name} must be strictly increasing")
    return edges


def _window(edges, start, stop):
    if start is not None and stop is not None and not stop > start:
        raise MeasurementError(f"empty window [{start}, {stop})")
    keep = np.ones(edges.size, dtype=bool)
    if start is not None:
        keep &= edges >= start
    if stop is not None:
        keep &= edges < stop
    return edges[keep]


# EDGES AND TIMING

def crossings(t, v, level, edge):
    """Times where V crosses LEVEL on a 'rise' or 'fall' edge, interpolated linearly."""
    t = _edges(t, "time")
    v = np.asarray(v, dtype=float)
    if v.shape != t.shape or not np.all(np.isfinite(v)):
        raise MeasurementError("signal must be finite and match the time axis")
    if edge not in ("rise", "fall"):
        raise MeasurementError(f"edge must be 'rise' or 'fall', not {edge!r}")

    above = v >= level
    if edge == "rise":
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def frequency(t, v, level, start=None, stop=None):
    """Mean frequency from the rising crossings in [START, STOP)."""
    rises = _window(crossings(t, v, level, "rise"), start, stop)
    if rises.size < 3:
        raise MeasurementError(f"{rises.size} rising crossings in the window, need 3")
    return (rises.size - 1) / (rises[-1] - rises[0])


def duty_cycle(t, v, level, start, stop):
    """High time over period in percent, over the whole periods in [START, STOP)."""
    rises = _window(crossings(t, v, level, "rise"), start, stop)
    falls = crossings(t, v, level, "fall")
    if rises.size < 2:
        raise MeasurementError("no whole period in the window")

    first = np.searchsorted(falls, rises[:-1])
    count = np.searchsorted(falls, rises[1:]) - first
    if np.any(count != 1):
        raise MeasurementError("a period in the window does not hold exactly one falling edge")
    high = falls[first] - rises[:-1]
    return 100.0 * high.sum() / (rises[-1] - rises[0])


def delays(reference_edges, output_edges):
    """Time from each reference edge to the next output edge (at or after it)."""
    reference_edges = _edges(reference_edges, "reference edges")
    output_edges = _edges(output_edges, "output edges")
    if reference_edges.size == 0:
        raise MeasurementError("no reference edges")

    after = np.searchsorted(output_edges, reference_edges)
    if after[-1] == output_edges.size:
        missing = reference_edges[after == output_edges.size][0]
        raise MeasurementError(f"no output edge after the reference edge at {missing:.6g} s")
    return output_edges[after] - reference_edges


def _unwrap(values, period):
    # Fold onto one period around the circular mean, so a lock point that sits on
    # the reference edge reads as a small spread rather than a whole period.
    centre = np.angle(np.mean(np.exp(2j * np.pi * values / period))) * period / (2 * np.pi)
    return values - period * np.round((values - centre) / period)


def hold_error(reference_edges, output_edges, start, stop):
    """Peak-to-peak delay in seconds over the reference edges in [START, STOP)."""
    reference_edges = _edges(reference_edges, "reference edges")
    output_edges = _edges(output_edges, "output edges")
    inside = _window(reference_edges, start, stop)
    if inside.size < 2:
        raise MeasurementError(f"{inside.size} reference edges in the window, need 2")
    outputs = _window(output_edges, start, stop)
    if outputs.size < 2:
        raise MeasurementError("fewer than two output edges in the window")

    period = (outputs[-1] - outputs[0]) / (outputs.size - 1)
    spread = _unwrap(delays(inside, output_edges), period)
    return float(spread.max() - spread.min())


def count_error(output_edges, start, stop, expected):
    """Output edges in [START, STOP) less EXPECTED."""
    if expected != int(expected):
        raise MeasurementError(f"expected count {expected} is not a whole number")
    edges = _window(_edges(output_edges, "output edges"), start, stop)
    return edges.size - int(expected)


def spur_dbc(output_edges, fref, start, stop):
    """Reference spur in dBc from the output edge times in [START, STOP).

    A straight line (the ideal period) and a sinusoid at FREF are fitted together
    to the edge times. The sinusoid's amplitude A in seconds gives the phase
    modulation 2*pi*f0*A, so the narrowband spur is 20*log10(pi*f0*A), with f0 the
    mean output frequency. The window should hold whole reference cycles. When A
    is below 1e-18 s there is nothing to measure and the floor of -200 dBc is
    returned.
    """
    edges = _window(_edges(output_edges, "output edges"), start, stop)
    if fref <= 0:
        raise MeasurementError(f"reference frequency {fref} is not positive")
    if edges.size < 8 or (edges[-1] - edges[0]) * fref < 2:
        raise MeasurementError("the window must hold at least two reference cycles of edges")

    period, (amplitude,) = harmonic_amplitudes(edges, fref, 1)
    if amplitude < 1e-18:
        return SPUR_FLOOR_DBC
    return 20 * math.log10(math.pi * amplitude / period)


def harmonic_amplitudes(edges, fref, count):
    """Output period and the amplitude in seconds of the tone at each of COUNT multiples of FREF.

    The line and the tones are fitted jointly, because a sinusoid over whole cycles still leaks
    into a separately fitted slope and biases the amplitude low.
    """
    index = np.arange(edges.size) - (edges.size - 1) / 2
    columns = [np.ones(edges.size), index]
    for harmonic in range(1, count + 1):
        angle = 2 * np.pi * harmonic * fref * edges
        columns += [np.cos(angle), np.sin(angle)]
    solution, *_ = np.linalg.lstsq(np.column_stack(columns), edges - edges.mean(), rcond=None)
    return float(solution[1]), [math.hypot(cosine, sine)
                                for cosine, sine in zip(solution[2::2], solution[3::2])]


def settling_cycle(delays, tolerance):
    """First cycle from which every delay stays within TOLERANCE of the mean of the last 16."""
    delays = np.asarray(delays, dtype=float)
    if delays.ndim != 1 or delays.size < SETTLE_TAIL or not np.all(np.isfinite(delays)):
        raise MeasurementError(f"need at least {SETTLE_TAIL} finite delays")

    final = delays[-SETTLE_TAIL:].mean()
    outside = np.flatnonzero(np.abs(delays - final) > tolerance)
    first = int(outside[-1]) + 1 if outside.size else 0
    # The averaged tail must itself be settled, or the final value means nothing.
    if first > delays.size - SETTLE_TAIL:
        raise MeasurementError(f"delays never settle within {tolerance:.3g}")
    return first


def worst(values, sense):
    """The largest ('max') or smallest ('min') value and its index."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasurementError("need a non-empty list of finite values")
    if sense == "max":
        index = int(np.argmax(values))
    elif sense == "min":
        index = int(np.argmin(values))
    else:
        raise MeasurementError(f"sense must be 'max' or 'min', not {sense!r}")
    return float(values[index]), index
