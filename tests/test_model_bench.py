import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

LOCKED = """check lock_time pass: 3.43 us against 5.0 us
check holds pass: locked and out_enable high for 1000 cycles
lock_us = 3.428
status = 0x0017
band = 2
code = 558
cycles = 2095
failures = 0
"""


def test_harness_output_is_read():
    lock_us, figures, failed = bench.parse_harness(LOCKED, "case")
    assert lock_us == 3.428
    assert figures["band"] == "2" and figures["code"] == "558"
    assert failed == []


def test_failed_checks_are_kept():
    text = LOCKED.replace("check holds pass", "check holds FAIL")
    assert bench.parse_harness(text, "case")[2] == [
        "holds FAIL: locked and out_enable high for 1000 cycles"]


def test_first_lock_of_a_change_case_is_kept():
    text = "check first_lock FAIL: 5.35 us against 5.0 us\n" + LOCKED
    assert bench.parse_harness(text, "case")[1]["first_lock_us"] == 5.35


def test_no_lock_reads_none():
    assert bench.parse_harness(LOCKED.replace("3.428", "none"), "case")[0] is None


@pytest.mark.parametrize("text", [
    "", LOCKED.replace("lock_us = 3.428\n", ""), LOCKED.replace("3.428", "3.4.2"),
    LOCKED.replace("3.428", "-1.0"), LOCKED.replace("code = 558\n", "")])
def test_garbled_harness_output_fails(text):
    with pytest.raises(bench.BenchError):
        bench.parse_harness(text, "case")


def test_worst_lock_in_both_orders():
    assert bench.worst_lock([("a", 3.1), ("b", 4.2)]) == (4.2, ["b"])
    assert bench.worst_lock([("b", 4.2), ("a", 3.1)]) == (4.2, ["b"])


def test_a_case_without_lock_gives_the_whole_wait():
    assert bench.worst_lock([("a", 3.1), ("b", None)]) == (bench.LOCK_WAIT_US, ["b"])
    with pytest.raises(bench.BenchError):
        bench.worst_lock([])


def test_lock_margin_against_the_limit():
    assert bench.LOCK_WAIT_US == 2 * bench.LOCK_LIMIT_US == 10.0
    assert bench.lock_margin_pct(5.0) == 0.0
    assert bench.lock_margin_pct(4.0) == pytest.approx(20.0)
    assert bench.lock_margin_pct(bench.LOCK_WAIT_US) == pytest.approx(-100.0)


def test_failing_harness_fails_the_run(tmp_path, monkeypatch):
    fake = tmp_path / "harness"
    fake.write_text("#!/bin/sh\necho 'error: no such case' >&2\nexit 2\n")
    fake.chmod(0o755)
    monkeypatch.setattr(bench, "HARNESS", fake)
    with pytest.raises(bench.BenchError, match="exited with 2"):
        bench.run_case(tmp_path / "plant.json", tmp_path, "lock_from_enable", 32, 1)


def test_harness_run_is_parsed(tmp_path, monkeypatch):
    fake = tmp_path / "harness"
    fake.write_text("#!/bin/sh\ncat <<'END'\n" + LOCKED + "END\n")
    fake.chmod(0o755)
    monkeypatch.setattr(bench, "HARNESS", fake)
    assert bench.run_case(tmp_path / "plant.json", tmp_path, "lock_from_enable", 32, 1)[0] == 3.428
    assert (tmp_path / "lock_from_enable_n32.log").exists()
