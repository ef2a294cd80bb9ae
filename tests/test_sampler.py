import pathlib

import numpy as np
import pytest

from wenlix import sampler, spice
from wenlix.measure import MeasurementError

CASES = pathlib.Path(__file__).resolve().parent / "cases"
VDD = 0.7

# Offset of the typical flop for 1 mV split over its input copies, read back from the planted
# copy of the steady-lock bench at tt (-15.9 mV for 9.975 mV on each device, schematic). The
# quick sensitivity's own slope, 0.675, plants about 18 % short.
SLOPE_TT = 0.796


def synthetic_waves(plans, offsets_v, swapped=False, level=None):
    """Output columns of flops with a sharp threshold at each offset, read as the bench reads them."""
    count = sampler.WARMUP + len(plans[0])
    decided, strobed = sampler.read_times(count)
    time = np.unique(np.round(np.concatenate([decided, strobed, [0.0, decided[-1] + 1e-12]]), 14))
    waves = {"time": time}
    for index, (plan, offset) in enumerate(zip(plans, offsets_v)):
        steps = np.concatenate([np.zeros(sampler.WARMUP), plan])
        high = (steps > offset) != swapped
        sample = np.where(high, VDD, 0.0)
        if level is not None:
            sample[sampler.WARMUP + 1] = level
        waves[f"sample{index}"] = np.interp(time, decided, sample)
        difference = np.interp(time, strobed, steps)
        waves[f"inp{index}"] = 0.15 + difference / 2
        waves[f"inn{index}"] = 0.15 - difference / 2
    return waves


def write_waves(path, waves):
    names = list(waves)
    columns = ["time"] + [f"v({name})" for name in names if name != "time"]
    data = np.column_stack([waves[name] for name in names])
    path.write_text(" ".join(columns) + "\n" + "\n".join(" ".join(f"{value:.12e}" for value in row)
                                                      for row in data) + "\n")


# FLIP

def test_flip_known_staircase():
    steps = sampler.staircase(-5e-3, 5e-3, 0.5e-3)
    bits = (steps > 1.2e-3).astype(int)
    assert sampler.flip(steps, bits) == pytest.approx((1.0e-3, 1.5e-3))


def test_flip_downward_staircase_gives_the_same_bracket():
    steps = sampler.staircase(-5e-3, 5e-3, 0.5e-3, direction=-1)
    bits = (steps > -2.7e-3).astype(int)
    assert sampler.flip(steps, bits) == pytest.approx((-3.0e-3, -2.5e-3))


def test_flip_bracket_follows_the_step():
    fine = sampler.staircase(-1e-3, 1e-3, 0.05e-3)
    coarse = sampler.staircase(-1e-3, 1e-3, 0.1e-3)
    low, high = sampler.flip(fine, (fine > 0.33e-3).astype(int))
    assert high - low == pytest.approx(0.05e-3)
    low, high = sampler.flip(coarse, (coarse > 0.33e-3).astype(int))
    assert (low, high) == pytest.approx((0.3e-3, 0.4e-3))


def test_flip_swapped_sign_fails():
    steps = sampler.staircase(-5e-3, 5e-3, 0.5e-3)
    with pytest.raises(MeasurementError, match="swapped"):
        sampler.flip(steps, (steps < 1.2e-3).astype(int))


@pytest.mark.parametrize("bits", [np.zeros(21, int), np.ones(21, int),
                                  (np.arange(21) % 2).astype(int)])
def test_flip_without_a_single_change_fails(bits):
    with pytest.raises(MeasurementError):
        sampler.flip(sampler.staircase(-5e-3, 5e-3, 0.5e-3), bits)


def test_flip_places_a_narrow_mixed_band_by_count():
    steps = sampler.staircase(38.0e-3, 39.0e-3, 0.05e-3)
    bits = (steps > 38.32e-3).astype(int)
    bits[7] = 0
    assert steps[7] == pytest.approx(38.35e-3)
    assert sampler.flip(steps, bits) == pytest.approx((38.35e-3, 38.4e-3))
    bits[15] = 0
    with pytest.raises(MeasurementError, match="back and forth"):
        sampler.flip(steps, bits)


