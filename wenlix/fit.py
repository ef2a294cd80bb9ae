import math

import numpy as np

from wenlix import model

FREF_HZ = 250e6
RATIOS = (16, 32)
BANDWIDTH_LIMIT_HZ = 2e6
SHIFTS = range(8)

# Slips and wrong-crossing captures rest on the zeros between the measured points, so no
# stretch of the period may go unmeasured.
MAX_GAP = 1 / 5
SLOPE_SPAN_PS = 5.0


class FitError(ValueError):
    pass


# PARAMETERS FROM THE BENCHES

def _floats(values, name):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise FitError(f"{name} is not numeric: {error}") from error
    if array.size == 0 or not np.all(np.isfinite(array)):
        raise FitError(f"{name} is empty or not finite")
    return array


def fold_curve(injection):
    """The measured points folded into one period around the wanted crossing, sorted."""
    period = float(injection["period_ps"])
    errors = _floats(injection["error_ps"], "error_ps")
    corrections = _floats(injection["correction_ps"], "correction_ps")
    samples = _floats(injection["sample"], "sample")
    crossings = (_floats(injection["crossing"], "crossing") if "crossing" in injection
                 else np.full(errors.shape, np.nan))
    if not (errors.shape == corrections.shape == samples.shape == crossings.shape):
        raise FitError("the correction curve's lists differ in length")
    folded = (errors + period / 2) % period - period / 2
    kept = {}
    for error, correction, sample, crossing in zip(folded, corrections, samples, crossings):
        kept.setdefault(round(float(error), 6), (float(correction), int(sample), crossing))
    errors = sorted(kept)
    gaps = [high - low for low, high in zip(errors, errors[1:])] + [errors[0] + period - errors[-1]]
    if max(gaps) > MAX_GAP * period:
        raise FitError(f"the correction curve leaves {max(gaps):.1f} ps of its "
                       f"{period:.1f} ps period unmeasured, more than {MAX_GAP:.3f} of it")
    return period, errors, [kept[e][0] for e in errors], [kept[e][1] for e in errors], [
        kept[e][2] for e in errors]


def crossing_window(errors, crossings, period):
    """Where the crossing flop reads high around the wanted crossing, ps.

    Without a measured crossing column the ideal three-phase window, T/3 after the wanted
    crossing to T/6 before it, is used.
    """
    if all(math.isnan(value) for value in crossings):
        return -period / 3, period / 6, False
    high = [bool(value > 0.5) for value in crossings]
    nearest = min(range(len(errors)), key=lambda index: abs(errors[index]))
    if not high[nearest]:
        raise FitError("the crossing flop reads low at the wanted crossing")
    low_index = nearest
    while low_index > 0 and high[low_index - 1]:
        low_index -= 1
    high_index = nearest
    while high_index < len(errors) - 1 and high[high_index + 1]:
        high_index += 1
    if low_index == 0 or high_index == len(errors) - 1:
        raise FitError("the crossing flop's window reaches the end of the sweep")
    low = (errors[low_index - 1] + errors[low_index]) / 2
    high_edge = (errors[high_index] + errors[high_index + 1]) / 2
    return low, high_edge, True


def fit(table, injection, corner, source, sampler_sigma_ps, ring_walk_ps, width=3,
        fref_hz=FREF_HZ):
    """Plant parameters from a ring table and a correction curve measured at one corner.

    TABLE is what wenlix.tuning.ring_table returns and INJECTION what
    wenlix.injection.correction_curve returns. The sampler noise and the ring's walk are
    given, because no bench measures them yet; SOURCE must say where they come from.
    """
    try:
        return _fit(table, injection, corner, source, sampler_sigma_ps, ring_walk_ps, width,
                    fref_hz)
    except KeyError as error:
        raise FitError(f"missing measurement {error}") from error


def _fit(table, injection, corner, source, sampler_sigma_ps, ring_walk_ps, width, fref_hz):
    codes = [int(code) for code in table["codes"]]
    band_hz = _floats(table["band_hz"], "band_hz")
    if band_hz.shape != (model.BANDS, len(codes)):
        raise FitError(f"band_hz has shape {band_hz.shape}, not {(model.BANDS, len(codes))}")
    period, errors, corrections, samples, crossings = fold_curve(injection)
    if "crossing_low_ps" in injection and "crossing_high_ps" in injection:
        low, high = float(injection["crossing_low_ps"]), float(injection["crossing_high_ps"])
        measured = True
    else:
        low, high, measured = crossing_window(errors, crossings, period)
    if not measured:
        source += "; crossing window ideal (T/3 after to T/6 before the wanted crossing)"
    params = {
        "corner": corner, "source": source, "fref_hz": float(fref_hz),
        "codes": codes, "band_hz": band_hz.tolist(), "width": int(width),
        "injection": {"period_ps": period, "error_ps": errors, "correction_ps": corrections,
                      "sample": samples},
        "null_ps": float(injection["null_ps"]),
        "crossing_low_ps": float(low), "crossing_high_ps": float(high),
        "sampler_sigma_ps": float(sampler_sigma_ps), "ring_walk_ps": float(ring_walk_ps),
    }
    try:
        model.check(params)
    except model.ParameterError as error:
        raise FitError(str(error)) from error
    return params


def operating_point(table, target_hz):
    """The band whose span holds TARGET_HZ nearest its middle, and the code there."""
    codes = np.asarray(table["codes"], float)
    best = None
    for band, row in enumerate(np.asarray(table["band_hz"], float)):
        if not row[0] <= target_hz <= row[-1]:
            continue
        code = float(np.interp(target_hz, row, codes))
        distance = abs(code - 511.5)
        if best is None or distance < best[0]:
            best = (distance, band, int(round(code)))
    if best is None:
        raise FitError(f"no band reaches {target_hz / 1e9:.4f} GHz")
    return best[1], best[2]


