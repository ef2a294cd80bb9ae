import bisect
import functools
import json
import math
import pathlib

import numpy as np
from scipy.interpolate import PchipInterpolator

CODES = 1024
BANDS = 16
NOISE_BLOCK = 4096


class ParameterError(ValueError):
    pass


# PARAMETERS

def load(path):
    """The plant parameters in the JSON file PATH, checked."""
    path = pathlib.Path(path)
    try:
        params = json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise ParameterError(f"{path}: {error}") from error
    check(params)
    return params


def _number(params, key, positive=False):
    value = params.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ParameterError(f"{key} must be a finite number, not {value!r}")
    if positive and value <= 0:
        raise ParameterError(f"{key} must be positive, not {value!r}")
    return float(value)


def _numbers(values, key, length=None):
    if not isinstance(values, list) or not values:
        raise ParameterError(f"{key} must be a list of numbers")
    if length is not None and len(values) != length:
        raise ParameterError(f"{key} has {len(values)} entries, not {length}")
    for value in values:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ParameterError(f"{key} holds {value!r}, not a finite number")
    return [float(value) for value in values]


def check(params):
    """Raise ParameterError unless PARAMS has every key in a usable form."""
    if not isinstance(params, dict):
        raise ParameterError("the parameters must be one JSON object")
    for key in ("corner", "source"):
        if not isinstance(params.get(key), str) or not params[key]:
            raise ParameterError(f"{key} must be a non-empty string")
    _number(params, "fref_hz", positive=True)
    for key in ("null_ps", "crossing_low_ps", "crossing_high_ps"):
        _number(params, key)
    for key in ("sampler_sigma_ps", "ring_walk_ps"):
        if _number(params, key) < 0:
            raise ParameterError(f"{key} must not be negative")
    if not isinstance(params.get("width"), int) or not 0 <= params["width"] <= 3:
        raise ParameterError("width must be a pulse width setting of 0 to 3")

    codes = _numbers(params.get("codes"), "codes")
    if len(codes) < 2 or codes[0] != 0 or codes[-1] != CODES - 1 or any(
            low >= high for low, high in zip(codes, codes[1:])):
        raise ParameterError("codes must rise from 0 to 1023")
    bands = params.get("band_hz")
    if not isinstance(bands, list) or len(bands) != BANDS:
        raise ParameterError(f"band_hz must hold {BANDS} bands")
    for band, row in enumerate(bands):
        row = _numbers(row, f"band_hz[{band}]", len(codes))
        if row[0] <= 0 or any(low >= high for low, high in zip(row, row[1:])):
            raise ParameterError(f"band {band} does not rise with code")

    injection = params.get("injection")
    if not isinstance(injection, dict):
        raise ParameterError("injection must be an object")
    period = _number(injection, "period_ps", positive=True)
    errors = _numbers(injection.get("error_ps"), "injection.error_ps")
    _numbers(injection.get("correction_ps"), "injection.correction_ps", len(errors))
    _numbers(injection.get("sample"), "injection.sample", len(errors))
    if len(errors) < 4 or max(errors) - min(errors) < 0.75 * period:
        raise ParameterError("injection.error_ps must span a ring period")
    if max(errors) - min(errors) > period:
        raise ParameterError("injection.error_ps spans more than one ring period")
    if not params["crossing_low_ps"] > -period / 2 or not params["crossing_high_ps"] < period / 2:
        raise ParameterError("the crossing window must lie within half a period of the crossing")


# RING TABLE

def frequency_table(params):
    """Free-running frequency at every band and code, Hz, as nested lists.

    A monotone cubic through the measured codes keeps f rising with code between them.
    """
    codes = np.asarray(params["codes"], float)
    every = np.arange(CODES)
    return [PchipInterpolator(codes, np.asarray(row, float))(every).tolist()
            for row in params["band_hz"]]


# FEEDBACK DIVIDER
# A logic copy of the TSPC chain in the feedback divider: four 2/3 cells, each with its output
# q and its modulus m, and the range extension q4, which toggles when ratio bit 5 is set. Every
# cell is clocked by the falling q of the cell before it, cell 0 by the rising ring0 edge. The
# output rises when m3 falls. Because each cell samples its ratio bit at its own time, a ratio
# written mid-period gives one period that mixes both ratios (up to 1.5 N, for 32 to 31).

def chain_step(state, ratio):
    """One rising ring0 edge through the chain; the new state and whether the output rose."""
    q, m, q4 = list(state[0]), list(state[1]), state[2]
    cell = 0
    rose = False
    while True:
        modulus_in = m[cell + 1] if cell < 3 else q4
        swallow = m[cell] and (ratio >> cell) & 1
        falling = q[cell]
        if cell == 3 and m[3] and not (modulus_in and q[3]):
            rose = True
        m[cell] = int(bool(modulus_in and q[cell]))
        q[cell] = int(not (q[cell] or swallow))
        if not falling:
            break
        if cell == 3:
            q4 = int(not (q4 and (ratio >> 5) & 1))
            break
        cell += 1
    return (tuple(q), tuple(m), q4), rose


