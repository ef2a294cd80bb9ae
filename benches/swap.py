import os
import pathlib
import resource
import sys
import time

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from wenlix import cosim, measure, spice  # noqa: E402

import loop  # noqa: E402

# Transistor blocks come in this order, so the last step is the all-transistor loop.
ORDER = ["output_buffer", "post_divider", "feedback_divider", "pulse_generator", "sense_flop",
         "header_dac", "ring_oscillator"]

SHORT = {"output_buffer": "buf", "post_divider": "post", "feedback_divider": "fbdiv",
         "pulse_generator": "pulse", "sense_flop": "flop", "header_dac": "dac",
         "ring_oscillator": "ring"}


def behavioural_set(step):
    return [cell for cell in spice.CELLS if cell not in ORDER[:step]]


def cpu_seconds():
    """CPU time of this process and of every ngspice and iverilog run it waited for."""
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return time.process_time() + children.ru_utime + children.ru_stime


def run_step(step):
    cells = behavioural_set(step)
    os.environ["WENLIX_BEHAVIOURAL"] = ",".join(cells)
    folder = spice.run_folder(f"swap_{step}")
    began = cpu_seconds()
    row = {"step": step, "cells": cells, "folder": folder}
    try:
        calibration, result, _ = loop.closed_loop(folder)
    except (measure.MeasurementError, spice.SimulationError, cosim.CompileError) as error:
        row.update(locked=False, reason=str(error).splitlines()[0],
                   cpu_minutes=(cpu_seconds() - began) / 60)
        return row

    # figures() has already refused a loop that settled inside the hold window.
    row.update(result)
    row.update(locked=result["count_error"] == 0, band=calibration["band"],
               code=calibration["code"], strobe_delay_ps=calibration["strobe_delay"] * 1e12,
               cpu_minutes=(cpu_seconds() - began) / 60)
    if not row["locked"]:
        row["reason"] = f"count error {result['count_error']} in the hold window"
    return row


def describe(cells):
    if len(cells) == len(spice.CELLS):
        return "all seven"
    if not cells:
        return "none"
    return ",".join(SHORT[cell] for cell in cells)


HEADER = ("step", "behavioural", "locked", "hold_ps", "count", "settle", "initial_ps", "cpu_min")
WIDTHS = (4, 32, 6, 7, 5, 6, 10, 7)


def line(row):
    fields = [str(row["step"]), describe(row["cells"]), "yes" if row["locked"] else "NO"]
    if "hold_error_ps" in row:
        fields += [f"{row['hold_error_ps']:.3f}", str(row["count_error"]),
                   str(row["settling_cycles"]), f"{row['initial_error_ps']:.2f}"]
    else:
        fields += ["-"] * 4
    fields.append(f"{row['cpu_minutes']:.2f}")
    text = "  ".join(field.ljust(width) if index in (1, 2) else field.rjust(width)
                     for index, (field, width) in enumerate(zip(fields, WIDTHS)))
    if "band" in row:
        lock_point = np.mean(row["ring_delay_ps"][-loop.HOLD_CYCLES:]) - row["strobe_delay_ps"]
        text += (f"  # band {row['band']} code {row['code']}, lock {lock_point:+.1f} ps from "
                 f"the strobe, spur {row['spur_dbc']:.1f} dBc")
    if row.get("reason"):
        text += f"  # {row['reason']}"
    return text


def main():
    began = cpu_seconds()
    params = spice.corner_params()
    if params["offset_sigma"] != 0:
        print(f"swap: offset_sigma = {params['offset_sigma']:g} is not supported by the loop "
              "bench", file=sys.stderr)
        return 1
    print(f"# corner {params['corner']}, behavioural blocks: " + ", ".join(
        f"{short} = {cell}" for cell, short in SHORT.items()))
    print("  ".join(name.ljust(width) if index in (1, 2) else name.rjust(width)
                    for index, (name, width) in enumerate(zip(HEADER, WIDTHS))))
    rows = []
    for step in range(len(ORDER) + 1):
        row = run_step(step)
        rows.append(row)
        print(line(row), flush=True)
    os.environ.pop("WENLIX_BEHAVIOURAL", None)

    failed = [row for row in rows if not row["locked"]]
    print(f"swap_steps = {len(rows)}")
    print(f"swap_locked = {len(rows) - len(failed)}")
    for row in failed:
        swapped = ORDER[row["step"] - 1] if row["step"] else "none"
        print(f"# step {row['step']} (transistor {swapped}) did not lock: {row['reason']}")
    print(f"cpu_minutes = {(cpu_seconds() - began) / 60:.2f}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