# TRACKING BANDWIDTH

def stable_zeros(params):
    """Errors (ps) where the folded curve falls through zero, the wrong crossing's included."""
    injection = params["injection"]
    period = injection["period_ps"]
    errors = injection["error_ps"] + [injection["error_ps"][0] + period]
    corrections = injection["correction_ps"] + [injection["correction_ps"][0]]
    zeros = []
    for index in range(len(errors) - 1):
        before, after = corrections[index], corrections[index + 1]
        if before > 0 >= after:
            share = before / (before - after)
            zeros.append(model.wrap(errors[index] + share * (errors[index + 1] - errors[index]),
                                    period))
    return zeros


def injection_slope(params):
    """beta, the least-squares slope -dc/de within SLOPE_SPAN_PS of the wanted crossing's zero."""
    injection = params["injection"]
    period = injection["period_ps"]
    wanted = [zero for zero in stable_zeros(params) if abs(zero) < period / 4]
    if not wanted:
        raise FitError("the correction curve has no stable zero near the wanted crossing")
    zero = min(wanted, key=abs)
    points = [(error, correction) for error, correction
              in zip(injection["error_ps"], injection["correction_ps"])
              if abs(error - zero) <= SLOPE_SPAN_PS]
    if len(points) < 2:
        raise FitError(f"fewer than two points within {SLOPE_SPAN_PS} ps of the zero")
    errors, corrections = np.array(points).T
    return -float(np.polyfit(errors, corrections, 1)[0])


def loop_noise(params):
    """beta and the noise sigma at the strobe (s) that the sign detector is linearised with."""
    beta = injection_slope(params)
    if not 0 < beta < 2:
        raise FitError(f"an injection slope of {beta:.3f} does not converge")
    sigma = 1e-12 * math.sqrt(params["sampler_sigma_ps"] ** 2
                              + params["ring_walk_ps"] ** 2 / (beta * (2 - beta)))
    if sigma <= 0:
        raise FitError("a sign detector without noise has no small-signal gain")
    return beta, sigma


def bandwidths(params, shift):
    """Small-signal bandwidth of the tracking loop at every band and code, Hz (16 x 1024).

    Injection holds the phase error at the strobe at e = -Tref * df / (f * beta) for a ring
    df off N * fref. The sign detector, linearised with the Gaussian noise at the strobe,
    reads E[sample] = sqrt(2 / pi) * e / sigma, where

        sigma^2 = sampler_sigma^2 + ring_walk^2 / (beta * (2 - beta))

    adds the ring's walk as it stands after the injection's first-order filter. The
    integrator steps g = 2^-(4 + shift) LSB a cycle and one LSB moves the ring by K Hz
    (the table's local slope), so df shrinks by a = g * sqrt(2 / pi) * K * Tref /
    (sigma * f * beta) a cycle, a first-order loop with

        f_bw = a * fref / (2 * pi) = g * sqrt(2 / pi) * K / (2 * pi * sigma * f * beta).

    The bang-bang limit cycle of the one-LSB steps is left out. beta is taken from the
    curve measured at the operating point and used at every band.
    """
    beta, sigma = loop_noise(params)
    table = np.asarray(model.frequency_table(params))
    lsb_hz = np.gradient(table, axis=1)
    step = 2.0 ** -(4 + shift)
    return step * math.sqrt(2 / math.pi) * lsb_hz / (2 * math.pi * sigma * table * beta), table


def bandwidth_hz(params, shift, band, code):
    return float(bandwidths(params, shift)[0][band, code])


def worst_bandwidth(params, shift):
    """The largest bandwidth over every band and code that a ratio of 16 to 32 can lock at.

    Returns (Hz, band, code).
    """
    values, table = bandwidths(params, shift)
    reach = (table >= RATIOS[0] * params["fref_hz"]) & (table <= RATIOS[1] * params["fref_hz"])
    if not reach.any():
        raise FitError("no band reaches the lock range")
    values = np.where(reach, values, -np.inf)
    band, code = np.unravel_index(int(np.argmax(values)), values.shape)
    return float(values[band, code]), int(band), int(code)


def gain_shift_clamp(params, limit_hz=BANDWIDTH_LIMIT_HZ):
    """The least gain shift (the largest gain) that keeps every band at or below LIMIT_HZ."""
    for shift in SHIFTS:
        if worst_bandwidth(params, shift)[0] <= limit_hz:
            return shift
    raise FitError(f"no gain shift keeps the bandwidth at or below {limit_hz / 1e6:.2f} MHz")


# MEASUREMENT AT A CORNER
# No sampler or ring noise bench exists yet, so the plant's noise is set from the budgets of
# the Wenlix architecture (Budgets): a third of the flop's 1 ps three-sigma null spread for the
# sampler, and the ring's 1.5 ps share of the jitter as its walk a reference cycle.
SAMPLER_SIGMA_PS = 0.33
RING_WALK_PS = 1.5
NOISE_SOURCE = ("sampler noise 0.33 ps and ring walk 1.5 ps a reference cycle are budget "
                "values, not measured")
WIDTH = 3
RATIO = 32


def measure_table(folder, codes=(0, 256, 512, 768, 1023), steps=50):
    from wenlix import tuning

    return tuning.ring_table(folder, codes=codes, steps_per_cycle=steps)


def measure_curve(folder, table, steps=100, **options):
    """The correction curve at the operating point, RATIO * fref; the curve, band and code."""
    from wenlix import injection

    band, code = operating_point(table, RATIO * FREF_HZ)
    curve = injection.correction_curve(folder, band, code, width=WIDTH, ratio=RATIO,
                                       steps_per_cycle=steps, **options)
    return curve, band, code
