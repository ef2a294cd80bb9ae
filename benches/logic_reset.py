import pathlib
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from wenlix import cpu, reset_test, spice  # noqa: E402


def main():
    cpu.report_at_exit()
    folder = spice.run_folder("logic_reset")
    try:
        result = reset_test.run(folder)
    except (reset_test.ResetTestError, OSError, subprocess.SubprocessError) as error:
        print(f"reset test failed: {error}", file=sys.stderr)
        return 1
    for name in result["unknown"]:
        print(f"unknown output bit: {name}")
    print(f"reset_unknowns = {result['unknown_bits']}")
    print(f"reset_cycles = {result['cycles']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
