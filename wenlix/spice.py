import os
import pathlib
import re
import subprocess
import time
import tomllib
import traceback

ROOT = pathlib.Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "wenlix.limits.toml"
PDK_ROOT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
OSDI = PDK_ROOT / "asap7" / "models" / "osdi" / "bsimcmg.osdi"
MODELS = PDK_ROOT / "asap7" / "models" / "ngspice"

CELLS = ["pulse_generator", "ring_oscillator", "header_dac", "sense_flop",
         "feedback_divider", "post_divider", "output_buffer"]


class SimulationError(RuntimeError):
    """A run that stopped or printed an error; SECONDS is the CPU time it spent first."""

    def __init__(self, message, seconds=0.0):
        super().__init__(message)
        self.seconds = seconds


def corners():
    with open(LIMITS, "rb") as handle:
        table = tomllib.load(handle)
    return {corner["name"]: corner for corner in table["corner"]}


def corner_params():
    """The corner's values as signoff sets them, or the typical corner outside signoff."""
    if "SIGNOFF_CORNER" in os.environ:
        params = {
            "corner": os.environ["SIGNOFF_CORNER"],
            "process": os.environ["SIGNOFF_PROCESS"],
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "temp": float(os.environ["SIGNOFF_TEMP"]),
        }
        for key in ("cap_scale", "res_scale", "wire_scale", "offset_sigma"):
            params[key] = float(os.environ.get("SIGNOFF_" + key.upper(), "nan"))
        return params
    name = os.environ.get("WENLIX_CORNER", "tt_0p70v_25c")
    corner = corners()[name]
    params = {"corner": name, "process": corner["process"], "vdd": corner["vdd"],
              "temp": corner["temp"]}
    params.update(corner["params"])
    for key in ("vdd", "temp", "cap_scale", "res_scale", "wire_scale", "offset_sigma"):
        override = os.environ.get("WENLIX_" + key.upper())
        if override is not None:
            params[key] = float(override)
    return params


def header():
    """Model include, temperature and corner parameters for a deck."""
    if "SIGNOFF_HEADER" in os.environ:
        return pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text()
    params = corner_params()
    model = MODELS / f"7nm_{params['process'].upper()}.pm"
    lines = [f"* {params['corner']}", f".include {model}", ".option seed=1",
             f".temp {params['temp']}", f".param vdd={params['vdd']}"]
    for key in ("cap_scale", "res_scale", "wire_scale", "offset_sigma"):
        lines.append(f".param {key}={params[key]}")
    return "\n".join(lines) + "\n"


def cells_netlist():
    """The leaf blocks, from signoff's netlist or from spice/.

    Outside signoff, the cells named in WENLIX_BEHAVIOURAL (comma-separated) come from
    spice/behavioural/ instead.
    """
    if "SIGNOFF_NETLIST" in os.environ:
        return pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    behavioural = {name.strip() for name in os.environ.get("WENLIX_BEHAVIOURAL", "").split(",")
                   if name.strip()}
    unknown = behavioural - set(CELLS)
    if unknown:
        raise ValueError("WENLIX_BEHAVIOURAL names no such cell: " + ", ".join(sorted(unknown)))
    return "\n".join((ROOT / "spice" / ("behavioural" if cell in behavioural else "")
                      / f"{cell}.sp").read_text() for cell in CELLS)


def workers(wanted):
    """How many ngspice runs a bench may start side by side.

    signoff gives each command bench one core, so under it a bench runs one deck at a time;
    outside it, make targets may use the free cores.
    """
    if "SIGNOFF_CORNER" in os.environ or "SIGNOFF_DIR" in os.environ:
        return 1
    return max(1, min(int(wanted), os.cpu_count() or 1))


def guarded(job, *args):
    """JOB(*ARGS) as a dict with ok True, or ok False with the error and a short trace, so
    that a worker's failure is printed by its bench and fails it rather than ending the pool."""
    try:
        return {"ok": True, **job(*args)}
    except Exception as error:  # every failure is returned, printed and fails the bench
        return {"ok": False, "error": f"{type(error).__name__}: {error}",
                "trace": traceback.format_exc(limit=3)}


