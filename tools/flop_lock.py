import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from wenlix import flop_lock, measure  # noqa: E402

FIGURE = re.compile(r"^flop_lock\.(?P<key>\w+) = (?P<value>\S+)$")
NEEDED = ("offset_mv", "null_ps", "slew_mv_per_ps")


def figures(path):
    """The flop_lock figures printed in one log; a log missing one of NEEDED fails."""
    found = {}
    for line in pathlib.Path(path).read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                found[match["key"]] = float(match["value"])
            except ValueError as error:
                raise measure.MeasurementError(f"{path}: unreadable figure {line!r}") from error
    missing = [key for key in NEEDED if key not in found]
    if missing:
        raise measure.MeasurementError(f"{path}: no " + ", ".join(missing))
    return found


def summary(paths):
    """Movement of the null per mV, the compression factor and the worst movement."""
    runs = [figures(path) for path in paths]
    nominal = [run for run in runs if run["offset_mv"] == 0]
    if len(nominal) != 1:
        raise measure.MeasurementError(f"{len(nominal)} runs with no offset planted, need one")
    points = {run["offset_mv"]: run["null_ps"] for run in runs}
    if len(points) != len(runs):
        raise measure.MeasurementError("two runs planted the same offset")
    slope = flop_lock.movement(points)
    slew = nominal[0]["slew_mv_per_ps"]
    moves = {run["offset_mv"]: run["null_ps"] - nominal[0]["null_ps"] for run in runs}
    return {"ps_per_mv": slope, "compression": slope * slew, "slew_mv_per_ps": slew,
            "moves": moves}


TIMING = ("inject_on_ps", "inject_off_ps", "pulse_mid_ps", "strobe_ps", "hold_ps",
          "hold_less_mid_ps", "tail_on_ps", "part_ps")


def main(paths):
    result = summary(paths)
    nominal = [run for run in map(figures, paths) if run["offset_mv"] == 0][0]
    timing = [f"{key} {nominal[key]:.2f}" for key in TIMING if key in nominal]
    if timing:
        print("# decision timing with no offset planted (ps after the reference edge): "
              + ", ".join(timing))
    for offset, move in sorted(result["moves"].items()):
        print(f"# planted {offset:+.3f} mV: null moved {move:+.3f} ps")
    print(f"flop_lock.ps_per_mv = {result['ps_per_mv']:.4f}")
    print(f"flop_lock.compression = {result['compression']:.3f}")
    print(f"flop_lock.worst_move_ps = {max(abs(move) for move in result['moves'].values()):.3f}")


if __name__ == "__main__":
    main(sys.argv[1:])
