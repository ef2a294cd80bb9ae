import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

RING = {"diffusion": 5e-17, "flicker": 3e-11, "period": 125e-12, "a": 3.2e3, "a3": 1.0e9}
TRACKING = {"gain": 1 / 16, "loop": 0.07, "lsb_hz": 1.6e6}


@pytest.mark.parametrize("beta, side", [(1.05, "above"), (0.5, "below")])
def test_width_note_places_the_measured_beta(beta, side):
    note = bench.width_note(beta, 0.77, 32, RING, TRACKING, 0.44)
    assert note.startswith("# estimate: width 3 chosen")
    assert f"beta {beta:.3f}" in note
    assert f"cross at beta 0.770, {side} it" in note


def test_width_note_without_a_crossing():
    note = bench.width_note(1.05, None, 32, RING, TRACKING, 0.44)
    assert "do not cross" in note