def run_folder(name):
    """The signoff run folder, or NAME under WENLIX_RUNS (default build/runs) outside signoff."""
    runs = pathlib.Path(os.environ.get("WENLIX_RUNS", ROOT / "build" / "runs"))
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", runs / name))
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi {OSDI}\n")
    return folder


FATAL = re.compile(r"(^|\s)(error|aborted|timestep too small|"
                   r"simulation interrupted|no such vector|could not find|unknown)",
                   re.IGNORECASE)
BENIGN = re.compile(r"Warning: Model issue on line|warning from checkvalid", re.IGNORECASE)


def run(deck, folder, name="deck", timeout=3600):
    """Run one deck in batch mode; raise on any error line or a missing end of run.

    Returns the log and the CPU seconds of this ngspice process alone, read when it is reaped,
    so that decks run side by side from threads each count only their own time.
    """
    folder = pathlib.Path(folder)
    path = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    path.write_text(deck)
    process = subprocess.Popen(["ngspice", "-b", path.name, "-o", log.name], cwd=folder,
                               stdin=subprocess.DEVNULL, stdout=subprocess.DEVNULL,
                               stderr=subprocess.STDOUT)
    seconds, finished = reap(process, timeout)
    if not finished:
        raise SimulationError(f"{path}: ngspice ran past {timeout} s", seconds)
    text = log.read_text(errors="replace") if log.exists() else ""
    bad = [line for line in text.splitlines() if FATAL.search(line) and not BENIGN.search(line)]
    if not text or bad:
        raise SimulationError(f"{log}: " + ("; ".join(bad[:5]) if bad else "no log"), seconds)
    if "WENLIX END" not in text:
        raise SimulationError(f"{log}: the run did not reach its end marker", seconds)
    return text, seconds


def reap(process, timeout):
    """CPU seconds of PROCESS and whether it ended by itself before TIMEOUT wall seconds.

    A process still running at TIMEOUT is killed, and its CPU seconds still count.
    """
    deadline = time.monotonic() + timeout
    pause = 0.01
    while True:
        pid, _, usage = os.wait4(process.pid, os.WNOHANG)
        if pid:
            process.returncode = 0  # reaped here; Popen must not wait for it again
            return usage.ru_utime + usage.ru_stime, True
        if time.monotonic() > deadline:
            process.kill()
            _, _, usage = os.wait4(process.pid, 0)
            process.returncode = -9
            return usage.ru_utime + usage.ru_stime, False
        time.sleep(pause)
        pause = min(0.2, pause * 2)


# END STATE OF A RUN
# A run can start from an earlier run's end state. It starts from an operating point with
# every node held at its end voltage, not from uic, because the models' internal nodes take no
# initial condition: from 0 V they pulled vddr down by 16 mV in the first 70 ps. Nodes held by
# a source are left to it, as its level may have changed since.

def driven_nodes(lines):
    """Nodes held by a voltage source among the netlist LINES."""
    return {line.split()[1].lower() for part in lines for line in part.splitlines()
            if line[:1] in ("V", "v") and len(line.split()) > 2}


def initial_conditions(state, driven):
    nodes = [f"v({node})={volts:.9f}" for node, volts in state.items()
             if node.lower() not in driven and "#" not in node and node != "0"]
    return "\n".join(".ic " + " ".join(nodes[index:index + 16])
                     for index in range(0, len(nodes), 16))


def transient(tmax, stop, start="uic", state_data=None):
    """A tran to STOP with its step capped at TMAX; with STATE_DATA it also writes the end state.

    The end state is every node's voltage at STOP. A copy linearized at a time step of the
    whole run holds just its first and last points.
    """
    if not state_data:
        return f"set xtrtol=7\ntran {tmax:.4e} {stop:.6e} 0 {tmax:.4e} {start}"
    return "\n".join([
        f"set xtrtol=7\ntran {stop:.6e} {stop:.6e} 0 {tmax:.4e} {start}",
        "set wr_singlescale", "set wr_vecnames", "set numdgt=12",
        "linearize", f"wrdata {state_data} all", "setplot tran1"])


def control(analysis, vectors, data="out.txt"):
    """A control block that runs ANALYSIS, writes VECTORS at full precision and marks its end."""
    return "\n".join([
        ".control", analysis, "set wr_singlescale", "set wr_vecnames", "set numdgt=12",
        f"wrdata {data} " + " ".join(vectors), "echo WENLIX END", ".endc"])
