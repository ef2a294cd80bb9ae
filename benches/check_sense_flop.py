import argparse
import concurrent.futures
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from wenlix import flop_check, spice  # noqa: E402


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--vddr", help="comma-separated vddr levels in volts; without it they "
                        "come from the ring run at band 4 and every code of the check")
    args = parser.parse_args()
    params = spice.corner_params()
    corner = params["corner"]
    folder = spice.run_folder("check_sense_flop_" + corner)
    seconds = 0.0
    failed = False
    pool = concurrent.futures.ThreadPoolExecutor(spice.workers(2))

    # RING LEVELS AND PERIODS
    if args.vddr:
        levels = {f"given{index}": float(value) for index, value in enumerate(args.vddr.split(","))}
    else:
        found = list(pool.map(lambda high: spice.guarded(
            lambda: dict(zip(("levels", "seconds"), flop_check.ring_levels(folder, high)))),
            (False, True)))
        for result in found:
            if not result["ok"]:
                print(f"Error: ring run: {result['error']}")
                return 1
            seconds += result["seconds"]
        closed, opened = found[0]["levels"], found[1]["levels"]
        levels = {}
        for code in flop_check.CODES:
            levels[f"code{code}"] = closed[code]["vddr"]
            fast = 100 * (1 - opened[code]["period"] / closed[code]["period"])
            print(f"code{code}_vddr = {closed[code]['vddr']:.5f}")
            print(f"code{code}_vddr_drift_mv = "
                  f"{max(closed[code]['drift'], opened[code]['drift']) * 1e3:.4f}")
            print(f"code{code}_period_closed_ps = {closed[code]['period'] * 1e12:.3f}")
            print(f"code{code}_period_open_ps = {opened[code]['period'] * 1e12:.3f}")
            print(f"code{code}_open_faster_percent = {fast:.3f}")

    # FLOP AT EACH LEVEL
    results = pool.map(lambda item: (item[0], spice.guarded(
        lambda: dict(zip(("figures", "seconds"),
                         flop_check.run_flop(folder, item[1], params["vdd"]))))),
        levels.items())
    for label, result in results:
        if not result["ok"]:
            print(f"Error: flop at {label}: {result['error']}")
            failed = True
            continue
        seconds += result["seconds"]
        print(f"{label}_flop_vddr = {levels[label]:.5f}")
        for key, value in result["figures"].items():
            print(f"{label}_{key} = {value:.4g}")
    print(f"cpu_minutes = {seconds / 60:.3f}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
