import json
import math
import pathlib
import time

import pytest

from wenlix import model
from wenlix.model import ParameterError

CASES = pathlib.Path(__file__).parent / "cases"
FREF = 250e6
N = 32
PERIOD_PS = 125.0


def linear_curve(beta, period=PERIOD_PS, points=50):
    errors = [-period / 2 + index * period / points for index in range(points)]
    return errors, [-beta * error for error in errors]


def two_zero_curve(beta, period=PERIOD_PS, points=100):
    """Stable zeros at 0 (slope beta) and at half a period (slope beta / 2)."""
    errors = [-period / 2 + index * period / points for index in range(points)]
    size = beta * period / (4 * math.pi)
    corrections = [-size * math.sin(4 * math.pi * error / period)
                   * (1 + math.cos(2 * math.pi * error / period) / 3) / (4 / 3)
                   for error in errors]
    return errors, corrections


def plant_params(centre=N * FREF, curve=None, sigma=0.0, walk=0.0, null=0.0):
    """Band 0 runs at CENTRE at code 512; the other bands are 9 % slower each."""
    errors, corrections = curve or linear_curve(0.8)
    bands = []
    for band in range(16):
        middle = centre / 1.09 ** band
        bands.append([middle - 0.08 * middle, middle, middle + 0.08 * middle])
    return {"corner": "hand-made", "source": "test plant", "fref_hz": FREF,
            "codes": [0, 512, 1023], "band_hz": bands, "width": 3,
            "injection": {"period_ps": PERIOD_PS, "error_ps": errors,
                          "correction_ps": corrections,
                          "sample": [int(error > 0) for error in errors]},
            "null_ps": null, "crossing_low_ps": -PERIOD_PS / 3,
            "crossing_high_ps": PERIOD_PS / 6, "sampler_sigma_ps": sigma,
            "ring_walk_ps": walk}


def cycle(plant, inject=1, ratio=N, code=512, band=0):
    sample, crossing = plant.reference_edge(band, code, 1, inject, 3, ratio, 0)
    edges = plant.advance(1 / FREF, band, code, 1, ratio)
    return sample, crossing, edges


def start_at(plant, error_ps, code=512, band=0):
    """Start the ring, then set its phase so that the next strobe sees ERROR_PS."""
    plant.advance(0.0, band, code, 1, N)
    period_ps = 1e12 / plant.table[band][code]
    plant.phase = plant.anchor - error_ps / period_ps


# RING AND PHASE

def test_ring_at_n_fref_holds_phase_and_counts_n():
    plant = model.Plant(plant_params(), seed=1)
    start_at(plant, 3.0)
    cycle(plant, inject=0)
    first_error, first_count = plant.phase_error_s, plant.ring_cycles
    for _ in range(200):
        _, _, edges = cycle(plant, inject=0)
        assert len(edges) == 1
    assert plant.phase_error_s == pytest.approx(first_error, abs=1e-18)
    assert plant.phase_error_s == pytest.approx(3e-12, abs=1e-18)
    assert plant.ring_cycles - first_count == 200 * N


def test_divider_edges_keep_their_place_in_lock():
    plant = model.Plant(plant_params(), seed=2)
    start_at(plant, 0.0)
    places = []
    for _ in range(300):
        places += cycle(plant)[2]
    assert max(places[10:]) - min(places[10:]) < 1e-15


def test_ring_one_mhz_fast_walks_early():
    params = plant_params(centre=N * FREF + 1e6)
    plant = model.Plant(params, seed=3)
    start_at(plant, 10.0)
    errors = []
    for _ in range(6):
        cycle(plant, inject=0)
        errors.append(plant.phase_error_s)
    frequency = N * FREF + 1e6
    walk = -(1e6 / FREF) / frequency
    for before, after in zip(errors, errors[1:]):
        assert after - before == pytest.approx(walk, rel=1e-6)
    assert walk == pytest.approx(-0.49994e-12, rel=1e-4)


def test_ring_one_mhz_slow_walks_late():
    plant = model.Plant(plant_params(centre=N * FREF - 1e6), seed=3)
    start_at(plant, -10.0)
    cycle(plant, inject=0)
    before = plant.phase_error_s
    cycle(plant, inject=0)
    assert plant.phase_error_s - before == pytest.approx(1e-6 / FREF / (N * FREF - 1e6), rel=1e-6)


@pytest.mark.parametrize("start_ps", [10.0, -10.0])
def test_linear_correction_shrinks_error_by_one_less_beta(start_ps):
    beta = 0.7
    plant = model.Plant(plant_params(curve=linear_curve(beta)), seed=4)
    start_at(plant, start_ps)
    errors = []
    for _ in range(5):
        cycle(plant)
        errors.append(plant.phase_error_s * 1e12)
    assert errors[0] == pytest.approx(start_ps, abs=1e-9)
    for before, after in zip(errors, errors[1:]):
        assert after == pytest.approx((1 - beta) * before, rel=1e-6)