def test_flip_refuses_a_staircase_that_turns():
    steps = np.array([0.0, 1e-3, 2e-3, 1e-3])
    with pytest.raises(MeasurementError, match="one way"):
        sampler.flip(steps, np.array([0, 1, 1, 1]))


# DECISIONS FROM AN OUTPUT FILE

def test_analyse_reads_two_flops_with_opposite_offsets(tmp_path):
    plan = sampler.staircase(-10e-3, 10e-3, 1e-3)
    waves = synthetic_waves([plan, plan], [3.4e-3, -6.6e-3])
    write_waves(tmp_path / "out.txt", waves)
    (bits0, pins0), (bits1, pins1) = sampler.analyse(tmp_path / "out.txt", [plan, plan], VDD)
    assert sampler.flip(plan, bits0) == pytest.approx((3e-3, 4e-3))
    assert sampler.flip(plan, bits1) == pytest.approx((-7e-3, -6e-3))
    assert np.allclose(pins0, plan)
    assert sampler.settled_check(pins1, plan, 1e-3, 1) < 1e-9


def test_analyse_swapped_outputs_fail(tmp_path):
    plan = sampler.staircase(-10e-3, 10e-3, 1e-3)
    write_waves(tmp_path / "out.txt", synthetic_waves([plan], [2e-3], swapped=True))
    (bits, _), = sampler.analyse(tmp_path / "out.txt", [plan], VDD)
    with pytest.raises(MeasurementError, match="swapped"):
        sampler.flip(plan, bits)


def test_undecided_sample_fails(tmp_path):
    plan = sampler.staircase(-10e-3, 10e-3, 1e-3)
    write_waves(tmp_path / "out.txt", synthetic_waves([plan], [2e-3], level=0.35))
    with pytest.raises(MeasurementError, match="left sample"):
        sampler.analyse(tmp_path / "out.txt", [plan], VDD)


def test_missing_output_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        sampler.analyse(tmp_path / "out.txt", [np.zeros(4)], VDD)


@pytest.mark.parametrize("case", ["sampler_garbled.txt", "sampler_missing_vector.txt",
                                  "sampler_short.txt"])
def test_garbled_output_file_fails(case):
    plan = sampler.staircase(-1e-3, 1e-3, 1e-3)
    with pytest.raises(MeasurementError):
        sampler.analyse(CASES / case, [plan], VDD)


def test_unsettled_pins_fail():
    plan = sampler.staircase(0, 1e-3, 0.05e-3)
    common = plan + 6e-6
    assert sampler.settled_check(common, plan, 0.05e-3, 0) == pytest.approx(6e-6)
    pins = plan.copy()
    pins[3] += 6e-6
    with pytest.raises(MeasurementError, match="uV"):
        sampler.settled_check(pins, plan, 0.05e-3, 0)
    with pytest.raises(MeasurementError, match="uV"):
        sampler.settled_check(plan + 30e-6, plan, 0.05e-3, 0)


# NETLIST COPIES

CELLS = """.subckt other a b
Nn_x a b 0 0 nmos_lvt l=20n nfin=1
.ends
.subckt sense_flop strobe inp inn sample sample_b vddr vdd vss
Nn_clock strobe_b strobe vss vss nmos_lvt l=20n nfin=8 $ inverts the strobe
Np_inp1 left inp tail vddr pmos_lvt l=20n nfin=2 $ input
Np_inn1 right inn tail vddr pmos_lvt l=20n nfin=2 $ input
Cw_tail tail vss {0.15f*wire_scale*cap_scale}
.ends
"""


def test_renamed_copy_shifts_only_the_named_device():
    copy = sampler.renamed_copy(CELLS, "flop_copy", {"Np_inp1": 0.012})
    lines = copy.splitlines()
    assert lines[0].startswith(".subckt flop_copy strobe inp inn")
    assert lines[-1] == ".ends flop_copy"
    assert "nfin=2 delvtrand=0.012 $ input" in copy
    assert "delvtrand" not in next(line for line in lines if line.startswith("Np_inn1"))
    assert sampler.devices(CELLS) == ["Nn_clock", "Np_inp1", "Np_inn1"]