@functools.lru_cache(maxsize=None)
def chain_cycle(ratio):
    """States of the chain in steady division by RATIO, from the one just after an output edge."""
    state = ((0, 0, 0, 0), (0, 0, 0, 0), 1)
    seen = {}
    edges = 0
    for _ in range(64 * 64):
        state, rose = chain_step(state, ratio)
        if not rose:
            continue
        edges += 1
        if state in seen:
            break
        seen[state] = edges
    else:
        raise RuntimeError(f"the divider chain never settles at ratio {ratio}")
    cycle = [state]
    while True:
        state, rose = chain_step(state, ratio)
        if rose and state == cycle[0]:
            return tuple(cycle)
        cycle.append(state)


@functools.lru_cache(maxsize=None)
def chain_positions(ratio):
    return {state: position for position, state in enumerate(chain_cycle(ratio))}


class Divider:
    """The feedback divider, counted in whole ring0 edges."""

    def __init__(self, ratio, position):
        self.ratio = ratio
        self.position = position % len(chain_cycle(ratio))
        self.state = None  # only while a ratio change works through the chain

    def set_ratio(self, ratio):
        if ratio == self.ratio:
            return
        if self.state is None:
            self.state = chain_cycle(self.ratio)[self.position]
        self.ratio = ratio

    def clock(self, edges):
        """Clock EDGES ring0 edges; the indices (1 = the first) of those that raise the output."""
        rising = []
        index = 0
        while self.state is not None and index < edges:
            index += 1
            self.state, rose = chain_step(self.state, self.ratio)
            if rose:
                rising.append(index)
            position = chain_positions(self.ratio).get(self.state)
            if position is not None:
                self.state = None
                self.position = position
        if self.state is None and index < edges:
            period = len(chain_cycle(self.ratio))
            remaining = edges - index
            first = index + period - self.position
            rising.extend(range(first, edges + 1, period))
            self.position = (self.position + remaining) % period
        return rising


# PLANT

def wrap(value, period):
    """VALUE folded into [-period/2, period/2)."""
    return (value + period / 2) % period - period / 2


