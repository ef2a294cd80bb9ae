import subprocess
import sys

import pytest

from wenlix import spice

ROOT = spice.ROOT
sys.path.insert(0, str(ROOT / "tools"))

import loop_points  # noqa: E402
import margins  # noqa: E402

CASE = ROOT / "tests" / "cases" / "loop_point_tt_plus3.log"
WHERE = "tt_0p70v_25c offset_sigma=3 wire_scale=1"


def test_known_point():
    values = loop_points.read_log(CASE, loop_points.loop_rows())
    found = {name: (where, value, unit) for name, where, value, unit in values}
    assert found["reference_spur"] == (WHERE, -26.16, "dBc")
    assert found["reference_spur_stretch"] == (WHERE, -26.16, "dBc")
    assert found["lock_hold"] == (WHERE, pytest.approx(0.9739), "ps")
    assert found["lock_count"] == (WHERE, 0.0, "cycles")
    assert found["step_agreement"] == (WHERE, pytest.approx(123.94), "%")
    assert len(values) == 5


def test_point_names_a_point_of_the_limits():
    values = loop_points.read_log(CASE, loop_points.loop_rows())
    lines = margins.merged([(values, "a run")], margins.rows(), margins.corner_names())
    held = [line for line in lines if line[2] is not None]
    assert {line[0] for line in held} == {name for name, _, _, _ in values}
    assert all(line[1] == WHERE and line[4] == "a run" for line in held)


def test_minus_offset_and_wire_two(tmp_path):
    text = CASE.read_text().replace("wire1_offset+3", "wire2_offset-3", 1)
    path = tmp_path / "point.log"
    path.write_text(text)
    values = loop_points.read_log(path, loop_points.loop_rows())
    assert values[0][1] == "tt_0p70v_25c offset_sigma=-3 wire_scale=2"


def test_failed_point_gives_no_figure(tmp_path):
    path = tmp_path / "point.log"
    path.write_text(CASE.read_text() + "loop: the flop's signs do not balance\n")
    assert loop_points.read_log(path, loop_points.loop_rows()) == []


@pytest.mark.parametrize("edit", [
    lambda text: text.split("\n", 1)[1],                          # no header
    lambda text: text.replace("spur_dbc = -26.16", "spur_dbc = -26.1.6"),
    lambda text: text.replace("hold_error_ps = 0.9739\n", ""),    # a run cut short
    lambda text: text + "count_error = 1\n",                     # printed twice
])
def test_garbled_log_fails(tmp_path, edit):
    path = tmp_path / "point.log"
    path.write_text(edit(CASE.read_text()))
    with pytest.raises(loop_points.PointError):
        loop_points.read_log(path, loop_points.loop_rows())


def test_missing_log_fails(tmp_path):
    with pytest.raises(loop_points.PointError):
        loop_points.read_log(tmp_path / "none.log", loop_points.loop_rows())


def test_first_source_gives_the_point_in_either_order():
    specs, corners = margins.rows(), margins.corner_names()
    newer = [("lock_hold", WHERE, 0.5, "ps")]
    older = [("lock_hold", WHERE, 0.9, "ps")]

    def held(sources):
        return [line for line in margins.merged(sources, specs, corners)
                if line[0] == "lock_hold" and line[1] == WHERE][0]

    assert held([(newer, "new"), (older, "old")])[2:] == (0.5, "ps", "new")
    assert held([(older, "old"), (newer, "new")])[2:] == (0.9, "ps", "old")


def test_unknown_point_fails():
    with pytest.raises(margins.MarginError):
        margins.merged([([("lock_hold", "tt_0p70v_25c temp=3", 0.5, "ps")], "a run")],
                       margins.rows(), margins.corner_names())


def test_every_point_is_listed_and_unheld_ones_say_so():
    lines = margins.merged([], margins.rows(), margins.corner_names())
    points = [line for line in lines if line[0] == "lock_hold"]
    assert len(points) == 12 and all(line[2] is None for line in points)
    body, _ = margins.table(lines, margins.rows())
    assert "| lock_hold | ss_0p665v_125c offset_sigma=-3 wire_scale=2 | no figure |" in body


def test_command_writes_signoff_columns():
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "loop_points.py"), str(CASE)],
                            capture_output=True, text=True, check=True)
    lines = result.stdout.splitlines()
    assert lines[0] == "row,where,value,unit,netlist"
    assert f"lock_hold,{WHERE},0.9739,ps,schematic" in lines
