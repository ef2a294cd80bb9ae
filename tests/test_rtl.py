import os
import re
import shutil
import subprocess
import sys

import pytest

from wenlix import reset_test
from wenlix.spice import ROOT

SOURCES = [str(path) for path in reset_test.sources()]


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not installed"
    return path


# LINT AND SYNTHESIS

def test_verilator_lint_is_clean():
    result = subprocess.run([tool("verilator"), "--lint-only", "-Wall", "--top-module",
                             "wenlix_control"] + SOURCES,
                            capture_output=True, text=True, check=False, timeout=300)
    assert result.returncode == 0, result.stderr
    assert "%Warning" not in result.stderr and "%Error" not in result.stderr, result.stderr


def test_yosys_synthesis_is_clean(tmp_path):
    log = tmp_path / "yosys.log"
    result = subprocess.run([tool("yosys"), "-q", "-l", str(log), "-p",
                             f"read_slang {' '.join(SOURCES)}; synth -top wenlix_control; stat"],
                            capture_output=True, text=True, check=False, timeout=600)
    text = log.read_text()
    assert result.returncode == 0, result.stderr
    assert "Build succeeded: 0 errors, 0 warnings" in text
    assert not re.search(r"^Warning", text, re.MULTILINE)
    assert "$_DLATCH" not in text
    flops = sum(int(count) for count in re.findall(r"^\s+(\d+)\s+\$_DFF", text, re.MULTILINE))
    assert flops > 300, f"only {flops} flops after synthesis"


# TESTBENCHES

def run_testbench(tmp_path, bench, *arguments):
    binary = tmp_path / "bench.vvp"
    build = subprocess.run([tool("iverilog"), "-g2012", "-Wall", "-Wno-timescale", "-o", str(binary),
                            str(ROOT / "tests" / "cases" / bench)] + SOURCES,
                           capture_output=True, text=True, check=False)
    assert build.returncode == 0 and not build.stderr.strip(), build.stderr
    result = subprocess.run([tool("vvp"), "-n", str(binary)] + list(arguments),
                            capture_output=True, text=True, check=False, timeout=600,
                            stdin=subprocess.DEVNULL)
    assert result.returncode == 0, result.stdout[-3000:] + result.stderr
    assert "FAIL" not in result.stdout, result.stdout[-3000:]
    return result.stdout


def test_sequencer_basic_path(tmp_path):
    output = run_testbench(tmp_path, "wenlix_control_tb.sv")
    assert "PASS wenlix_control_tb" in output
    times = [int(value) for value in re.findall(r"lock at N = \d+ after (\d+) cycles", output)]
    assert len(times) == 2 and all(300 < value < 1250 for value in times), times


def test_lock_sweep_far_starts_returns_and_false_locks(tmp_path):
    output = run_testbench(tmp_path, "wenlix_control_tb.sv", "+sweep")
    assert "PASS wenlix_control_tb sweep" in output
    sweeps = re.findall(r"^sweep N (\d+) scale ([\d.]+): lock after (\d+) cycles", output, re.MULTILINE)
    assert len(sweeps) == 25
    assert max(int(cycles) for _, _, cycles in sweeps) < 1250
    starts = re.findall(r"^far start N (\d+) offset (-?[\d.]+) MHz: lock after (\d+) cycles.*"
                        r"offset (-?[\d.]+) MHz, state (\d+)", output, re.MULTILINE)
    assert len(starts) == 16
    for ratio, start, cycles, offset, state in starts:
        assert state == "7" and abs(float(offset)) < 3, (ratio, start, cycles, offset, state)
    returns = re.findall(r"^reference return at phase (\d)/8: relock after (\d+) cycles.*fault (\d)",
                         output, re.MULTILINE)
    assert len(returns) == 8 and all(int(cycles) < 1250 and fault == "0" for _, cycles, fault in returns)
    false_locks = re.findall(r"^false lock at (-?\d+) LSB off: locked (\d)", output, re.MULTILINE)
    assert len(false_locks) == 4 and all(seen == "0" for _, seen in false_locks), false_locks


# RESET TEST

