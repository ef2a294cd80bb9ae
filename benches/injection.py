import pathlib
import sys
import time

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from wenlix import core, measure, spice  # noqa: E402

N = 32
STEP = 5e-12
STEPS_PER_CYCLE = 100
SETTLE = 0.7e-9
AFTER = 0.45e-9
REFINE = 5


def single_edge_run(folder, name, band, code, edge, stop, inject=1):
    """The core with the DAC frozen at CODE and one reference edge at EDGE (none if None)."""
    rises = [edge] if edge is not None else []
    body = [core.reference(rises) if rises else "Vref ref_source 0 0\nRref ref_source ref "
            "{100*res_scale}",
            core.control_sources(band, N),
            core.static("inject_en", inject)]
    body += [core.static(node, level) for node, level in
             zip(core.THERM + core.BINARY, core.code_bits(code))]
    body.append(".ic v(xcore.ring0)=0 v(xcore.ring1)={vdd}")
    text = core.deck(name, "\n".join(body), stop,
                     ["v(xcore.ring1)", "v(xcore.ring2)", "v(sample)", "v(xcore.strobe)",
                      "v(xcore.inject)", "v(ref)"], STEPS_PER_CYCLE)
    log, cpu = spice.run(text, folder, name)
    return measure.read_waves(folder / "out.txt"), cpu


def correction(free, waves, edge, period):
    """Shift of the ring's crossings after the pulse against the free run, and the flop's sign."""
    after_free = free[(free > edge + 0.2e-9) & (free < edge + AFTER)]
    crossings = core.ring_crossings(waves)
    shifts = []
    for crossing in after_free:
        nearest = crossings[np.argmin(np.abs(crossings - crossing))]
        shifts.append(nearest - crossing)
    if len(shifts) < 2:
        raise measure.MeasurementError("too few ring crossings after the pulse")
    shifts = np.array(shifts)
    shifts = (shifts + period / 2) % period - period / 2
    half = spice.corner_params()["vdd"] / 2
    strobe = measure.crossings(waves["time"], waves["xcore.strobe"], half, "rise")
    strobe = strobe[strobe > edge]
    if len(strobe) != 1:
        raise measure.MeasurementError(f"{len(strobe)} strobes for one reference edge")
    sign = float(np.interp(strobe[0] + 0.15e-9, waves["time"], waves["sample"])) > half
    return float(np.mean(shifts)), sign, strobe[0]


def main():
    began = time.process_time()
    params = spice.corner_params()
    folder = spice.run_folder("injection_" + params["corner"])
    calibration = core.calibrate(folder, N * core.FREF, STEPS_PER_CYCLE)
    band, code = calibration["band"], calibration["code"]
    cpu = calibration["cpu"]

    free_waves, spent = single_edge_run(folder, "free", band, code, None, SETTLE + 0.3e-9 + AFTER
                                        + 0.2e-9, inject=1)
    cpu += spent
    free = core.ring_crossings(free_waves)
    period = float(np.mean(np.diff(free[free > 0.3e-9])))
    strobe_delay = calibration["strobe_delay"]

    # The wanted crossing nearest SETTLE sets phase zero: the strobe then meets it exactly.
    anchor = free[np.argmin(np.abs(free - SETTLE))]
    count = int(round(period / STEP))
    errors, corrections, signs = [], [], []

    def probe(error):
        edge = anchor - strobe_delay - error
        waves, spent = single_edge_run(folder, "edge", band, code, edge, edge + AFTER + 0.05e-9)
        shift, sign, strobe = correction(free, waves, edge, period)
        return anchor - strobe, shift, sign, spent

    for index in range(count):
        error = -period / 2 + index * STEP
        measured, shift, sign, spent = probe(error)
        cpu += spent
        errors.append(measured)
        corrections.append(shift)
        signs.append(sign)
    errors, corrections, signs = map(np.array, (errors, corrections, signs))

    # Stable zero of the correction: a late ring (positive error) is pulled earlier.
    falling = np.where((corrections[:-1] > 0) & (corrections[1:] <= 0))[0]
    candidates = [index for index in falling if abs(errors[index]) < period / 4]
    if not candidates:
        raise measure.MeasurementError("no stable zero of the correction near the wanted crossing")
    index = candidates[0]
    zero = errors[index] - corrections[index] * (errors[index + 1] - errors[index]) / (
        corrections[index + 1] - corrections[index])
    slope_early = -(corrections[index] - corrections[index - 1]) / (errors[index] - errors[index - 1])
    slope_late = -(corrections[index + 2] - corrections[index + 1]) / (
        errors[index + 2] - errors[index + 1])

    # The flop's sign change near that zero, refined by bisection.
    flips = np.where(signs[:-1] != signs[1:])[0]
    flips = [flip for flip in flips if abs(errors[flip] - zero) < period / 4]
    if not flips:
        raise measure.MeasurementError("the flop's sign does not change near the zero")
    low, high = errors[flips[0]], errors[flips[0] + 1]
    low_sign = signs[flips[0]]
    for _ in range(REFINE):
        middle = (low + high) / 2
        measured, _, sign, spent = probe(middle)
        cpu += spent
        if sign == low_sign:
            low = measured
        else:
            high = measured
    flop_null = (low + high) / 2

    print("# error_ps  correction_ps  sample")
    for error, shift, sign in zip(errors, corrections, signs):
        print(f"# {error * 1e12:8.2f} {shift * 1e12:9.3f} {int(sign)}")
    print(f"preset_band = {band}")
    print(f"preset_code = {code}")
    print(f"ring_period_ps = {period * 1e12:.3f}")
    print(f"correction_zero_ps = {zero * 1e12:.3f}")
    print(f"flop_null_ps = {flop_null * 1e12:.3f}")
    print(f"null_offset_ps = {(flop_null - zero) * 1e12:.3f}")
    print(f"beta_early = {slope_early:.3f}")
    print(f"beta_late = {slope_late:.3f}")
    print(f"early_sample = {int(signs[0])}")
    own = time.process_time() - began
    print(f"cpu_minutes = {(cpu + own) / 60:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
