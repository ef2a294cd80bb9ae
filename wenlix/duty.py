import numpy as np

from wenlix import measure
from wenlix.measure import MeasurementError

LEAST_SWING = 0.5         # of the supply, below which the output is not switching
LEAST_PERIODS = 3


def mid_swing(time, signal, start, stop, supply, what):
    """TIME and SIGNAL as arrays, and the level halfway between the signal's extremes in
    [START, STOP), which must swing at least LEAST_SWING of SUPPLY. WHAT names the signal in
    errors."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape:
        raise MeasurementError("signal must match the time axis")
    window = (time >= start) & (time < stop)
    if np.count_nonzero(window) < 3:
        raise MeasurementError(f"too few time points in [{start:.4g}, {stop:.4g})")
    low, high = float(signal[window].min()), float(signal[window].max())
    if high - low < LEAST_SWING * supply:
        raise MeasurementError(f"{what} swings {1e3 * (high - low):.0f} mV, "
                               f"less than {LEAST_SWING:g} of the supply")
    return time, signal, (low + high) / 2


def edges(time, signal, start, stop, supply, periods=None):
    """Mid-swing level and the rising crossings that bound the measured periods.

    Mid-swing is halfway between the lowest and highest level in [START, STOP). With PERIODS,
    exactly that many whole periods are taken from the first rising crossing in the window;
    without it, every whole period in the window, at least LEAST_PERIODS of them.
    """
    if periods is not None and (int(periods) != periods or periods < 1):
        raise MeasurementError(f"periods must be a whole number of at least 1, not {periods}")
    time, signal, level = mid_swing(time, signal, start, stop, supply, "output")

    rises = measure.crossings(time, signal, level, "rise")
    rises = rises[(rises >= start) & (rises < stop)]
    need = LEAST_PERIODS if periods is None else int(periods)
    if rises.size < need + 1:
        raise MeasurementError(f"{max(rises.size - 1, 0)} whole periods in the window, "
                               f"need {need}")
    if periods is not None:
        rises = rises[:need + 1]
    return level, rises


def duty_pct(time, signal, start, stop, supply, periods=None):
    """High time over period in percent at mid-swing, over whole periods in [START, STOP).

    Every period runs from one rising crossing to the next and must hold exactly one falling
    crossing. PERIODS is as for edges().
    """
    level, rises = edges(time, signal, start, stop, supply, periods)
    return measure.duty_cycle(np.asarray(time, dtype=float), np.asarray(signal, dtype=float),
                              level, rises[0], rises[-1] + 1e-15)


def node_duty(time, signal, start, stop, supply):
    """High time over period in percent at mid-swing, over the first whole period in
    [START, STOP) of either sense.

    A period may run from a rise or from a fall, so a window of one period and the longer of the
    high and low times always gives a figure.
    """
    time, signal, level = mid_swing(time, signal, start, stop, supply, "node")
    found = []
    for edge in ("rise", "fall"):
        times = measure.crossings(time, signal, level, edge)
        found += [(moment, edge) for moment in times[(times >= start) & (times < stop)]]
    found.sort()
    if len(found) < 3:
        raise MeasurementError(f"no whole period at mid-swing in [{start:.4g}, {stop:.4g})")
    (first, sense), (middle, _), (last, _) = found[:3]
    period = last - first
    high_time = middle - first if sense == "rise" else period - (middle - first)
    return 100.0 * high_time / period


def read_duty(path, node, start, stop, supply, periods=None):
    """Duty of NODE in an ngspice wrdata file, over whole periods in [START, STOP)."""
    waves = measure.read_waves(path)
    if node not in waves:
        raise MeasurementError(f"{path}: no column for {node}")
    return duty_pct(waves["time"], waves[node], start, stop, supply, periods)


def window_means(time, values, start, stop):
    """Mean of each column of VALUES over [START, STOP), read between the samples at both ends.

    VALUES is one signal along TIME or one column a signal.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    single = values.ndim == 1
    values = values[:, None] if single else values
    if values.ndim != 2 or values.shape[0] != time.size:
        raise MeasurementError("values must have one row a time point")
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError(f"window [{start:.4g}, {stop:.4g}) lies outside the run")
    inside = (time > start) & (time < stop)
    ends = np.array([[np.interp(moment, time, column) for column in values.T]
                     for moment in (start, stop)])
    points = np.concatenate([[start], time[inside], [stop]])
    samples = np.vstack([ends[:1], values[inside], ends[1:]])
    means = np.trapezoid(samples, points, axis=0) / (stop - start)
    return float(means[0]) if single else means


def spread(values):
    """Mean, sample sigma, mean less and plus three sigma of the seeds' duty cycles."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 2 or not np.all(np.isfinite(values)):
        raise MeasurementError("spread needs two finite values or more")
    mean = float(values.mean())
    sigma = float(values.std(ddof=1))
    return {"mean": mean, "sigma": sigma, "low": mean - 3 * sigma, "high": mean + 3 * sigma}


def worst(values, centre=50.0):
    """Index of the value furthest from CENTRE; the first of equals."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise MeasurementError("no values")
    return int(np.argmax(np.abs(values - centre)))