def test_renamed_copy_refuses_an_unknown_device():
    with pytest.raises(ValueError, match="Np_inp9"):
        sampler.renamed_copy(CELLS, "flop_copy", {"Np_inp9": 0.01})


def test_movable_devices_of_the_committed_flop():
    cells = spice.cells_netlist()
    front = sampler.movable(cells)
    assert "Np_tail" not in front and "Nn_clock" not in front and "Np_set" not in front
    assert "Nn_delay" not in front and "Np_hold" not in front
    assert {"Np_inp1", "Np_inn18", "Np_latch1_l", "Nn_latch6_r", "Nn_buf_l",
            "Nn_track_l", "Nn_track_r"} <= set(front)
    assert len(sampler.movable(cells, with_latch=True)) == len(front) + 8


# SENSITIVITY AND PLANTING

def test_summary_sorts_by_size_and_sums_squares():
    result = sampler.summary(["a", "b", "c"], [0.5, 3.5, 0.1, -3.5])
    assert [name for name, _ in result["devices"]] == ["c", "a", "b"]
    assert dict(result["devices"]) == pytest.approx({"a": 3.0, "b": -0.4, "c": -4.0})
    assert result["sigma_mv"] == pytest.approx(np.sqrt(9 + 0.16 + 16))
    result = sampler.summary(["a", "b"], [0.0, -0.4, 3.0])
    assert [name for name, _ in result["devices"]] == ["b", "a"]


def sensitivity_of(inp, inn):
    devices = [(f"Np_inp{k}", inp) for k in (1, 2, 3)] + [(f"Np_inn{k}", inn) for k in (1, 2, 3)]
    return {"devices": devices + [("Np_latch_l", 5.0)]}


def test_input_devices_pair_the_copies():
    plus, minus = sampler.input_devices(["Np_inp1", "Np_inn1", "Np_inp2", "Np_inn2",
                                         "Np_inputs", "Np_latch1_l"])
    assert plus == ["Np_inp1", "Np_inp2"] and minus == ["Np_inn1", "Np_inn2"]
    with pytest.raises(ValueError):
        sampler.input_devices(["Np_inp1", "Np_inp2", "Np_inn1"])
    with pytest.raises(ValueError):
        sampler.input_devices(["Np_latch1_l"])


def test_noise_copy_turns_the_track_switches_on():
    line = "Nn_track_l hold_l strobe_b inp vss nmos_lvt l=20n nfin=4"
    assert sampler.tracking(line).split()[2] == "vdd"
    other = "Nn_clear_l left strobe_b vss vss nmos_lvt l=20n nfin=2"
    assert sampler.tracking(other) == other


def test_input_slope_known_answer():
    assert sampler.input_slope(sensitivity_of(3.4, -3.4)) == pytest.approx(1.02)
    assert sampler.input_slope(sensitivity_of(-2.0, 2.0)) == pytest.approx(-0.6)
    with pytest.raises(ValueError):
        sampler.input_slope({"devices": [("Np_inp1", 3.4)]})


def test_planted_shifts_on_the_committed_flop():
    cells = spice.cells_netlist()
    copy = sampler.planted(cells, 10.0, 1.0, name="planted_a")
    assert copy["subckt"] == "planted_a"
    assert ".subckt sense_flop " in copy["netlist"] and ".subckt planted_a " in copy["netlist"]
    assert sampler.subcircuit(copy["netlist"]) == sampler.subcircuit(cells)
    plus = sampler.planted(cells, 20.0, 1.0)["shifts"]
    double = sampler.planted(cells, 40.0, 1.0)["shifts"]
    minus = sampler.planted(cells, -20.0, 1.0)["shifts"]
    assert plus["Np_inp2"] == pytest.approx(0.01) and plus["Np_inn2"] == pytest.approx(-0.01)
    assert double["Np_inp1"] == pytest.approx(2 * plus["Np_inp1"])
    assert minus["Np_inp3"] == pytest.approx(-plus["Np_inp3"])
    assert sampler.planted(cells, 20.0, -2.0)["shifts"]["Np_inp1"] == pytest.approx(-0.005)
    assert sorted(plus) == sorted([f"Np_inp{k}" for k in range(1, 19)]
                                  + [f"Np_inn{k}" for k in range(1, 19)])
    with pytest.raises(ValueError):
        sampler.planted(cells, 20.0, 0.0)


