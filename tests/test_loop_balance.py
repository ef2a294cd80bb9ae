import numpy as np
import pytest

from wenlix import balance
from wenlix.measure import MeasurementError

TREF = 4e-9
N = 32


# SHARES

def test_high_shares_counts_each_code():
    codes = [370, 370, 370, 369, 369, 368, 368]
    samples = [0, 1, 1, 0, 1, 1, 1]
    assert balance.high_shares(codes, samples) == {370: (2, 3), 369: (1, 2), 368: (2, 2)}


def test_high_shares_skips_the_first_cycles_of_each_code():
    codes = [370, 370, 370, 369, 369, 368, 368]
    samples = [0, 1, 1, 0, 1, 0, 1]
    assert balance.high_shares(codes, samples, skip=1) == {370: (2, 2), 369: (1, 1),
                                                           368: (1, 1)}


def test_high_shares_adds_a_code_met_twice():
    assert balance.high_shares([5, 6, 5], [1, 0, 0]) == {5: (1, 2), 6: (0, 1)}


@pytest.mark.parametrize("codes, samples", [
    ([], []),
    ([1, 2], [1]),
    ([1.5, 2.0], [1, 0]),
    ([1, 2], [1, 2]),
    ([[1, 2]], [[1, 0]]),
])
def test_high_shares_rejects_garbled_input(codes, samples):
    with pytest.raises(MeasurementError):
        balance.high_shares(codes, samples)


def test_high_shares_needs_a_kept_sample():
    with pytest.raises(MeasurementError):
        balance.high_shares([4, 5, 6], [1, 1, 0], skip=1)


# BALANCE CODE

def shares_of(table):
    return {code: (round(share * 4), 4) for code, share in table.items()}


def test_balance_code_is_the_last_late_code():
    shares = shares_of({360: 1, 361: 1, 362: 1, 363: 0.5, 364: 0, 365: 0})
    assert balance.balance_code(shares) == 363


def test_balance_code_does_not_depend_on_order():
    table = {365: 0, 361: 1, 364: 0.25, 362: 1, 363: 0.75}
    assert balance.balance_code(shares_of(table)) == 363
    assert balance.balance_code(dict(reversed(list(shares_of(table).items())))) == 363


def test_balance_code_rejects_a_share_that_rises_with_the_code():
    # A swapped polarity reads low below the balance and high above it.
    shares = shares_of({360: 0, 361: 0, 362: 1, 363: 1})
    with pytest.raises(MeasurementError) as error:
        balance.balance_code(shares)
    assert not isinstance(error.value, balance.OutsideSweep)


def test_balance_code_rejects_a_second_crossing():
    shares = shares_of({360: 1, 361: 0, 362: 1, 363: 0})
    with pytest.raises(MeasurementError):
        balance.balance_code(shares)


@pytest.mark.parametrize("share, direction", [(1, +1), (0, -1)])
def test_balance_outside_the_sweep_gives_its_direction(share, direction):
    shares = shares_of({370: share, 371: share, 372: share})
    with pytest.raises(balance.OutsideSweep) as error:
        balance.balance_code(shares)
    assert error.value.direction == direction


def test_balance_between_codes_not_swept():
    with pytest.raises(MeasurementError):
        balance.balance_code(shares_of({360: 1, 362: 0}))


def test_balance_code_of_nothing_fails():
    with pytest.raises(MeasurementError):
        balance.balance_code({})


# SIGN BALANCE

def test_sign_bound_scales_the_threshold_to_the_window():
    assert balance.sign_bound(32, 16) == 4
    assert balance.sign_bound(32, 128) == 32
    assert balance.sign_bound(20, 16) == 2


@pytest.mark.parametrize("highs, balanced", [(8, True), (6, True), (10, True), (5, False),
                                             (11, False), (0, False), (16, False)])
def test_signs_balanced_in_a_16_cycle_window(highs, balanced):
    samples = [1] * highs + [0] * (16 - highs)
    assert balance.signs_balanced(samples, 32) is balanced


