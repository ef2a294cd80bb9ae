import collections
import copy
import json
import math
import pathlib

LOCK_LIMIT_S = 5e-6
RING_COUNT_WINDOW = 128  # reference cycles
OFF_HARMONIC_GRACE = 2 * RING_COUNT_WINDOW + 16  # a detector sees a change within two windows
POST_CODES = {1: 0, 2: 1, 4: 2}
RING_WALK_PS = 1.5  # the walk at which the beat check once rejected good codes
OUTPUT_LAG = 2  # cycles from locked to out_enable, both registered
BEAT_CODE_CYCLES = 16  # the beat search sets the code of its first window within these
CROSSING_WAIT = 1024  # cycles for the wanted crossing with the DAC held
SETTLE_TAIL = 256  # cycles over which a settled code must not move
SETTLED_LSB = 0.5
BEAT_START_LIMIT_HZ = 95e6  # the largest offset that the beat-offset cases lock from

# REGISTERS
CONTROL, RATIO, BAND_OVERRIDE, DAC_OVERRIDE, TRACK, STATUS, BAND, DAC, COUNT = range(9)
ENABLE = 1
RESTART = 2
HOLD_TRACKING = 16
BAND_HELD = 4
DAC_HELD = 8
LOCK_THRESHOLD = 32  # TRACK at reset
PLANTS = pathlib.Path(__file__).resolve().parent / "plants"
CAUSES = {0: "none", 1: "range", 2: "timeout", 3: "reference"}

# STATUS.state values of the start-up sequencer
STATE = {"idle": 0, "band_search": 1, "dac_search": 2, "beat_search": 3, "crossing_wait": 4,
         "acquire": 5, "track": 6, "locked": 7, "failed": 15}

Check = collections.namedtuple("Check", "name passed detail")


def load_params(path):
    """Plant parameters from the JSON file PATH; a missing or garbled file raises."""
    text = pathlib.Path(path).read_text()
    try:
        params = json.loads(text)
    except json.JSONDecodeError as error:
        raise ValueError(f"{path}: not JSON ({error})") from error
    if not isinstance(params, dict) or "band_hz" not in params or "fref_hz" not in params:
        raise ValueError(f"{path}: not a plant parameter object")
    return params


def ratio_word(n, post, width):
    return n | post << 6 | width << 8


def fail_cause(status):
    return (status >> 8) & 3


def scaled(params, factor):
    """PARAMS with every band's frequencies multiplied by FACTOR."""
    params = copy.deepcopy(params)
    params["band_hz"] = [[frequency * factor for frequency in row] for row in params["band_hz"]]
    return params


def table_code(params, band, frequency):
    """The code at which BAND runs at FREQUENCY by the table, or None outside its codes."""
    low, high = 0.0, float(params["codes"][-1])
    if not table_frequency(params, band, low) <= frequency <= table_frequency(params, band, high):
        return None
    for _ in range(40):
        middle = (low + high) / 2
        low, high = (middle, high) if table_frequency(params, band, middle) < frequency else (low, middle)
    return (low + high) / 2


def table_frequency(params, band, code):
    """Band frequency at CODE, linear between the measured codes."""
    codes, row = params["codes"], params["band_hz"][band]
    for low, high, f_low, f_high in zip(codes, codes[1:], row, row[1:]):
        if code <= high:
            return f_low + (f_high - f_low) * (code - low) / (high - low)
    return row[-1]


