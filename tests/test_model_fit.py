import json
import math
import pathlib

import pytest

from wenlix import fit, model
from wenlix.fit import FitError

CASES = pathlib.Path(__file__).parent / "cases"
FREF = 250e6


def measured():
    table = json.loads((CASES / "model_ring_table.json").read_text())
    injection = json.loads((CASES / "model_correction_curve.json").read_text())
    return table, injection


def fitted(**change):
    table, injection = measured()
    injection.update(change)
    return fit.fit(table, injection, "tt_0p70v_25c", "hand-made test inputs", 0.3, 1.5)


def linear_plant(lsb_hz=1.25e6, beta=0.8, sigma=0.5, walk=1.0, wide_band=None):
    """Band 0 is linear, 8 GHz at code 512 and LSB_HZ a code; band B is 1.09^B slower.

    The other bands have a tenth less LSB for their frequency, or twice it at WIDE_BAND.
    """
    bands = []
    for band in range(16):
        scale = 1.09 ** -band
        lsb = lsb_hz * (2 if band == wide_band else 1 if band == 0 else 0.9)
        bands.append([scale * (8e9 - 512 * lsb), scale * 8e9, scale * (8e9 + 511 * lsb)])
    errors = [-62.5 + 2.5 * index for index in range(50)]
    return {"corner": "hand-made", "source": "test", "fref_hz": FREF, "codes": [0, 512, 1023],
            "band_hz": bands, "width": 3,
            "injection": {"period_ps": 125.0, "error_ps": errors,
                          "correction_ps": [-beta * error for error in errors],
                          "sample": [int(error > 0) for error in errors]},
            "null_ps": 0.0, "crossing_low_ps": -41.7, "crossing_high_ps": 20.8,
            "sampler_sigma_ps": sigma, "ring_walk_ps": walk}


# FIT

def test_fit_gives_a_plant():
    params = fitted()
    model.check(params)
    assert params["null_ps"] == 0.5
    assert params["crossing_low_ps"] == pytest.approx(-42.5)
    assert params["crossing_high_ps"] == pytest.approx(22.5)
    assert params["band_hz"][15][0] == 2.728e9
    assert params["sampler_sigma_ps"] == 0.3 and params["ring_walk_ps"] == 1.5
    assert fit.injection_slope(params) == pytest.approx(0.8)
    model.Plant(params, seed=1)


def test_fit_without_crossing_column_takes_the_ideal_window():
    table, injection = measured()
    del injection["crossing"]
    params = fit.fit(table, injection, "tt_0p70v_25c", "test", 0.3, 1.5)
    assert params["crossing_low_ps"] == pytest.approx(-125 / 3)
    assert params["crossing_high_ps"] == pytest.approx(125 / 6)
    assert "ideal" in params["source"]


def test_fit_takes_the_measured_window_when_given():
    table, injection = measured()
    injection.update(crossing_low_ps=-40.0, crossing_high_ps=21.0)
    params = fit.fit(table, injection, "tt_0p70v_25c", "test", 0.3, 1.5)
    assert (params["crossing_low_ps"], params["crossing_high_ps"]) == (-40.0, 21.0)


def test_sweep_past_one_period_is_folded():
    table, injection = measured()
    injection["error_ps"].append(65.0)
    injection["correction_ps"].append(-1.0)
    injection["sample"].append(0)
    injection["crossing"].append(0)
    params = fit.fit(table, injection, "tt_0p70v_25c", "test", 0.3, 1.5)
    assert params["injection"]["error_ps"][0] == -60.0
    assert len(params["injection"]["error_ps"]) == 25


def test_curve_with_a_gap_fails():
    table, injection = measured()
    for key in ("error_ps", "correction_ps", "sample", "crossing"):
        injection[key] = injection[key][:-6]
    with pytest.raises(FitError, match="unmeasured"):
        fit.fit(table, injection, "tt_0p70v_25c", "test", 0.3, 1.5)


def test_stable_zeros_of_both_crossings():
    zeros = fit.stable_zeros(fitted())
    assert len(zeros) == 2
    assert zeros[0] == pytest.approx(0.0)
    assert abs(zeros[1]) == pytest.approx(62.5)


def test_operating_point_at_8_ghz():
    table, _ = measured()
    assert fit.operating_point(table, 8e9) == (3, 239)


def test_operating_point_out_of_reach_fails():
    table, _ = measured()
    with pytest.raises(FitError):
        fit.operating_point(table, 12e9)


@pytest.mark.parametrize("change", [
    lambda table, injection: table["band_hz"].pop(),
    lambda table, injection: injection["correction_ps"].pop(),
    lambda table, injection: injection.pop("null_ps"),
    lambda table, injection: injection.update(sample=["high"] * 25),
    lambda table, injection: table["band_hz"][2].reverse(),
    lambda table, injection: injection.update(crossing=[0] * 25),
])
def test_garbled_measurements_fail(change):
    table, injection = measured()
    change(table, injection)
    with pytest.raises(FitError):
        fit.fit(table, injection, "tt_0p70v_25c", "test", 0.3, 1.5)


# BANDWIDTH

def test_bandwidth_against_hand_computed_case():
    # sigma^2 = 0.5^2 + 1^2 / (0.8 * 1.2) ps^2, so sigma = 1.13652 ps, and
    # f_bw = (1/16) sqrt(2/pi) 1.25 MHz / (2 pi 1.13652 ps 8 GHz 0.8) = 1.36394 MHz.
    params = linear_plant()
    assert fit.bandwidth_hz(params, 0, 0, 512) == pytest.approx(1.36394e6, rel=1e-4)
    assert fit.bandwidth_hz(params, 2, 0, 512) == pytest.approx(1.36394e6 / 4, rel=1e-4)


def test_worst_bandwidth_is_at_the_slowest_code_in_range():
    value, band, code = fit.worst_bandwidth(linear_plant(), 0)
    assert (band, code) == (0, 0)
    assert value == pytest.approx(1.36394e6 * 8 / 7.36, rel=1e-4)


@pytest.mark.parametrize("wide", [1, 6])
def test_worst_bandwidth_finds_the_widest_band(wide):
    value, band, _ = fit.worst_bandwidth(linear_plant(wide_band=wide), 0)
    assert band == wide
    assert value > 2.5e6


def test_gain_shift_clamp():
    assert fit.gain_shift_clamp(linear_plant()) == 0
    assert fit.gain_shift_clamp(linear_plant(sigma=0.25, walk=0.5)) == 1
    assert fit.gain_shift_clamp(linear_plant(sigma=0.05, walk=0.1)) == 3


def test_bandwidth_needs_noise_and_a_converging_slope():
    with pytest.raises(FitError):
        fit.bandwidth_hz(linear_plant(sigma=0.0, walk=0.0), 0, 0, 512)
    with pytest.raises(FitError):
        fit.bandwidth_hz(linear_plant(beta=2.2), 0, 0, 512)
