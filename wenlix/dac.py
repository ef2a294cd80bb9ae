"""Header DAC at a held vddr: each current device, the current of every code, and its DNL.

With vdd and vddr held by sources every device's current is independent of the others, so
one operating point with every gate on gives the DAC's current at all 1024 codes, mismatch
included. An off device leaks about 30 pA at typical, under a thirty-thousandth of an LSB,
so off devices count as zero.
"""

import re

import numpy as np

from wenlix import core, measure, mismatch, spice

CODES = 1024
VDDR = 0.59  # the typical loop's vddr at balance (loop bench, 591.6 mV)

# A group's current is what its devices on vddr carry. A device written with m=K is one
# instance whose ids is that of one of its K devices, so a group lists it K times, and a
# seeded netlist writes the K devices out as NAME_0 upward.
ROLE = re.compile(r"^n(?:u(?P<unit>[0-9]+)|bin(?P<bit>[0-9])|(?P<base>base))[a-h]?(?:_[0-9]+)?$")


def groups(netlist):
    """Units, bits and the instance names of the header's devices on vddr in NETLIST."""
    body = netlist[netlist.index(".subckt header_dac"):]
    body = body[:body.index(".ends")]
    units, bits, names = [[] for _ in range(15)], [[] for _ in range(6)], []
    for line in body.splitlines():
        fields = line.partition("$")[0].split()
        match = ROLE.match(fields[0].lower()) if len(fields) > 1 else None
        if not match or fields[1].lower() != "vddr":
            continue
        name = fields[0].lower()
        names.append(name)
        count = mismatch.multiplier(fields)
        if match["unit"] is not None:
            units[int(match["unit"])] += [name] * count
        elif match["bit"] is not None:
            bits[int(match["bit"])] += [name] * count
    if not all(units) or not all(bits) or "nbase" not in names:
        raise ValueError("the header DAC lacks a unit, a bit or its base device")
    return units, bits, names


UNITS, BITS, DEVICES = groups((spice.ROOT / "spice" / "header_dac.sp").read_text())


def carries_current(cell, fields):
    name = fields[0].lower()
    return cell == "header_dac" and (name.startswith("nu") or name.startswith("nbin")
                                     or name == "nbase")


def code_current(on, code, units=None, bits=None):
    """The DAC's current at CODE from each device's current with its gate ON (floats or arrays).

    UNITS and BITS list each group's devices, the header's own by default.
    """
    if not 0 <= code < CODES:
        raise ValueError(f"code {code} is outside 0 to {CODES - 1}")
    units = UNITS if units is None else units
    bits = BITS if bits is None else bits
    chosen = units[:code >> 6] + [group for bit, group in enumerate(bits) if (code >> bit) & 1]
    return on["nbase"] + sum(on[device] for group in chosen for device in group)


def transfer(on, units=None, bits=None):
    return np.array([code_current(on, code, units, bits) for code in range(CODES)])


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


def deck(cells, vddr, devices):
    vectors = [f"@n.xon.{device}[ids]" for device in devices]
    lines = ["* header DAC at a held vddr, every gate on", spice.header(), cells,
             "Vdd vdd 0 {vdd}", f"Vr vddr 0 {vddr:.4f}", "Von high 0 {vdd}"]
    ports = core.THERM + core.BINARY
    lines.append("Xon " + " ".join(["high"] * len(ports)) + " high vddr vdd 0 header_dac")
    # Every gate starts at 0 V: from the default guess the operating point fell back to gmin
    # stepping, which doubled its time.
    gates = [f"gt{unit}" for unit in range(15)] + [f"gb{bit}" for bit in range(6)] + ["gbase"]
    lines.append(".nodeset " + " ".join(f"v(xon.{gate})=0" for gate in gates))
    lines.append(".save " + " ".join(vectors))
    lines.append(spice.control(f"dc Vr {vddr:.4f} {vddr + 0.001:.4f} 0.001", vectors,
                               "dac.txt"))
    lines.append(".end")
    return "\n".join(lines), vectors


