"""Output edge deviation and reference spurs of a loop run.

Usage: python3 tools/plot_spur.py LOOP_RUN_FOLDER RUN_NAME [HOLD_CYCLES [AFTER]]

The hold window is the HOLD_CYCLES reference cycles (16 by default) that end AFTER reference
edges before the run's last (0 by default). In the loop bench the two reference steps and their
pulses follow the window, and the window ends 4 edges before the last.
"""
import math
import pathlib
import sys

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from wenlix import core, measure  # noqa: E402

PLOT = ROOT / "doc" / "plots" / "reference_spur.png"
HARMONICS = 8


def harmonic_spurs(edges, fref, count=HARMONICS):
    """Spur in dBc at each multiple of FREF."""
    period, amplitudes = measure.harmonic_amplitudes(edges, fref, count)
    return period, [20 * math.log10(max(math.pi * a / period, 1e-10)) for a in amplitudes]


def window(ref, hold, after=0):
    """Start and stop of the HOLD cycles that end AFTER edges before the last of REF."""
    if hold < 1 or after < 0:
        raise SystemExit(f"a window of {hold} cycles ending {after} edges early is not one")
    if ref.size < hold + after + 1:
        raise SystemExit(f"{ref.size} reference edges, fewer than {hold + after + 1}")
    return ref[-hold - after - 1], ref[-after - 1]


def main(argv):
    if len(argv) < 3:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    folder, run = pathlib.Path(argv[1]), argv[2]
    hold = int(argv[3]) if len(argv) > 3 else 16
    after = int(argv[4]) if len(argv) > 4 else 0
    waves = measure.read_waves(folder / "out.txt")
    vdd = float(np.max(waves["ref"]))
    ref = measure.crossings(waves["time"], waves["ref"], vdd / 2, "rise")
    out = measure.crossings(waves["time"], waves["clk_out"], vdd / 2, "rise")
    start, stop = window(ref, hold, after)
    edges = out[(out >= start) & (out < stop)]
    period, spurs = harmonic_spurs(edges, core.FREF)
    line = edges[0] + period * np.arange(edges.size)
    deviation = (edges - line) * 1e12
    deviation -= deviation.mean()
    spur = measure.spur_dbc(out, core.FREF, start, stop)

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5, 3.8), dpi=100)
    top.plot((edges - start) * 1e9, deviation, ".-", markersize=2, linewidth=0.6)
    top.set_xlabel("time in the hold window (ns)")
    top.set_ylabel("edge deviation (ps)")
    top.set_title(f"Output edges over the {hold}-cycle hold window, schematic, {run}", fontsize=8)
    top.grid(alpha=0.3)
    harmonics = np.arange(1, len(spurs) + 1) * core.FREF / 1e6
    bottom.stem(harmonics, spurs, bottom=-80)
    bottom.axhline(-30, color="r", linewidth=0.8, label="limit at 250 MHz, -30 dBc")
    bottom.set_xlabel("offset from the carrier (MHz)")
    bottom.set_ylabel("spur (dBc)")
    bottom.set_ylim(-80, -10)
    bottom.set_title(f"Reference spur {spur:.1f} dBc (noiseless transient)", fontsize=8)
    bottom.legend(fontsize=7)
    bottom.grid(alpha=0.3)
    figure.tight_layout()
    PLOT.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(PLOT)
    print(f"spur_dbc = {spur:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
