"""The loop rows' figures at the offset points, from the loop bench's logs, as a values.csv.

Usage: python3 tools/loop_points.py LOG [LOG ...] > VALUES_CSV

Each LOG is the standard output of benches/loop.py at one offset point, as `make loop-points`
keeps it. Its first line names the point. A point whose bench stopped or failed (a line
starting `loop:`) gives no figure, because its figures were not read at balance. The rows are
those of the limits whose figure comes from the loop bench and whose points vary
offset_sigma; the file takes signoff's columns, so tools/margins.py reads it beside signoff's.
"""
import csv
import pathlib
import re
import sys

import margins

HEADER = re.compile(r"^# run loop_(?P<corner>\S+?)_wire(?P<wire>[0-9.]+)"
                    r"_offset(?P<offset>[+-][0-9.]+),")
FIGURE = re.compile(r"^(?P<key>[a-z_]+) = (?P<value>\S+)$")


class PointError(ValueError):
    pass


def loop_rows():
    """{bench figure: [(row, unit)]} for the rows at the offset points."""
    found = {}
    for spec in margins.rows().values():
        bench, _, key = spec["figure"].partition(".")
        if bench == "loop" and "offset_sigma" in spec.get("at", {}):
            found.setdefault(key, []).append((spec["name"], spec["unit"]))
    if not found:
        raise PointError("the limits hold no loop row at the offset points")
    return found


def read_log(path, rows):
    """(row, where, value, unit) of one log; an empty list where the bench did not pass."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise PointError(f"{path} is missing")
    lines = path.read_text(errors="replace").splitlines()
    header = HEADER.match(lines[0]) if lines else None
    if header is None:
        raise PointError(f"{path}: the first line does not name an offset point")
    if any(line.startswith("loop:") for line in lines):
        return []
    where = (f"{header['corner']} offset_sigma={float(header['offset']):g} "
             f"wire_scale={float(header['wire']):g}")
    figures = {}
    for line in lines:
        match = FIGURE.match(line)
        if match and match["key"] in rows:
            if match["key"] in figures:
                raise PointError(f"{path}: {match['key']} is printed twice")
            try:
                figures[match["key"]] = float(match["value"])
            except ValueError as error:
                raise PointError(f"{path}: {match['key']} = {match['value']!r} is not a "
                                 "number") from error
    missing = sorted(set(rows) - set(figures))
    if missing:
        raise PointError(f"{path}: the bench passed but printed no " + ", ".join(missing))
    return [(name, where, figures[key], unit) for key, named in rows.items()
            for name, unit in named]


def main(argv):
    if len(argv) < 2:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    try:
        rows = loop_rows()
        values = [value for path in argv[1:] for value in read_log(path, rows)]
    except PointError as error:
        print(f"loop_points: {error}", file=sys.stderr)
        return 1
    writer = csv.writer(sys.stdout, lineterminator="\n")
    writer.writerow(["row", "where", "value", "unit", "netlist"])
    for name, where, value, unit in values:
        writer.writerow([name, where, f"{value:g}", unit, "schematic"])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