class Case:
    """One logic-bench case: a script over the bench, with watches that run every cycle."""

    crossing_checked = True

    def __init__(self, ratio, post, seed, cycles=0):
        self.ratio = ratio
        self.post = post
        self.seed = seed
        self.cycles = cycles
        self.checks = []
        self.lock_s = None
        self.figures = {}

    def plant_params(self, params):
        self.params = params
        return params

    def run(self, bench):
        self.bench = bench
        self.ring_history = collections.deque(maxlen=RING_COUNT_WINDOW + 1)
        self.off_harmonic = []
        self.off_cycles = 0
        self.first_pulses = []
        self.pulse_pending = False
        self.was_injecting = False
        bench.add_watch(self.watch)
        bench.reset()
        self.body()
        if bench.cycle < self.cycles:
            bench.step(self.cycles - bench.cycle)
        self.common_checks()
        return {"checks": self.checks, "lock_s": self.lock_s, "figures": self.figures}

    def body(self):
        raise NotImplementedError

    # WATCHES
    def watch(self):
        bench = self.bench
        plant = bench.plant
        if not bench.reference_running:
            # the first pulse after a return is a new start, wherever inject_en stood
            self.ring_history.clear()
            self.was_injecting = False
            return
        self.ring_history.append(plant.ring_cycles)
        if self.pulse_pending:
            self.first_pulses.append((bench.time_s, plant.phase_error_s, 1 / plant.frequency_hz))
            self.pulse_pending = False
        if bench.inject_en and not self.was_injecting:
            self.pulse_pending = True
        self.was_injecting = bool(bench.inject_en)
        self.off_cycles = 0 if not bench.locked else self.off_cycles
        if bench.locked and len(self.ring_history) > RING_COUNT_WINDOW:
            turns = self.ring_history[-1] - self.ring_history[0]
            if abs(turns - bench.ratio * RING_COUNT_WINDOW) > 2:
                self.off_cycles += 1
            else:
                self.off_cycles = 0
            if self.off_cycles > OFF_HARMONIC_GRACE:
                self.off_harmonic.append((bench.time_s, turns / RING_COUNT_WINDOW))

    def common_checks(self):
        if self.off_harmonic:
            time_s, harmonic = self.off_harmonic[0]
            self.check("lock_on_harmonic", False,
                       f"locked with {harmonic:.2f} ring cycles a reference period "
                       f"at {time_s * 1e6:.2f} us")
        else:
            self.check("lock_on_harmonic", True, "never locked away from N")
        # Injection starts where both flops read high, from the flop's null to the later edge
        # of the crossing flop's window, widened by a twelfth of the period for the residual
        # beat between the last strobe that saw it and the first pulse.
        if not self.crossing_checked:
            return
        measured = self.params["injection"]["period_ps"]
        high = self.params["crossing_high_ps"] / measured + 1 / 12
        wrong = [(time_s, error, period) for time_s, error, period in self.first_pulses
                 if not self.params["null_ps"] * 1e-12 / period - 1 / 12 <= error / period <= high]
        if wrong:
            time_s, error, period = wrong[0]
            self.check("injection_at_wanted_crossing", False,
                       f"{len(wrong)} of {len(self.first_pulses)} injection starts outside the "
                       f"window at the wanted crossing, first at {time_s * 1e6:.2f} us with "
                       f"{error * 1e12:.1f} ps of a {period * 1e12:.1f} ps period")
        else:
            self.check("injection_at_wanted_crossing", True,
                       f"{len(self.first_pulses)} injection starts, each in the window at the "
                       "wanted crossing")

    # STEPS
    def check(self, name, passed, detail):
        self.checks.append(Check(name, bool(passed), detail))

    def enable(self, ratio=None, post=None):
        """Write RATIO and set enable; returns the time of the enabling write."""
        ratio = self.ratio if ratio is None else ratio
        post = self.post if post is None else post
        self.bench.write(RATIO, ratio_word(ratio, post, self.params["width"]))
        self.bench.write(CONTROL, ENABLE)
        return self.bench.time_s

    def wait(self, condition, cycles):
        """Step until CONDITION holds, at most CYCLES; the time it first held, or None."""
        for _ in range(cycles):
            if condition():
                return self.bench.time_s
            self.bench.step()
        return self.bench.time_s if condition() else None

    def wait_lock(self, start_s, name="lock_time", limit_s=LOCK_LIMIT_S, margin=2.0):
        """Wait for locked, check the time against LIMIT_S, and return it (None if never)."""
        bench = self.bench
        cycles = int(math.ceil(margin * limit_s * bench.reference_hz))
        when = self.wait(lambda: bench.locked, cycles)
        if when is None:
            self.check(name, False, f"no lock within {margin * limit_s * 1e6:.1f} us, "
                       f"state {bench.state}, cause {CAUSES[fail_cause(bench.status)]}")
            return None
        elapsed = when - start_s
        self.check(name, elapsed <= limit_s,
                   f"{elapsed * 1e6:.2f} us against {limit_s * 1e6:.1f} us")
        return elapsed

    def hold(self, cycles, name="holds"):
        """Check that locked stays high for CYCLES and out_enable follows within OUTPUT_LAG."""
        bench = self.bench
        start = bench.cycle
        bench.step(OUTPUT_LAG)
        dropped = self.wait(lambda: not (bench.locked and bench.out_enable), cycles)
        if dropped is None:
            self.check(name, True, f"locked and out_enable high for {cycles} cycles")
        else:
            self.check(name, False, f"locked {bench.locked}, out_enable {bench.out_enable} "
                       f"{bench.cycle - start} cycles after lock, state {bench.state}")

    def ring_harmonic(self, cycles=RING_COUNT_WINDOW):
        """Ring cycles a reference period over the next CYCLES."""
        start = self.bench.plant.ring_cycles
        self.bench.step(cycles)
        return (self.bench.plant.ring_cycles - start) / cycles

    def check_harmonic(self, ratio, name="ring_at_n"):
        harmonic = self.ring_harmonic()
        self.check(name, abs(harmonic - ratio) <= 2 / RING_COUNT_WINDOW,
                   f"{harmonic:.3f} ring cycles a reference period, N = {ratio}")

    def check_phase(self, name):
        """The strobe within an eighth of a period of the flop's null, where the loop settles."""
        error = self.bench.plant.phase_error_s * 1e12
        period = 1e12 / self.bench.plant.frequency_hz
        distance = (error - self.params["null_ps"] + period / 2) % period - period / 2
        self.check(name, abs(distance) < period / 8,
                   f"{distance:.2f} ps from the flop's null, {error:.2f} ps from the wanted crossing")

    def wait_cause(self, start_s, cause, limit_s=LOCK_LIMIT_S, name="fail_cause"):
        bench = self.bench
        cycles = int(math.ceil(2 * limit_s * bench.reference_hz))
        when = self.wait(lambda: fail_cause(bench.status) != 0, cycles)
        if when is None:
            self.check(name, False, f"no fail cause within {2 * limit_s * 1e6:.1f} us, "
                       f"state {bench.state}")
            return
        found = fail_cause(bench.status)
        self.check(name, found == cause and when - start_s <= limit_s,
                   f"{CAUSES[found]} after {(when - start_s) * 1e6:.2f} us, "
                   f"{CAUSES[cause]} wanted within {limit_s * 1e6:.1f} us")

    def restart(self):
        self.bench.write(CONTROL, ENABLE | RESTART)
        return self.bench.time_s

    def relock_elsewhere(self, ratio):
        """Nothing hung: a new N and a restart still lock."""
        bench = self.bench
        bench.write(RATIO, ratio_word(ratio, self.post, self.params["width"]))
        start = self.restart()
        self.wait_lock(start, name="relock_after_failure")


# LOCK FROM ENABLE AND CHANGES