def test_signs_balanced_needs_both_signs_even_with_a_loose_threshold():
    assert not balance.signs_balanced([1] * 16, 255)
    assert balance.signs_balanced([1] * 15 + [0], 255)


@pytest.mark.parametrize("samples", [[], [0, 2, 1], [[0, 1]]])
def test_signs_balanced_rejects_garbled_samples(samples):
    with pytest.raises(MeasurementError):
        balance.signs_balanced(samples, 32)


# WALK AND DISPLACEMENT

def locked_edges(walk, cycles=6, pulse=40e-12, gap=20e-12, bump=0.0):
    """Reference and output edges of a ring pulled back at PULSE after every reference edge.

    The ring runs with a period of TREF/N + WALK/N, and its first edge after each pulse comes
    GAP after it, moved by BUMP.
    """
    reference = np.arange(cycles + 2) * TREF
    period = (TREF + walk) / N
    output = []
    for edge in reference[:-1]:
        times = edge + pulse + gap + np.arange(N) * period
        times[0] += bump
        output.extend(times)
    return reference, np.array(output)


@pytest.mark.parametrize("walk", [3.37e-12, -1.2e-12, 0.4e-12])
def test_ramp_walk_and_sign(walk):
    reference, output = locked_edges(walk)
    result = balance.ramp(reference, output, N, reference[1], reference[-2])
    assert result["walk"] == pytest.approx(walk, abs=1e-16)
    assert result["displacement"] < 1e-16


def test_ramp_displacement_of_the_first_edge_after_the_pulse():
    reference, output = locked_edges(2.0e-12, bump=0.15e-12)
    result = balance.ramp(reference, output, N, reference[1], reference[-2])
    assert result["walk"] == pytest.approx(2.0e-12, abs=1e-16)
    assert result["displacement"] == pytest.approx(0.15e-12, abs=1e-16)


def test_ramp_turns_the_fold_to_the_pulse():
    # The pulse lands late in the reference cycle, so the fold starts in the middle of the ramp.
    reference, output = locked_edges(-2.5e-12, pulse=2.3e-9, bump=-0.1e-12)
    result = balance.ramp(reference, output, N, reference[1], reference[-2])
    assert result["walk"] == pytest.approx(-2.5e-12, abs=1e-16)
    assert result["displacement"] == pytest.approx(0.1e-12, abs=1e-16)


def test_ramp_refuses_a_cycle_with_a_missing_edge():
    reference, output = locked_edges(1e-12)
    output = np.delete(output, 3 * N + 5)
    with pytest.raises(MeasurementError):
        balance.ramp(reference, output, N, reference[1], reference[-2])


def test_ramp_needs_two_cycles():
    reference, output = locked_edges(1e-12)
    with pytest.raises(MeasurementError):
        balance.ramp(reference, output, N, reference[1], reference[2])


def test_ramp_refuses_unsorted_edges():
    reference, output = locked_edges(1e-12)
    with pytest.raises(MeasurementError):
        balance.ramp(reference, output[::-1], N, reference[1], reference[-2])


def test_bracket_of_a_coarse_sweep():
    shares = shares_of({350: 1, 353: 1, 356: 0, 359: 0})
    assert balance.bracket(shares) == (353, 356)
    assert balance.bracket(dict(reversed(list(shares.items())))) == (353, 356)


def test_bracket_rejects_a_rising_share():
    with pytest.raises(MeasurementError):
        balance.bracket(shares_of({350: 0, 353: 1, 356: 1}))


# ENTRY

# A ring of 125 ps at code 400 that speeds up 0.025 ps a code: a walk of 0.8 ps a code at N = 32
PERIODS = {400: 125.0, 404: 124.9}


