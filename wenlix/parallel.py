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


def for_deck(text):
    """TEXT as a whole-core deck takes it: merged, unless APART is set."""
    if os.environ.get(APART) == "1":
        return text
    return merged(text)[0]