class Plant:
    """The ring, the injection, the two sense flops and the feedback divider in the phase domain.

    The state is the ring0 phase in cycles since the last rising ring0 edge. The wanted
    crossing (ring1 falling through ring2) follows that edge by h = crossing_high_ps / P of a
    cycle (the later window edge, for a window that reads high around the other crossing), where P is the period at which the injection was measured, so at a strobe

        e = wrap(h - phase) * T            (ps, positive when the ring is late)

    with T = 1 / f(band, code). The flop reads sample = 1 when e, less null_ps and plus the
    sampler's noise, lies in the half period after the null, and crossing = 1 when e lies in
    the crossing window, whose edges are ring0 against ring1 and so scale with T / P. An
    injected pulse shifts the later crossings by c(e), so

        phase <- phase - c(e) / T.

    Between strobes the ring runs free, phase <- phase + f * (dt - w), where w is the ring's
    random walk, Gaussian with ring_walk_ps * sqrt(dt / Tref) rms. Ring0 edges are counted
    when the phase passes a whole cycle and never uncounted, so a pulse that pulls the ring
    back across an edge does not count it twice.
    """

    def __init__(self, params, seed):
        check(params)
        self.params = params
        self.rng = np.random.default_rng(seed)
        self.normals = []
        self.fref_hz = float(params["fref_hz"])
        self.table = frequency_table(params)
        self.width = params["width"]
        self.null_ps = float(params["null_ps"])
        self.sigma_ps = float(params["sampler_sigma_ps"])
        self.walk_ps = float(params["ring_walk_ps"])

        injection = params["injection"]
        self.measured_ps = float(injection["period_ps"])
        self.crossing_low = float(params["crossing_low_ps"]) / self.measured_ps
        self.crossing_high = float(params["crossing_high_ps"]) / self.measured_ps
        # A window whose low edge lies after its high edge reads high around the other
        # crossing, as a crossing flop with swapped inputs does. Its later edge is then
        # still the one that follows the ring0 edge.
        self.complement = self.crossing_low > self.crossing_high
        self.anchor = max(self.crossing_low, self.crossing_high)
        points = sorted((wrap(error, self.measured_ps), correction) for error, correction
                        in zip(injection["error_ps"], injection["correction_ps"]))
        first, last = points[0], points[-1]
        points = [(last[0] - self.measured_ps, last[1])] + points + [
            (first[0] + self.measured_ps, first[1])]
        self.curve_error = [error for error, _ in points]
        self.curve_correction = [correction for _, correction in points]

        self.running = False
        self.phase = 0.0
        self.divider = None
        self.pending = []
        self.time_s = 0.0
        self.ring_cycles = 0
        self.frequency_hz = 0.0
        self.phase_error_s = 0.0

    def normal(self):
        if not self.normals:
            self.normals = self.rng.standard_normal(NOISE_BLOCK).tolist()
        return self.normals.pop()

    def correction_ps(self, error_ps, period_ps):
        """c(e) at ring period T, from the curve measured at period P.

        Within min(T, P) / 4 of each crossing the measured curve is used at the same
        distance in ps, because the pulse and the node slopes, not the period, set it there.
        When T > P the stretch between those windows holds the value at P / 4. When T < P
        the measured stretch between them is dropped, which leaves a small step at T / 4.
        """
        distance = wrap(error_ps, period_ps)
        size = abs(distance)
        window = min(period_ps, self.measured_ps) / 4
        if size <= window:
            measured = distance
        elif size >= period_ps / 2 - window:
            measured = math.copysign(size - period_ps / 2 + self.measured_ps / 2, distance)
        else:
            measured = math.copysign(self.measured_ps / 4, distance)
        measured = wrap(measured, self.measured_ps)
        index = bisect.bisect_right(self.curve_error, measured)
        low, high = self.curve_error[index - 1], self.curve_error[index]
        share = (measured - low) / (high - low)
        return self.curve_correction[index - 1] + share * (
            self.curve_correction[index] - self.curve_correction[index - 1])

    def _start_or_stop(self, dac_enable, ratio):
        """Stop the ring on a low dac_enable; start it at a random phase when it goes high.

        The model stops at any code, where the circuit stops only at code 0.

        The divider's TSPC nodes are dynamic and lose their state while the ring is stopped,
        so a start also draws the divider's place in its period.
        """
        if not dac_enable:
            self.running = False
            self.frequency_hz = 0.0
            return False
        if not self.running:
            self.running = True
            self.phase = float(self.rng.random())
            period = len(chain_cycle(ratio))
            self.divider = Divider(ratio, int(self.rng.integers(period)))
        else:
            self.divider.set_ratio(ratio)
        return True

    def _count(self, start_phase, turns, duration_s, offset_s):
        """Count the ring0 edges in PHASE >= 1 and queue the divider's rising edges."""
        edges = math.floor(self.phase)
        if edges <= 0:
            return
        self.phase -= edges
        self.ring_cycles += edges
        for index in self.divider.clock(edges):
            when = offset_s if turns <= 0 else offset_s + (index - start_phase) / turns * duration_s
            self.pending.append(when)

    def reference_edge(self, band, code, dac_enable, inject_en, width, ratio, post_sel):
        """Strobe both flops, then inject if inject_en; returns (sample, crossing)."""
        if not self._start_or_stop(dac_enable, ratio):
            # With the ring stopped both flops compare equal nodes and resolve on noise.
            return int(self.normal() > 0), int(self.normal() > 0)
        self.frequency_hz = frequency = self.table[band][code]
        period_ps = 1e12 / frequency

        error_ps = wrap(self.anchor - self.phase, 1.0) * period_ps
        self.phase_error_s = error_ps * 1e-12
        sensed = wrap(error_ps - self.null_ps + self.sigma_ps * self.normal(), period_ps)
        sample = int(sensed >= 0)
        seen = wrap(error_ps + self.sigma_ps * self.normal(), period_ps) / period_ps
        if self.complement:
            crossing = int(seen > self.crossing_low or seen < self.crossing_high)
        else:
            crossing = int(self.crossing_low < seen < self.crossing_high)

        if inject_en:
            if width != self.width:
                raise ValueError(f"the plant holds the injection at width {self.width}, "
                                 f"not {width}")
            start = self.phase
            self.phase -= self.correction_ps(error_ps, period_ps) / period_ps
            self._count(start, 0.0, 0.0, 0.0)
        return sample, crossing

    def advance(self, duration_s, band, code, dac_enable, ratio):
        """Run free for DURATION_S; the divider's rising edges, s from the start of this call."""
        edges, self.pending = self.pending, []
        if self._start_or_stop(dac_enable, ratio):
            self.frequency_hz = frequency = self.table[band][code]
            walk_s = self.walk_ps * 1e-12 * math.sqrt(duration_s * self.fref_hz) * self.normal()
            turns = frequency * (duration_s - walk_s)
            start = self.phase
            self.phase += turns
            self._count(start, turns, duration_s, 0.0)
            edges += self.pending
            self.pending = []
        self.time_s += duration_s
        return edges
