import pathlib
import re
import sys

FIGURE = re.compile(r"^cpu_minutes = ([0-9.]+)$", re.MULTILINE)
PROBE = re.compile(r"^probe_cpu_seconds = ([0-9.]+)$", re.MULTILINE)


def probe_seconds(path):
    """CPU seconds of the fixed probe run, from its log."""
    try:
        match = PROBE.search(pathlib.Path(path).read_text(errors="replace"))
    except OSError as error:
        raise SystemExit(f"{path}: cannot read the probe's log ({error.strerror})") from error
    if match is None:
        raise SystemExit(f"{path}: the probe printed no probe_cpu_seconds")
    return float(match.group(1))


def main():
    root = pathlib.Path(sys.argv[1]) / "spec"
    if not root.is_dir():
        print(f"no bench runs under {root}", file=sys.stderr)
        return 1
    if len(sys.argv) > 2:
        print(f"probe: {probe_seconds(sys.argv[2]):.1f} CPU seconds for one 2.3 ns free run of "
              "the core alone, before sign-off")
    total = 0.0
    print("CPU minutes by bench and point")
    for bench in sorted(path for path in root.iterdir() if path.is_dir()):
        spent = 0.0
        for point in sorted(path for path in bench.iterdir() if path.is_dir()):
            log = point / "command.log"
            match = FIGURE.search(log.read_text(errors="replace")) if log.exists() else None
            if match:
                spent += float(match.group(1))
                print(f"  {bench.name:8s} {point.name:45s} {float(match.group(1)):8.2f}")
            else:
                print(f"  {bench.name:8s} {point.name:45s}   no figure (the run stopped early)")
        print(f"  {bench.name:8s} {'all points':45s} {spent:8.2f}")
        total += spent
    print(f"  all benches {total:.2f} CPU minutes against a budget of 480")
    return 0


if __name__ == "__main__":
    sys.exit(main())