class LockFromEnable(Case):
    def body(self):
        start = self.enable()
        self.lock_s = self.wait_lock(start)
        if self.lock_s is None:
            return
        self.check_harmonic(self.ratio)
        self.hold(1000)
        count = self.bench.read(COUNT)
        self.check("count", abs(count - RING_COUNT_WINDOW) <= 1,
                   f"COUNT reads {count} divider edges in a {RING_COUNT_WINDOW}-cycle window")
        status = self.bench.read(STATUS)
        self.check("status_locked", status & 0x10 and not status & 0x40 and not fail_cause(status),
                   f"STATUS 0x{status:04x}")
        bench = self.bench
        self.check("outputs", bench.ratio == self.ratio and bench.post_sel == self.post,
                   f"ratio {bench.ratio}, post_sel {bench.post_sel}")
        self.check_phase(name="locked_phase")


class RatioChange(Case):
    def body(self):
        bench = self.bench
        if self.wait_lock(self.enable(), name="first_lock") is None:
            return
        new = 24 if self.ratio == 32 else 32
        unlocked, ungated = [0], []

        def gating():
            unlocked[0] = 0 if bench.locked else unlocked[0] + 1
            if bench.out_enable and unlocked[0] > OUTPUT_LAG:
                ungated.append(bench.cycle)

        bench.add_watch(gating)
        bench.write(RATIO, ratio_word(new, self.post, self.params["width"]))
        start = bench.time_s
        restarted = self.wait(lambda: not bench.locked, 16)
        self.check("relock_started", restarted is not None, "locked cleared after the change of N")
        self.lock_s = self.wait_lock(start)
        if self.lock_s is None:
            return
        self.check("output_gated", not ungated,
                   "out_enable low while relocking" if not ungated else
                   f"out_enable high in {len(ungated)} cycles of the relock")
        self.check_harmonic(new)
        self.hold(500)


class PostChange(Case):
    def body(self):
        bench = self.bench
        if self.wait_lock(self.enable(), name="first_lock") is None:
            return
        bench.step(200)
        new = 2 if self.post != 2 else 1
        band, code, state = bench.band, bench.code, bench.state
        trail = []
        bench.add_watch(lambda: trail.append((bench.out_enable, bench.locked, bench.post_sel)))
        bench.write(RATIO, ratio_word(self.ratio, new, self.params["width"]))
        bench.step(64)
        low = [index for index, (enabled, _, _) in enumerate(trail) if not enabled]
        self.check("output_gated_4", len(low) == 4 and low == list(range(low[0], low[0] + 4)),
                   f"out_enable low for {len(low)} cycles")
        self.check("no_relock", all(locked for _, locked, _ in trail) and bench.state == state,
                   f"locked held, state {state} then {bench.state}")
        self.check("post_sel", bench.post_sel == new, f"post_sel {bench.post_sel}, {new} written")
        self.check("codes_kept", bench.band == band and abs(bench.code - code) <= 8,
                   f"band {band} to {bench.band}, code {code} to {bench.code}")
        if low:
            self.lock_s = (low[-1] + 1) / bench.reference_hz
        self.check_harmonic(self.ratio)


# CALIBRATION FAILURES

class OutOfRange(Case):
    """A target outside band coverage: above it at N = 32, below it at N = 16."""

    def plant_params(self, params):
        fastest = max(row[-1] for row in params["band_hz"])
        slowest = min(row[0] for row in params["band_hz"])
        target = self.ratio * params["fref_hz"]
        if self.ratio >= 24:
            factor = 0.85 * target / fastest
            self.retry = 16
        else:
            factor = 1.15 * target / slowest
            self.retry = 32
        self.params = scaled(params, factor)
        return self.params

    def body(self):
        bench = self.bench
        locked = []
        bench.add_watch(lambda: locked.append(bench.locked))
        self.wait_cause(self.enable(), 1)
        self.check("never_locked", not any(locked), f"locked in {sum(locked)} cycles")
        self.check("no_injection", not self.first_pulses,
                   f"{len(self.first_pulses)} injection starts")
        self.check("registers_respond", bench.read(BAND) == bench.band, f"BAND reads {bench.band}")
        self.relock_elsewhere(self.retry)


class RailGuard(Case):
    """The fastest setting just above or just below an 8 GHz target at N = 32."""

    def __init__(self, top_hz, *args, **kwargs):
        super().__init__(*args, **kwargs)
        self.top_hz = top_hz

    def plant_params(self, params):
        fastest = max(row[-1] for row in params["band_hz"])
        self.params = scaled(params, self.top_hz / fastest)
        return self.params

    def body(self):
        bench = self.bench
        target = self.ratio * bench.reference_hz
        start = self.enable()
        if self.top_hz > target:
            self.lock_s = self.wait_lock(start)
            if self.lock_s is not None:
                self.hold(4000)
                self.check("no_fail_cause", fail_cause(bench.status) == 0,
                           f"cause {CAUSES[fail_cause(bench.status)]}")
        else:
            locked = []
            bench.add_watch(lambda: locked.append(bench.locked))
            self.wait_cause(start, 1)
            self.check("never_locked", not any(locked), f"locked in {sum(locked)} cycles")
            self.relock_elsewhere(16)


# BAND CHOICE AND RAIL MOVES

class WrongBand(Case):
    """The ss plant with its fastest setting at TOP_HZ, run on whatever band the search picks.

    At N = 20 and a top of 7.96 GHz band 4 tops out 0.1 % under the target and band 3 covers
    it near code 240. The plant file named by CORNER replaces the bench's plant.
    """

    corner = "ss_0p665v_125c"

    def __init__(self, top_hz, *args, **kwargs):
        super().__init__(*args, **kwargs)
        self.top_hz = top_hz
        self.chosen_band = None

    def plant_params(self, params):
        params = load_params(PLANTS / f"{self.corner}.json")
        fastest = max(row[-1] for row in params["band_hz"])
        self.params = scaled(params, self.top_hz / fastest)
        return self.params

    def watch_choice(self):
        bench = self.bench
        if self.chosen_band is None and bench.state == STATE["dac_search"]:
            self.chosen_band = bench.band

    def body(self):
        bench = self.bench
        bench.add_watch(self.watch_choice)
        self.lock_s = self.wait_lock(self.enable())
        if self.chosen_band is not None:
            self.figures["chosen_band"] = self.chosen_band
        if self.lock_s is None:
            return
        self.figures["margin_us"] = (LOCK_LIMIT_S - self.lock_s) * 1e6
        self.check_harmonic(self.ratio)
        self.hold(500)
        self.check("no_fail_cause", fail_cause(bench.status) == 0,
                   f"cause {CAUSES[fail_cause(bench.status)]}")


