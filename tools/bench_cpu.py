import pathlib
import re
import sys

FIGURE = re.compile(r"^cpu_minutes = ([0-9.]+)$", re.MULTILINE)


def main():
    root = pathlib.Path(sys.argv[1]) / "spec"
    if not root.is_dir():
        print(f"no bench runs under {root}", file=sys.stderr)
        return 1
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
