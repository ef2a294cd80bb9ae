import numpy as np
import pytest

from wenlix import flop_check
from wenlix.measure import MeasurementError

VDD = 0.7
STEP = 1e-12
DELAY = 80e-12           # strobe to sample
LENGTH = 90e-12          # strobe high


def waves(differences, decide, kick=0.0, latch=0.4, drop_strobe=None, stuck=None):
    """Synthetic waves of the block check: DECIDE(difference, previous) gives each decision."""
    count = len(differences)
    time = np.arange(0, flop_check.FIRST_STROBE + count * flop_check.PERIOD, STEP)
    strobe = np.zeros_like(time)
    sample = np.zeros_like(time)
    inp = np.full_like(time, 0.15)
    inn = np.full_like(time, 0.15)
    out_l = np.zeros_like(time)
    out_r = np.zeros_like(time)
    previous = False
    for index, difference in enumerate(differences):
        rise = flop_check.FIRST_STROBE + index * flop_check.PERIOD
        if index != drop_strobe:
            fall = rise + (10 * flop_check.PERIOD if index == stuck else LENGTH)
            strobe[(time >= rise) & (time < fall)] = VDD
        inp[time >= rise - flop_check.STEP_LEAD] = 0.15 + difference / 2
        inn[time >= rise - flop_check.STEP_LEAD] = 0.15 - difference / 2
        bump = (time >= rise + 20e-12) & (time < rise + 40e-12)
        inp[bump] += kick
        high = decide(difference, previous)
        window = (time >= rise) & (time < rise + LENGTH + 5e-12)
        out_l[window] = latch if not high else 0.0
        out_r[window] = latch if high else 0.0
        sample[time >= rise + DELAY] = VDD if high else 0.0
        previous = high
    return {"time": time, "strobe": strobe, "sample": sample, "sample_b": VDD - sample,
            "inp": inp, "inn": inn, "inp_src": inp.copy(), "inn_src": inn.copy(),
            "xflop.out_l": out_l, "xflop.out_r": out_r, "xflop.hold_l": inp.copy(),
            "xflop.hold_r": inn.copy(), "xflop.track": VDD - strobe}


def right(difference, previous):
    return difference > 0


def sticky(difference, previous):
    return previous if abs(difference) <= 0.5e-3 else difference > 0


def test_right_flop_has_no_band():
    differences = flop_check.events()
    result = flop_check.summary(flop_check.decisions(waves(differences, right), differences, VDD))
    assert result["band_mv"] == 0
    assert result["wrong"] == 0
    assert result["clock_to_sample_ps"] == pytest.approx(80, abs=1.5)
    assert result["resolution_mv"] == pytest.approx(400, abs=1)
    assert result["kick_mv"] == pytest.approx(0, abs=1e-9)
    assert result["switches_open_ps"] == pytest.approx(90, abs=1.5)


def summary_of(rule):
    differences = flop_check.events()
    return flop_check.summary(flop_check.decisions(waves(differences, rule), differences, VDD))


def test_sticky_flop_band_and_count():
    result = summary_of(sticky)
    assert result["band_mv"] == pytest.approx(0.5)
    # each magnitude up to 0.5 mV fails twice, after the large input of the opposite sign
    assert result["wrong"] == 6
    assert result["followed_previous"] == 6


def test_offset_flop_counts_wrong_after_same_sign():
    def offset(difference, previous):
        return difference > 0.3e-3

    result = summary_of(offset)
    assert result["band_mv"] == pytest.approx(0.1)
    assert result["wrong"] == 4
    assert result["followed_previous"] == 2


def test_wrong_large_decision_gives_large_band():
    def never(difference, previous):
        return False

    result = summary_of(never)
    assert result["band_mv"] == pytest.approx(20)


def test_kick_is_read_on_either_input():
    differences = flop_check.events()
    result = flop_check.summary(flop_check.decisions(
        waves(differences, right, kick=3e-3), differences, VDD))
    assert result["kick_mv"] == pytest.approx(3, abs=0.01)
    result = flop_check.summary(flop_check.decisions(
        waves(differences, right, kick=-5e-3), differences, VDD))
    assert result["kick_mv"] == pytest.approx(5, abs=0.01)


def test_missing_strobe_fails():
    differences = flop_check.events()
    with pytest.raises(MeasurementError, match="strobes for"):
        flop_check.decisions(waves(differences, right, drop_strobe=5), differences, VDD)


def test_strobe_that_never_falls_fails():
    differences = flop_check.events()
    with pytest.raises(MeasurementError, match="never fell"):
        flop_check.decisions(waves(differences, right, stuck=len(differences) - 1),
                             differences, VDD)


def test_summary_without_measured_strobes_fails():
    with pytest.raises(MeasurementError):
        flop_check.summary([])


def test_events_pair_each_small_input_with_both_priors():
    differences = flop_check.events()
    assert differences[:2] == flop_check.WARM_UP
    for index, magnitude in enumerate(flop_check.MAGNITUDES):
        block = differences[2 + 8 * index: 10 + 8 * index]
        assert block == [flop_check.LARGE, -magnitude, -flop_check.LARGE, magnitude,
                         -flop_check.LARGE, -magnitude, flop_check.LARGE, magnitude]