class BandEdge(Case):
    """The band that the search picks ends just short of N fref, and its neighbour covers it.

    SIDE "top": the ss plant is scaled so that a band's top code runs EDGE (0.1 %) under N fref
    and the next faster band covers the target. SIDE "bottom": a band's code 0 runs EDGE over
    N fref and the next slower band covers it. The band is the one whose end lies nearest the
    target before scaling. While the band search runs, every band is made faster or slower by
    the factor that puts that band's mid code on the target, so the search picks it, as a
    count error or a drift between the searches would. The plant is restored when the DAC
    search starts, and the logic must then move one band and lock within 5 us of enable.
    """

    corner = "ss_0p665v_125c"
    edge = 0.001

    def __init__(self, side, *args, **kwargs):
        super().__init__(*args, **kwargs)
        if side not in ("top", "bottom"):
            raise ValueError(f"side {side!r} is not top or bottom")
        self.side = side
        self.chosen_band = None
        self.steered = None
        self.move_code = None
        self.beat_code = None

    def plant_params(self, params):
        params = load_params(PLANTS / f"{self.corner}.json")
        target = self.ratio * params["fref_hz"]
        rows = params["band_hz"]
        if self.side == "top":
            bands = range(1, len(rows))
            self.band = min(bands, key=lambda band: abs(math.log(rows[band][-1] / target)))
            self.neighbour = self.band - 1
            factor = (1 - self.edge) * target / rows[self.band][-1]
        else:
            bands = range(len(rows) - 1)
            self.band = min(bands, key=lambda band: abs(math.log(rows[band][0] / target)))
            self.neighbour = self.band + 1
            factor = (1 + self.edge) * target / rows[self.band][0]
        self.params = scaled(params, factor)
        covering = self.params["band_hz"][self.neighbour]
        if not covering[0] < target < covering[-1]:
            raise ValueError(f"band {self.neighbour} does not cover {target / 1e9:.3f} GHz")
        self.steer = target / table_frequency(self.params, self.band, 512)
        return self.params

    def watch_steer(self):
        bench = self.bench
        if self.steered is not None and bench.state != STATE["band_search"] and bench.state != 0:
            bench.plant.table[:] = self.steered
            self.steered = None
            self.chosen_band = bench.band
        elif bench.state == STATE["dac_search"] and bench.band == self.neighbour:
            self.move_code = bench.code
        elif (self.beat_code is None and self.move_code is not None
              and bench.state == STATE["beat_search"] and bench.code != self.move_code):
            self.beat_code = bench.code

    def beat_start_offset_hz(self):
        """The free-running ring less N fref at the beat search's first window after the move.

        A move window that counted near the target serves as that first window, and the next
        code lies 16 LSB from it. Otherwise the beat search starts afresh at its own code.
        """
        code = self.move_code if abs(self.beat_code - self.move_code) == 16 else self.beat_code
        target = self.ratio * self.bench.reference_hz
        return self.bench.plant.table[self.neighbour][code] - target

    def body(self):
        bench = self.bench
        table = bench.plant.table
        self.steered = [list(row) for row in table]
        table[:] = [[frequency * self.steer for frequency in row] for row in table]
        bench.add_watch(self.watch_steer)
        self.lock_s = self.wait_lock(self.enable())
        self.check("search_chose_edge_band", self.chosen_band == self.band,
                   f"the band search chose band {self.chosen_band}, band {self.band} wanted")
        self.check("band_moved", bench.band == self.neighbour,
                   f"band {bench.band} at the end, band {self.neighbour} covers the target")
        if self.beat_code is None:
            self.check("beat_start_near", False, "no beat search in the new band")
        else:
            offset = self.beat_start_offset_hz()
            self.figures["beat_start_mhz"] = offset / 1e6
            self.check("beat_start_near", abs(offset) <= BEAT_START_LIMIT_HZ,
                       f"the beat search started {offset / 1e6:+.1f} MHz from N fref, "
                       f"{BEAT_START_LIMIT_HZ / 1e6:.0f} MHz allowed")
        if self.lock_s is None:
            return
        self.figures["band_edge_lock_us"] = self.lock_s * 1e6
        self.figures["margin_us"] = (LOCK_LIMIT_S - self.lock_s) * 1e6
        self.check_harmonic(self.ratio)
        self.hold(500)


# REFERENCE STOP