def test_reset_has_no_unknown_output(tmp_path):
    result = reset_test.run(tmp_path)
    assert result["unknown_bits"] == 0, result["unknown"]
    assert result["cycles"] >= 1000
    assert result["cpu"] > 0


def planted_copy(tmp_path, name, old, new, note):
    """A copy of rtl/ with one deliberate test bug in NAME."""
    copy = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", copy)
    path = copy / f"{name}.sv"
    text = path.read_text()
    assert text.count(old) == 1, f"{old!r} not found once in {name}.sv"
    path.write_text(f"// Deliberate test bug: {note}\n" + text.replace(old, new))
    return copy


def test_reset_counts_a_register_left_without_reset(tmp_path):
    copy = planted_copy(tmp_path, "register_block", "      pulse_width      <= 2'b11;\n", "",
                        "pulse_width is left without a reset value.")
    result = reset_test.run(tmp_path / "run", rtl=copy)
    assert result["unknown_bits"] >= 2, result
    assert "pulse_width[0]" in result["unknown"] and "pulse_width[1]" in result["unknown"]


def test_reset_counts_an_unreset_divider_domain_flop(tmp_path):
    copy = planted_copy(tmp_path, "lock_detector", "      stopped            <= 1'b0;\n", "",
                        "the watchdog flag is left without a reset value.")
    result = reset_test.run(tmp_path / "run", rtl=copy)
    # The gates that clear locked, inject_en and out_enable hide the x; fault shows it.
    assert "fault[0]" in result["unknown"], result


def test_reset_test_fails_on_a_compiler_error(tmp_path):
    copy = planted_copy(tmp_path, "gray_counter", "binary_next = binary + WIDTH'(1);",
                        "binary_next = binary + ;", "a syntax error.")
    with pytest.raises(reset_test.ResetTestError):
        reset_test.run(tmp_path / "run", rtl=copy)


def test_reset_test_fails_when_the_sequence_never_starts(tmp_path):
    copy = planted_copy(tmp_path, "register_block", "enable        <= reg_wdata[0];",
                        "enable        <= 1'b0;", "CONTROL writes never set enable.")
    with pytest.raises(reset_test.ResetTestError, match="did not start"):
        reset_test.run(tmp_path / "run", rtl=copy)


def test_reset_test_fails_on_a_missing_source(tmp_path):
    copy = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", copy)
    (copy / "band_search.sv").unlink()
    with pytest.raises(reset_test.ResetTestError):
        reset_test.run(tmp_path / "run", rtl=copy)


def test_reset_bench_prints_its_figures(tmp_path):
    environment = {**os.environ, "WENLIX_RUNS": str(tmp_path)}
    environment.pop("SIGNOFF_DIR", None)
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "logic_reset.py")],
                            capture_output=True, text=True, check=False, timeout=600,
                            env=environment)
    assert result.returncode == 0, result.stderr
    assert re.search(r"^reset_unknowns = 0$", result.stdout, re.MULTILINE), result.stdout
    assert re.search(r"^cpu_minutes = \d+\.\d+$", result.stdout, re.MULTILINE), result.stdout


# CO-SIMULATED LOOP LOGIC

def test_loop_logic_entry_holds_the_code_and_picks_the_side(tmp_path):
    binary = tmp_path / "entry.vvp"
    sources = [ROOT / "tests" / "cases" / "loop_logic_entry_tb.sv",
               ROOT / "rtl" / "cosim" / "loop_logic.sv", ROOT / "rtl" / "tracking_integrator.sv"]
    build = subprocess.run([tool("iverilog"), "-g2012", "-Wall", "-Wno-timescale", "-o",
                            str(binary)] + [str(source) for source in sources],
                           capture_output=True, text=True, check=False)
    assert build.returncode == 0 and not build.stderr.strip(), build.stderr
    result = subprocess.run([tool("vvp"), "-n", str(binary)], capture_output=True, text=True,
                            check=False, timeout=60, stdin=subprocess.DEVNULL)
    assert "entry checks done, 0 failures" in result.stdout, result.stdout
    assert "FAIL" not in result.stdout
