import json
import pathlib
import sys

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
RECORD = ROOT / "doc" / "plots" / "phase_noise_by_source.json"
PLOT = ROOT / "doc" / "plots" / "phase_noise_by_source.png"

LABELS = {"reference": "reference", "pulse_generator": "pulse generator", "ring": "ring",
          "tracking": "sampler and DAC"}


def load(path):
    try:
        record = json.loads(pathlib.Path(path).read_text())
        frequency = [float(value) for value in record["frequency_hz"]]
        levels = {name: [float(value) for value in record["levels_dbc"][name]]
                  for name in LABELS}
        jitter = {name: float(record["jitter_ps"][name]) for name in list(LABELS) + ["total"]}
        title = (record["corner"], float(record["wire_scale"]), record["run"],
                 record["generator"])
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise SystemExit(f"{path}: not a noise record of the model bench ({error})")
    if any(len(values) != len(frequency) for values in levels.values()) or len(frequency) < 2:
        raise SystemExit(f"{path}: the levels do not match the frequency axis")
    return frequency, levels, jitter, title


def total_dbc(levels):
    return 10 * np.log10(sum(10 ** (np.asarray(values) / 10) for values in levels.values()))


def plot(path, output):
    frequency, levels, jitter, (corner, wire, run, generator) = load(path)
    figure, axes = plt.subplots(figsize=(5.4, 3.6), dpi=90)
    for name, label in LABELS.items():
        axes.semilogx(frequency, levels[name], linewidth=1.2,
                      label=f"{label}, {jitter[name]:.2f} ps")
    axes.semilogx(frequency, total_dbc(levels), "k", linewidth=1.6,
                  label=f"total, {jitter['total']:.2f} ps")
    axes.set_xlabel("offset from 8 GHz (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(f"Phase noise by source at 8 GHz, estimate (model), {corner}, wire load "
                   f"x{wire:g}\nrun {pathlib.Path(run).name} of {generator}, plotted by "
                   "tools/plot_noise.py", fontsize=7)
    axes.legend(fontsize=7, title="jitter 10 kHz to 125 MHz", title_fontsize=7)
    axes.grid(alpha=0.3, which="both")
    figure.tight_layout()
    figure.savefig(output)


def main():
    """Usage: plot_noise.py [RECORD [PNG]], by default the committed record and plot."""
    record = pathlib.Path(sys.argv[1]) if len(sys.argv) > 1 else RECORD
    output = pathlib.Path(sys.argv[2]) if len(sys.argv) > 2 else PLOT
    plot(record, output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