def device_currents(folder, name, cells, vddr=VDDR, devices=None):
    """Each current device's current (A, out of vdd) with its gate on."""
    devices = DEVICES if devices is None else devices
    text, _ = deck(cells, vddr, devices)
    spice.run(text, folder, name)
    waves = measure.read_waves(folder / "dac.txt", scale="v-sweep")
    on = {device: -float(waves[f"@n.xon.{device}[ids]"][0]) for device in devices}
    if not all(0 < value < 0.02 for value in on.values()):
        raise measure.MeasurementError("implausible header device currents with the gates on")
    return on


def seeded(folder, seed, vddr=VDDR):
    """DNL and INL of the DAC with seed SEED's mismatch on every current device."""
    cells, count = mismatch.seeded(spice.cells_netlist(), seed, carries_current)
    units, bits, devices = groups(cells)
    on = device_currents(folder, f"dac_seed{seed}", cells, vddr, devices)
    currents = transfer(on, units, bits)
    return {"seed": seed, "devices": count, "dnl": dnl(currents), "inl": inl(currents),
            "lsb_ua": 1e6 * (currents[-1] - currents[0]) / (CODES - 1)}


def lsb_at_target(target=8e9):
    """Band, code and local LSB where the free-running core sits nearest TARGET (Hz).

    The calibration runs with the settled dwell of the offset points, because at ss and 125 C
    vddr charges for about 4 ns from the start and most of 0.9 ns after a code step.
    """
    params = spice.corner_params()
    folder = spice.run_folder(f"dac_lsb_{params['corner']}_{params['temp']:g}c_"
                              f"wire{params['wire_scale']:g}")
    found = core.calibrate(folder, target, 100, **core.SETTLED)
    print(f"# header LSB at {target / 1e9:g} GHz, {params['corner']}, {params['temp']:g} C, "
          f"wire x{params['wire_scale']:g}, whole core free-running (schematic)")
    print("# band scan at code 512 (GHz): " + " ".join(
        f"{band}:{hz / 1e9:.3f}" for band, hz in zip(found["bands"], found["band_freqs"])))
    print(f"# band {found['band']} at codes " + " ".join(map(str, found["codes"])) + " (GHz): "
          + " ".join(f"{hz / 1e9:.4f}" for hz in found["code_freqs"]))
    print(f"band = {found['band']}")
    print(f"code = {found['code']}")
    print(f"lsb_mhz = {found['lsb_hz'] / 1e6:.3f}")
    print(f"cpu_minutes = {found['cpu'] / 60:.2f}")
    return 0


def main(argv):
    if len(argv) > 1 and argv[1] == "lsb":
        return lsb_at_target()
    seeds = range(1, int(argv[1]) + 1) if len(argv) > 1 else range(1, 21)
    params = spice.corner_params()
    folder = spice.run_folder(f"dac_{params['corner']}")
    print(f"# header DAC at {params['corner']}, vddr held at {VDDR} V, seeds {seeds[0]} to "
          f"{seeds[-1]} of 10 mV delvtrand on every current device (schematic)")
    worst, boundaries, others = [], [], []
    edges = np.arange(64, CODES, 64) - 1
    for seed in seeds:
        result = seeded(folder, seed)
        low = int(np.argmin(result["dnl"]))
        worst.append(result["dnl"][low])
        boundaries += list(result["dnl"][edges])
        others += list(np.delete(result["dnl"], edges))
        print(f"# seed {seed:2d}: LSB {result['lsb_ua']:.3f} uA, DNL {result['dnl'].min():+.3f} "
              f"at code {low} to {low + 1}, {result['dnl'].max():+.3f} at most, "
              f"INL {np.abs(result['inl']).max():.2f}")
    print(f"# unit boundaries: DNL mean {np.mean(boundaries):+.3f}, sigma {np.std(boundaries):.3f} "
          f"LSB; other codes: sigma {np.std(others):.3f} LSB")
    print(f"devices = {result['devices']}")
    print(f"boundary_sigma_lsb = {np.std(boundaries):.3f}")
    print(f"dnl_min_lsb = {min(worst):.3f}")
    print(f"non_monotonic_seeds = {sum(value <= -1 for value in worst)}")
    return 0


if __name__ == "__main__":
    import sys

    sys.exit(main(sys.argv))
