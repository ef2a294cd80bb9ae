import heapq
import pathlib
import re
import sys

FIGURE = re.compile(r"^cpu_minutes = ([0-9.]+)$", re.MULTILINE)
PROBE = re.compile(r"^probe_cpu_seconds = ([0-9.]+)$", re.MULTILINE)
CYCLES = re.compile(r"^transistor_cycles = ([0-9]+)$", re.MULTILINE)
CYCLE_COST = re.compile(r"^cycle_cpu_minutes = ([0-9.]+)$", re.MULTILINE)

# LOOP POINTS
# signoff gives each point one core, so a point's CPU minutes are its wall minutes. The flow
# runs on its own core beside the loop points, which leaves them seven of the eight.
LOOP_CORES = 7
REVIEW_CYCLE_MINUTES = 1.7  # a transistor cycle with every core busy on the fourth review's machine


def probe_seconds(path):
    """CPU seconds of the fixed probe run, from its log."""
    try:
        match = PROBE.search(pathlib.Path(path).read_text(errors="replace"))
    except OSError as error:
        raise SystemExit(f"{path}: cannot read the probe's log ({error.strerror})") from error
    if match is None:
        raise SystemExit(f"{path}: the probe printed no probe_cpu_seconds")
    return float(match.group(1))


def loop_point(text):
    """CPU minutes, transistor cycles and CPU minutes a cycle from a loop point's log, or None
    where the point stopped before printing them."""
    found = [pattern.search(text) for pattern in (FIGURE, CYCLES, CYCLE_COST)]
    if not all(found):
        return None
    minutes, cycles, cost = (float(match.group(1)) for match in found)
    return {"cpu": minutes, "cycles": int(cycles), "cycle": cost}


def at_cycle_cost(point, minutes=REVIEW_CYCLE_MINUTES):
    """The point's CPU minutes with every transistor cycle at MINUTES."""
    return point["cpu"] + point["cycles"] * (minutes - point["cycle"])


def wall_minutes(durations, cores=LOOP_CORES):
    """End of DURATIONS started in order, each on the first free core."""
    if not durations:
        raise ValueError("no loop point to schedule")
    free = [0.0] * cores
    end = 0.0
    for duration in durations:
        start = heapq.heappop(free)
        heapq.heappush(free, start + duration)
        end = max(end, start + duration)
    return end


def loop_projection(logs):
    """Lines comparing the loop points' wall time as measured with its projection at
    REVIEW_CYCLE_MINUTES a cycle; LOGS is (name, text) in signoff's order of the points."""
    points = [(name, loop_point(text)) for name, text in logs]
    read = [point for _, point in points if point]
    lines = [f"Loop points at {REVIEW_CYCLE_MINUTES} CPU minutes a transistor cycle"]
    for name, point in points:
        if point is None:
            lines.append(f"  {name:45s} no cycle figures (the run stopped early)")
            continue
        lines.append(f"  {name:45s} {point['cpu']:8.2f} measured, {point['cycles']} cycles at "
                     f"{point['cycle']:.3f}, {at_cycle_cost(point):8.2f} projected")
    if not read:
        lines.append("  no loop point printed its cycles, so there is no projection")
        return lines
    measured = wall_minutes([point["cpu"] for point in read])
    projected = wall_minutes([at_cycle_cost(point) for point in read])
    missing = len(points) - len(read)
    lines.append(f"  wall time of {len(read)} loop points on {LOOP_CORES} cores: {measured:.1f} "
                 f"minutes measured, {projected:.1f} at {REVIEW_CYCLE_MINUTES} a cycle"
                 + (f" (left out without figures: {missing})" if missing else ""))
    return lines


def loop_logs(bench):
    """(name, text) of each loop point's log, the typical point first as signoff starts it."""
    logs = []
    for point in sorted(path for path in bench.iterdir() if path.is_dir()):
        log = point / "command.log"
        logs.append((point.name, log.read_text(errors="replace") if log.exists() else ""))
    return sorted(logs, key=lambda item: "no offset planted" not in item[1])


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
    if (root / "loop").is_dir():
        print("\n".join(loop_projection(loop_logs(root / "loop"))))
    return 0


if __name__ == "__main__":
    sys.exit(main())
