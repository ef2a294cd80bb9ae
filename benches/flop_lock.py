import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from wenlix import core, cpu, flop_lock, measure, spice  # noqa: E402

N = 32
WIDTH = 3
STEPS_PER_CYCLE = 100
VDDR_SETTLED_MV = 1.0


def say(name, value, digits=3):
    print(f"flop_lock.{name} = {value:.{digits}f}", flush=True)


def setting(folder):
    """Band and code from WENLIX_FLOP_LOCK_SETTING (band:code), or calibrated to 8 GHz."""
    given = os.environ.get("WENLIX_FLOP_LOCK_SETTING")
    if given:
        band, code = (int(part) for part in given.split(":"))
        print(f"# band {band}, code {code} as given")
        return band, code
    calibration = core.calibrate(folder, N * core.FREF, STEPS_PER_CYCLE)
    print(f"# calibrated to {N * core.FREF / 1e9:.3f} GHz: band {calibration['band']}, code "
          f"{calibration['code']}")
    return calibration["band"], calibration["code"]


def main():
    cpu.report_at_exit()
    params = spice.corner_params()
    name = (f"flop_lock_{params['corner']}_wire{params['wire_scale']:g}"
            f"_offset{params['offset_sigma']:+g}")
    folder = spice.run_folder(name)
    print(f"# run {name}: steady lock of the core at N = {N}, width {WIDTH}, DAC frozen, "
          f"{STEPS_PER_CYCLE} steps a ring cycle (schematic)")
    offset_mv = 0.0
    if params["offset_sigma"]:
        flop = flop_lock.flop_offset(folder, params)
        flop_lock.report_flop(name, flop)
        offset_mv = flop["read_back_mv"] - flop["nominal_mv"]
    else:
        print("# no offset planted, both flops nominal")
    band, code = setting(folder)

    result = flop_lock.locked_null(folder, band, code, WIDTH, N, STEPS_PER_CYCLE)
    if result["vddr_settled_mv"] > VDDR_SETTLED_MV:
        raise measure.MeasurementError(f"vddr still moved {result['vddr_settled_mv']:.3f} mV "
                                       "a period before the first probed edge")
    print(f"# vddr settled to {result['vddr_settled_mv']:.3f} mV a period before the first "
          "probed edge")
    timing = result["timing"]
    print("# times after the reference edge, median over the held cycles of the fine ladder, "
          "near the null")
    for key in ("inject_on_ps", "inject_off_ps", "pulse_mid_ps", "strobe_ps", "hold_ps",
                "hold_less_mid_ps", "tail_on_ps", "part_ps"):
        say(f"{key}", timing[key], 2)
    say("offset_mv", offset_mv)
    say("null_ps", result["null_ps"])
    say("null_bracket_ps", result["bracket_ps"][1] - result["bracket_ps"][0])
    say("zero_ps", result["zero_ps"])
    say("null_less_zero_ps", result["null_ps"] - result["zero_ps"])
    say("slew_mv_per_ps", result["slew_mv_per_ps"])
    say("free_period_ps", result["period_ps"], 4)


if __name__ == "__main__":
    main()
