"""Seeded threshold mismatch written into a copy of a netlist."""

import re

import numpy as np

SIGMA_VT = 0.010  # the specification's 10 mV sigma a device

MULTIPLIER = re.compile(r"^m=(.+)$", re.IGNORECASE)


def multiplier(fields):
    """The instance multiplier among a device line's FIELDS, 1 where none is written."""
    found = [MULTIPLIER.match(field) for field in fields]
    found = [match.group(1) for match in found if match]
    if not found:
        return 1
    if len(found) > 1 or not re.fullmatch(r"[0-9]+", found[0]) or int(found[0]) < 1:
        raise ValueError(f"{fields[0]} needs one whole multiplier, not {' '.join(found)}")
    return int(found[0])


def expanded(line, count):
    """COUNT copies of a device LINE written with m=COUNT, each m=1 and named NAME_0 upward."""
    device, _, comment = line.partition("$")
    fields = [field for field in device.split() if not MULTIPLIER.match(field)]
    tail = f" ${comment}" if comment else ""
    return [" ".join([f"{fields[0]}_{copy}"] + fields[1:]) + tail for copy in range(count)]


def seeded(netlist, seed, chosen, sigma=SIGMA_VT):
    """NETLIST with a delvtrand on every device that CHOSEN(cell, fields) picks.

    A chosen line with m=K stands for K separate devices, and the rule is 10 mV a device, so
    it is written out as K lines, each with its own value. The values are numpy
    default_rng(SEED) normal draws of SIGMA, in the order of the written-out netlist. Returns
    the text and the number of devices.
    """
    lines = netlist.splitlines()
    written = []
    devices = []
    names = {line.split()[0].lower() for line in lines if line.split()}
    cell = None
    for index, line in enumerate(lines):
        fields = line.partition("$")[0].split()
        if not fields:
            written.append(line)
            continue
        if fields[0].lower() == ".subckt":
            cell = fields[1]
        elif fields[0].lower() == ".ends":
            cell = None
        elif fields[0][0] in "Nn" and cell and chosen(cell, fields):
            if "delvtrand" in line.lower():
                raise ValueError(f"{fields[0]} in {cell} already carries delvtrand")
            following = lines[index + 1] if index + 1 < len(lines) else ""
            if following.lstrip().startswith("+"):
                raise ValueError(f"{fields[0]} in {cell} goes on to a continuation line")
            count = multiplier(fields)
            copies = [line] if count == 1 else expanded(line, count)
            if count > 1 and any(copy.split()[0].lower() in names for copy in copies):
                raise ValueError(f"a copy of {fields[0]} in {cell} takes an existing name")
            devices += range(len(written), len(written) + len(copies))
            written += copies
            continue
        written.append(line)
    if not devices:
        raise ValueError("no device to mismatch was found")
    values = np.random.default_rng(seed).normal(0.0, sigma, len(devices))
    for index, value in zip(devices, values):
        device, _, comment = written[index].partition("$")
        written[index] = f"{device.rstrip()} delvtrand={value:.6e}" + (f" ${comment}"
                                                                        if comment else "")
    return "\n".join(written) + "\n", len(devices)