def test_boundary_where_the_walk_meets_the_null_correction():
    codes, periods = list(PERIODS), list(PERIODS.values())
    # No correction at the null: the walk is zero at 125 ps, code 400
    assert balance.boundary(codes, periods, 0.0, 32, 4000.0) == pytest.approx(400.0)
    # A pulse at the null that pulls 1.6 ps earlier holds a walk of +1.6 ps, 2 codes slower
    assert balance.boundary(codes, periods, -1.6, 32, 4000.0) == pytest.approx(398.0)
    # and one that pushes 2.4 ps later holds a walk of -2.4 ps, 3 codes faster
    assert balance.boundary(codes, periods, 2.4, 32, 4000.0) == pytest.approx(403.0)
    # The codes in either order
    assert balance.boundary(codes[::-1], periods[::-1], 2.4, 32, 4000.0) == pytest.approx(403.0)
    # Half the ratio halves the walk a code, so the same correction lies twice as far
    assert balance.boundary(codes, periods, 2.4, 16, 2000.0) == pytest.approx(406.0)


@pytest.mark.parametrize("codes, periods, correction", [
    ([400, 400], [125.0, 124.9], 0.0),
    ([400], [125.0], 0.0),
    ([400, 404], [125.0, 125.1], 0.0),
    ([400, 404], [125.0, float("nan")], 0.0),
    ([400, 404], [125.0, 124.9], float("inf")),
    ([400, 404], [0.0, -1.0], 0.0)])
def test_boundary_refuses_bad_periods(codes, periods, correction):
    with pytest.raises(MeasurementError):
        balance.boundary(codes, periods, correction, 32, 4000.0)


@pytest.mark.parametrize("level, code", [(397.2, 397), (397.5, 398), (397.8, 398), (0.6, 1),
                                         (1023.4, 1023)])
def test_entry_code_is_the_nearest_whole_code(level, code):
    assert balance.entry_code(level) == code


@pytest.mark.parametrize("level", [0.2, 1024.0, float("nan")])
def test_entry_code_refuses_a_boundary_outside_the_dac(level):
    with pytest.raises(MeasurementError):
        balance.entry_code(level)


def test_entry_side_follows_the_last_held_sample():
    assert balance.entry_side([0, 0, 1, 0, 0], 3) == 0
    assert balance.entry_side([1, 1, 0, 1, 1], 3) == -1
    assert balance.entry_side([1, 0], 2) == -1


@pytest.mark.parametrize("samples, cycles", [([1, 0], 3), ([1, 2, 0], 3), ([], 1), ([1], 0)])
def test_entry_side_refuses_short_or_garbled_samples(samples, cycles):
    with pytest.raises(MeasurementError):
        balance.entry_side(samples, cycles)


def test_boundary_shift_known_delay_and_sign():
    reference, output = locked_edges(0.0, pulse=0.0, gap=30e-12)
    period = TREF / N
    shift = balance.boundary_shift(reference[:-1], output, N)
    assert shift == pytest.approx(30e-12 - period / 2, abs=1e-15)
    late = balance.boundary_shift(reference[:-1], output + 70e-12, N)
    assert late == pytest.approx(100e-12 - period / 2, abs=1e-15)


def test_ramp_with_an_edge_on_the_reference_edge():
    # The first edge after each pulse lands 0.1 ps before or 0.3 ps after the reference
    # edge, in turn, which read 33 and 31 edges a cycle with the boundary on the reference.
    reference = np.arange(8) * TREF
    period = (TREF + 1.5e-12) / N
    output = []
    for index, edge in enumerate(reference[:-1]):
        times = edge + 0.1e-12 + np.arange(N) * period
        times[0] += -0.2e-12 if index % 2 else 0.2e-12
        output.extend(times)
    result = balance.ramp(reference, np.array(output), N, reference[1], reference[-2])
    assert result["walk"] == pytest.approx(1.5e-12, abs=1e-16)
    # The fold averages five cycles, three bumped early and two late.
    assert result["displacement"] == pytest.approx(0.04e-12, abs=1e-16)


def test_boundary_shift_needs_an_output_edge_after_each_reference_edge():
    reference, output = locked_edges(1e-12)
    with pytest.raises(MeasurementError):
        balance.boundary_shift(reference, output[:N], N)