class ReferenceStop(Case):
    """Locked, the reference stops for 1 us and returns at eight phases across a ring period."""

    stop_s = 1e-6
    phases = 8

    def body(self):
        bench = self.bench
        if self.wait_lock(self.enable(), name="first_lock") is None:
            return
        states, causes = [], []
        bench.add_watch(lambda: states.append(bench.state))
        bench.add_watch(lambda: causes.append(fail_cause(bench.status)))
        worst = 0.0
        for phase in range(self.phases):
            bench.step(300)
            period = 1 / bench.plant.frequency_hz
            bench.stop_reference()
            stop = bench.time_s
            cleared = self.wait(lambda: not (bench.locked or bench.inject_en or bench.out_enable)
                                and bench.fault, int(self.stop_s * bench.reference_hz))
            self.check(f"stop_{phase}_cleared", cleared is not None and cleared - stop <= 0.25e-6,
                       "locked, inject_en and out_enable low and fault set "
                       + (f"{(cleared - stop) * 1e9:.0f} ns after the stop" if cleared is not None
                          else "never while stopped"))
            remaining = stop + self.stop_s - bench.time_s
            if remaining > 0:
                bench.step(int(round(remaining * bench.reference_hz)))
            ends = (bench.locked, bench.inject_en, bench.out_enable)
            bench.start_reference(period * phase / self.phases)
            start = bench.time_s
            states.clear()
            causes.clear()
            elapsed = self.wait_lock(start, name=f"stop_{phase}_relock")
            self.check(f"stop_{phase}_held_off", not any(ends),
                       "locked {}, inject_en {}, out_enable {} at the end of the stop".format(*ends))
            seen = set(states)
            self.check(f"stop_{phase}_path",
                       STATE["beat_search"] in seen and STATE["crossing_wait"] in seen,
                       f"states after the return: {sorted(seen)}")
            self.check(f"stop_{phase}_cause", 3 in causes,
                       f"fail causes after the return: {sorted(set(causes))}")
            if elapsed is None:
                continue
            worst = max(worst, elapsed)
            self.check_harmonic(self.ratio, name=f"stop_{phase}_ring_at_n")
        self.lock_s = worst


# BEAT SEARCH

def with_ring_noise(params):
    """PARAMS with a ring random walk of at least RING_WALK_PS a reference cycle."""
    params = copy.deepcopy(params)
    params["ring_walk_ps"] = max(params["ring_walk_ps"], RING_WALK_PS)
    return params


class BeatOffset(Case):
    """The ring moved OFFSET_HZ from N fref when the beat search starts, with ring noise.

    The reference is first set so that N fref falls at mid code of the nearest band, so the
    offset leaves the wanted code inside the band, as after a DAC search that ended OFFSET_HZ off.
    The beat search takes its first pair from the DAC search's windows, so the offset is first
    seen by the window at the code the pair gave.

    Past fref / 2 the flop alone cannot tell N from N +/- 1, so there the case asks only that
    the logic never locks away from N and ends in lock or a fail cause. Injection that starts
    there beats at nearly fref / 2, so its first pulse can fall at any phase and is not checked.
    """

    beat_limit_hz = 6e6  # the 4 MHz rule and the search's 2 MHz resolution

    def __init__(self, offset_hz, *args, **kwargs):
        super().__init__(*args, **kwargs)
        self.offset_hz = offset_hz
        self.moved = None
        self.wanted = None
        self.dac_code = None
        self.beat_cycles = 0
        self.searched_hz = None

    def plant_params(self, params):
        self.params = with_ring_noise(params)
        return self.params

    def watch_search(self):
        """Move the reference once the beat search has set the code of its first window, so that
        the window sees the offset."""
        bench = self.bench
        if bench.state == STATE["dac_search"]:
            self.dac_code = bench.code
        elif bench.state == STATE["beat_search"]:
            self.beat_cycles += 1
            if self.moved is None and (bench.code != self.dac_code
                                       or self.beat_cycles > BEAT_CODE_CYCLES):
                ring = bench.plant.frequency_hz
                bench.set_reference_hz((ring - self.offset_hz) / self.ratio)
                self.moved = bench.time_s
                self.wanted = table_code(self.params, bench.band, self.ratio * bench.reference_hz)
            if self.moved is not None:
                self.searched_hz = bench.plant.frequency_hz - self.ratio * bench.reference_hz
        elif self.searched_hz is not None and bench.state == STATE["crossing_wait"]:
            self.chosen.append(self.searched_hz)
            self.searched_hz = None

    def body(self):
        bench = self.bench
        self.chosen = []
        target = self.ratio * bench.reference_hz
        middle = min((table_frequency(self.params, band, 512) for band in range(16)),
                     key=lambda frequency: abs(frequency - target))
        bench.set_reference_hz(middle / self.ratio)
        start = self.enable()
        bench.add_watch(self.watch_search)
        reachable = abs(self.offset_hz) < self.params["fref_hz"] / 2
        self.crossing_checked = reachable
        if reachable:
            self.lock_s = self.wait_lock(start)
        else:
            cycles = int(4 * LOCK_LIMIT_S * bench.reference_hz)
            ended = self.wait(lambda: bench.locked or fail_cause(bench.status), cycles)
            self.check("resolved", ended is not None,
                       "ended in lock at N" if bench.locked else
                       f"ended with cause {CAUSES[fail_cause(bench.status)]}" if ended else
                       f"neither lock nor a fail cause within {cycles} cycles")
        wanted = ("outside the band's codes" if self.wanted is None else
                  f"near code {self.wanted:.0f}")
        self.check("offset_applied", self.moved is not None,
                   f"reference moved at the start of the beat search, N fref {wanted}"
                   if self.moved else "the beat search never started")
        if reachable and self.chosen:
            worst = max(self.chosen, key=abs)
            self.check("injection_near_n", abs(worst) <= self.beat_limit_hz,
                       f"beat search ended {worst / 1e6:+.1f} MHz from N fref "
                       f"({len(self.chosen)} times)")
        if bench.locked:
            self.check_harmonic(self.ratio)


# SECOND REVIEW CASES

class HarmonicTrap(Case):
    """N = 16 with a band at 4.15 GHz at mid code, where 16-cycle windows alias to 17 fref."""

    def plant_params(self, params):
        target = 4.15e9
        nearest = min(range(16), key=lambda band: abs(table_frequency(params, band, 512) - target))
        self.params = scaled(params, target / table_frequency(params, nearest, 512))
        return self.params

    def body(self):
        start = self.enable()
        self.lock_s = self.wait_lock(start)
        if self.lock_s is not None:
            self.check_harmonic(self.ratio)
            self.hold(500)


