import pathlib
import sys

import numpy as np
import pytest

from wenlix import core
from wenlix.measure import MeasurementError

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))

import loop  # noqa: E402

VDD = 0.7


def test_window_mean_of_a_rippled_level():
    time_axis = np.linspace(0, 2e-9, 20001)
    values = 0.6 + 0.05 * np.sin(2 * np.pi * 8e9 * time_axis)
    assert loop.window_mean(time_axis, values, 0.5e-9, 1.5e-9) == pytest.approx(0.6, abs=1e-7)


def test_window_mean_weights_by_time():
    # Dense points on the low half must not pull the mean down.
    time_axis = np.concatenate([np.linspace(0, 1e-9, 1001)[:-1], np.linspace(1e-9, 2e-9, 11)])
    values = np.where(time_axis < 1e-9, 0.5, 0.7)
    assert loop.window_mean(time_axis, values, 0.1e-9, 1.9e-9) == pytest.approx(0.6, abs=2e-3)


def test_window_mean_needs_points():
    time_axis = np.linspace(0, 1e-9, 11)
    with pytest.raises(MeasurementError):
        loop.window_mean(time_axis, np.ones(11), 0.2e-9, 0.3e-9)


def test_levels_at_reads_both_levels():
    waves = {"time": np.array([0, 1e-9, 1.01e-9, 2e-9]), "sample": np.array([0, 0, VDD, VDD])}
    np.testing.assert_array_equal(loop.levels_at(waves, "sample", [0.5e-9, 1.5e-9]), [0, 1])


def test_levels_at_refuses_mid_rail():
    waves = {"time": np.array([0, 1e-9, 2e-9]), "sample": np.array([0, VDD / 2, VDD])}
    with pytest.raises(MeasurementError):
        loop.levels_at(waves, "sample", [1e-9])


def strobe_waves(delays, period=4e-9, width=100e-12):
    points_t, points_v = [0.0], [0.0]
    for index, delay in enumerate(delays):
        rise = 1e-9 + index * period + delay
        points_t += [rise - 5e-12, rise + 5e-12, rise + width, rise + width + 10e-12]
        points_v += [0, VDD, VDD, 0]
    time_axis = np.arange(0, points_t[-1] + 1e-9, 1e-12)
    edges = 1e-9 + np.arange(len(delays)) * period
    return {"time": time_axis, "xcore.strobe": np.interp(time_axis, points_t, points_v)}, edges


def test_strobe_delays_known_answer():
    waves, edges = strobe_waves([46e-12, 40e-12, 52e-12])
    np.testing.assert_allclose(loop.strobe_delays(waves, edges), [46e-12, 40e-12, 52e-12],
                               atol=1e-15)


def test_strobe_delays_refuses_a_missing_strobe():
    waves, edges = strobe_waves([46e-12, 46e-12])
    with pytest.raises(MeasurementError):
        loop.strobe_delays(waves, np.append(edges, edges[-1] + 4e-9))


def test_sweep_changes_each_code_after_its_edge():
    edges = np.array([2e-9, 6e-9, 10e-9])
    segments = [(0.0, 370), (edges[1] + core.CODE_DELAY, 369)]
    body = core.sweep_body(2, edges, segments, 3)
    bin0 = next(line for line in body.splitlines() if line.startswith("Vbin0 "))
    # 370 has bin0 clear, 369 has it set, so bin0 rises just after the second edge.
    assert bin0.startswith("Vbin0 bin0 0 PWL(0.000000e+00 {0*vdd} 6.010000e-09 {0*vdd}")
    assert "{1*vdd}" in bin0
    assert "Vinject_en inject_en 0 {1*vdd}" in body


@pytest.mark.parametrize("balance_code, runs", [(380, 2), (371, 2), (395, 3), (360, 3)])
def test_search_brackets_then_sweeps_the_bracket(monkeypatch, balance_code, runs):
    swept = []

    def fake_sweep(folder, band, codes, strobe_delay, steps_per_cycle, parts=1, label=""):
        codes = list(codes)
        swept.append(codes)
        shares = {code: (int(code <= balance_code), 1) for code in codes}
        return shares, 0.1, 46e-12, 60.0

    monkeypatch.setattr(loop, "sweep_shares", fake_sweep)
    found = loop.search(None, 4, 378, 40e-12)
    assert found["code"] == balance_code
    assert found["runs"] == runs
    assert swept[0] == list(range(390, 363, -3))
    assert found["strobe_delay"] == 46e-12


def test_search_splits_its_sweeps(monkeypatch):
    parts = []

    def fake_sweep(folder, band, codes, strobe_delay, steps_per_cycle, split=1, label=""):
        parts.append((split, label))
        return {code: (int(code <= 380), 1) for code in codes}, 0.1, 46e-12, 60.0

    monkeypatch.setattr(loop, "sweep_shares", fake_sweep)
    loop.search(None, 4, 378, 40e-12)
    assert parts == [(loop.COARSE_PARTS, "coarse0"), (loop.FINE_PARTS, "fine")]


@pytest.mark.parametrize("settles", [(0.2, 0.7, 0.4), (0.7, 0.2, 0.4), (0.4, 0.2, 0.7)])
def test_split_sweep_merges_its_parts(monkeypatch, settles):
    calls = []

    def fake_part(folder, band, codes, strobe_delay, steps_per_cycle, name):
        index = int(name.split("_")[1])
        calls.append((name, list(codes)))
        return ({code: (code % 2, 1) for code in codes}, settles[index], 40e-12 + index * 1e-12,
                10.0 * (index + 1))

    monkeypatch.setattr(loop, "sweep_part", fake_part)
    codes = list(range(390, 363, -3))
    shares, settle, delay, cost = loop.sweep_shares(None, 4, codes, 40e-12, 100, parts=3,
                                                    label="sweep")
    assert sorted(calls) == [("sweep_0", [390, 387, 384]), ("sweep_1", [381, 378, 375]),
                             ("sweep_2", [372, 369, 366])]
    assert shares == {code: (code % 2, 1) for code in codes}
    assert settle == 0.7
    assert delay == 40e-12
    assert cost == 60.0


def test_split_sweep_keeps_two_codes_a_part(monkeypatch):
    calls = []
    monkeypatch.setattr(loop, "sweep_part",
                        lambda folder, band, codes, delay, steps, name: (
                            calls.append(list(codes)) or {c: (1, 1) for c in codes}, 0.1,
                            40e-12, 1.0))
    loop.sweep_shares(None, 4, [1023, 1020, 1017, 1014, 1011], 40e-12, 100, parts=3)
    assert sorted(map(len, calls)) == [2, 3]
    with pytest.raises(MeasurementError):
        loop.sweep_shares(None, 4, [1023, 1026, 1029], 40e-12, 100, parts=3)


def test_search_gives_up_after_its_sweeps(monkeypatch):
    monkeypatch.setattr(loop, "sweep_shares",
                        lambda folder, band, codes, delay, steps, parts=1, label="": (
                            {code: (1, 1) for code in codes}, 0.1, 46e-12, 60.0))
    with pytest.raises(MeasurementError):
        loop.search(None, 4, 378, 40e-12)
