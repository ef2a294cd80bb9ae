import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from wenlix import cpu, measure, sampler, spice, tuning  # noqa: E402

RING_START = (4, 512)     # about 8.2 GHz at tt
BAND_RATIO = 1.12         # frequency ratio of neighbouring bands
RING_TARGET = 8e9
RING_SETTLE = 2.4e-9
RING_PERIODS = 12
RING_STEPS = 100
VDDR_TOLERANCE = 1e-3
LARGEST = 5


def say(name, value, digits=3):
    print(f"{name} = {value:.{digits}f}", flush=True)


# DIFFERENTIAL SLEW
# The free-running ring at mid code with injection off, every reader of its nodes in place.
# The slope is read over the last periods, after vddr has settled. A run more than half a band
# from 8 GHz is repeated in the band that the measured frequency points to.

def ring_slew(folder):
    band, code = RING_START
    for _ in range(3):
        result = ring_setting(folder, band, code)
        bands = round(np.log(result["frequency"] / RING_TARGET) / np.log(BAND_RATIO))
        moved = int(np.clip(band + bands, 0, 15))
        if moved == band:
            break
        band = moved
    return result


def ring_setting(folder, band, code):
    dwell = RING_SETTLE + RING_PERIODS / 8e9
    segments = [{"band": band, "code": code, "dwell": dwell}]
    waves, starts, _ = tuning.run(folder, "ring_slew", segments, 8e9, RING_STEPS,
                                  extra=["v(ring1)", "v(ring2)"])
    time = waves["time"]
    late = time >= starts[0] + RING_SETTLE
    level = float(np.mean(waves["vddr"][late])) / 2
    first = tuning.cycle_mean(time, waves["vddr"], waves["ring0"], level,
                              starts[0] + RING_SETTLE, time[-1], "first")
    last = tuning.cycle_mean(time, waves["vddr"], waves["ring0"], level,
                             starts[0] + RING_SETTLE, time[-1], "last")
    if abs(last - first) > VDDR_TOLERANCE:
        raise measure.MeasurementError(f"vddr moved {abs(last - first) * 1e3:.2f} mV while "
                                       "the slew was read")
    frequency = tuning.setting_frequency(time, waves["ring0"], level,
                                         starts[0] + RING_SETTLE, time[-1])
    slew = sampler.slew_mv_per_ps(waves, starts[0] + RING_SETTLE)
    return {"slew": slew, "frequency": frequency, "vddr": last, "drift": abs(last - first),
            "band": band, "code": code}


def main():
    params = spice.corner_params()
    corner = params["corner"]
    wire = params["wire_scale"]
    name = f"sampler_{corner}_wire{wire:g}"
    folder = spice.run_folder(name)
    cells = spice.cells_netlist()
    print(f"# {corner}, wire_scale {wire:g}, schematic, run folder {folder}")

    # SLEW AND NOISE
    # The flop runs at the vddr that the ring measures near 8 GHz.
    ring = ring_slew(folder)
    print(f"# ring at band {ring['band']}, code {ring['code']}: "
          f"{ring['frequency'] / 1e9:.3f} GHz, vddr {ring['vddr']:.4f} V, settled within "
          f"{ring['drift'] * 1e3:.3f} mV over the read periods")
    say("sampler.slew_mv_per_ps", ring["slew"])
    bench = sampler.Bench(vddr=ring["vddr"])
    print(f"# flop bench at vddr {bench.vddr:.4f} V, inputs at {bench.common_mode:.4f} V")
    noise = sampler.noise_mv(folder, cells, bench)
    print(f"# noise is an estimate from .noise: integration window {noise['window_ps']:.1f} ps, "
          f"input density {noise['density_nv']:.2f} nV/sqrt(Hz) at 1 GHz")
    say("sampler.noise_mv", noise["noise_mv"])
    say("sampler.noise_ps", noise["noise_mv"] / ring["slew"])

    # SENSITIVITY
    sensitivity = sampler.sensitivity(folder, cells, bench)
    print(f"# inputs within {sensitivity['settled_uv']:.2f} uV of the staircase at every strobe "
          f"of the finest stage, up and down passes {sensitivity['hysteresis_mv']:.3f} mV apart "
          "at most")
    say("sampler.nominal_offset_mv", sensitivity["nominal_mv"])
    say("sampler.offset_rss_mv", sensitivity["sigma_mv"])
    for device, change in sensitivity["devices"][:LARGEST]:
        print(f"# {device:12s} {change:+.3f} mV for +10 mV")
    say("sampler.sensitivity_cpu_minutes", sensitivity["cpu"] / 60, 2)

    # PLANTED READ-BACK
    slope = sampler.input_slope(sensitivity)
    worst = 0.0
    for sign in (1, -1):
        want = sign * 3 * sensitivity["sigma_mv"]
        plant = sampler.planted(cells, want, slope)
        got = sampler.offset_mv(folder, f"planted_{'plus' if sign > 0 else 'minus'}",
                                cells_text=plant["netlist"], subckt=plant["subckt"],
                                near_mv=want)
        error = (got - want) / abs(want) * 100
        print(f"# planted {want:+.3f} mV, read back {got:+.3f} mV")
        worst = max(worst, abs(error))
    say("sampler.planted_error_pct", worst, 2)

    # SEEDED SPREAD
    spread = sampler.seeded(folder, sampler.SEEDS, cells, bench)
    print("# seed offsets (mV): " + " ".join(f"{value:+.2f}" for value in spread["offsets_mv"]))
    say("sampler.offset_mean_mv", spread["mean_mv"])
    say("sampler.offset_sigma_mv", spread["sigma_mv"])
    say("sampler.offset_sigma_ps", spread["sigma_mv"] / ring["slew"])
    say("sampler.offset_3sigma_ps", 3 * spread["sigma_mv"] / ring["slew"])
    return 0


if __name__ == "__main__":
    cpu.report_at_exit()
    try:
        sys.exit(main())
    except (spice.SimulationError, measure.MeasurementError, ValueError) as error:
        print(f"sampler: {error}", file=sys.stderr)
        sys.exit(1)