def test_core_text_moves_only_the_sample_flop():
    core = (spice.ROOT / "spice" / "wenlix_core.sp").read_text()
    changed = sampler.core_text(core, "sense_flop_planted")
    assert "Xflop strobe ring1 ring2 sample sample_b vddr vdd vss sense_flop_planted" in changed
    assert "Xcrossing strobe ring0 ring1 crossing crossing_b vddr vdd vss sense_flop\n" in changed
    with pytest.raises(ValueError):
        sampler.core_text(changed, "again")


# NGSPICE READ-BACK

def test_planted_offset_reads_back_at_typical(tmp_path, monkeypatch):
    monkeypatch.setenv("WENLIX_RUNS", str(tmp_path))
    monkeypatch.setenv("WENLIX_CORNER", "tt_0p70v_25c")
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_DIR"):
        monkeypatch.delenv(key, raising=False)
    want = 30.0
    plant = sampler.planted(spice.cells_netlist(), want, SLOPE_TT)
    got = sampler.offset_mv("sampler_readback", "planted", cells_text=plant["netlist"],
                            subckt=plant["subckt"], near_mv=want)
    assert got == pytest.approx(want, rel=0.1)


# SEEDS

def test_seed_shifts_are_fixed_and_sized():
    cells = spice.cells_netlist()
    first = sampler.seed_shifts(cells, 3)
    assert first == sampler.seed_shifts(cells, 3)
    assert first != sampler.seed_shifts(cells, 4)
    assert set(first) == set(sampler.devices(cells))
    values = [value for seed in range(30) for value in sampler.seed_shifts(cells, seed).values()]
    assert np.std(values) == pytest.approx(0.01, rel=0.1)
    assert abs(np.mean(values)) < 0.001


def test_spread_known_answer():
    mean, sigma = sampler.spread([1.0, 3.0, 5.0, 7.0])
    assert mean == pytest.approx(4.0)
    assert sigma == pytest.approx(np.sqrt(20 / 3))
    with pytest.raises(MeasurementError):
        sampler.spread([1.0])
    with pytest.raises(MeasurementError):
        sampler.spread([1.0, float("nan")])


# NOISE

def test_integrated_white_noise_over_a_window():
    frequency = np.logspace(3, 15, 6001)
    density = np.full(frequency.shape, 8e-9)
    short = sampler.integrated_noise(frequency, density, 16e-12)
    assert short == pytest.approx(8e-9 / np.sqrt(2 * 16e-12), rel=0.01)
    assert sampler.integrated_noise(frequency, density, 32e-12) == pytest.approx(
        short / np.sqrt(2), rel=0.01)


def test_integrated_noise_refuses_a_bad_table():
    with pytest.raises(MeasurementError):
        sampler.integrated_noise([1e9, 1e8], [1e-9, 1e-9], 1e-11)
    with pytest.raises(MeasurementError):
        sampler.integrated_noise([1e8, 1e9], [1e-9, np.nan], 1e-11)
    with pytest.raises(MeasurementError):
        sampler.integrated_noise([1e8, 1e9], [1e-9, 1e-9], 0.0)


