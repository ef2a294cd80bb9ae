import os
import re

# Set to 1, the whole-core decks keep every parallel copy as its own device, for comparing the
# merged deck with the cells as written.
APART = "WENLIX_PARALLEL_APART"

NFIN = re.compile(r"^nfin=([0-9]+)$", re.IGNORECASE)
OWN_VALUE = ("delvtrand=", "m=")


def device_key(cell, fields):
    """What a device must share with another to run with it as one: cell, nodes, model and
    every parameter, compared without case."""
    return (cell, tuple(field.lower() for field in fields[1:]))


def mergeable(fields):
    """A device with its own threshold shift or multiplier stays as written."""
    return not any(field.lower().startswith(OWN_VALUE) for field in fields[1:])


def walk(lines):
    """Each line of LINES with its fields (comment dropped), its subcircuit (None outside one)
    and whether it is a device."""
    cell = None
    for line in lines:
        fields = line.partition("$")[0].split()
        head = fields[0].lower() if fields else ""
        if head == ".subckt":
            cell = fields[1].lower()
        elif head.startswith(".ends"):
            cell = None
        yield line, fields, cell, head[:1] == "n"


def merged(text):
    """TEXT with each set of identical parallel devices of a subcircuit written as its first
    device with m set to the set's size.

    A device merges only where nodes, model and every parameter match exactly, so the fins,
    junctions and charges that the set draws are the first device's times m. Devices with a
    delvtrand or an m of their own, devices on a continuation line and devices outside a
    subcircuit are left alone. Returns the text and the device counts before and after.
    """
    lines = text.splitlines()
    kept = []
    groups = {}
    before = after = 0
    for index, (line, fields, cell, device) in enumerate(walk(lines)):
        if device:
            before += 1
            follows = index + 1 < len(lines) and lines[index + 1].lstrip().startswith("+")
            key = device_key(cell, fields)
            if cell and not follows and mergeable(fields):
                if key in groups:
                    kept[groups[key]][1] += 1
                    continue
                groups[key] = len(kept)
            after += 1
        kept.append([line, 1])

    written = []
    for line, count in kept:
        if count > 1:
            device, _, comment = line.partition("$")
            line = f"{device.rstrip()} m={count}" + (f" ${comment}" if comment else "")
        written.append(line)
    return "\n".join(written) + "\n", {"before": before, "after": after}


def fins(text):
    """Fins times m of every device, summed by cell, nodes and model."""
    totals = {}
    for line, fields, cell, device in walk(text.splitlines()):
        if device and len(fields) > 5:
            count = [int(match.group(1)) for match in map(NFIN.match, fields[6:]) if match]
            copies = [field.split("=", 1)[1] for field in fields[6:]
                      if field.lower().startswith("m=")]
            key = (cell, tuple(field.lower() for field in fields[1:6]))
            totals[key] = totals.get(key, 0) + (count[0] if count else 1) * int(
                copies[0] if copies else 1)
    return totals


def for_deck(text, band=None, dac_groups=()):
    """TEXT as a whole-core deck takes it, unless APART is set: with the ring's units that a
    static BAND leaves off run as one, the header's units in each of DAC_GROUPS run as one, then
    merged."""
    if os.environ.get(APART) == "1":
        return text
    if band is not None:
        text = off_units_merged(text, band)[0]
    if dac_groups:
        text = dac_units_merged(text, dac_groups)[0]
    return merged(text)[0]


# OFF BAND UNITS
# Where a deck holds the band with static sources, every unit that the band leaves off sits in
# one state: its switches off, its plates tied to vss, its enable low and the complement high.
# The whole-core decks then short each off unit's enables and plates to the first off unit's and
# run each ring node's off switches and tie-offs as one device with the sum of their fins.
# BSIM-CMG scales current, charge and junctions with nfin (two devices of 11 and 12 fins against
# one of 23 agree to six digits in current and capacitance), so what tells the merged ring from
# the cells as written is that the off units' decoders now drive one enable node together.
RING = "ring_oscillator"
UNIT_DEVICE = re.compile(r"^n(b|bp|tie|tiep)([0-2])_([0-9]+)$", re.IGNORECASE)
UNITS = 15
SUMMED = ("asej", "adej", "psej", "pdej")


def unit_renames(band):
    """Node names of the units BAND leaves off, each mapped to the first off unit's node."""
    first = band + 1
    renames = {}
    for unit in range(first + 1, UNITS + 1):
        renames[f"unit{unit}"] = f"unit{first}"
        renames[f"unit{unit}_b"] = f"unit{first}_b"
        for node in range(3):
            renames[f"cb{node}_{unit}"] = f"cb{node}_{first}"
            renames[f"cp{node}_{unit}"] = f"cp{node}_{first}"
    return renames


