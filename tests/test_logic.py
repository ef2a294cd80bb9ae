import shutil
import subprocess

import numpy as np
import pytest

from wenlix import cosim, spice

ROOT = spice.ROOT
PERIOD = 4e-9
EDGE = 10e-12
FIRST_EDGE = 1e-9  # first rising edge of ref
PRESET = 575       # one LSB below a segment boundary
STEP = 1 / 16      # gain_shift 0
ACQUIRE = 8        # whole-LSB cycles after reset

# Level of each input at rising edge k; sample and enable change on the falling edges.
RESET = [0, 0, 0] + [1] * 27
ENABLE = [1] * 16 + [0] * 4 + [1] * 10
SAMPLE = [0, 0, 0] + [1] * 10 + [0] * 12 + [1, 0, 1, 1, 1]
CYCLES = len(RESET)


def expected_codes():
    """Code after each rising edge, from the integrator's definition."""
    level, acquired, codes = 0.0, 0, []
    for reset, enable, sample in zip(RESET, ENABLE, SAMPLE):
        if not reset:
            level, acquired = PRESET + 0.5, 0
        elif enable:
            step = 1.0 if acquired < ACQUIRE else STEP
            acquired += 1
            level = min(max(level + (step if sample else -step), 0.0), 1024 - 2.0 ** -12)
        codes.append(int(level))
    return codes


def pwl(levels):
    """A PWL of vdd-scaled levels, one per cycle, switching half a period before each edge."""
    points = [f"0 {{{levels[0]}*vdd}}"]
    for k in range(1, len(levels)):
        start = FIRST_EDGE + (k - 0.5) * PERIOD
        points.append(f"{start:.6g} {{{levels[k - 1]}*vdd}} {start + EDGE:.6g} {{{levels[k]}*vdd}}")
    return "PWL(" + " ".join(points) + ")"


def clock():
    points = ["0 0"]
    for k in range(CYCLES):
        rise = FIRST_EDGE + k * PERIOD
        fall = rise + PERIOD / 2
        points.append(f"{rise:.6g} 0 {rise + EDGE:.6g} {{vdd}} {fall:.6g} {{vdd}} "
                      f"{fall + EDGE:.6g} 0")
    return "PWL(" + " ".join(points) + ")"


def deck(vvp=cosim.VVP):
    vectors = ["v(ref)"] + [f"v({name})" for name in cosim.OUTPUTS[:21]]
    return "\n".join([
        "loop logic co-simulation check",
        spice.header(),
        f"Vref ref 0 {clock()}",
        f"Vsample sample 0 {pwl(SAMPLE)}",
        f"Vrst rst_n 0 {pwl(RESET)}",
        f"Venable enable 0 {pwl(ENABLE)}",
        cosim.netlist(vvp),
        ".options method=trap",
        spice.control(f"tran 1p {CYCLES * PERIOD:g} 0 20p", vectors),
        ".end",
    ])


def crossings(time, values, level):
    above = values > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    return time[index] + (level - values[index]) * (time[index + 1] - time[index]) / (
        values[index + 1] - values[index])


# ICARUS TESTBENCH

def test_integrator_testbench(tmp_path):
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is not installed"
    binary = tmp_path / "tracking_integrator_tb.vvp"
    build = subprocess.run(
        ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(binary),
         str(ROOT / "tests" / "cases" / "tracking_integrator_tb.sv"),
         str(ROOT / "rtl" / "tracking_integrator.sv")],
        capture_output=True, text=True, check=False)
    assert build.returncode == 0 and not build.stderr.strip(), build.stderr
    result = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True,
                            check=False, timeout=120, stdin=subprocess.DEVNULL)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "PASS tracking_integrator_tb" in result.stdout, result.stdout
    assert "FAIL" not in result.stdout, result.stdout


# COMPILE HELPER

def test_compile_rejects_bad_parameters(tmp_path):
    with pytest.raises(ValueError):
        cosim.compile(tmp_path, preset_code=1024)
    with pytest.raises(ValueError):
        cosim.compile(tmp_path, gain_shift=8)


def test_compile_fails_on_compiler_error(tmp_path, monkeypatch):
    broken = tmp_path / "broken.sv"
    broken.write_text("module loop_logic (input wire [3:0] din);\n  assign nothing = ;\nendmodule\n")
    monkeypatch.setattr(cosim, "SOURCES", [broken])
    with pytest.raises(cosim.CompileError):
        cosim.compile(tmp_path)
    assert not (tmp_path / cosim.VVP).exists()


# NGSPICE CO-SIMULATION

def test_cosim_follows_code():
    assert shutil.which("ngspice"), "ngspice is not installed"
    folder = spice.run_folder("logic_cosim")
    cosim.compile(folder, preset_code=PRESET, gain_shift=0, sample_raises_code=1,
                  acquire_cycles=ACQUIRE)
    log, _ = spice.run(deck(), folder, "logic_cosim", timeout=120)
    cosim.check_log(log)

    with open(folder / "out.txt") as handle:
        names = handle.readline().split()
    data = np.loadtxt(folder / "out.txt", skiprows=1)
    time = data[:, 0]
    vdd = spice.corner_params()["vdd"]
    column = {name: data[:, names.index(f"v({name})")] for name in cosim.OUTPUTS[:21]}

    # Code one nanosecond after each rising edge
    codes = []
    for k in range(CYCLES):
        probe = FIRST_EDGE + k * PERIOD + 1e-9
        levels = np.array([np.interp(probe, time, column[name]) for name in cosim.OUTPUTS[:21]])
        assert np.all((levels < 0.01 * vdd) | (levels > 0.99 * vdd)), f"cycle {k}: {levels}"
        bits = (levels > vdd / 2).astype(int)
        therm, binary = bits[:15], bits[15:]
        assert np.all(np.diff(therm) <= 0), f"cycle {k}: thermometer {therm}"
        codes.append(64 * int(therm.sum()) + int(binary @ (1 << np.arange(6))))
    assert codes == expected_codes()

    # The DAC moves a few ps after the ref crossing, not after the 1 ns bridge default.
    rises = crossings(time, data[:, names.index("v(ref)")], vdd / 2)[::2]
    moves = crossings(time, column["therm8"], vdd / 2)
    expected = expected_codes()
    assert len(moves) == sum((a >= 576) != (b >= 576) for a, b in zip(expected, expected[1:]))
    assert len(moves) >= 1
    for move in moves:
        lag = move - rises[rises < move].max()
        assert 5e-12 < lag < 50e-12, f"DAC lags ref by {lag * 1e12:.1f} ps"


def test_cosim_missing_binary_fails():
    # Without its binary d_cosim either hangs or runs on with stuck outputs.
    folder = spice.run_folder("logic_cosim_missing")
    (folder / "missing.vvp").unlink(missing_ok=True)
    with pytest.raises(spice.SimulationError):
        log, _ = spice.run(deck("missing.vvp"), folder, "logic_cosim_missing", timeout=10)
        cosim.check_log(log)
