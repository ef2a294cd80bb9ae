import numpy as np

from wenlix.measure import MeasurementError

SUM_TOLERANCE = 0.01
CYCLE_TOLERANCE = 1e-3

# Budget groups of the Wenlix architecture (Budgets), by cell.
GROUPS = {
    "header_dac": "ring_header",
    "ring_oscillator": "ring_header",
    "output_buffer": "output_buffer",
    "feedback_divider": "feedback_divider",
    "post_divider": "post_divider",
    "pulse_generator": "pulse_generator",
    "sense_flop": "sense_flops",
}


# SPLIT TOP
# The core's subcircuit body is placed flat, each block with its own vdd source and a 0 V
# source in its vddr branch. The header's branch carries its output, so its own share is its
# supply current less that output. Devices placed in the core itself load the ring nodes and
# are charged to the ring.

def subckt_ports(netlist):
    """Port names of every subcircuit defined in NETLIST."""
    ports = {}
    for line in joined_lines(netlist):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            ports[words[1]] = words[2:]
    return ports


def joined_lines(netlist):
    lines = []
    for line in netlist.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def split_top(core, cells):
    """Flat copy of the wenlix_core body with one supply a block.

    Returns the deck lines (sources included) and the blocks, each a dict of instance, cell,
    group, supply (vdd source or None) and branch (vddr source or None).
    """
    lines = joined_lines(core)
    opening = [index for index, line in enumerate(lines)
               if line.split()[:2] == [".subckt", "wenlix_core"]]
    closing = [index for index, line in enumerate(lines)
               if line.split()[:1] == [".ends"]]
    closing = [index for index in closing if opening and index > opening[0]]
    if len(opening) != 1 or not closing:
        raise MeasurementError("the core netlist holds no single wenlix_core subcircuit")
    ports = lines[opening[0]].split()[2:]
    if "vdd" not in ports or "vss" not in ports:
        raise MeasurementError("wenlix_core has no vdd or vss port")
    body = lines[opening[0] + 1:closing[0]]
    cell_ports = subckt_ports(cells)

    blocks, deck = [], []
    for line in body:
        words = line.split()
        if not words or words[0].startswith("*"):
            deck.append(line)
            continue
        words = ["0" if word == "vss" else word for word in words]
        kind = words[0][0].upper()
        if kind == "X":
            instance, cell = words[0][1:], words[-1]
            if cell not in cell_ports:
                raise MeasurementError(f"no subcircuit {cell} for instance {words[0]}")
            if cell not in GROUPS:
                raise MeasurementError(f"cell {cell} belongs to no power group")
            nets = words[1:-1]
            if len(nets) != len(cell_ports[cell]):
                raise MeasurementError(f"{words[0]} has {len(nets)} nets, {cell} has "
                                       f"{len(cell_ports[cell])} ports")
            block = {"instance": instance, "cell": cell, "group": GROUPS[cell],
                     "supply": None, "branch": None}
            for position, port in enumerate(cell_ports[cell]):
                if port == "vdd" and nets[position] == "vdd":
                    nets[position] = f"vdd_{instance}"
                    block["supply"] = f"Vdd_{instance}"
                    deck.append(f"Vdd_{instance} vdd_{instance} 0 {{vdd}}")
                elif port == "vddr" and nets[position] == "vddr":
                    nets[position] = f"vddr_{instance}"
                    block["branch"] = f"Vr_{instance}"
                    if cell == "header_dac":
                        deck.append(f"Vr_{instance} vddr_{instance} vddr 0")
                    else:
                        deck.append(f"Vr_{instance} vddr vddr_{instance} 0")
            blocks.append(block)
            deck.append(" ".join([words[0]] + nets + [cell]))
        elif kind in "MN" and ("vdd" in words[1:] or "vddr" in words[1:]):
            words = [words[0]] + [{"vdd": "vdd_core_devices", "vddr": "vddr_core_devices"}
                                  .get(word, word) for word in words[1:]]
            deck.append(" ".join(words))
        elif "vdd" in words[1:]:
            raise MeasurementError(f"{words[0]} connects to vdd outside a block")
        else:
            deck.append(" ".join(words))

    used = {net for line in deck for net in line.split()[1:]}
    if used & {"vdd_core_devices", "vddr_core_devices"}:
        block = {"instance": "core_devices", "cell": "ring_oscillator", "group": "ring_header",
                 "supply": None, "branch": None}
        if "vdd_core_devices" in used:
            deck.append("Vdd_core_devices vdd_core_devices 0 {vdd}")
            block["supply"] = "Vdd_core_devices"
        if "vddr_core_devices" in used:
            deck.append("Vr_core_devices vddr vddr_core_devices 0")
            block["branch"] = "Vr_core_devices"
        blocks.append(block)
    if not any(block["cell"] == "header_dac" for block in blocks):
        raise MeasurementError("the core has no header_dac")
    missing = [block["instance"] for block in blocks
               if block["supply"] is None and block["branch"] is None]
    if missing:
        raise MeasurementError("blocks without a supply: " + ", ".join(missing))
    return deck, blocks


