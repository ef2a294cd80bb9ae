import os
import pathlib
import re
import sys

from wenlix import spice

FIGURE = re.compile(r"^\s*([A-Za-z_][\w]*)\s*=\s*([-+0-9.eE]+)\s*$")


def main():
    path = pathlib.Path(sys.argv[1])
    if len(sys.argv) > 2:
        os.environ["WENLIX_CORNER"] = sys.argv[2]
    body = path.read_text()
    title, _, rest = body.partition("\n")
    deck = "\n".join([title, spice.header(), spice.cells_netlist(), rest])
    folder = spice.run_folder(path.stem + "_" + spice.corner_params()["corner"])
    log, cpu = spice.run(deck, folder, path.stem)
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            print(f"{match.group(1)} = {match.group(2)}")
    print(f"cpu_minutes = {cpu / 60:.3f}")


if __name__ == "__main__":
    main()
