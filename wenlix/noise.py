import math

import numpy as np

FREF_HZ = 250e6
F0_HZ = 8e9
START_HZ = 10e3
STOP_HZ = 125e6
POINTS = 4001
ALIASES = 40

# A plain crystal oscillator at 250 MHz: a -150 dBc/Hz floor, and close-in noise that rises
# at 30 dB a decade below 30 kHz, which puts it near -136 dBc/Hz at 10 kHz.
REFERENCE_FLOOR_DBC = -150.0
REFERENCE_CORNER_HZ = 30e3

# The pulse generator's path from ref to the pulse centre is five gates of about one ring stage
# delay each. Its devices have 2 to 12 fins against the ring stage's 240 and drive roughly a
# tenth of a ring node's capacitance, and a gate's timing variance per unit delay goes as
# kT/C, so each unit of its delay is taken as ten times as noisy as the ring's.
PULSE_GATES = 5
PULSE_NOISE_SCALE = 10.0

# The DAC code is the integrator's top ten bits. Its rounding error is taken as white, 1/12
# LSB^2 a reference cycle, which overstates it while the code rests on one value.
QUANTIZATION_LSB2 = 1 / 12


class NoiseError(ValueError):
    pass


def _positive(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError) as error:
        raise NoiseError(f"{name} is not a number: {value!r}") from error
    if not math.isfinite(number) or number <= 0:
        raise NoiseError(f"{name} must be positive and finite, not {value!r}")
    return number


def _nonnegative(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError) as error:
        raise NoiseError(f"{name} is not a number: {value!r}") from error
    if not math.isfinite(number) or number < 0:
        raise NoiseError(f"{name} must be zero or more and finite, not {value!r}")
    return number


def _inputs(values, keys, name):
    if not isinstance(values, dict):
        raise NoiseError(f"the {name} inputs are not a table")
    missing = [key for key in keys if key not in values]
    if missing:
        raise NoiseError(f"the {name} inputs lack " + ", ".join(missing))
    return {key: _nonnegative(values[key], f"{name} {key}") for key in keys}


def check_beta(beta):
    try:
        beta = float(beta)
    except (TypeError, ValueError) as error:
        raise NoiseError(f"beta is not a number: {beta!r}") from error
    if not (math.isfinite(beta) and 0 < beta < 2):
        raise NoiseError(f"an injection slope beta of {beta!r} is outside (0, 2), where the "
                         "realignment converges")
    return beta


# TRANSFER FUNCTIONS
# After each pulse the phase error is (1 - beta) times the error before it, so the ring's
# phase just before a pulse follows the reference's through
#
#     G(z) = beta / (z - (1 - beta)),  z = exp(j 2 pi f / fref),
#
# and its own free-running phase through 1 - G(z) = (z - 1) / (z - (1 - beta)).

def unit_delay(frequency, fref=FREF_HZ):
    return np.exp(2j * np.pi * np.asarray(frequency, float) / fref)


def transfer(frequency, beta, fref=FREF_HZ):
    beta = check_beta(beta)
    return beta / (unit_delay(frequency, fref) - (1 - beta))


def hold(frequency, fref=FREF_HZ):
    """(1 - 1/z) / (j 2 pi f / fref), the step that a pulse leaves in continuous time."""
    frequency = np.asarray(frequency, float)
    return np.exp(-1j * np.pi * frequency / fref) * np.sinc(frequency / fref)


def pulse_path(frequency, beta, fref=FREF_HZ):
    """z G(z) hold(f): from a phase sampled at each pulse to the ring's continuous phase."""
    return unit_delay(frequency, fref) * transfer(frequency, beta, fref) * hold(frequency, fref)


def ring_output(spectrum, frequency, beta, fref=FREF_HZ, aliases=ALIASES):
    """Output phase noise of a ring-side source with free-running phase spectrum SPECTRUM(f).

    Between pulses the ring's phase runs freely, and each pulse removes beta times the error
    it samples. In continuous time the source reaches the output as

        |1 - P(f)|^2 S(f) + |P(f)|^2 sum over m != 0 of S(f - m fref),  P = z G hold,

    the second term being what the sampling folds down from around each harmonic.
    """
    frequency = np.asarray(frequency, float)
    path = pulse_path(frequency, beta, fref)
    folded = sum(spectrum(np.abs(frequency - m * fref)) for m in range(-aliases, aliases + 1)
                 if m != 0)
    return np.abs(1 - path) ** 2 * spectrum(frequency) + np.abs(path) ** 2 * folded


