"""Margins of every row at every point, from the values.csv of one run or more.

Usage: python3 tools/margins.py VALUES_CSV RUN_NAME [VALUES_CSV RUN_NAME ...] > doc/margins.md

Each point takes its figure from the first file that holds it, so the newest run comes first.
Every point that the limits define and no file holds is listed as giving no figure.
"""
import csv
import itertools
import math
import pathlib
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "wenlix.limits.toml"
THIN = 10.0  # per cent of the limit


class MarginError(ValueError):
    pass


def rows(limits_path=LIMITS):
    with open(limits_path, "rb") as handle:
        table = tomllib.load(handle)
    return {spec["name"]: spec for spec in table["spec"]}


def corner_names(limits_path=LIMITS):
    with open(limits_path, "rb") as handle:
        return [corner["name"] for corner in tomllib.load(handle)["corner"]]


def points(spec, corners):
    """The points of one row as signoff names them: the corner, then each `at` value, the
    keys in alphabetical order as in signoff's values.csv."""
    at = dict(sorted(spec.get("at", {}).items()))
    names = []
    for corner in spec.get("corners", corners):
        for values in itertools.product(*at.values()):
            names.append(" ".join([corner] + [f"{key}={value:g}"
                                              for key, value in zip(at, values)]))
    return names


def merged(sources, specs, corners):
    """(row, point, value, unit, run) for every point of every row, value None where no run
    gave one. SOURCES are (values, run) pairs, the first to hold a point giving it."""
    found = {}
    for values, run in sources:
        for name, point, value, unit in values:
            if name not in specs:
                raise MarginError(f"a values file names a row {name!r} that the limits do "
                                  "not hold")
            found.setdefault((name, point), (value, unit, run))
    known = set()
    lines = []
    for name, spec in specs.items():
        for point in points(spec, corners):
            known.add((name, point))
            value, unit, run = found.get((name, point), (None, spec.get("unit", ""), None))
            lines.append((name, point, value, unit, run))
    stray = sorted(set(found) - known)
    if stray:
        raise MarginError(f"a values file holds {stray[0][0]} at {stray[0][1]!r}, which is "
                          "not a point of the limits")
    return lines


def read_values(path):
    """(row, point, value, unit) from signoff's values.csv, in file order."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MarginError(f"{path} is missing")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(
                reader.fieldnames):
            raise MarginError(f"{path} has no row, where, value and unit columns")
        values = []
        for line in reader:
            try:
                value = float(line["value"])
            except (TypeError, ValueError) as error:
                raise MarginError(f"{path}: value {line['value']!r} of {line['row']} at "
                                  f"{line['where']} is not a number") from error
            if not math.isfinite(value):
                raise MarginError(f"{path}: {line['row']} at {line['where']} is not finite")
            values.append((line["row"], line["where"], value, line["unit"]))
    if not values:
        raise MarginError(f"{path} holds no figures")
    return values


def margin(spec, value):
    """Room left to the limit: (room, share of the limit in per cent or None, limit text).

    The share is left out where the limit is zero, because a count of zero has no scale.
    """
    if "max" in spec:
        limit = float(spec["max"])
        room = limit - value
        text = f"at most {limit:g}"
    elif "min" in spec:
        limit = float(spec["min"])
        room = value - limit
        text = f"at least {limit:g}"
    else:
        raise MarginError(f"row {spec['name']} has no limit")
    share = None if limit == 0 else 100 * room / abs(limit)
    return room, share, text


def table(values, specs):
    """The table's lines and the thin points. VALUES are (row, point, value, unit) or
    (row, point, value, unit, run); a value of None is a point that gave no figure."""
    runs = any(len(line) == 5 for line in values)
    lines = ["| row | point | figure | limit | margin | | run |" if runs else
             "| row | point | figure | limit | margin | |",
             "|---|---|---|---|---|---|---|" if runs else "|---|---|---|---|---|---|"]
    thin = []
    for line in values:
        name, point, value, unit = line[:4]
        run = f" {line[4] or ''} |" if runs else ""
        if name not in specs:
            raise MarginError(f"values.csv names a row {name!r} that the limits do not hold")
        spec = specs[name]
        if value is None:
            limit = margin(spec, 0.0)[2]
            lines.append(f"| {name} | {point} | no figure | {limit} {unit} | | not run |{run}")
            continue
        room, share, limit = margin(spec, value)
        shown = f"{room:+.3g} {unit}" + ("" if share is None else f" ({share:+.1f} %)")
        if room < 0:
            status = "missed"
        elif spec.get("stretch"):
            status = "stretch met"
        elif share is not None and share < THIN:
            status = "thin"
            thin.append((name, point))
        else:
            status = "met"
        if spec.get("stretch") and room < 0:
            status = "stretch missed"
        lines.append(f"| {name} | {point} | {value:.4g} {unit} | {limit} {unit} | {shown} | "
                     f"{status} |{run}")
    return "\n".join(lines), thin


def main(argv):
    if len(argv) < 3 or len(argv) % 2 == 0:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    pairs = list(zip(argv[1::2], argv[2::2]))
    try:
        specs = rows()
        sources = [(read_values(path), run) for path, run in pairs]
        body, thin = table(merged(sources, specs, corner_names()), specs)
    except MarginError as error:
        print(f"margins: {error}", file=sys.stderr)
        return 1
    print("# Margins by row and point\n")
    print("Generated by tools/margins.py from the values.csv of "
          + "; ".join(run for _, run in pairs) + ". Each point takes its figure from the first "
          "of these that holds it, and the run column names it. A margin is the room left to "
          "the limit, and its share of the limit where the limit is not zero. Rows met with "
          f"less than {THIN:g} % to spare are marked thin; a point that no run gave a figure "
          "for is marked not run.\n")
    print(body)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
