import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import plot_spur  # noqa: E402

FREF = 250e6
PERIOD = 1 / 8e9


def edges_with(tones):
    edges = np.arange(32 * 16) * PERIOD
    for harmonic, amplitude in tones:
        edges = edges + amplitude * np.sin(2 * np.pi * harmonic * FREF * edges + 0.3)
    return edges


def test_known_tone_at_the_second_harmonic():
    period, spurs = plot_spur.harmonic_spurs(edges_with([(2, 1e-12)]), FREF)
    assert period == pytest.approx(PERIOD, rel=1e-6)
    assert spurs[1] == pytest.approx(20 * math.log10(math.pi * 1e-12 / PERIOD), abs=0.1)
    assert spurs[0] < -150


def test_two_tones_keep_their_order():
    _, spurs = plot_spur.harmonic_spurs(edges_with([(1, 0.5e-12), (3, 1e-12)]), FREF)
    assert spurs[2] - spurs[0] == pytest.approx(20 * math.log10(2), abs=0.1)
    _, spurs = plot_spur.harmonic_spurs(edges_with([(1, 1e-12), (3, 0.5e-12)]), FREF)
    assert spurs[0] - spurs[2] == pytest.approx(20 * math.log10(2), abs=0.1)


def test_missing_run_fails(tmp_path):
    with pytest.raises(Exception):
        plot_spur.main(["plot_spur.py", str(tmp_path), "none"])


def test_window_ends_before_the_steps():
    ref = np.arange(24) * 4e-9
    assert plot_spur.window(ref, 16, 4) == (ref[3], ref[19])
    assert plot_spur.window(ref, 16) == (ref[7], ref[23])


def test_window_longer_than_the_run_fails():
    with pytest.raises(SystemExit):
        plot_spur.window(np.arange(20) * 4e-9, 16, 4)