class Restarts(Case):
    """Lock from enable, then from restarts, each from a new ring phase."""

    restarts = 4

    def body(self):
        bench = self.bench
        start = self.enable()
        worst = 0.0
        for attempt in range(self.restarts + 1):
            elapsed = self.wait_lock(start, name=f"lock_{attempt}")
            if elapsed is None:
                break
            worst = max(worst, elapsed)
            self.check_phase(name=f"lock_{attempt}_phase")
            self.check_harmonic(self.ratio, name=f"lock_{attempt}_ring_at_n")
            bench.write(CONTROL, 0)
            bench.step(8)
            start = self.enable()
        self.lock_s = worst


class WrongCrossing(Restarts):
    """Weak injection (slope scaled to 0.6), where capture at the other crossing escapes slowly."""

    slope = 0.6

    def plant_params(self, params):
        params = copy.deepcopy(params)
        injection = params["injection"]
        measured = correction_slope(injection, params["null_ps"])
        if measured > self.slope:
            injection["correction_ps"] = [c * self.slope / measured
                                          for c in injection["correction_ps"]]
        self.params = params
        return params


def correction_slope(injection, near_ps):
    """-dc/de by least squares over a tenth of a period around the falling zero nearest NEAR_PS."""
    points = sorted(zip(injection["error_ps"], injection["correction_ps"]))
    zeros = [e0 - c0 * (e1 - e0) / (c1 - c0) for (e0, c0), (e1, c1) in zip(points, points[1:])
             if c0 > 0 >= c1]
    if not zeros:
        raise ValueError("the correction curve has no falling zero")
    zero = min(zeros, key=lambda e: abs(e - near_ps))
    span = injection["period_ps"] / 10
    near = [(e, c) for e, c in points if abs(e - zero) <= span]
    if len(near) < 2:
        raise ValueError("too few correction points near the zero")
    mean_e = sum(e for e, _ in near) / len(near)
    mean_c = sum(c for _, c in near) / len(near)
    return -sum((e - mean_e) * (c - mean_c) for e, c in near) / sum(
        (e - mean_e) ** 2 for e, _ in near)


class GoodCode(Restarts):
    """Ring random walk of 1.5 ps a reference cycle, which once made the beat check reject a good code."""

    def plant_params(self, params):
        self.params = with_ring_noise(params)
        return self.params


class BandGapStep(Case):
    """The target stepped by 0.2 % toward the nearer rail until the band moves, then two steps on.

    A relock is timed from the loss of lock to lock, and lock_s is the slowest. The band move's
    relock is also timed from the step that caused it, which adds the time the code takes to
    reach the rail. A step that leaves the band alone is tracked by the integrator while
    injection holds the phase, so locked must stay high through it.
    """

    step = 0.002
    limit_steps = 120
    loss_cycles = 556  # from a step to the next when lock holds
    relock_hold = 256

    def body(self):
        bench = self.bench
        if self.wait_lock(self.enable(), name="first_lock") is None:
            return
        bench.step(300)
        band = bench.band
        direction = 1 if bench.code >= 512 else -1
        failed, taken, after, relocks, drops = [], 0, None, [], []
        while taken < self.limit_steps and (after is None or after < 2):
            taken += 1
            before = bench.band
            bench.set_reference_hz(bench.reference_hz * (1 + direction * self.step))
            start = bench.time_s
            lost = self.wait(lambda: not bench.locked, self.loss_cycles)
            if lost is not None:
                relocked = self.wait(lambda: bench.locked, int(2 * LOCK_LIMIT_S * bench.reference_hz))
                if relocked is None:
                    failed.append(f"step {taken}: no relock within {2 * LOCK_LIMIT_S * 1e6:.0f} us")
                    break
                relocks.append((relocked - lost, relocked - start, bench.band != before))
                if bench.band == before:
                    drops.append(taken)
                if relocked - lost > LOCK_LIMIT_S:
                    failed.append(f"step {taken}: relock {(relocked - lost) * 1e6:.2f} us")
                held = self.wait(lambda: not bench.locked, self.relock_hold)
                if held is not None:
                    failed.append(f"step {taken}: lost lock again {(held - relocked) * 1e6:.2f} us "
                                  "after relocking")
            if bench.band != band:
                after = 0 if after is None else after + 1
        self.check("band_moved", bench.band != band,
                   f"band {band} to {bench.band} after {taken} steps of {self.step:.1%}")
        self.check("each_step_locks", not failed, "; ".join(failed) or f"{taken} steps, each locked")
        self.check("flag_held", not drops,
                   f"locked dropped at {len(drops)} steps that left the band alone, first at step "
                   f"{drops[0]}" if drops else f"locked held through every step in band {band}")
        self.figures["steps"] = taken
        self.figures["flag_drops"] = len(drops)
        moves = [(elapsed, since_step) for elapsed, since_step, moved in relocks if moved]
        if moves:
            elapsed, since_step = max(moves)
            self.check("band_move_relock", elapsed <= LOCK_LIMIT_S,
                       f"{elapsed * 1e6:.2f} us from the loss of lock to lock in the new band, "
                       f"{since_step * 1e6:.2f} us from the step, {LOCK_LIMIT_S * 1e6:.1f} us allowed")
            self.figures["band_move_relock_us"] = elapsed * 1e6
            self.figures["band_move_from_step_us"] = since_step * 1e6
        if relocks:
            self.lock_s = max(elapsed for elapsed, _, _ in relocks)
        self.check_harmonic(self.ratio)