def test_wrong_crossing_holds_a_ring_started_near_it():
    plant = model.Plant(plant_params(curve=two_zero_curve(0.8)), seed=5)
    start_at(plant, PERIOD_PS / 2 - 8.0)
    for _ in range(100):
        cycle(plant)
    assert abs(abs(plant.phase_error_s * 1e12) - PERIOD_PS / 2) < 0.01


def test_wanted_crossing_captures_a_ring_started_near_it():
    plant = model.Plant(plant_params(curve=two_zero_curve(0.8)), seed=5)
    start_at(plant, 25.0)
    for _ in range(100):
        cycle(plant)
    assert abs(plant.phase_error_s) < 0.01e-12


# CORRECTION AT OTHER PERIODS

def test_correction_at_the_measured_period_is_the_curve():
    plant = model.Plant(plant_params(curve=two_zero_curve(0.8)), seed=6)
    errors, corrections = two_zero_curve(0.8)
    for error, correction in zip(errors[::7], corrections[::7]):
        assert plant.correction_ps(error, PERIOD_PS) == pytest.approx(correction, abs=1e-9)


def test_correction_at_twice_the_period_keeps_ps_near_each_crossing():
    plant = model.Plant(plant_params(curve=two_zero_curve(0.8)), seed=6)
    long = 2 * PERIOD_PS
    assert plant.correction_ps(10.0, long) == pytest.approx(plant.correction_ps(10.0, PERIOD_PS))
    assert plant.correction_ps(long / 2 - 10.0, long) == pytest.approx(
        plant.correction_ps(PERIOD_PS / 2 - 10.0, PERIOD_PS))
    assert plant.correction_ps(-long / 2 + 10.0, long) == pytest.approx(
        plant.correction_ps(-PERIOD_PS / 2 + 10.0, PERIOD_PS))


def test_correction_at_twice_the_period_holds_the_quarter_period_value_between():
    plant = model.Plant(plant_params(curve=linear_curve(0.8)), seed=6)
    long = 2 * PERIOD_PS
    for error in (PERIOD_PS / 4, long / 4, long / 2 - PERIOD_PS / 4):
        assert plant.correction_ps(error, long) == pytest.approx(-0.8 * PERIOD_PS / 4)
    assert plant.correction_ps(-long / 4, long) == pytest.approx(0.8 * PERIOD_PS / 4)


# SENSE FLOPS

def test_late_ring_reads_high_and_early_low():
    plant = model.Plant(plant_params(null=2.0), seed=7)
    start_at(plant, 3.0)
    assert cycle(plant, inject=0)[0] == 1
    start_at(plant, 1.0)
    assert cycle(plant, inject=0)[0] == 0
    start_at(plant, -20.0)
    assert cycle(plant, inject=0)[0] == 0
    start_at(plant, 50.0)
    assert cycle(plant, inject=0)[0] == 1


def test_crossing_flop_window():
    plant = model.Plant(plant_params(), seed=8)
    cases = {15.0: 1, 25.0: 0, -35.0: 1, -48.0: 0, 60.0: 0}
    for error, expected in cases.items():
        start_at(plant, error)
        assert cycle(plant, inject=0)[1] == expected, error


def test_swapped_crossing_window_reads_the_other_crossing():
    params = plant_params()
    params.update(crossing_low_ps=PERIOD_PS / 6, crossing_high_ps=-PERIOD_PS / 3)
    plant = model.Plant(params, seed=8)
    cases = {15.0: 0, 25.0: 1, -35.0: 0, -48.0: 1, 60.0: 1}
    for error, expected in cases.items():
        start_at(plant, error)
        assert cycle(plant, inject=0)[1] == expected, error


def test_crossing_window_scales_with_period():
    plant = model.Plant(plant_params(centre=16 * FREF), seed=8)
    start_at(plant, 35.0)
    assert cycle(plant, inject=0, ratio=16)[1] == 1
    start_at(plant, 45.0)
    assert cycle(plant, inject=0, ratio=16)[1] == 0


def test_sampler_noise_spreads_the_sign_around_the_null():
    plant = model.Plant(plant_params(sigma=1.0, null=0.0), seed=9)
    highs = 0
    for _ in range(2000):
        start_at(plant, 1.0)
        highs += cycle(plant, inject=0)[0]
    assert highs / 2000 == pytest.approx(0.841, abs=0.03)


# FEEDBACK DIVIDER