def test_integration_window_known_ramp():
    time = np.arange(0, 300e-12, 0.1e-12)
    strobe = np.clip((time - 95e-12) / 10e-12, 0, 1) * VDD
    ramp = np.clip((time - 100e-12) / 20e-12, 0, None) * 0.25
    nodes = {"out_l": ramp * 1.2, "out_r": ramp * 0.8, "left": ramp + 0.1, "right": ramp + 0.1}
    window, levels = sampler.integration_window(time, strobe, nodes, VDD, 50e-12)
    assert window == pytest.approx(20e-12, rel=0.01)
    assert levels["out_l"] == pytest.approx(0.15, rel=0.02)
    assert levels["out_r"] == pytest.approx(0.1, rel=0.02)
    assert levels["left"] == pytest.approx(0.225, rel=0.02)
    with pytest.raises(MeasurementError):
        sampler.integration_window(time, strobe, nodes, VDD, 200e-12)
    flat = {node: np.zeros_like(time) for node in nodes}
    with pytest.raises(MeasurementError):
        sampler.integration_window(time, strobe, flat, VDD, 50e-12)


# SLEW

def triangle(time, period, rise_share):
    phase = (time / period) % 1
    return np.where(phase < rise_share, phase / rise_share, (1 - phase) / (1 - rise_share))


def test_slew_reads_the_falling_crossing():
    period = 125e-12
    time = np.arange(0, 10 * period, 0.05e-12)
    # rises 0.6 V in 100 ps (6 mV/ps), falls in 25 ps (24 mV/ps), centred on zero
    difference = 0.6 * triangle(time, period, 0.8) - 0.3
    waves = {"time": time, "ring1": difference + 0.3, "ring2": np.full(time.shape, 0.3)}
    assert sampler.slew_mv_per_ps(waves) == pytest.approx(24.0, rel=0.01)
    swapped = {"time": time, "xcore.ring1": waves["ring2"], "xcore.ring2": waves["ring1"]}
    assert sampler.slew_mv_per_ps(swapped) == pytest.approx(6.0, rel=0.01)
    with pytest.raises(MeasurementError):
        sampler.slew_mv_per_ps({"time": time, "ring1": difference})
    with pytest.raises(MeasurementError):
        sampler.slew_mv_per_ps(waves, start=time[-1])


# QUICK SENSITIVITY

def test_mirror_names():
    assert sampler.mirror("Np_latch_l") == "Np_latch_r"
    assert sampler.mirror("Nn_buf_r") == "Nn_buf_l"
    assert sampler.mirror("Np_inp2") == "Np_inn2"
    assert sampler.mirror("Np_inn3") == "Np_inp3"
    assert sampler.mirror("Np_tail") is None
    assert sampler.mirror("Np_reset") is None


def test_representatives_of_the_committed_flop():
    cells = spice.cells_netlist()
    runs = sampler.representatives(cells, sampler.movable(cells))
    assert len({device for device, _ in runs.values()}) == 8
    assert runs["Np_inp18"] == ("Np_inp1", 1)
    assert runs["Np_inn2"] == ("Np_inp1", -1)
    assert runs["Np_latch6_l"] == ("Np_latch1_l", 1)
    assert runs["Np_latch1_r"] == ("Np_latch1_l", -1)
    assert runs["Nn_latch4_r"] == ("Nn_latch1_l", -1)
    assert runs["Nn_track_r"] == ("Nn_track_l", -1)
    assert runs["Nn_buf_l"] == ("Nn_buf_r", -1)


def test_representatives_refuse_a_mirror_of_another_size():
    cells = CELLS.replace("Np_inn1 right inn tail vddr pmos_lvt l=20n nfin=2",
                          "Np_inn1 right inn tail vddr pmos_lvt l=20n nfin=3")
    with pytest.raises(ValueError, match="sized"):
        sampler.representatives(cells, ["Np_inp1", "Np_inn1"])


def test_expand_turns_a_mirror_round():
    runs = {"a": ("a", 1), "b": ("a", 1), "c": ("a", -1), "d": ("d", 1)}
    values = sampler.expand(["a", "b", "c", "d"], runs, 0.5, {"a": 2.0, "d": 0.0})
    assert values == pytest.approx([2.0, 2.0, -1.0, 0.0])
