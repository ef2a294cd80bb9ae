"""Seeded threshold mismatch written into a copy of a netlist."""

import numpy as np

SIGMA_VT = 0.010  # the specification's 10 mV sigma a device


def seeded(netlist, seed, chosen, sigma=SIGMA_VT):
    """NETLIST with a delvtrand on every device that CHOSEN(cell, fields) picks.

    The values are numpy default_rng(SEED) normal draws of SIGMA, in netlist order. Returns the
    text and the number of devices.
    """
    devices = []
    cell = None
    lines = netlist.splitlines()
    for index, line in enumerate(lines):
        fields = line.split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt":
            cell = fields[1]
        elif fields[0].lower() == ".ends":
            cell = None
        elif fields[0][0] in "Nn" and cell and chosen(cell, fields):
            if "delvtrand" in line.lower():
                raise ValueError(f"{fields[0]} in {cell} already carries delvtrand")
            devices.append(index)
    if not devices:
        raise ValueError("no device to mismatch was found")
    values = np.random.default_rng(seed).normal(0.0, sigma, len(devices))
    for index, value in zip(devices, values):
        device, _, comment = lines[index].partition("$")
        lines[index] = f"{device.rstrip()} delvtrand={value:.6e}" + (f" ${comment}"
                                                                      if comment else "")
    return "\n".join(lines) + "\n", len(devices)
