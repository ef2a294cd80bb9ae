import numpy as np

from wenlix import measure
from wenlix.measure import MeasurementError

LEAST_SWING = 0.5         # of the supply, below which the output is not switching
LEAST_PERIODS = 3


def duty_pct(time, signal, start, stop, supply):
    """High time over period in percent at mid-swing, over the whole periods in [START, STOP).

    Mid-swing is halfway between the lowest and highest level in the window. Every period runs
    from one rising crossing to the next and must hold exactly one falling crossing.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape:
        raise MeasurementError("signal must match the time axis")
    window = (time >= start) & (time < stop)
    if np.count_nonzero(window) < 3:
        raise MeasurementError(f"too few time points in [{start:.4g}, {stop:.4g})")
    low, high = float(signal[window].min()), float(signal[window].max())
    if high - low < LEAST_SWING * supply:
        raise MeasurementError(f"output swings {1e3 * (high - low):.0f} mV, "
                               f"less than {LEAST_SWING:g} of the supply")
    level = (low + high) / 2

    rises = measure.crossings(time, signal, level, "rise")
    rises = rises[(rises >= start) & (rises < stop)]
    if rises.size < LEAST_PERIODS + 1:
        raise MeasurementError(f"{max(rises.size - 1, 0)} whole periods in the window, "
                               f"need {LEAST_PERIODS}")
    return measure.duty_cycle(time, signal, level, rises[0], rises[-1] + 1e-15)


def read_duty(path, node, start, stop, supply):
    """Duty of NODE in an ngspice wrdata file, over the whole periods in [START, STOP)."""
    waves = measure.read_waves(path)
    if node not in waves:
        raise MeasurementError(f"{path}: no column for {node}")
    return duty_pct(waves["time"], waves[node], start, stop, supply)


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