class FalseLock(Case):
    """Locked, tracking held, then the reference moved so the ring beats or sits at a half harmonic.

    The logic may search again and lock properly, but never flags lock with the free-running
    ring more than half the beat from N fref, or away from N.
    """

    def __init__(self, harmonic_offset, beat_hz, *args, **kwargs):
        super().__init__(*args, **kwargs)
        self.harmonic_offset = harmonic_offset
        self.beat_hz = beat_hz

    def body(self):
        bench = self.bench
        if self.wait_lock(self.enable(), name="first_lock") is None:
            return
        bench.step(300)
        bench.write(CONTROL, ENABLE | HOLD_TRACKING)
        ring = bench.plant.frequency_hz
        bench.set_reference_hz((ring - self.beat_hz) / (self.ratio + self.harmonic_offset))
        start = bench.time_s
        false_locks = []

        def watch_offset():
            offset = bench.plant.frequency_hz - self.ratio * bench.reference_hz
            if bench.locked and self.beat_hz and abs(offset) > self.beat_hz / 2:
                false_locks.append((bench.time_s, offset))

        dropped = self.wait(lambda: not bench.locked, 3 * RING_COUNT_WINDOW)
        self.check("lock_cleared", dropped is not None,
                   f"locked cleared after {(dropped - start) * 1e6:.2f} us" if dropped is not None
                   else f"locked still high after {3 * RING_COUNT_WINDOW} cycles")
        bench.add_watch(watch_offset)
        bench.step(2000)
        if self.beat_hz:
            self.check("no_false_lock", not false_locks,
                       "never locked with the ring off N fref" if not false_locks else
                       f"locked in {len(false_locks)} cycles with the ring "
                       f"{false_locks[0][1] / 1e6:+.1f} MHz off, first at "
                       f"{(false_locks[0][0] - start) * 1e6:.2f} us after the move")


# CROSSING WAIT

class CrossingStep(Case):
    """The crossing wait's offset moves the phase STEP_PS a reference cycle toward a 23 ps window.

    The window where both flops read high, from the flop's null to the later edge of the
    crossing flop's window, is set to WINDOW_PS. When the wait applies its offset, the band's
    codes within that offset of the checked code are respaced so that the offset moves the
    phase STEP_PS a cycle, as a DAC would whose local step differs from the one the beat
    search measured. Smaller offsets move it in proportion. The codes are restored when
    injection starts, where the code is back at the checked one.
    """

    window_ps = 23.0

    def __init__(self, step_ps, *args, **kwargs):
        super().__init__(*args, **kwargs)
        self.step_ps = step_ps
        self.checked = None
        self.respaced = None

    def plant_params(self, params):
        params = copy.deepcopy(params)
        params["crossing_high_ps"] = params["null_ps"] + self.window_ps
        self.params = params
        return params

    def respace(self, band, offset):
        """Codes within OFFSET of the checked code moved so that OFFSET gives STEP_PS a cycle."""
        plant = self.bench.plant
        row = list(plant.table[band])
        centre = self.checked
        reach = abs(offset)
        lsb_hz = self.step_ps * 1e-12 * self.params["fref_hz"] * row[centre] / reach
        spaced = list(row)
        for code in range(len(row)):
            distance = code - centre
            if abs(distance) <= reach:
                spaced[code] = row[centre] + distance * lsb_hz
            else:
                edge = centre + math.copysign(reach, distance)
                edge = min(max(int(edge), 0), len(row) - 1)
                spaced[code] = row[code] + row[centre] + (edge - centre) * lsb_hz - row[edge]
        self.respaced = (band, row)
        plant.table[band] = spaced

    def watch_wait(self):
        bench = self.bench
        if bench.state == STATE["beat_search"]:
            self.checked = bench.code
        elif (self.respaced is None and self.checked is not None
              and bench.state == STATE["crossing_wait"] and bench.code != self.checked):
            self.respace(bench.band, bench.code - self.checked)
        if self.respaced and bench.inject_en:
            band, row = self.respaced
            bench.plant.table[band] = row
            self.respaced = False

    def body(self):
        bench = self.bench
        bench.add_watch(self.watch_wait)
        self.lock_s = self.wait_lock(self.enable())
        self.check("offset_respaced", self.respaced is False,
                   f"the wait's offset moved the phase {self.step_ps:g} ps a cycle"
                   if self.respaced is False else "the crossing wait never applied its offset")
        if not self.first_pulses:
            return
        _, error, period = self.first_pulses[0]
        low = self.params["null_ps"]
        high = self.params["crossing_high_ps"] * period * 1e12 / self.params["injection"]["period_ps"]
        landing = error * 1e12
        outside = max(low - landing, landing - high, 0.0)
        self.figures["landing_ps"] = landing
        self.figures["landing_outside_ps"] = outside
        self.check("landing", outside <= period * 1e12 / 12,
                   f"first pulse at {landing:.1f} ps, {outside:.1f} ps outside the window "
                   f"{low:.1f} to {high:.1f} ps")
        if self.lock_s is not None:
            self.check_phase(name="locked_phase")


# SETTLING RUN

