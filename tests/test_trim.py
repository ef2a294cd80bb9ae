import pytest

from wenlix import spice, trim
from wenlix.measure import MeasurementError


def test_current_trim_of_the_committed_netlist():
    fins = trim.current(spice.cells_netlist())
    assert 0 < fins <= 400
    assert trim.current(trim.with_trim(spice.cells_netlist(), 120)) == 120


def test_with_trim_moves_the_junctions_along():
    line = ("Ncap_match vdd inject_b vdd vss nmos_lvt l=40n nfin=147 asej={jarea(147)} "
            "adej={jarea(147)} psej={jperim(147)} pdej={jperim(147)} $ trim")
    changed = trim.with_trim(line, 90)
    assert "nfin=90 asej={jarea(90)} adej={jarea(90)} psej={jperim(90)} pdej={jperim(90)}" in changed
    assert "147" not in changed and changed.endswith("$ trim")
    with pytest.raises(ValueError):
        trim.with_trim(line + "\n" + line, 90)
    with pytest.raises(ValueError):
        trim.with_trim("* no trim here", 90)
    with pytest.raises(ValueError):
        trim.with_trim(line, 0)


def test_choose_centres_the_spread_over_n():
    # each fin moves the null 0.1 ps later; N = 16 sits 2 ps early of N = 32
    offsets = {32: {100: 1.0, 140: 5.0}, 16: {100: -1.0, 140: 3.0}}
    best = trim.choose(offsets)
    assert best["fins"] == 100
    assert best["worst_ps"] == pytest.approx(1.0)
    assert best["predicted_ps"][16] == pytest.approx(-1.0)
    assert best["ps_per_fin"][32] == pytest.approx(0.1)


def test_choose_follows_a_slope_of_either_sign_and_order():
    rising = trim.choose({24: {150: 2.0, 100: -3.0}})
    falling = trim.choose({24: {100: 3.0, 150: -2.0}})
    assert rising["fins"] == 130 and falling["fins"] == 130
    assert rising["predicted_ps"][24] == pytest.approx(0.0)


def test_choose_refuses_one_trim_or_a_bad_offset():
    with pytest.raises(MeasurementError):
        trim.choose({32: {147: 0.5}})
    with pytest.raises(MeasurementError):
        trim.choose({32: {147: 0.5, 120: float("nan")}})
    with pytest.raises(MeasurementError):
        trim.choose({})
