import importlib.util
import itertools
import math
import pathlib

import numpy as np
import pytest

from wenlix import core, dac, spice, tuning
from wenlix.measure import MeasurementError

ROOT = pathlib.Path(__file__).resolve().parent.parent


def load_bench():
    spec = importlib.util.spec_from_file_location("ring_bench", ROOT / "benches" / "ring.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def ring_wave(frequencies, dwells, swing=0.6, step=0.2e-12, start=tuning.FIRST_SEGMENT):
    """A ring node that runs at each frequency for its dwell, phase continuous."""
    time = np.arange(0, start + sum(dwells), step)
    rate = np.full(time.shape, frequencies[0])
    edge = start
    for frequency, dwell in zip(frequencies, dwells):
        rate[time >= edge] = frequency
        edge += dwell
    phase = np.concatenate([[0], np.cumsum(rate[1:] * np.diff(time))])
    return time, swing / 2 * (1 + np.sin(2 * np.pi * phase))


# ONE SETTING

def test_setting_frequency_known_tone():
    time, ring = ring_wave([7.3e9], [1e-9])
    assert tuning.setting_frequency(time, ring, 0.3, 0.2e-9, 0.5e-9) == pytest.approx(7.3e9,
                                                                                        rel=2e-4)


def test_setting_frequency_from_one_and_a_half_periods():
    time, ring = ring_wave([5e9], [1e-9])
    for offset in np.linspace(0, 0.2e-9, 7):
        start = 0.2e-9 + offset
        assert tuning.setting_frequency(time, ring, 0.3, start, start + 1.5 / 5e9) == \
            pytest.approx(5e9, rel=2e-4)


def test_setting_frequency_needs_a_whole_period():
    time, ring = ring_wave([5e9], [1e-9])
    with pytest.raises(MeasurementError):
        tuning.setting_frequency(time, ring, 0.3, 0.2e-9, 0.2e-9 + 0.9 / 5e9)


def test_cycle_mean_over_whole_periods():
    time, ring = ring_wave([8e9], [1e-9])
    ripple = 0.6 + 0.01 * np.sin(2 * np.pi * 8e9 * time)
    first = tuning.cycle_mean(time, ripple, ring, 0.3, 0.1e-9, 0.9e-9, "first")
    assert first == pytest.approx(0.6, abs=2e-5)


def test_cycle_mean_sees_a_ramp_by_its_end():
    time, ring = ring_wave([8e9], [1e-9])
    ramp = 0.5 + 0.1 * time / 1e-9
    first = tuning.cycle_mean(time, ramp, ring, 0.3, 0.1e-9, 0.9e-9, "first")
    last = tuning.cycle_mean(time, ramp, ring, 0.3, 0.1e-9, 0.9e-9, "last")
    rises = tuning.crossings_in(time, ring, 0.3, "rise", 0.1e-9, 0.9e-9)
    apart = (rises[-1] + rises[-2] - rises[0] - rises[1]) / 2
    assert last - first == pytest.approx(0.1 * apart / 1e-9, rel=1e-3)


# SETTINGS OF ONE RUN

def test_read_settings_keeps_each_setting_apart():
    segments = [{"band": 3, "code": 0, "settle": True, "dwell": 0.3e-9},
                {"band": 3, "code": 0, "estimate": 6e9, "dwell": tuning.dwell(6e9)},
                {"band": 2, "code": 0, "estimate": 9e9, "dwell": tuning.dwell(9e9)}]
    dwells = [segment["dwell"] for segment in segments]
    time, ring = ring_wave([6e9, 6e9, 9e9], dwells)
    starts = tuning.FIRST_SEGMENT + np.concatenate([[0], np.cumsum(dwells[:-1])])
    waves = {"time": time, "ring0": ring, "vddr": np.full(time.shape, 0.6),
             "i(Vdd)": np.full(time.shape, -1.2e-3)}
    settings = tuning.read_settings(waves, starts, segments)
    assert set(settings) == {(3, 0), (2, 0)}
    assert settings[(3, 0)]["hz"] == pytest.approx(6e9, rel=1e-3)
    assert settings[(2, 0)]["hz"] == pytest.approx(9e9, rel=1e-3)
    assert settings[(2, 0)]["current"] == pytest.approx(1.2e-3)
    assert settings[(2, 0)]["drift"] == pytest.approx(0, abs=1e-9)


def test_read_settings_sees_vddr_still_moving_after_a_code_change():
    segments = [{"band": 5, "code": 512, "settle": True, "dwell": 0.4e-9},
                {"band": 5, "code": 512, "estimate": 7e9, "dwell": tuning.dwell(7e9)}]
    dwells = [segment["dwell"] for segment in segments]
    time, ring = ring_wave([7e9, 7e9], dwells)
    starts = tuning.FIRST_SEGMENT + np.array([0, dwells[0]])
    vddr = 0.6 - 0.002 * np.exp(-time / 0.3e-9)
    waves = {"time": time, "ring0": ring, "vddr": vddr, "i(Vdd)": np.full(time.shape, -1e-3)}
    drift = tuning.read_settings(waves, starts, segments)[(5, 512)]["drift"]
    assert 2e-4 < drift < 2e-3
    waves["vddr"] = np.full(time.shape, 0.6)
    assert tuning.read_settings(waves, starts, segments)[(5, 512)]["drift"] < 1e-9


def test_read_settings_crossing_level_follows_share():
    segments = [{"band": 4, "code": 0, "estimate": 6e9, "dwell": tuning.dwell(6e9)}]
    time, ring = ring_wave([6e9], [segments[0]["dwell"]], swing=0.25)
    waves = {"time": time, "ring0": ring, "vddr": np.full(time.shape, 0.6),
             "i(Vdd)": np.full(time.shape, -1e-3)}
    with pytest.raises(MeasurementError):
        tuning.read_settings(waves, [tuning.FIRST_SEGMENT], segments)
    found = tuning.read_settings(waves, [tuning.FIRST_SEGMENT], segments, share=0.3)
    assert found[(4, 0)]["hz"] == pytest.approx(6e9, rel=1e-3)


def test_plan_only_removes_units_within_a_sweep():
    segments = tuning.plan([4, 5, 6], [1023, 0], lambda band: 5e9, tuning.FIRST_SETTLE)
    assert [segment["code"] for segment in segments if segment.get("settle")] == [0, 1023]
    for code in (0, 1023):
        bands = [s["band"] for s in segments if s["code"] == code and not s.get("settle")]
        assert bands == [6, 5, 4]
    assert segments[0]["dwell"] == tuning.FIRST_SETTLE
    assert segments[4]["dwell"] == tuning.CODE_SETTLE


@pytest.mark.parametrize("codes, bands", [((), range(16)), ((0, 512), ()), ((0, 1024), [0]),
                                          ((-1,), [0]), ((0,), [16]), ((0, 0), [0])])
def test_ring_table_refuses_bad_settings(tmp_path, codes, bands):
    with pytest.raises(ValueError):
        tuning.ring_table(tmp_path, codes, bands)


# RING BENCH FIGURES

def table_of(frequency):
    codes = [0, 512, 1023]
    return {"codes": codes, "bands": list(range(16)),
            "band_hz": np.array([[frequency(band, code) for code in codes]
                                 for band in range(16)]),
            "vddr": np.full((16, 3), 0.55), "vddr_drift": 2e-4}


def geometric(band, code, step=1.12, span=1.2):
    return 12e9 / step ** band * span ** (code / 1023 - 0.5)


def test_table_figures_known_overlap():
    figures = load_bench().table_figures(table_of(geometric), 0.7)
    half, mid = 1.2 ** 0.5, 1.2 ** (512 / 1023 - 0.5)
    overlap = (half / 1.12 - 1 / half) / ((1 - 1 / 1.12) * mid) * 100
    assert figures["overlap_min_pct"] == pytest.approx(overlap, rel=1e-9)
    assert figures["fmax_ghz"] == pytest.approx(12 * 1.2 ** 0.5)
    assert figures["fmin_ghz"] == pytest.approx(12 / 1.12 ** 15 / 1.2 ** 0.5)
    assert figures["header_drop_code0_mv"] == pytest.approx(150)
    assert figures["band_step_min_pct"] == pytest.approx(12)


@pytest.mark.parametrize("narrow", [2, 12])
def test_table_figures_finds_the_narrow_band_either_way(narrow):
    def frequency(band, code):
        value = geometric(band, code)
        return value * 1.02 if band == narrow + 1 and code == 1023 else value

    wide = load_bench().table_figures(table_of(geometric), 0.7)["overlap_min_pct"]
    figures = load_bench().table_figures(table_of(frequency), 0.7)
    assert figures["overlap_min_pct"] == pytest.approx(wide)

    def low(band, code):
        value = geometric(band, code)
        return value * 0.98 if band == narrow + 1 and code == 1023 else value

    assert load_bench().table_figures(table_of(low), 0.7)["overlap_min_pct"] < wide - 10


def test_table_figures_needs_every_band():
    table = table_of(geometric)
    table["bands"] = table["bands"][:-1]
    table["band_hz"] = table["band_hz"][:-1]
    with pytest.raises((KeyError, IndexError)):
        load_bench().table_figures(table, 0.7)


# DIVIDER COUNT

def divider_waves(frequency, first_edge, period_cycles, vddr_shift=0.0):
    """A fake ring run: the ring at FREQUENCY and a divider whose first rise comes after
    FIRST_EDGE ring cycles and then every PERIOD_CYCLES, vddr 0.6 V plus VDDR_SHIFT.
    """
    def run(folder, name, segments, fastest, steps, **options):
        assert options["preset"] == {"xdivider.q0": 0.7}
        stop = tuning.FIRST_SEGMENT + segments[0]["dwell"]
        time, ring = ring_wave([frequency], [stop], step=1 / frequency / 40)
        cycles = time * frequency
        high = np.zeros(time.shape, dtype=bool)
        rise = first_edge + 0.25
        while rise < cycles[-1]:
            high |= (cycles >= rise) & (cycles < rise + 4)
            rise += period_cycles
        waves = {"time": time, "ring0": ring, "div_out": 0.7 * high,
                 "vddr": np.full(time.shape, 0.6 + vddr_shift)}
        return waves, np.array([tuning.FIRST_SEGMENT]), 0.0
    return run


def preset_bench(monkeypatch, run):
    bench = load_bench()
    monkeypatch.setattr(bench, "divider_state", lambda *args: {"xdivider.q0": 0.7})
    monkeypatch.setattr(bench.tuning, "run", run)
    return bench


@pytest.mark.parametrize("ratio", [16, 32])
def test_divider_count_from_the_preset(monkeypatch, ratio):
    bench = preset_bench(monkeypatch, divider_waves(10.6e9, 3, ratio, vddr_shift=0.4e-3))
    error, shift = bench.divider_error(None, "divider", 0, 1023, ratio, 10.6e9, 0.6)
    assert error == 0
    assert shift == pytest.approx(0.4e-3)


@pytest.mark.parametrize("ratio, period, expected", [(16, 15, -1), (32, 33, 1), (16, 8, -8),
                                                     (32, 64, 32)])
def test_divider_count_errors_keep_their_sign(monkeypatch, ratio, period, expected):
    bench = preset_bench(monkeypatch, divider_waves(10.6e9, 3, period))
    dwell = (bench.FIRST_EDGE_CYCLES + ratio + bench.DIVIDER_SPAN) / 10.6e9
    if 3 + period > dwell * 10.6e9:
        with pytest.raises(MeasurementError):
            bench.divider_error(None, "divider", 0, 1023, ratio, 10.6e9, 0.6)
    else:
        assert bench.divider_error(None, "divider", 0, 1023, ratio, 10.6e9, 0.6)[0] == expected


def continuous_divider(frequency, first_edge, period_cycles, seen):
    """A fake ring run that goes on where the last one ended, as a run from STATE does."""
    clock = {"end": 0.0}

    def run(folder, name, segments, fastest, steps, **options):
        seen.append((steps, options["preset"], options["state"], options["longest_step"]))
        stop = tuning.FIRST_SEGMENT + segments[0]["dwell"]
        time = np.arange(0, stop, 1 / frequency / 40)
        cycles = (time + clock["end"]) * frequency
        clock["end"] += time[-1]
        high = np.zeros(time.shape, dtype=bool)
        rise = first_edge + 0.25
        while rise < cycles[-1]:
            high |= (cycles >= rise) & (cycles < rise + 4)
            rise += period_cycles
        waves = {"time": time, "ring0": 0.3 * (1 + np.sin(2 * np.pi * cycles)),
                 "div_out": 0.7 * high, "vddr": np.full(time.shape, 0.6)}
        return waves, np.array([tuning.FIRST_SEGMENT]), 0.0
    return run


@pytest.mark.parametrize("period, expected", [(16, 0), (17, 1), (8, -8), (20, 4)])
def test_divider_count_over_parts(monkeypatch, tmp_path, period, expected):
    seen, spans = [], []
    run = continuous_divider(1.6e9, 3, period, seen)

    def timed(folder, name, segments, fastest, steps, **options):
        spans.append(segments[0]["dwell"] * 1.6e9)
        return run(folder, name, segments, fastest, steps, **options)

    bench = preset_bench(monkeypatch, timed)
    monkeypatch.setattr(bench.tuning, "read_state", lambda path: {"ring0": 0.1})
    error, _ = bench.divider_error(tmp_path, "divider", 15, 0, 16, 1.6e9, 0.6, 1e-11,
                                   state={"vdd": 0.7, "ring1": 0.2, "ring2": 0.3, "vddr": 0.6})
    assert error == expected
    _, preset, state, cap = seen[0]
    assert preset == {"xdivider.q0": 0.7} and cap == bench.START_STEP
    assert state == {"vdd": 0.7, "vddr": 0.6, "ring0": 0.0, "ring1": 0.7}
    assert all(preset is None and state == {"ring0": 0.1} and cap is None
               for _, preset, state, cap in seen[1:])
    assert spans[0] == pytest.approx(bench.START_CYCLES)
    assert max(spans) <= bench.PART_CYCLES + 1e-9
    assert 3.25 + period + 1 <= sum(spans) + len(spans) * tuning.FIRST_SEGMENT * 1.6e9
    assert sum(spans) <= bench.FIRST_EDGE_CYCLES + 16 + bench.DIVIDER_SPAN + 1e-9


def test_divider_looks_for_a_late_edge_over_the_whole_dwell(monkeypatch, tmp_path):
    seen, spans = [], []
    run = continuous_divider(1.6e9, 3, 40, seen)

    def timed(folder, name, segments, fastest, steps, **options):
        spans.append(segments[0]["dwell"] * 1.6e9)
        return run(folder, name, segments, fastest, steps, **options)

    bench = preset_bench(monkeypatch, timed)
    monkeypatch.setattr(bench.tuning, "read_state", lambda path: {})
    with pytest.raises(MeasurementError, match="divider edges"):
        bench.divider_error(tmp_path, "divider", 15, 0, 16, 1.6e9, 0.6, 1e-11)
    assert sum(spans) == pytest.approx(bench.FIRST_EDGE_CYCLES + 16 + bench.DIVIDER_SPAN)


@pytest.mark.parametrize("frequency, longest, steps, parted", [
    (10.6e9, None, 25, False), (1.6e9, 2e-12, 312.5, True), (1.6e9, 1e-9, 25, True)])
def test_divider_step_capped_in_time(monkeypatch, tmp_path, frequency, longest, steps, parted):
    seen = []
    bench = preset_bench(monkeypatch, continuous_divider(frequency, 3, 16, seen))
    monkeypatch.setattr(bench.tuning, "read_state", lambda path: {})
    bench.divider_error(tmp_path, "divider", 15, 0, 16, frequency, 0.6, longest_step=longest)
    assert [value for value, _, _, _ in seen] == [pytest.approx(steps)] * len(seen)
    assert (len(seen) > 1) == parted


def test_joined_runs_keep_time_increasing():
    first = {"time": np.array([0.0, 1.0, 2.0]), "ring0": np.array([0.1, 0.2, 0.3])}
    second = {"time": np.array([0.0, 0.5, 1.5]), "ring0": np.array([0.3, 0.4, 0.5])}
    waves = load_bench().joined(first, second)
    assert list(waves["time"]) == [0.0, 1.0, 2.0, 2.5, 3.5]
    assert list(waves["ring0"]) == [0.1, 0.2, 0.3, 0.4, 0.5]


def test_divider_without_two_edges_fails(monkeypatch):
    bench = preset_bench(monkeypatch, divider_waves(10.6e9, 3, 40))
    with pytest.raises(MeasurementError):
        bench.divider_error(None, "divider", 0, 1023, 16, 10.6e9, 0.6)


def test_divider_late_first_edge_fails(monkeypatch):
    bench = preset_bench(monkeypatch, divider_waves(10.6e9, bench_first_edge() + 1, 16))
    with pytest.raises(MeasurementError, match="preset"):
        bench.divider_error(None, "divider", 0, 1023, 16, 10.6e9, 0.6)


def bench_first_edge():
    return load_bench().FIRST_EDGE_CYCLES


def state_waves(frequency, ratio, clock_high_first=True):
    """The divider alone: the clock falls at each period's start (or rises, when not
    CLOCK_HIGH_FIRST), the output rises 0.38 period after the input's rise every RATIO
    cycles from cycle 16, and node q0 holds the time in ns, so the read instant shows."""
    period = 1 / frequency
    time = np.arange(0, (4 * ratio + 1) * period, period / 200)
    phase = (time / period) % 1
    low = phase < 0.5 if clock_high_first else phase >= 0.5
    clock = np.where(low, 0.0, 0.6)
    cycles = time / period
    out = np.zeros(time.shape)
    rise = 16.88
    while rise < cycles[-1]:
        out[(cycles >= rise) & (cycles < rise + 2)] = 0.7
        rise += ratio
    return {"time": time, "in": clock, "div_out": out, "xdivider.q0": time * 1e9}


@pytest.mark.parametrize("ratio", [16, 32])
def test_divider_state_read_lead_cycles_before_an_edge(monkeypatch, ratio):
    bench = load_bench()
    frequency = 2e9
    monkeypatch.setattr(bench, "divider_nodes", lambda: ["q0"])
    monkeypatch.setattr(bench.spice, "run", lambda *args, **kwargs: ("", 0.0))
    monkeypatch.setattr(bench.measure, "read_waves", lambda path: state_waves(frequency, ratio))
    state = bench.divider_state(pathlib.Path("."), "preset", ratio, frequency, 0.6)
    second = 16.88 + ratio
    read = state["xdivider.q0"] * 1e-9 * frequency
    rises = np.arange(0.5, second, 1.0)
    assert np.count_nonzero((rises > read) & (rises < second)) == bench.DIVIDER_LEAD
    assert read % 1 == pytest.approx(0.25, abs=0.01)


def test_divider_state_skips_the_rise_at_the_start(monkeypatch):
    bench = load_bench()
    frequency = 2e9
    waves = state_waves(frequency, 16)
    waves["div_out"][waves["time"] < 0.3 / frequency] = 0.7  # out rises from 0 V at once
    monkeypatch.setattr(bench, "divider_nodes", lambda: ["q0"])
    monkeypatch.setattr(bench.spice, "run", lambda *args, **kwargs: ("", 0.0))
    monkeypatch.setattr(bench.measure, "read_waves", lambda path: waves)
    read = bench.divider_state(pathlib.Path("."), "preset", 16, frequency, 0.6)["xdivider.q0"]
    rises = np.arange(0.5, 16.88 + 16, 1.0)
    assert np.count_nonzero(rises > read * 1e-9 * frequency) == bench.DIVIDER_LEAD


def test_divider_state_needs_two_edges(monkeypatch):
    bench = load_bench()
    waves = state_waves(2e9, 16)
    waves["div_out"][waves["time"] > 20 / 2e9] = 0.0
    monkeypatch.setattr(bench, "divider_nodes", lambda: ["q0"])
    monkeypatch.setattr(bench.spice, "run", lambda *args, **kwargs: ("", 0.0))
    monkeypatch.setattr(bench.measure, "read_waves", lambda path: waves)
    with pytest.raises(MeasurementError, match="output edges"):
        bench.divider_state(pathlib.Path("."), "preset", 16, 2e9, 0.6)


def test_divider_state_refuses_a_high_clock(monkeypatch):
    bench = load_bench()
    monkeypatch.setattr(bench, "divider_nodes", lambda: ["q0"])
    monkeypatch.setattr(bench.spice, "run", lambda *args, **kwargs: ("", 0.0))
    monkeypatch.setattr(bench.measure, "read_waves",
                        lambda path: state_waves(2e9, 16, clock_high_first=False))
    with pytest.raises(MeasurementError, match="clock"):
        bench.divider_state(pathlib.Path("."), "preset", 16, 2e9, 0.6)


def test_divider_state_runs_longer_for_a_late_edge(monkeypatch):
    bench = load_bench()
    stops = []

    def run(text, folder, name):
        stops.append(float(text.split("tran ")[1].split()[1]))
        return "", 0.0

    late = state_waves(2e9, 16)
    late["div_out"][late["time"] < 30 / 2e9] = 0.0  # the first edge at 32.88 cycles
    answers = [state_waves(2e9, 16), late]
    answers[0]["div_out"][:] = 0.0
    monkeypatch.setattr(bench, "divider_nodes", lambda: ["q0"])
    monkeypatch.setattr(bench.spice, "run", run)
    monkeypatch.setattr(bench.measure, "read_waves", lambda path: answers[len(stops) - 1])
    read = bench.divider_state(pathlib.Path("."), "preset", 16, 2e9, 0.6)["xdivider.q0"]
    first = 16 + bench.FIRST_OUTPUT_CYCLES
    assert stops == pytest.approx([(first + 17) / 2e9, (4 * first + 17) / 2e9])
    rises = np.arange(0.5, 48.88, 1.0)
    assert np.count_nonzero(rises > read * 1e-9 * 2e9) == bench.DIVIDER_LEAD


def test_divider_nodes_are_internal():
    nodes = load_bench().divider_nodes()
    assert {"q0", "m3", "ck0", "ckr", "q4"} <= set(nodes)
    assert not {"in", "out", "vdd", "vss", "vddr", "ratio0"} & set(nodes)


# ROWS OF A POINT

@pytest.mark.parametrize("folder, rows", [
    ("ss_0p665v_125c_temp_125_wire_scale_2", {"table", "divider"}),
    ("ss_0p665v_125c_wire_scale_2", {"boundaries"}),
    ("ff_0p735v_m40c_temp_-40_wire_scale_1", {"table", "divider"}),
    ("tt_0p70v_25c_wire_scale_1", {"boundaries"}),
    ("somewhere_else", {"table", "divider", "boundaries"}),
])
def test_served_rows_from_the_point_folder(monkeypatch, folder, rows):
    corner = folder.split("_temp_")[0].split("_wire_")[0] if "0p" in folder else "tt_0p70v_25c"
    monkeypatch.setenv("SIGNOFF_DIR", f"/runs/ring/{folder}")
    monkeypatch.setenv("SIGNOFF_CORNER", corner)
    assert load_bench().served_rows() == rows


def test_served_rows_outside_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.setenv("WENLIX_RING_ROWS", "nominal")
    assert load_bench().served_rows() == {"boundaries"}
    monkeypatch.setenv("WENLIX_RING_ROWS", "hot")
    with pytest.raises(ValueError):
        load_bench().served_rows()


def test_code_bits_of_a_boundary():
    assert core.code_bits(576) == [1] * 9 + [0] * 6 + [0] * 6
    assert core.code_bits(575) == [1] * 8 + [0] * 7 + [1] * 6


# SEGMENT BOUNDARIES

def linear_header(unit_g, bit_share, vdd=0.7):
    """Header devices as conductances from vdd: every unit UNIT_G, the bits BIT_SHARE of a unit."""
    bench = load_bench()
    sweep = np.linspace(0.5, 0.7, 101)
    device = {"nbase": 5e-3 * (vdd - sweep)}
    for group in dac.UNITS:
        for name in group:
            device[name] = unit_g / len(group) * (vdd - sweep)
    for index, group in enumerate(dac.BITS):
        for name in group:
            device[name] = unit_g * bit_share * 2 ** index / 64 / len(group) * (vdd - sweep)
    return bench, sweep, device


def test_boundary_steps_known_answer():
    bench, sweep, device = linear_header(0.6e-3, 1.0)
    vddr = np.array([0.55, 0.59, 0.62])
    frequency = 2e9 + 10e9 * vddr
    current = 1e-3 + 4e-3 * (vddr - 0.55)
    steps = bench.boundary_steps(frequency, vddr, current, sweep, device)
    level = np.interp(64 * np.arange(1, 16), bench.CODES, vddr)
    header_g = 5e-3 + 0.6e-3 * np.arange(1, 16)
    expected = 10e9 * 0.6e-3 / 64 * (0.7 - level) / (header_g + 4e-3)
    assert steps == pytest.approx(expected, rel=2e-3)


def test_boundary_steps_sign_follows_the_bits():
    bench, sweep, device = linear_header(0.6e-3, 1.1)
    vddr = np.array([0.55, 0.59, 0.62])
    steps = bench.boundary_steps(2e9 + 10e9 * vddr, vddr, 1e-3 + 4e-3 * (vddr - 0.55), sweep,
                                 device)
    assert np.all(steps < 0)


def test_boundary_steps_needs_the_sweep_to_cover_vddr():
    bench, sweep, device = linear_header(0.6e-3, 1.0)
    vddr = np.array([0.45, 0.59, 0.62])
    with pytest.raises(MeasurementError):
        bench.boundary_steps(2e9 + 10e9 * vddr, vddr, 1e-3 + vddr, sweep, device)


def test_interpolate_between_end_bands():
    measured = {0: 12e9, 15: 12e9 / 1.12 ** 15}
    assert tuning.interpolate(measured, 7) == pytest.approx(12e9 / 1.12 ** 7)
    assert tuning.interpolate({4: 8e9}, 4) == 8e9


# END STATE OF A RUN

CASES = ROOT / "tests" / "cases"


def test_read_state_takes_the_last_row_of_node_voltages():
    state = tuning.read_state(CASES / "ring_state.txt")
    assert state == {"vdd": 0.665, "vddr": pytest.approx(0.546123), "ring0": 0.12345,
                     "xdac.gt0": pytest.approx(0.6649999)}


@pytest.mark.parametrize("name", ["ring_state_short.txt", "ring_state_nan.txt", "empty.txt",
                                  "no_such_state.txt"])
def test_read_state_refuses_a_broken_file(name):
    with pytest.raises(MeasurementError):
        tuning.read_state(CASES / name)


def test_initial_conditions_leave_sources_and_model_nodes_alone():
    driven = spice.driven_nodes(["Vdd vdd 0 {vdd}", "Vband0 band0 0 PWL(0 0)\nNx a b c d n"])
    assert driven == {"vdd", "band0"}
    text = spice.initial_conditions({"vdd": 0.7, "band0": 0.7, "vddr": 0.5461234567,
                                      "n.xring.nn0#t": 0.2, "ring0": 0.1}, driven)
    assert text == ".ic v(vddr)=0.546123457 v(ring0)=0.100000000"


def test_deck_from_a_state_starts_at_an_operating_point():
    segments = [{"band": 3, "code": 512, "dwell": 1e-9}]
    plain = tuning.deck("ring", segments, [0.05e-9], 1.05e-9, 2e-12, ["v(ring0)"])
    assert "uic" in plain and "linearize" not in plain
    text = tuning.deck("ring", segments, [0.05e-9], 1.05e-9, 2e-12, ["v(ring0)"],
                       state={"vdd": 0.7, "vddr": 0.55, "therm0": 0.7}, state_data="end.txt")
    tran = [line for line in text.splitlines() if line.startswith("tran")]
    assert tran == ["tran 1.050000e-09 1.050000e-09 0 2.0000e-12 "]
    assert ".ic v(vddr)=0.550000000" in text and "v(therm0)" not in text
    assert "wrdata end.txt all" in text and "setplot tran1" in text


# CHAINED TABLE

def test_span_mean_is_the_same_over_any_whole_period():
    time = np.arange(0, 2e-9, 0.37e-12)
    signal = 0.2 + 0.1 * np.sin(2 * np.pi * 3e9 * time) ** 3
    for start in (0.1e-9, 0.1234e-9, 0.3e-9):
        span = (start, start + 1 / 3e9)
        assert tuning.span_mean(time, signal, span) == pytest.approx(0.2, abs=2e-6)


def test_read_settings_slow_nodes_see_a_drift_over_the_window():
    segments = [{"band": 2, "code": 0, "estimate": 8e9, "dwell": tuning.dwell(8e9)}]
    time, ring = ring_wave([8e9], [segments[0]["dwell"]])
    waves = {"time": time, "ring0": ring, "vddr": 0.6 + 1e-3 * time / 1e-9,
             "i(Vdd)": np.full(time.shape, -1e-3), "cap": np.full(time.shape, 0.2)}
    found = tuning.read_settings(waves, [tuning.FIRST_SEGMENT], segments, lambda band: ["cap"])
    setting = found[(2, 0)]
    assert 0.3 * 1e-3 / 8 < setting["settle_drift"] < 1e-3 * 2 / 8
    assert setting["slow_drift"] == pytest.approx(0, abs=1e-9)
    waves["cap"] = 0.2 - waves["vddr"] + 0.6
    assert tuning.read_settings(waves, [tuning.FIRST_SEGMENT], segments,
                                lambda band: ["cap"])[(2, 0)]["slow_drift"] == \
        pytest.approx(setting["settle_drift"], rel=1e-6)


def test_partition_known_answer():
    assert tuning.partition(range(6), lambda group, first: 10 + len(group) ** 2) == \
        [[5, 4, 3], [2, 1, 0]]
    assert tuning.partition([7], lambda group, first: 1.0) == [[7]]


def test_partition_is_the_cheapest_split():
    def cost(group, first):
        return 10 + len(group) ** 2 + (7 * len(group) if first else 0) + 0.1 * group[0]

    order = list(range(6, -1, -1))
    best = min((sum(cost(order[begin:end], begin == 0) for begin, end in zip(cuts, cuts[1:])),
                [order[begin:end] for begin, end in zip(cuts, cuts[1:])])
               for size in range(1, 8) for inner in itertools.combinations(range(1, 7), size - 1)
               for cuts in [(0,) + inner + (7,)])
    assert tuning.partition(range(7), cost) == best[1]


def test_extrapolate_from_the_nearest_bands():
    measured = {10: 3e9, 11: 3e9 / 1.12}
    assert tuning.extrapolate(measured, 8) == pytest.approx(3e9 * 1.12 ** 2)
    assert tuning.extrapolate(measured, 11) == 3e9 / 1.12
    single = tuning.extrapolate({15: 2e9}, 0)
    assert single == pytest.approx(2e9 * 1.118 ** 15)


def chain_bench(monkeypatch, drift=None):
    """chained_table around a fake ring, every setting at its geometric frequency."""
    drift = drift or {}
    calls = []

    def frequency(band, code):
        return geometric(band, code)

    def run(folder, name, segments, fastest, steps, **options):
        calls.append({"name": name, "segments": segments, "fastest": fastest, "steps": steps,
                      "options": options})
        dwells = [segment["dwell"] for segment in segments]
        time, ring = ring_wave([frequency(s["band"], s["code"]) for s in segments], dwells,
                               step=0.5e-12)
        vddr = np.full(time.shape, 0.6)
        start = tuning.FIRST_SEGMENT
        for segment, length in zip(segments, dwells):
            moved = drift.get((segment["band"], segment["code"]))
            inside = (time >= start) & (time < start + length)
            if moved and not segment.get("settle"):
                vddr[inside] += moved * (time[inside] - start) / length
            start += length
        waves = {"time": time, "ring0": ring, "vddr": vddr, "i(Vdd)": np.full(time.shape, -1e-3)}
        waves.update({node: np.full(time.shape, 0.2) for node in tuning.band_capacitors(15)})
        starts = tuning.FIRST_SEGMENT + np.concatenate([[0], np.cumsum(dwells[:-1])])
        return waves, starts, 1.0

    def probe(folder, bands, code, steps, **options):
        assert bands == [15] and options["keep_state"]
        return {15: frequency(15, code)}, 0.6, 1.0

    monkeypatch.setattr(tuning, "run", run)
    monkeypatch.setattr(tuning, "probe", probe)
    monkeypatch.setattr(tuning, "read_state", lambda path: {"vddr": 0.6, "vdd": 0.7})
    return calls


def test_chained_table_measures_every_setting(monkeypatch, tmp_path):
    calls = chain_bench(monkeypatch)
    table = tuning.chained_table(tmp_path, [0, 512, 1023], range(16))
    expected = np.array([[geometric(band, code) for code in (0, 512, 1023)]
                         for band in range(16)])
    assert table["band_hz"] == pytest.approx(expected, rel=2e-3)
    assert table["vddr_drift"] < 1e-6
    assert set(table["states"]) >= {(15, 0), (0, 1023)}
    for call in calls:
        fastest = max(geometric(s["band"], s["code"]) for s in call["segments"])
        assert fastest <= call["fastest"] <= 1.3 * fastest
        assert call["options"]["state"] is not None and call["options"]["keep_state"]
    settles = [call for call in calls if call["segments"][0].get("settle")]
    assert [call["segments"][0]["code"] for call in settles] == [512, 1023]


@pytest.mark.parametrize("larger", [(15, 512), (15, 1023)])
def test_chained_table_fails_on_the_worst_drift(monkeypatch, tmp_path, larger):
    smaller = (15, 1023) if larger == (15, 512) else (15, 512)
    chain_bench(monkeypatch, {larger: 0.6e-3, smaller: 0.2e-3})
    table = tuning.chained_table(tmp_path, [0, 512, 1023], range(16))
    assert 0.3e-3 < table["vddr_drift"] <= 0.6e-3
    chain_bench(monkeypatch, {larger: 2e-3, smaller: 0.2e-3})
    with pytest.raises(MeasurementError, match=f"band {larger[0]} at code {larger[1]}"):
        tuning.chained_table(tmp_path, [0, 512, 1023], range(16))


@pytest.mark.parametrize("larger", [(3, 512), (9, 0)])
def test_chained_table_reports_the_slowest_settling(monkeypatch, tmp_path, larger):
    smaller = (9, 0) if larger == (3, 512) else (3, 512)
    chain_bench(monkeypatch, {larger: 2e-3, smaller: 0.5e-3})
    table = tuning.chained_table(tmp_path, [0, 512, 1023], range(16))
    assert table["settle_worst"] == larger
    assert 0.5e-3 < table["settle_drift"] < 2e-3


# PLATE DRIFT

def test_frequency_change_known_answer():
    time, ring = ring_wave([8e9, 8.02e9], [5e-9, 5e-9], start=0.0)
    first, last, change = load_bench().frequency_change(time, ring, 0.3, 1e-9, 9.5e-9, 1e-9)
    assert first == pytest.approx(8e9, rel=1e-5)
    assert last == pytest.approx(8.02e9, rel=1e-5)
    assert change == pytest.approx(20e6, rel=0.02)


def test_frequency_change_keeps_its_sign():
    time, ring = ring_wave([8.02e9, 8e9], [5e-9, 5e-9], start=0.0)
    change = load_bench().frequency_change(time, ring, 0.3, 1e-9, 9.5e-9, 1e-9)[2]
    assert change == pytest.approx(-20e6, rel=0.02)


@pytest.mark.parametrize("early, late, span", [(1e-9, 11e-9, 1e-9), (1e-9, 2.5e-9, 1e-9),
                                               (-1e-9, 9e-9, 1e-9)])
def test_frequency_change_windows_must_fit_the_run(early, late, span):
    time, ring = ring_wave([8e9], [10e-9], start=0.0)
    with pytest.raises(MeasurementError):
        load_bench().frequency_change(time, ring, 0.3, early, late, span)


def test_frequency_change_garbled_wave_fails():
    time, ring = ring_wave([8e9], [10e-9], start=0.0)
    ring[1000] = np.nan
    with pytest.raises(MeasurementError):
        load_bench().frequency_change(time, ring, 0.3, 1e-9, 9e-9, 1e-9)
    with pytest.raises(MeasurementError):
        load_bench().frequency_change(time, np.full(time.shape, 0.1), 0.3, 1e-9, 9e-9, 1e-9)
