import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import margins  # noqa: E402

CASES = ROOT / "tests" / "cases"


def test_margin_of_a_max_row():
    room, share, text = margins.margin({"name": "lock_time", "max": 5.0}, 4.5)
    assert room == pytest.approx(0.5)
    assert share == pytest.approx(10.0)
    assert text == "at most 5"


def test_margin_of_a_min_row_has_the_other_sign():
    room, share, _ = margins.margin({"name": "ring_top_frequency", "min": 8.0}, 8.65)
    assert room == pytest.approx(0.65)
    assert share == pytest.approx(8.125)
    room, _, _ = margins.margin({"name": "ring_top_frequency", "min": 8.0}, 7.5)
    assert room == pytest.approx(-0.5)


def test_negative_limit_share():
    room, share, _ = margins.margin({"name": "reference_spur", "max": -30.0}, -45.0)
    assert room == pytest.approx(15.0)
    assert share == pytest.approx(50.0)


def test_zero_limit_has_no_share():
    room, share, _ = margins.margin({"name": "lock_count", "max": 0}, 0)
    assert room == 0 and share is None


def test_table_marks_missed_and_thin_points():
    specs = margins.rows()
    body, thin = margins.table(margins.read_values(CASES / "margins_values.csv"), specs)
    lines = body.splitlines()
    assert "| missed |" in lines[3]
    assert "| met |" in lines[2] or "| thin |" in lines[2]
    assert ("ring_top_frequency", "ss_0p665v_125c temp=125 wire_scale=2") in thin
    assert "stretch missed" in lines[6]


def test_missing_file_fails():
    with pytest.raises(margins.MarginError):
        margins.read_values(CASES / "no_such_values.csv")


def test_garbled_value_fails():
    with pytest.raises(margins.MarginError):
        margins.read_values(CASES / "margins_garbled.csv")


def test_unknown_row_fails():
    with pytest.raises(margins.MarginError):
        margins.table([("no_such_row", "tt", 1.0, "ps")], margins.rows())


def test_command_exits_non_zero_on_a_garbled_file():
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "margins.py"),
                             str(CASES / "margins_garbled.csv"), "a run"],
                            capture_output=True, text=True)
    assert result.returncode == 1
