import pathlib
import subprocess
import sys

from wenlix import cpu, spice


def test_spent_minutes_grows_with_a_child():
    before = cpu.spent_minutes()
    subprocess.run([sys.executable, "-c", "sum(i * i for i in range(3_000_000))"], check=True)
    assert cpu.spent_minutes() > before


def test_report_printed_when_the_bench_fails():
    script = ("from wenlix import cpu\ncpu.report_at_exit()\n"
              "raise SystemExit(3)\n")
    result = subprocess.run([sys.executable, "-c", script], capture_output=True, text=True,
                            cwd=str(cpu.__file__).rsplit("/wenlix/", 1)[0])
    assert result.returncode == 3
    assert result.stdout.strip().startswith("cpu_minutes = ")


def test_bench_yields_to_the_loop_with_its_children():
    script = ("import os, subprocess\nfrom wenlix import cpu\nbefore = os.nice(0)\n"
              "cpu.yield_to_the_loop()\n"
              "child = subprocess.run(['python3', '-c', 'import os; print(os.nice(0))'],\n"
              "                       capture_output=True, text=True).stdout.strip()\n"
              "print(before, os.nice(0), child)\n")
    result = subprocess.run([sys.executable, "-c", script], capture_output=True, text=True,
                            cwd=str(cpu.__file__).rsplit("/wenlix/", 1)[0], check=True)
    before, after, child = map(int, result.stdout.split())
    assert after == min(19, before + cpu.YIELD_NICENESS)
    assert child == after


def test_reap_counts_a_run_it_had_to_stop():
    from wenlix import spice

    busy = subprocess.Popen([sys.executable, "-c", "while True: pass"])
    seconds, finished = spice.reap(busy, 1.0)
    assert not finished
    assert 0.3 < seconds < 5.0
    quick = subprocess.Popen([sys.executable, "-c", "sum(i * i for i in range(3_000_000))"])
    seconds, finished = spice.reap(quick, 60.0)
    assert finished
    assert seconds > 0.05


def test_probe_seconds_read_from_the_probe_log(tmp_path):
    import pytest

    sys.path.insert(0, str(pathlib.Path(cpu.__file__).resolve().parent.parent / "tools"))
    import bench_cpu

    log = tmp_path / "probe.log"
    log.write_text("# probe: one 2.3 ns free run\nprobe_cpu_seconds = 25.4\n"
                   "probe_wall_seconds = 26.0\n")
    assert bench_cpu.probe_seconds(log) == 25.4
    log.write_text("probe_cpu_seconds = fast\n")
    with pytest.raises(SystemExit):
        bench_cpu.probe_seconds(log)
    with pytest.raises(SystemExit):
        bench_cpu.probe_seconds(tmp_path / "missing.log")


def _figures(value):
    if value < 0:
        raise ValueError(f"negative value {value}")
    return {"value": value}


def test_guarded_job_returns_its_figures():
    assert spice.guarded(_figures, 3) == {"ok": True, "value": 3}


def test_guarded_job_failure_is_returned_not_raised():
    result = spice.guarded(_figures, -1)
    assert result["ok"] is False
    assert result["error"] == "ValueError: negative value -1"
    assert "_figures" in result["trace"]


def _bench_cpu():
    sys.path.insert(0, str(pathlib.Path(cpu.__file__).resolve().parent.parent / "tools"))
    import bench_cpu

    return bench_cpu


def test_loop_point_read_and_projected():
    bench_cpu = _bench_cpu()
    text = ("stage_transistor_cycles_cpu_minutes = 12.00\ntransistor_cycles = 24\n"
            "cycle_cpu_minutes = 0.500\ncpu_minutes = 20.00\n")
    point = bench_cpu.loop_point(text)
    assert point == {"cpu": 20.0, "cycles": 24, "cycle": 0.5}
    assert abs(bench_cpu.at_cycle_cost(point) - (20 + 24 * 1.2)) < 1e-9
    assert abs(bench_cpu.at_cycle_cost(point, 0.25) - 14.0) < 1e-9
    assert bench_cpu.loop_point("cpu_minutes = 20.00\n") is None
    assert bench_cpu.loop_point("transistor_cycles = 24\ncycle_cpu_minutes = 0.5\n") is None


def test_loop_wall_time_in_order_on_free_cores():
    import pytest

    bench_cpu = _bench_cpu()
    assert bench_cpu.wall_minutes([30, 10, 10, 10], cores=2) == 30
    assert bench_cpu.wall_minutes([10, 30, 10, 10], cores=2) == 30
    assert bench_cpu.wall_minutes([10, 10, 30, 10], cores=2) == 40
    assert bench_cpu.wall_minutes([20.0] * 13, cores=7) == 40
    with pytest.raises(ValueError):
        bench_cpu.wall_minutes([])


def test_loop_projection_names_points_without_figures(tmp_path):
    bench_cpu = _bench_cpu()
    good = "transistor_cycles = 24\ncycle_cpu_minutes = 1.000\ncpu_minutes = 30.00\n"
    for name, text in (("b_offset", good), ("a_stopped", "cpu_minutes = 3.00\n"),
                       ("c_typical", "# run x, no offset planted, both flops nominal\n" + good)):
        (tmp_path / name).mkdir()
        (tmp_path / name / "command.log").write_text(text)
    logs = bench_cpu.loop_logs(tmp_path)
    assert [name for name, _ in logs] == ["c_typical", "a_stopped", "b_offset"]
    lines = bench_cpu.loop_projection(logs)
    assert any("a_stopped" in line and "no cycle figures" in line for line in lines)
    assert "30.0 minutes measured, 46.8 at 1.7 a cycle (left out without figures: 1)" \
        in lines[-1]
    assert "no projection" in bench_cpu.loop_projection([("x", "")])[-1]
