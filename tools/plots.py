import csv
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "runs"
PLOTS = ROOT / "doc" / "plots"


def rows(path):
    if not path.exists():
        raise SystemExit(f"{path} is missing: run the bench first")
    with open(path) as handle:
        return list(csv.DictReader(handle))


def tuning(corner, path):
    table = rows(path)
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    for code, style in (("0", "v-"), ("512", "o-"), ("1023", "^-")):
        points = sorted((int(row["band"]), float(row["ghz"])) for row in table
                        if row["code"] == code)
        axes.plot([band for band, _ in points], [ghz for _, ghz in points], style,
                  markersize=3, label=f"code {code}")
    axes.axhspan(4.0, 8.0, color="0.9", label="4 to 8 GHz")
    axes.set_xlabel("band")
    axes.set_ylabel("ring frequency (GHz)")
    axes.set_title(f"Tuning curves, ring bench, schematic, {corner}", fontsize=9)
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(PLOTS / "tuning_curves.png")


def lock(corner, path):
    table = rows(path)
    cycles = [int(row["cycle"]) for row in table]
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5, 3.6), dpi=100, sharex=True)
    top.plot(cycles, [float(row["ring_delay_ps"]) for row in table], "o-", markersize=3)
    top.set_ylabel("ref to crossing (ps)")
    top.set_title(f"Lock transient, loop bench, schematic, {corner}", fontsize=9)
    top.grid(alpha=0.3)
    bottom.step(cycles, [int(row["code"]) for row in table], where="mid")
    bottom.set_ylabel("DAC code")
    bottom.set_xlabel("reference cycle")
    bottom.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(PLOTS / "lock_transient.png")


def main():
    """Usage: plots.py [CORNER [TUNING_CSV LOCK_CSV]]; the files default to build/runs."""
    corner = sys.argv[1] if len(sys.argv) > 1 else "tt_0p70v_25c"
    if len(sys.argv) > 3:
        tuning_csv, lock_csv = map(pathlib.Path, sys.argv[2:4])
    else:
        tuning_csv = RUNS / f"ring_{corner}" / "tuning.csv"
        lock_csv = RUNS / f"loop_{corner}" / "lock.csv"
    PLOTS.mkdir(parents=True, exist_ok=True)
    tuning(corner, tuning_csv)
    lock(corner, lock_csv)
    return 0


if __name__ == "__main__":
    sys.exit(main())
