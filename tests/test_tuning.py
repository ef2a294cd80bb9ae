import importlib.util
import pathlib

import numpy as np
import pytest

from wenlix import core, dac, tuning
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


def test_divider_step_capped_in_time(monkeypatch):
    fake = divider_waves(1.6e9, 3, 16)
    seen = []

    def run(folder, name, segments, fastest, steps, **options):
        seen.append(steps)
        return fake(folder, name, segments, fastest, steps, **options)

    bench = preset_bench(monkeypatch, run)
    bench.divider_error(None, "divider", 15, 0, 16, 1.6e9, 0.6)
    bench.divider_error(None, "divider", 15, 0, 16, 1.6e9, 0.6, longest_step=2e-12)
    bench.divider_error(None, "divider", 15, 0, 16, 1.6e9, 0.6, longest_step=1e-9)
    assert seen == [bench.DIVIDER_STEPS, pytest.approx(312.5), bench.DIVIDER_STEPS]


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
    last = 16.88 + ratio * np.floor((4 * ratio + 1 - 16.88) / ratio)
    read = state["xdivider.q0"] * 1e-9 * frequency
    rises = np.arange(0.5, last, 1.0)
    assert np.count_nonzero((rises > read) & (rises < last)) == bench.DIVIDER_LEAD
    assert read % 1 == pytest.approx(0.25, abs=0.01)


def test_divider_state_refuses_a_high_clock(monkeypatch):
    bench = load_bench()
    monkeypatch.setattr(bench, "divider_nodes", lambda: ["q0"])
    monkeypatch.setattr(bench.spice, "run", lambda *args, **kwargs: ("", 0.0))
    monkeypatch.setattr(bench.measure, "read_waves",
                        lambda path: state_waves(2e9, 16, clock_high_first=False))
    with pytest.raises(MeasurementError, match="clock"):
        bench.divider_state(pathlib.Path("."), "preset", 16, 2e9, 0.6)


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
