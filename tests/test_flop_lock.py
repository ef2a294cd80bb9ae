import importlib.util
import pathlib

import numpy as np
import pytest

from wenlix import flop_lock
from wenlix.measure import MeasurementError

ROOT = pathlib.Path(__file__).resolve().parent.parent
VDD = 0.7
VDDR = 0.6
STEP = 0.1e-12


def load_tool():
    spec = importlib.util.spec_from_file_location("flop_lock_tool", ROOT / "tools" / "flop_lock.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def pulse(time_axis, start, stop, high, edge=2e-12):
    """A trapezoid from 0 to HIGH whose half-level crossings fall at START and STOP."""
    rise = np.clip((time_axis - start) / edge + 0.5, 0, 1)
    fall = np.clip((stop - time_axis) / edge + 0.5, 0, 1)
    return high * np.minimum(rise, fall)


def flop_waves(references, inject=(42e-12, 69e-12), strobe=47e-12, hold=50e-12, tail=52e-12,
               part=73e-12):
    """Waves of a flop whose events fall at the given delays after every reference edge."""
    time_axis = np.arange(0.0, references[-1] + 0.4e-9, STEP)
    waves = {"time": time_axis, "xcore.vddr": np.full(time_axis.size, VDDR)}
    waves["xcore.inject"] = sum(pulse(time_axis, edge + inject[0], edge + inject[1], VDD)
                                for edge in references)
    waves["xcore.strobe"] = sum(pulse(time_axis, edge + strobe, edge + 0.2e-9, VDD)
                                for edge in references)
    waves["xcore.xflop.track"] = VDD - sum(pulse(time_axis, edge + hold, edge + 0.21e-9, VDD)
                                              for edge in references)
    waves["xcore.xflop.tail"] = sum(pulse(time_axis, edge + tail, edge + 0.2e-9, VDDR)
                                    for edge in references)
    # Both outputs rise together, and out_l runs on to vddr while out_r falls back, so they
    # part by 100 mV where out_r is 100 mV under out_l.
    left = np.zeros(time_axis.size)
    right = np.zeros(time_axis.size)
    for edge in references:
        begin = edge + strobe
        ramp = np.clip((time_axis - begin) / 30e-12, 0, 1) * 0.3
        left += np.where((time_axis >= begin) & (time_axis < edge + 0.2e-9), ramp, 0)
        gap = np.clip((time_axis - (edge + part)) / 10e-12 + 1, 0, None) * 0.1
        right += np.where((time_axis >= begin) & (time_axis < edge + 0.2e-9),
                          np.maximum(ramp - np.minimum(gap, ramp), 0), 0)
    waves["xcore.xflop.out_l"] = left
    waves["xcore.xflop.out_r"] = right
    return waves


def test_decision_timing_reads_each_event_after_the_reference():
    references = np.array([0.1e-9, 0.5e-9, 0.9e-9])
    timing = flop_lock.decision_timing(flop_waves(references), references, VDD)
    assert timing["inject_on_ps"] == pytest.approx(42.0, abs=0.2)
    assert timing["inject_off_ps"] == pytest.approx(69.0, abs=0.2)
    assert timing["pulse_mid_ps"] == pytest.approx(55.5, abs=0.2)
    assert timing["strobe_ps"] == pytest.approx(47.0, abs=0.2)
    assert timing["hold_ps"] == pytest.approx(50.0, abs=0.2)
    assert timing["hold_less_mid_ps"] == pytest.approx(-5.5, abs=0.3)
    assert timing["tail_on_ps"] == pytest.approx(52.0, abs=0.2)
    assert timing["part_ps"] == pytest.approx(73.0, abs=0.5)


def test_decision_timing_gives_a_late_hold_a_positive_lead_on_the_centre():
    references = np.array([0.1e-9, 0.5e-9])
    timing = flop_lock.decision_timing(flop_waves(references, hold=60e-12, tail=63e-12),
                                       references, VDD)
    assert timing["hold_ps"] == pytest.approx(60.0, abs=0.2)
    assert timing["hold_less_mid_ps"] == pytest.approx(4.5, abs=0.3)


def test_decision_timing_tells_an_early_strobe_from_a_late_tail():
    references = np.array([0.1e-9, 0.5e-9])
    timing = flop_lock.decision_timing(flop_waves(references, strobe=30e-12, tail=60e-12,
                                                  part=90e-12), references, VDD)
    assert timing["strobe_ps"] == pytest.approx(30.0, abs=0.2)
    assert timing["tail_on_ps"] == pytest.approx(60.0, abs=0.2)
    assert timing["part_ps"] == pytest.approx(90.0, abs=0.5)


def test_decision_timing_fails_without_the_flop_nodes():
    references = np.array([0.1e-9])
    waves = flop_waves(references)
    del waves["xcore.xflop.tail"]
    with pytest.raises(MeasurementError):
        flop_lock.decision_timing(waves, references, VDD)
    waves = flop_waves(references)
    del waves["xcore.xflop.track"]
    with pytest.raises(MeasurementError):
        flop_lock.decision_timing(waves, references, VDD)


def test_decision_timing_fails_when_the_switches_never_hold():
    references = np.array([0.1e-9, 0.5e-9])
    waves = flop_waves(references)
    waves["xcore.xflop.track"] = np.full(waves["time"].size, VDD)
    with pytest.raises(MeasurementError):
        flop_lock.decision_timing(waves, references, VDD)


def test_decision_timing_fails_when_the_outputs_never_part():
    references = np.array([0.1e-9, 0.5e-9])
    waves = flop_waves(references)
    waves["xcore.xflop.out_r"] = waves["xcore.xflop.out_l"].copy()
    with pytest.raises(MeasurementError):
        flop_lock.decision_timing(waves, references, VDD)


def test_fine_walks_land_inside_the_bracket():
    errors = [-8.0, -4.0, 0.0, 4.0, 8.0]
    walks = [8.0, 4.0, 0.0, -4.0, -8.0]  # slope of -1: walk w holds the ring at -w
    fine = flop_lock.fine_walks(errors, walks, 0.0, 4.0, rungs=4)
    assert fine == pytest.approx([-0.5, -1.5, -2.5, -3.5])


def test_fine_walks_refuse_a_bracket_outside_the_ladder():
    with pytest.raises(MeasurementError):
        flop_lock.fine_walks([-4.0, 0.0, 4.0], [4.0, 0.0, -4.0], 2.0, 6.0)


def test_fine_walks_refuse_a_walk_that_turns_back():
    with pytest.raises(MeasurementError):
        flop_lock.fine_walks([-4.0, 0.0, 4.0], [4.0, -1.0, 0.0], -2.0, 2.0)


def test_fine_walks_leave_out_a_jump_beyond_the_bracket():
    errors = [-40.0, -8.0, -4.0, 0.0, 4.0, 8.0]
    walks = [-8.0, 8.0, 4.0, 0.0, -4.0, -8.0]  # the outer rung held the ring a crossing away
    fine = flop_lock.fine_walks(errors, walks, 0.0, 4.0, rungs=4)
    assert fine == pytest.approx([-0.5, -1.5, -2.5, -3.5])
    with pytest.raises(MeasurementError):
        flop_lock.fine_walks(errors, walks, -40.0, -4.0)


def test_zero_of_interpolates_the_sign_change_in_either_order():
    assert flop_lock.zero_of([-2.0, 2.0], [3.0, -1.0]) == pytest.approx(1.0)
    assert flop_lock.zero_of([2.0, -2.0], [-1.0, 3.0]) == pytest.approx(1.0)
    with pytest.raises(MeasurementError):
        flop_lock.zero_of([-2.0, 2.0], [1.0, 3.0])


def test_movement_is_the_slope_and_keeps_its_sign():
    assert flop_lock.movement({-30.0: -6.0, 0.0: 0.0, 30.0: 6.0}) == pytest.approx(0.2)
    assert flop_lock.movement({30.0: -6.0, -30.0: 6.0}) == pytest.approx(-0.2)
    with pytest.raises(MeasurementError):
        flop_lock.movement({10.0: 1.0})


def write_log(path, offset_mv, null_ps, slew=16.0):
    path.write_text(f"# a run\nflop_lock.offset_mv = {offset_mv:.3f}\n"
                    f"flop_lock.null_ps = {null_ps:.3f}\nflop_lock.slew_mv_per_ps = {slew:.3f}\n")
    return path


def test_summary_gives_compression_against_the_slew(tmp_path):
    tool = load_tool()
    paths = [write_log(tmp_path / "a.log", 0.0, 10.0),
             write_log(tmp_path / "b.log", 32.0, 14.0),
             write_log(tmp_path / "c.log", -32.0, 6.0)]
    result = tool.summary(paths)
    # 4 ps for 32 mV at 16 mV/ps is twice what the slew predicts (2 ps)
    assert result["ps_per_mv"] == pytest.approx(0.125)
    assert result["compression"] == pytest.approx(2.0)
    assert result["moves"][32.0] == pytest.approx(4.0)
    assert result["moves"][-32.0] == pytest.approx(-4.0)


def test_summary_needs_one_nominal_run(tmp_path):
    tool = load_tool()
    paths = [write_log(tmp_path / "b.log", 32.0, 14.0), write_log(tmp_path / "c.log", -32.0, 6.0)]
    with pytest.raises(MeasurementError):
        tool.summary(paths)


def test_summary_fails_on_a_garbled_or_missing_log(tmp_path):
    tool = load_tool()
    good = write_log(tmp_path / "a.log", 0.0, 10.0)
    garbled = tmp_path / "g.log"
    garbled.write_text("flop_lock.offset_mv = 3.0\nflop_lock.null_ps = nonsense\n")
    with pytest.raises(MeasurementError):
        tool.summary([good, garbled])
    cut = tmp_path / "cut.log"
    cut.write_text("flop_lock.offset_mv = 3.0\n")
    with pytest.raises(MeasurementError):
        tool.summary([good, cut])
    with pytest.raises(FileNotFoundError):
        tool.summary([good, tmp_path / "none.log"])


def test_summary_prints_the_nominal_timing_and_the_compression(tmp_path, capsys):
    tool = load_tool()
    nominal = write_log(tmp_path / "a.log", 0.0, 10.0)
    nominal.write_text(nominal.read_text() + "flop_lock.hold_less_mid_ps = -1.250\n")
    paths = [nominal, write_log(tmp_path / "b.log", 16.0, 11.0),
             write_log(tmp_path / "c.log", -16.0, 9.0)]
    tool.main(paths)
    printed = capsys.readouterr().out
    assert "hold_less_mid_ps -1.25" in printed
    assert "flop_lock.compression = 1.000" in printed
    assert "flop_lock.worst_move_ps = 1.000" in printed
