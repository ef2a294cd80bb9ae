"""Header DAC at a held vddr: each current device, the current of every code, and its DNL.

With vdd and vddr held by sources every device's current is independent of the others, so
one operating point with every gate on gives the DAC's current at all 1024 codes, mismatch
included. An off device leaks about 30 pA at typical, under a thirty-thousandth of an LSB,
and an instance with its gates off leaves the stacks' inner nodes floating, where the
operating point needs source stepping, so off devices count as zero.
"""

import numpy as np

from wenlix import core, measure, mismatch, spice

CODES = 1024
UNITS = [[f"nu{unit}_{device}" for device in range(8)] for unit in range(15)]
BITS = [["nbin0_s0"], ["nbin1_s0"], ["nbin2_s0"], ["nbin3"], [f"nbin4_{d}" for d in range(2)],
        [f"nbin5_{d}" for d in range(4)]]
DEVICES = [device for group in UNITS + BITS for device in group] + ["nbase"]
VDDR = 0.59  # the typical loop's vddr at balance (loop bench, 591.6 mV)


def carries_current(cell, fields):
    name = fields[0].lower()
    return cell == "header_dac" and (name.startswith("nu") or name.startswith("nbin")
                                     or name == "nbase")


def code_current(on, code):
    """The DAC's current at CODE from each device's current with its gate ON (floats or arrays)."""
    if not 0 <= code < CODES:
        raise ValueError(f"code {code} is outside 0 to {CODES - 1}")
    groups = UNITS[:code >> 6] + [group for bit, group in enumerate(BITS) if (code >> bit) & 1]
    return on["nbase"] + sum(on[device] for group in groups for device in group)


def transfer(on):
    return np.array([code_current(on, code) for code in range(CODES)])


def dnl(currents):
    """DNL of each code step in LSB, the LSB being the average step over all codes."""
    currents = np.asarray(currents, dtype=float)
    if currents.ndim != 1 or currents.size < 3 or not np.all(np.isfinite(currents)):
        raise measure.MeasurementError("a DAC transfer needs three or more finite currents")
    lsb = (currents[-1] - currents[0]) / (currents.size - 1)
    if not lsb > 0:
        raise measure.MeasurementError("the DAC's current does not rise from the first code "
                                       "to the last")
    return np.diff(currents) / lsb - 1


def inl(currents):
    """INL of each code in LSB against the line through the end codes."""
    currents = np.asarray(currents, dtype=float)
    steps = dnl(currents)
    return np.concatenate([[0.0], np.cumsum(steps + 1)]) - np.arange(currents.size)


def deck(cells, vddr):
    vectors = [f"@n.xon.{device}[ids]" for device in DEVICES]
    lines = ["* header DAC at a held vddr, every gate on", spice.header(), cells,
             "Vdd vdd 0 {vdd}", f"Vr vddr 0 {vddr:.4f}", "Von high 0 {vdd}"]
    ports = core.THERM + core.BINARY
    lines.append("Xon " + " ".join(["high"] * len(ports)) + " high vddr vdd 0 header_dac")
    lines.append(".save " + " ".join(vectors))
    lines.append(spice.control(f"dc Vr {vddr:.4f} {vddr + 0.001:.4f} 0.001", vectors,
                               "dac.txt"))
    lines.append(".end")
    return "\n".join(lines), vectors


def device_currents(folder, name, cells, vddr=VDDR):
    """Each current device's current (A, out of vdd) with its gate on."""
    text, _ = deck(cells, vddr)
    spice.run(text, folder, name)
    waves = measure.read_waves(folder / "dac.txt", scale="v-sweep")
    on = {device: -float(waves[f"@n.xon.{device}[ids]"][0]) for device in DEVICES}
    if not all(0 < value < 0.02 for value in on.values()):
        raise measure.MeasurementError("implausible header device currents with the gates on")
    return on


def seeded(folder, seed, vddr=VDDR):
    """DNL and INL of the DAC with seed SEED's mismatch on every current device."""
    cells, count = mismatch.seeded(spice.cells_netlist(), seed, carries_current)
    on = device_currents(folder, f"dac_seed{seed}", cells, vddr)
    currents = transfer(on)
    return {"seed": seed, "devices": count, "dnl": dnl(currents), "inl": inl(currents),
            "lsb_ua": 1e6 * (currents[-1] - currents[0]) / (CODES - 1)}


def main(argv):
    seeds = range(1, int(argv[1]) + 1) if len(argv) > 1 else range(1, 21)
    params = spice.corner_params()
    folder = spice.run_folder(f"dac_{params['corner']}")
    print(f"# header DAC at {params['corner']}, vddr held at {VDDR} V, seeds {seeds[0]} to "
          f"{seeds[-1]} of 10 mV delvtrand on every current device (schematic)")
    worst = []
    for seed in seeds:
        result = seeded(folder, seed)
        low = int(np.argmin(result["dnl"]))
        worst.append(result["dnl"][low])
        print(f"# seed {seed:2d}: LSB {result['lsb_ua']:.3f} uA, DNL {result['dnl'].min():+.3f} "
              f"at code {low} to {low + 1}, {result['dnl'].max():+.3f} at most, "
              f"INL {np.abs(result['inl']).max():.2f}")
    print(f"dnl_min_lsb = {min(worst):.3f}")
    print(f"non_monotonic_seeds = {sum(value <= -1 for value in worst)}")
    return 0


if __name__ == "__main__":
    import sys

    sys.exit(main(sys.argv))