def shorted(lines, cell, renames):
    """Each of LINES as (line, fields, comment, device), where inside CELL an element's fields
    have their nodes renamed by RENAMES, and fields is None for every other line. Fails where
    LINES hold no CELL."""
    found = False
    for line, fields, owner, device in walk(lines):
        if owner != cell or not fields or fields[0].startswith((".", "*", "+")):
            yield line, None, "", False
            continue
        found = True
        yield (line, [fields[0]] + [renames.get(field, field) for field in fields[1:]],
               line.partition("$")[2], device)
    if not found:
        raise ValueError(f"the netlist holds no {cell} to merge units of")


def summed_device(members):
    """One device line for MEMBERS, field lists alike in nodes, model and every parameter but
    fins and junctions, which it adds."""
    first = members[0]
    values = [{key.lower(): value for key, value in (field.split("=", 1) for field in fields[6:])}
              for fields in members]
    kept = {key: value for key, value in values[0].items() if key != "nfin" and key not in SUMMED}
    for fields, value in zip(members, values):
        if fields[1:6] != first[1:6] or list(value) != list(values[0]) or \
                any(value[key] != kept[key] for key in kept):
            raise ValueError(f"off unit device {fields[0]} differs from {first[0]} in more "
                             "than fins and junctions")
    written = []
    for key in values[0]:
        if key == "nfin":
            written.append(f"nfin={sum(int(value['nfin']) for value in values)}")
        elif key in SUMMED:
            written.append(f"{key}={{{'+'.join(value[key].strip('{}') for value in values)}}}")
        else:
            written.append(f"{key}={kept[key]}")
    return " ".join(first[:6] + written)


def off_units_merged(text, band):
    """TEXT with the ring's units that BAND leaves off shorted to the first off unit and each
    ring node's off switches and tie-offs written as one device. Returns the text and the device
    counts of the ring before and after."""
    if not 0 <= band <= UNITS:
        raise ValueError(f"band {band} is not 0 to {UNITS}")
    kept = []
    groups = {}
    before = after = 0
    for line, fields, comment, device in shorted(text.splitlines(), RING, unit_renames(band)):
        if fields is None:
            kept.append(line)
            continue
        match = UNIT_DEVICE.match(fields[0]) if device else None
        before += device
        if match and int(match.group(3)) > band:
            key = (match.group(1).lower(), match.group(2))
            if key not in groups:
                groups[key] = []
                kept.append(key)
                after += 1
            groups[key].append(fields)
            continue
        after += device
        kept.append(" ".join(fields) + (f" ${comment}" if comment else ""))
    written = [summed_device(groups[line]) if isinstance(line, tuple) else line
               for line in kept]
    return "\n".join(written) + "\n", {"before": before, "after": after}


# DAC UNITS HELD ALIKE
# The header's 15 unary units are alike: a driver from the unit's thermometer bit and 32 stacks
# of four devices. Units whose bits are held at one level through a run are alike in every node,
# so their gates, stack nodes and driver inputs are shorted to the first unit's and each set of
# devices that then match in every field runs as one with the sum of their m. Which units stay
# alike is the caller's to know: static sources, or a code range that the run's check holds.
DAC = "header_dac"


def dac_renames(groups):
    """Node names of the header's units in each of GROUPS mapped to the group's first unit."""
    renames = {}
    for group in groups:
        first, *rest = sorted(group)
        for unit in rest:
            renames[f"gt{unit}"] = f"gt{first}"
            renames[f"therm{unit}"] = f"therm{first}"
            for level in range(1, 4):
                renames[f"su{unit}_{level}"] = f"su{first}_{level}"
    return renames


def multiplier(fields):
    found = [field.split("=", 1)[1] for field in fields if field.lower().startswith("m=")]
    return int(found[0]) if found else 1


def dac_units_merged(text, groups):
    """TEXT with the header's units in each of GROUPS shorted to the group's first unit and the
    devices that then match run as one. Returns the text and the header's device counts."""
    groups = [sorted(group) for group in groups if len(group) > 1]
    units = [unit for group in groups for unit in group]
    if len(units) != len(set(units)) or any(not 0 <= unit < UNITS for unit in units):
        raise ValueError(f"DAC unit groups {groups} overlap or lie outside 0 to {UNITS - 1}")
    kept = []
    sets = {}
    before = after = 0
    for line, fields, comment, device in shorted(text.splitlines(), DAC, dac_renames(groups)):
        if fields is None:
            kept.append(line)
            continue
        if not device:
            kept.append(" ".join(fields))
            continue
        before += 1
        own = [field for field in fields[1:] if not field.lower().startswith("m=")]
        key = tuple(field.lower() for field in own)
        if any(field.lower().startswith("delvtrand=") for field in own):
            key = (fields[0],)
        if key in sets:
            sets[key][1] += multiplier(fields)
            continue
        sets[key] = [len(kept), multiplier(fields)]
        kept.append([fields[0]] + own + ([f"${comment}"] if comment else []))
        after += 1
    for index, count in sets.values():
        fields = kept[index]
        comment = [fields.pop()] if fields[-1].startswith("$") else []
        kept[index] = " ".join(fields + ([f"m={count}"] if count > 1 else []) + comment)
    return "\n".join(kept) + "\n", {"before": before, "after": after}
