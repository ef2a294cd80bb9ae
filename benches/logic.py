import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from wenlix import cpu, scenarios, spice  # noqa: E402

HARNESS = ROOT / "build" / "harness" / "wenlix_harness"
PLANTS = ROOT / "wenlix" / "plants"
PLANT = PLANTS / "tt_0p70v_25c.json"
RUN_TIMEOUT_S = 600  # a hung harness, not a limit on the case
CHECK_LINE = re.compile(r"^check (\S+) (pass|FAIL): (.*)$")
FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$")
HARNESS_FIGURES = {"lock_us", "status", "band", "code", "cycles", "failures"}
# Case figures whose worst value over the bench is printed as a figure of its own
WORST_FIGURES = ("band_move_relock_us", "landing_outside_ps", "band_edge_lock_us")


def single_thread():
    environment = dict(os.environ)
    for name in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
        environment[name] = "1"
    return environment


def build():
    result = subprocess.run(["make", "--no-print-directory", "harness"], cwd=ROOT,
                            env=single_thread(), capture_output=True, text=True,
                            stdin=subprocess.DEVNULL)
    if result.returncode != 0 or not HARNESS.exists():
        sys.stderr.write(result.stdout[-4000:] + result.stderr[-4000:])
        raise RuntimeError("make harness failed")


def parse_output(text, returncode=0, stderr=""):
    """Checks and figures of one harness run, and an error when the run cannot be judged."""
    checks, figures = [], {}
    for line in text.splitlines():
        if match := CHECK_LINE.match(line):
            checks.append((match[1], match[2] == "pass", match[3]))
        elif match := FIGURE_LINE.match(line):
            figures[match[1]] = match[2]
    error = None
    if returncode != 0:
        messages = [line for line in stderr.splitlines() if line.startswith("error")]
        error = (messages or [f"exit code {returncode}"])[0]
    elif not checks or not re.fullmatch(r"\d+", figures.get("failures", "")):
        error = "no checks or no failure count printed"
    elif int(figures["failures"]) != sum(not passed for _, passed, _ in checks):
        error = "the failure count disagrees with the check lines"
    return checks, figures, error


def run_params(run, default):
    """The plant file of RUN: its corner's fitted plant, or DEFAULT when it names none."""
    return default if run.plant is None else PLANTS / f"{run.plant}.json"


def split_failures(label, failed, listed):
    """The failed checks of LABEL that count, and those that its entry in LISTED covers."""
    covered = listed[label][0] if label in listed else ()
    return ([check for check in failed if check not in covered],
            [check for check in failed if check in covered])


def run_case(name, ratio, post, seed, folder, params=PLANT):
    """One harness run; its checks, figures, error and output."""
    command = [str(HARNESS), "--params", str(params), "--ratio", str(ratio), "--post", str(post),
               "--seed", str(seed), "--case", name]
    try:
        result = subprocess.run(command, cwd=folder, env=single_thread(), capture_output=True,
                                text=True, timeout=RUN_TIMEOUT_S, stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired:
        return [], {}, "timed out", None
    checks, figures, error = parse_output(result.stdout, result.returncode, result.stderr)
    return checks, figures, error, result.stdout


def main(arguments):
    cpu.report_at_exit()
    params = pathlib.Path(arguments[1]).resolve() if len(arguments) > 1 else PLANT
    if not params.exists():
        print(f"error: missing plant parameters {params}", file=sys.stderr)
        return 1
    folder = spice.run_folder("logic")
    build()
    print(f"# plant parameters {params}")

    failures, cases, broken = 0, 0, []
    failing, missed = [], []
    worst = {}
    for run in scenarios.BENCH_RUNS:
        label = scenarios.run_name(run.name, run.ratio, run.post, run.plant)
        plant = run_params(run, params)
        cases += 1
        if not plant.exists():
            broken.append(label)
            print(f"# {label}: did not run (missing plant parameters {plant})")
            continue
        checks, figures, error, output = run_case(run.name, run.ratio, run.post, run.seed, folder,
                                                  plant)
        if output is not None:
            (folder / f"{label}.log").write_text(output)
        if error:
            broken.append(label)
            print(f"# {label}: did not run ({error})")
            continue
        failed = [check for check, passed, _ in checks if not passed]
        counted, listed = split_failures(label, failed, scenarios.LISTED_MISSES)
        failures += len(counted)
        if label in scenarios.LISTED_MISSES:
            missed.append((label, listed))
        extra = "".join(f", {figure} {value}" for figure, value in figures.items()
                        if figure not in HARNESS_FIGURES)
        print(f"# {label}: lock {figures.get('lock_us', 'none')} us{extra}, {len(checks)} checks, "
              f"{len(failed)} failed")
        for figure in WORST_FIGURES:
            if figure in figures and float(figures[figure]) >= worst.get(figure, (-1.0, ""))[0]:
                worst[figure] = (float(figures[figure]), label)
        if counted:
            failing.append((label, counted))

    print(f"failures = {failures}")
    print(f"cases = {cases}")
    for figure in WORST_FIGURES:
        if figure in worst:
            print(f"# worst {figure}: {worst[figure][1]}")
            print(f"{figure} = {worst[figure][0]:.3f}")
    for label, failed in failing:
        print(f"failing case: {label} ({', '.join(failed)})")
    print(f"listed_misses = {sum(bool(listed) for _, listed in missed)}")
    for label, listed in missed:
        reason = scenarios.LISTED_MISSES[label][1]
        if listed:
            print(f"# listed miss: {label} ({', '.join(listed)}), {reason}")
        else:
            print(f"# listed miss passed: {label}")

    from wenlix import reset_test
    reset_folder = folder / "reset"
    reset_folder.mkdir(exist_ok=True)
    reset = reset_test.run(reset_folder)
    print(f"reset_unknowns = {reset['unknown_bits']}")

    if broken:
        print(f"error: cases that did not run: {', '.join(broken)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