# SOURCES
# Every spectrum here is single sided, S_phi(f) in rad^2/Hz, with L(f) = S_phi(f) / 2.

def reference_spectrum(frequency, floor_dbc=REFERENCE_FLOOR_DBC, corner_hz=REFERENCE_CORNER_HZ):
    """S_phi of the reference itself at fref."""
    frequency = np.asarray(frequency, float)
    return 2 * 10 ** (floor_dbc / 10) * (1 + (corner_hz / frequency) ** 3)


def ring_spectrum(a, a3):
    """S_phi(f) of the free-running ring, L(f) = a / f^2 + a3 / f^3."""
    a = _nonnegative(a, "ring a")
    a3 = _nonnegative(a3, "ring a3")

    def spectrum(frequency):
        frequency = np.asarray(frequency, float)
        return 2 * (a / frequency ** 2 + a3 / frequency ** 3)
    return spectrum


def pulse_timing_spectrum(frequency, diffusion, flicker, ring_period, fref=FREF_HZ):
    """S of the pulse centre's timing (s^2/Hz), from the ring's own timing coefficients.

    The ring's diffusion D gives a variance of D t over a delay t, and its flicker F a
    fractional delay noise F / f, so a path of delay t_p sampled once a reference cycle has
    2 D t_p / fref of white timing noise and t_p^2 F / f of flicker, each times the scale.
    """
    frequency = np.asarray(frequency, float)
    delay = PULSE_GATES * ring_period / 6
    white = PULSE_NOISE_SCALE * diffusion * delay * 2 / fref
    return white + PULSE_NOISE_SCALE * delay ** 2 * flicker / frequency


def code_spectrum(frequency, gain, loop, fref=FREF_HZ):
    """One-sided spectrum (LSB^2/Hz) of the DAC code over one reference cycle a sample.

    The flop's sign at balance is a unit-variance sequence, the integrator adds GAIN LSB of
    it a cycle, and the loop takes LOOP = 2 pi f_bw / fref of the code's error back each cycle:
    c[k+1] = (1 - LOOP) c[k] + GAIN s[k]. The code's rounding adds QUANTIZATION_LSB2.
    """
    if not 0 < loop < 1:
        raise NoiseError(f"a tracking loop gain of {loop:.4f} a cycle is outside (0, 1)")
    z = unit_delay(frequency, fref)
    dither = gain ** 2 / np.abs(1 - (1 - loop) / z) ** 2
    return 2 / fref * (dither + QUANTIZATION_LSB2)


def code_phase_spectrum(lsb_hz, gain, loop, fref=FREF_HZ):
    """S_phi(f) of the free-running ring moved by the code, held over each reference cycle."""
    def spectrum(frequency):
        frequency = np.asarray(frequency, float)
        held = code_spectrum(frequency, gain, loop, fref) * np.sinc(frequency / fref) ** 2
        return lsb_hz ** 2 * held / frequency ** 2
    return spectrum


# INTEGRATION

def frequencies(start=START_HZ, stop=STOP_HZ, points=POINTS):
    return np.geomspace(start, stop, points)


def integrate(frequency, level):
    """The integral of L(f) df over the given points, linear in L, trapezoidal in log f."""
    frequency = np.asarray(frequency, float)
    level = np.asarray(level, float)
    if frequency.ndim != 1 or frequency.size < 2 or level.shape != frequency.shape:
        raise NoiseError("L(f) needs two points or more on a matching frequency axis")
    if not (np.all(np.isfinite(level)) and np.all(level >= 0)):
        raise NoiseError("L(f) must be finite and not negative")
    if not np.all(np.diff(frequency) > 0) or frequency[0] <= 0:
        raise NoiseError("the frequency axis must be positive and rising")
    return float(np.trapezoid(level * frequency, np.log(frequency)))


def jitter_ps(frequency, level, f0=F0_HZ):
    """Integrated rms jitter (ps) of L(f), linear, at a carrier F0."""
    return math.sqrt(2 * integrate(frequency, level)) / (2 * math.pi * _positive(f0, "f0")) * 1e12


def jitter_from_dbc(frequency, level_dbc, f0=F0_HZ):
    return jitter_ps(frequency, 10 ** (np.asarray(level_dbc, float) / 10), f0)


# WHOLE MODEL