def test_divider_periods_are_exact():
    for ratio in range(16, 33):
        divider = model.Divider(ratio, 0)
        edges = divider.clock(10 * ratio)
        assert edges == list(range(ratio, 10 * ratio + 1, ratio))


def test_ratio_change_gives_one_mixed_period():
    divider = model.Divider(32, 0)
    assert divider.clock(24) == []
    divider.set_ratio(31)
    edges = divider.clock(150)
    periods = [edges[0] + 24] + [after - before for before, after in zip(edges, edges[1:])]
    assert periods[:4] == [32, 47, 31, 31]


def test_ratio_change_early_in_period_mixes_bits():
    divider = model.Divider(32, 0)
    divider.clock(1)
    divider.set_ratio(31)
    edges = divider.clock(100)
    assert [edges[0] + 1] + [b - a for a, b in zip(edges, edges[1:])][:2] == [39, 31, 31]


def test_plant_divider_follows_a_ratio_change():
    plant = model.Plant(plant_params(), seed=10)
    start_at(plant, 0.0)
    for _ in range(5):
        cycle(plant)
    counts = [len(cycle(plant, ratio=16)[2]) for _ in range(6)]
    assert counts[2:] == [2, 2, 2, 2]


# START, STOP AND SEEDS

def test_stopped_ring_gives_no_edges_and_keeps_its_phase():
    plant = model.Plant(plant_params(), seed=11)
    start_at(plant, 5.0)
    cycle(plant)
    phase, count = plant.phase, plant.ring_cycles
    for _ in range(10):
        plant.reference_edge(0, 512, 0, 1, 3, N, 0)
        assert plant.advance(1 / FREF, 0, 512, 0, N) == []
    assert plant.phase == phase and plant.ring_cycles == count
    assert plant.frequency_hz == 0.0


def test_restart_draws_a_new_phase():
    plant = model.Plant(plant_params(), seed=12)
    phases = []
    for _ in range(5):
        plant.advance(1 / FREF, 0, 512, 0, N)
        plant.advance(0.0, 0, 512, 1, N)
        phases.append(plant.phase)
    assert len(set(phases)) == 5


def run(seed, cycles=300):
    plant = model.Plant(plant_params(sigma=0.5, walk=1.5, curve=two_zero_curve(0.8)), seed)
    trace = []
    for _ in range(cycles):
        sample, crossing, edges = cycle(plant)
        trace.append((sample, crossing, tuple(edges), plant.phase_error_s))
    return trace


def test_seeded_runs_repeat_and_seeds_differ():
    assert run(21) == run(21)
    assert run(21) != run(22)


def test_walk_has_its_rms_a_cycle():
    plant = model.Plant(plant_params(walk=2.0), seed=13)
    start_at(plant, 0.0)
    cycle(plant, inject=0)
    steps = []
    for _ in range(3000):
        before = plant.phase_error_s
        cycle(plant, inject=0)
        steps.append(model.wrap(plant.phase_error_s - before, 1 / (N * FREF)))
    rms = math.sqrt(sum(step * step for step in steps) / len(steps))
    assert rms == pytest.approx(2.0e-12, rel=0.05)


def test_other_width_is_refused():
    plant = model.Plant(plant_params(), seed=14)
    with pytest.raises(ValueError):
        plant.reference_edge(0, 512, 1, 1, 1, N, 0)


def test_step_is_fast():
    plant = model.Plant(plant_params(sigma=0.5, walk=1.5), seed=15)
    began = time.process_time()
    for _ in range(20000):
        cycle(plant)
    assert time.process_time() - began < 2.0


# PARAMETER FILES

def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "plant.json"
    path.write_text(json.dumps(plant_params()))
    assert model.load(path)["width"] == 3


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(ParameterError):
        model.load(tmp_path / "none.json")


@pytest.mark.parametrize("name", ["model_truncated.json", "model_text_field.json"])
def test_garbled_parameter_file_fails(name):
    with pytest.raises(ParameterError):
        model.load(CASES / name)


@pytest.mark.parametrize("change", [
    lambda p: p.pop("null_ps"),
    lambda p: p["band_hz"].pop(),
    lambda p: p["band_hz"][3].reverse(),
    lambda p: p["injection"]["correction_ps"].pop(),
    lambda p: p["injection"].update(error_ps=[-10.0, 0.0, 5.0, 10.0],
                                    correction_ps=[0.0] * 4, sample=[0] * 4),
    lambda p: p.update(crossing_low_ps=-0.6 * PERIOD_PS),
    lambda p: p.update(ring_walk_ps=-1.0),
    lambda p: p.update(codes=[0, 512, 1000]),
])
def test_bad_parameters_fail(change):
    params = plant_params()
    change(params)
    with pytest.raises(ParameterError):
        model.Plant(params, seed=1)
