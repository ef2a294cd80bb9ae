import pathlib
import re
import resource
import subprocess

from wenlix.spice import ROOT

TESTBENCH = ROOT / "tests" / "cases" / "wenlix_control_reset_tb.sv"
MODULES = ["wenlix_control", "startup_sequencer", "band_search", "tracking_integrator",
           "lock_detector", "register_block", "gray_counter", "gray_synchroniser"]
FIGURE = re.compile(r"^(unknown_bits|cycles|sequence_started) = (\d+)$", re.MULTILINE)


class ResetTestError(RuntimeError):
    pass


def sources(rtl=ROOT / "rtl"):
    return [pathlib.Path(rtl) / f"{name}.sv" for name in MODULES]


def children_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run(folder, rtl=ROOT / "rtl", cycles=1000):
    """Compile wenlix_control with the reset testbench in Icarus and count unknown output bits.

    Every output bit that reads x or z at any sampled point from the middle of reset on is
    counted once. Any compiler message, a failed run or a missing figure raises.
    """
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    binary = folder / "wenlix_control_reset.vvp"
    binary.unlink(missing_ok=True)
    start = children_seconds()

    files = [TESTBENCH] + sources(rtl)
    missing = [str(path) for path in files if not path.is_file()]
    if missing:
        raise ResetTestError(f"missing sources: {', '.join(missing)}")

    build = subprocess.run(
        ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", "wenlix_control_reset_tb",
         "-o", str(binary)] + [str(path) for path in files],
        capture_output=True, text=True, check=False, stdin=subprocess.DEVNULL, timeout=300)
    message = (build.stdout + build.stderr).strip()
    if build.returncode or message or not binary.exists():
        raise ResetTestError(f"iverilog exit {build.returncode}: {message or 'no output file'}")

    result = subprocess.run(["vvp", "-n", str(binary), f"+cycles={cycles}"],
                            capture_output=True, text=True, check=False,
                            stdin=subprocess.DEVNULL, timeout=600, cwd=folder)
    (folder / "reset_test.log").write_text(result.stdout + result.stderr)
    figures = dict((name, int(value)) for name, value in FIGURE.findall(result.stdout))
    if result.returncode or "reset test done" not in result.stdout or len(figures) != 3:
        raise ResetTestError(f"vvp exit {result.returncode}: {(result.stdout + result.stderr)[-2000:]}")

    if figures["sequence_started"] != 1:
        raise ResetTestError("the enabling write did not start the sequence")

    unknown = re.findall(r"^unknown (\S+)$", result.stdout, re.MULTILINE)
    if len(unknown) != figures["unknown_bits"]:
        raise ResetTestError(f"{len(unknown)} unknown bits named, {figures['unknown_bits']} counted")
    return dict(unknown_bits=figures["unknown_bits"], cycles=figures["cycles"],
                cpu=children_seconds() - start, unknown=unknown)