def output_levels(beta, ratio, ring, pulse, tracking, frequency=None, fref=FREF_HZ):
    """L(f) of each source at the output, at N = RATIO times FREF.

    RING holds a and a3 of L_ring at the output frequency and the timing coefficients
    diffusion and flicker with the ring's period; PULSE is true to include the pulse
    generator; TRACKING holds gain (LSB a cycle), loop (2 pi f_bw / fref) and lsb_hz.
    """
    beta = check_beta(beta)
    ratio = _positive(ratio, "ratio")
    ring = _inputs(ring, ("a", "a3", "diffusion", "flicker", "period"), "ring")
    tracking = _inputs(tracking, ("gain", "loop", "lsb_hz"), "tracking")
    frequency = frequencies() if frequency is None else np.asarray(frequency, float)
    f0 = ratio * fref
    path = np.abs(pulse_path(frequency, beta, fref)) ** 2
    levels = {"reference": ratio ** 2 * path * reference_spectrum(frequency) / 2}
    if pulse:
        timing = pulse_timing_spectrum(frequency, ring["diffusion"], ring["flicker"],
                                       ring["period"], fref)
        levels["pulse_generator"] = (2 * np.pi * f0) ** 2 * path * timing / 2
    levels["ring"] = ring_output(ring_spectrum(ring["a"], ring["a3"]), frequency, beta, fref) / 2
    levels["tracking"] = ring_output(code_phase_spectrum(tracking["lsb_hz"], tracking["gain"],
                                                         tracking["loop"], fref),
                                     frequency, beta, fref) / 2
    return frequency, levels


def jitter_by_source(beta, ratio, ring, tracking, pulse=True, fref=FREF_HZ):
    frequency, levels = output_levels(beta, ratio, ring, pulse, tracking, fref=fref)
    f0 = ratio * fref
    each = {name: jitter_ps(frequency, level, f0) for name, level in levels.items()}
    each["total"] = jitter_ps(frequency, sum(levels.values()), f0)
    return each


REFERENCE_SIDE = ("reference", "pulse_generator")
RING_SIDE = ("ring",)


def side_jitter(beta, ratio, ring, tracking, fref=FREF_HZ):
    each = jitter_by_source(beta, ratio, ring, tracking, fref=fref)
    reference = math.sqrt(sum(each[name] ** 2 for name in REFERENCE_SIDE))
    own = math.sqrt(sum(each[name] ** 2 for name in RING_SIDE))
    return reference, own


def crossing_beta(ratio, ring, tracking, low=0.02, high=1.98, fref=FREF_HZ, steps=16):
    """The beta at which the reference side's jitter equals the ring's, or None.

    A larger beta widens the band in which the reference passes and the ring is held, so the
    reference side rises and the ring falls with it. Sixteen halvings leave it within 3e-5.
    """
    def excess(beta):
        reference, own = side_jitter(beta, ratio, ring, tracking, fref)
        return reference - own

    below, above = excess(low), excess(high)
    if below > 0 or above < 0:
        return None
    for _ in range(steps):
        middle = (low + high) / 2
        if excess(middle) < 0:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def ring_walk_ps(diffusion, flicker, fref=FREF_HZ, start=START_HZ):
    """Free-running timing spread (ps) of the ring over one reference cycle.

    The flicker part is the rms change of a fractional delay noise F / f over one cycle,
    counted from START.
    """
    tref = 1 / fref
    white = diffusion * tref
    drift = flicker * tref ** 2 * math.log(fref / start)
    return math.sqrt(white + drift) * 1e12


# TRACKING LOOP

def tracking_terms(params, shift, band, code, sampler_sigma_ps, walk_ps):
    """Gain, loop and lsb_hz of the tracking loop at BAND and CODE.

    The bandwidth is fit.bandwidths' at gain SHIFT, with the sign detector linearised by the
    given sampler noise and ring walk in place of the plant file's own values.
    """
    from wenlix import fit

    noisy = dict(params, sampler_sigma_ps=_nonnegative(sampler_sigma_ps, "sampler noise"),
                 ring_walk_ps=_nonnegative(walk_ps, "ring walk"))
    bandwidth, table = fit.bandwidths(noisy, shift)
    lsb_hz = np.gradient(table, axis=1)
    fref = float(params["fref_hz"])
    return {"gain": 2.0 ** -(4 + shift), "loop": 2 * math.pi * float(bandwidth[band, code]) / fref,
            "lsb_hz": float(lsb_hz[band, code]), "bandwidth_hz": float(bandwidth[band, code])}