class Settle(Case):
    """The loop from the band and code in the plant's "preset", tracking until settled.

    Injection starts from the crossing wait with the DAC held at the preset, so the first pulse
    meets the ring with a phase error. The override is then released and the integrator tracks
    from the preset. The code must not move over the last SETTLE_TAIL cycles.
    """

    capture_cycles = 8
    default_cycles = 2048

    def body(self):
        from wenlix import balance

        bench = self.bench
        preset = self.params.get("preset")
        if not isinstance(preset, dict) or not {"band", "code"} <= set(preset):
            raise ValueError("the settling run needs a preset band and code in the plant")
        cycles = self.cycles or self.default_cycles
        bench.write(BAND_OVERRIDE, int(preset["band"]))
        bench.write(DAC_OVERRIDE, int(preset["code"]))
        bench.write(TRACK, int(preset.get("gain_shift", 0)) | LOCK_THRESHOLD << 4)
        bench.write(RATIO, ratio_word(self.ratio, self.post, self.params["width"]))
        bench.write(CONTROL, ENABLE | BAND_HELD | DAC_HELD)
        if self.wait(lambda: bench.inject_en, CROSSING_WAIT) is None:
            self.check("injection_started", False, f"no injection within {CROSSING_WAIT} cycles")
            return
        bench.step(self.capture_cycles)
        bench.write(CONTROL, ENABLE | BAND_HELD)
        codes = []
        bench.add_watch(lambda: codes.append(bench.code))
        bench.step(max(cycles - bench.cycle, SETTLE_TAIL))
        drift = balance.code_drift(codes, SETTLE_TAIL)
        self.check("code_settled", abs(drift) <= SETTLED_LSB,
                   f"mean code moved {drift:+.3f} LSB over the last {SETTLE_TAIL} cycles, "
                   f"{SETTLED_LSB} allowed")
        self.check("band_held", bench.band == int(preset["band"]), f"band {bench.band}")


# CASE TABLE

CROSSING_STEPS_PS = (4, 8, 12, 16, 20, 24)


def _beat_cases():
    cases = {}
    for size in (45, 64, 95, 126.5):
        for sign in (1, -1):
            name = f"beat_offset_{'+' if sign > 0 else '-'}{size:g}"
            cases[name] = (lambda offset: lambda *args: BeatOffset(offset, *args))(sign * size * 1e6)
    return cases


CASES = {
    "lock_from_enable": LockFromEnable,
    "ratio_change": RatioChange,
    "post_change": PostChange,
    "out_of_range": OutOfRange,
    "reference_stop": ReferenceStop,
    "harmonic_trap": HarmonicTrap,
    "wrong_crossing": WrongCrossing,
    "good_code": GoodCode,
    "band_gap_step": BandGapStep,
    "beat_50mhz": lambda *args: FalseLock(0.0, 50e6, *args),
    "half_harmonic": lambda *args: FalseLock(0.5, 0.0, *args),
    "rail_guard_8005": lambda *args: RailGuard(8.005e9, *args),
    "rail_guard_7960": lambda *args: RailGuard(7.96e9, *args),
    "wrong_band_ss_7960": lambda *args: WrongBand(7.96e9, *args),
    "band_top_edge": lambda *args: BandEdge("top", *args),
    "band_bottom_edge": lambda *args: BandEdge("bottom", *args),
    "settle": Settle,
    **_beat_cases(),
    **{f"crossing_step_{step}ps": (lambda step: lambda *args: CrossingStep(step, *args))(step)
       for step in CROSSING_STEPS_PS},
}

# Every run of the logic bench: case, N, post-divider, seed.
BENCH_RUNS = (
    [("lock_from_enable", n, 1, 1) for n in (16, 24, 32)]
    + [("ratio_change", 32, 1, 2), ("post_change", 32, 1, 3),
       ("out_of_range", 32, 1, 4), ("out_of_range", 16, 1, 5),
       ("reference_stop", 16, 1, 6)]
    + [(name, n, 1, 7) for name in _beat_cases() for n in (16, 32)]
    + [("harmonic_trap", 16, 1, 8), ("wrong_crossing", 16, 1, 9),
       ("good_code", 32, 1, 10), ("good_code", 16, 1, 11),
       ("beat_50mhz", 32, 1, 13), ("half_harmonic", 32, 1, 14),
       ("rail_guard_8005", 32, 1, 15), ("rail_guard_7960", 32, 1, 16)]
    + [("band_gap_step", n, 1, 12) for n in range(16, 33)]
    + [(f"crossing_step_{step}ps", 32, 1, 17) for step in CROSSING_STEPS_PS]
    + [("wrong_band_ss_7960", 20, 1, 6)]
    + [(f"band_{side}_edge", n, 1, 18) for side in ("top", "bottom") for n in range(16, 33)])


# The band-gap step again on the plants fitted at the slow and fast corners
Run = collections.namedtuple("Run", "name ratio post seed plant", defaults=(None,))
CORNER_PLANTS = ("ss_0p665v_125c", "ff_0p735v_m40c")
BENCH_RUNS = tuple(Run(*run) for run in BENCH_RUNS) + tuple(
    Run("band_gap_step", n, 1, 12, plant) for plant in CORNER_PLANTS for n in range(16, 33))

# LISTED MISSES
# The bench prints these with their reasons and leaves the named checks out of its failure
# count. Any other check that fails in the same run still counts.
LISTED_MISSES = {
    "band_gap_step_n16_ff_0p735v_m40c": (
        ("band_moved", "each_step_locks", "ring_at_n"),
        "N fref starts in band 15, the slowest, and 20 steps take it below the 3.84 GHz of that "
        "band at code 0, so the loop stops with fail cause range and there is no band to move to"),
    "band_gap_step_n17_ff_0p735v_m40c": (
        ("band_moved", "each_step_locks"),
        "N fref starts in band 15, the slowest, and 50 steps take it below the 3.84 GHz of that "
        "band at code 0, so the loop stops with fail cause range and there is no band to move to"),
}


def case(name, ratio, post, seed, cycles=0):
    if name not in CASES:
        raise KeyError(f"no case named {name!r}; cases: {', '.join(sorted(CASES))}")
    if not 16 <= ratio <= 32:
        raise ValueError(f"N = {ratio} is outside 16 to 32")
    if post not in POST_CODES:
        raise ValueError(f"post-divider {post} is not 1, 2 or 4")
    return CASES[name](ratio, POST_CODES[post], seed, cycles)


def run_name(name, ratio, post, plant=None):
    return (f"{name}_n{ratio}" + (f"_post{post}" if post != 1 else "")
            + (f"_{plant}" if plant else ""))
