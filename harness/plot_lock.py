import csv
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.ticker import MaxNLocator  # noqa: E402

STATES = {0: "idle", 1: "band", 2: "DAC", 3: "beat", 4: "crossing", 5: "acquire", 6: "track",
          7: "locked", 15: "failed"}


def read(path):
    with open(path) as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise SystemExit(f"{path} holds no trace")
    columns = {name: [float(row[name]) for row in rows]
               for name in ("time_us", "band", "code", "phase_error_ps", "inject_en", "locked",
                            "state")}
    return columns


def plot(trace, image, title):
    columns = read(trace)
    time = columns["time_us"]
    figure, axes = plt.subplots(3, 1, figsize=(6, 5.5), dpi=100, sharex=True)
    axes[0].step(time, columns["band"], where="post", color="C0")
    axes[0].set_ylabel("band")
    axes[0].invert_yaxis()
    axes[0].yaxis.set_major_locator(MaxNLocator(integer=True))
    axes[1].step(time, columns["code"], where="post", color="C1")
    axes[1].set_ylabel("DAC code")

    # phase only once the ring is injected, where it means something
    injected = [(t, error) for t, error, on in zip(time, columns["phase_error_ps"],
                                                   columns["inject_en"]) if on]
    if injected:
        axes[2].plot([t for t, _ in injected], [error for _, error in injected], ".",
                     markersize=1.5, color="C2")
    axes[2].set_ylabel("phase error (ps)")
    axes[2].set_xlabel("time from reset (us)")

    starts = [(t, int(state)) for index, (t, state) in enumerate(zip(time, columns["state"]))
              if index == 0 or state != columns["state"][index - 1]]
    for t, state in starts:
        for axis in axes:
            axis.axvline(t, color="0.85", linewidth=0.6, zorder=0)
        axes[0].annotate(STATES.get(state, str(state)), (t, 1.02), xycoords=("data", "axes fraction"),
                         fontsize=6, rotation=60, va="bottom", ha="left")
    locked = next((t for t, on in zip(time, columns["locked"]) if on), None)
    if locked is not None:
        for axis in axes:
            axis.axvline(locked, color="k", linewidth=0.8, linestyle="--")
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(image)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit("usage: plot_lock.py TRACE.csv IMAGE.png TITLE")
    plot(*sys.argv[1:])
