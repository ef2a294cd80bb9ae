"""The inject trim: Ncap_match's fins in the pulse generator, and the choice of its value."""

import re

import numpy as np

from wenlix import measure

TRIM = re.compile(r"^(Ncap_match\s+\S+\s+\S+\s+\S+\s+\S+\s+\S+\s+l=\S+\s+)nfin=(\d+)"
                  r"(?:\s+asej=\S+\s+adej=\S+\s+psej=\S+\s+pdej=\S+)?", re.MULTILINE)
LIMITS = (0, 400)


def current(cells_text):
    """Ncap_match's fins in CELLS_TEXT."""
    found = TRIM.findall(cells_text)
    if len(found) != 1:
        raise ValueError(f"the netlist holds {len(found)} Ncap_match devices")
    return int(found[0][1])


def with_trim(cells_text, fins):
    """CELLS_TEXT with Ncap_match at FINS, its junctions following."""
    fins = int(fins)
    if not LIMITS[0] < fins <= LIMITS[1]:
        raise ValueError(f"a trim of {fins} fins is outside {LIMITS}")
    text, count = TRIM.subn(lambda match: (f"{match[1]}nfin={fins} asej={{jarea({fins})}} "
                                           f"adej={{jarea({fins})}} psej={{jperim({fins})}} "
                                           f"pdej={{jperim({fins})}}"), cells_text)
    if count != 1:
        raise ValueError(f"the netlist holds {count} Ncap_match devices")
    return text


def choose(offsets, limits=LIMITS):
    """The whole number of fins that brings the worst |null less zero| over N lowest.

    OFFSETS maps each N to {fins: null less zero (ps)} at two trims or more. Each N's offset
    is taken as a straight line in the fins, fitted by least squares.
    """
    if not offsets:
        raise measure.MeasurementError("no offsets to choose a trim from")
    lines = {}
    for ratio, points in offsets.items():
        fins = np.array(sorted(points), dtype=float)
        values = np.array([points[key] for key in sorted(points)], dtype=float)
        if fins.size < 2 or np.ptp(fins) == 0:
            raise measure.MeasurementError(f"N = {ratio} has fewer than two trims")
        if not np.all(np.isfinite(values)):
            raise measure.MeasurementError(f"N = {ratio} has an offset that is not finite")
        lines[ratio] = np.polyfit(fins, values, 1)
    candidates = np.arange(limits[0] + 1, limits[1] + 1)
    worst = np.max([np.abs(np.polyval(line, candidates)) for line in lines.values()], axis=0)
    best = int(candidates[int(np.argmin(worst))])
    return {"fins": best, "worst_ps": float(np.min(worst)),
            "predicted_ps": {ratio: float(np.polyval(line, best))
                             for ratio, line in lines.items()},
            "ps_per_fin": {ratio: float(line[0]) for ratio, line in lines.items()}}