def current_vectors(blocks):
    names = []
    for block in blocks:
        names += [f"i({block[key]})" for key in ("supply", "branch") if block[key]]
    return names


# AVERAGES OVER WHOLE CYCLES

def whole_cycles(start, stop, period):
    """Number of whole PERIODs in [START, STOP); anything else fails."""
    if not period > 0:
        raise MeasurementError(f"period {period} is not positive")
    count = (stop - start) / period
    whole = round(count)
    if whole < 1 or abs(count - whole) > CYCLE_TOLERANCE:
        raise MeasurementError(f"the window of {count:.4f} periods is not a whole number of "
                               "cycles")
    return whole


def window_mean(time, signal, start, stop, period):
    """Mean of SIGNAL over [START, STOP), which must hold whole PERIODs.

    The samples are integrated by trapezoids with both ends interpolated, so the result does
    not depend on where the solver placed its points.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or signal.shape != time.shape or time.size < 2:
        raise MeasurementError("signal and time must be 1-D arrays of the same length")
    if not np.all(np.isfinite(signal)) or not np.all(np.diff(time) > 0):
        raise MeasurementError("time must increase and the signal must be finite")
    whole_cycles(start, stop, period)
    if start < time[0] or stop > time[-1]:
        raise MeasurementError(f"the window [{start:.4g}, {stop:.4g}] lies outside the run")
    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    values = np.interp(grid, time, signal)
    return float(np.trapezoid(values, grid) / (stop - start))


# SHARES

def shares(waves, blocks, vdd, start, stop, period):
    """Supply power in mW of every group and in total over the window.

    A block's share is its vdd current and its vddr current, both at vdd, since every vddr
    current is drawn from vdd through the header. The header's share is its supply current
    less its output. The total is the sum of the supply sources alone, and the shares must
    add up to it within 1 %.
    """
    def mean(name):
        key = f"i({name})"
        if key not in waves:
            raise MeasurementError(f"no current {key} in the waves")
        return window_mean(waves["time"], waves[key], start, stop, period)

    groups, total = {}, 0.0
    for block in blocks:
        current = 0.0
        if block["supply"]:
            supply = -mean(block["supply"])
            total += supply
            current += supply
        if block["branch"]:
            branch = mean(block["branch"])
            current += -branch if block["cell"] == "header_dac" else branch
        groups[block["group"]] = groups.get(block["group"], 0.0) + vdd * current * 1e3
    total *= vdd * 1e3
    if not total > 0:
        raise MeasurementError(f"supply power {total:.4g} mW is not positive")
    added = sum(groups.values())
    if abs(added - total) > SUM_TOLERANCE * total:
        raise MeasurementError(f"the shares add up to {added:.4f} mW, the supply gives "
                               f"{total:.4f} mW")
    return groups, total, added


# LOCK AND SETTLING

def cycle_counts(ring_edges, reference_edges):
    """Ring edges in each reference cycle [edge, next edge)."""
    reference_edges = np.asarray(reference_edges, dtype=float)
    if reference_edges.size < 2 or np.any(np.diff(reference_edges) <= 0):
        raise MeasurementError("need two increasing reference edges or more")
    ring_edges = np.asarray(ring_edges, dtype=float)
    return np.array([np.count_nonzero((ring_edges >= low) & (ring_edges < high))
                     for low, high in zip(reference_edges[:-1], reference_edges[1:])])


def interval_means(time, signal, starts, length):
    """Mean of SIGNAL over [start, start + LENGTH) for each of STARTS."""
    return np.array([window_mean(time, signal, start, start + length, length)
                     for start in starts])


def settling(means, first):
    """Largest distance of the cycle means from FIRST on to the last one's mean."""
    means = np.asarray(means, dtype=float)
    if not 0 <= first < means.size - 1:
        raise MeasurementError(f"cycle {first} leaves no later cycle to settle against")
    return float(np.max(np.abs(means[first:] - means[-1])))


def strobe_errors(ring_edges, strobe_edges):
    """Nearest ring edge less each strobe, positive for a late ring."""
    ring_edges = np.asarray(ring_edges, dtype=float)
    if ring_edges.size == 0:
        raise MeasurementError("no ring edges")
    errors = []
    for strobe in strobe_edges:
        errors.append(ring_edges[np.argmin(np.abs(ring_edges - strobe))] - strobe)
    return np.array(errors)
