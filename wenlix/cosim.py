import pathlib
import re
import subprocess

from wenlix.spice import ROOT, SimulationError

# loop_logic.sv goes first so that its timescale also covers the integrator.
SOURCES = [ROOT / "rtl" / "cosim" / "loop_logic.sv", ROOT / "rtl" / "tracking_integrator.sv"]
INPUTS = ["ref", "sample", "rst_n", "enable"]  # din[0] upwards
OUTPUTS = ([f"therm{i}" for i in range(15)] + [f"bin{i}" for i in range(6)]
           + ["saturated_high", "saturated_low", "sample_copy"])  # dout[0] upwards
VVP = "loop_logic.vvp"

# d_cosim reports these and runs on with its outputs stuck, so spice.run passes them.
FAULT = re.compile(r"mismatched XSPICE/co-simulator|unable to open|cannot open|d_cosim failed|"
                   r"impossible delay|in the past|time reversal|queue overflow", re.IGNORECASE)


class CompileError(RuntimeError):
    pass


HALF_LSB = 2048  # the integrator's fraction is 12 bits


def compile(folder, preset_code=512, gain_shift=0, sample_raises_code=1, acquire_cycles=8,
            preset_fraction=HALF_LSB, entry_cycles=0):
    """Build FOLDER/loop_logic.vvp with the given parameters; raise on any compiler message."""
    if (not 0 <= preset_code <= 1023 or not 0 <= gain_shift <= 7
            or sample_raises_code not in (0, 1) or not 0 <= acquire_cycles <= 255
            or not 0 <= preset_fraction <= 4095 or not 0 <= entry_cycles <= 255
            or (entry_cycles and preset_code < 1)):
        raise ValueError(f"loop_logic parameters out of range: {preset_code}, {gain_shift}, "
                         f"{sample_raises_code}, {acquire_cycles}, {preset_fraction}, "
                         f"{entry_cycles}")
    target = pathlib.Path(folder) / VVP
    target.unlink(missing_ok=True)
    command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", "loop_logic",
               f"-Ploop_logic.PRESET_CODE={preset_code}",
               f"-Ploop_logic.GAIN_SHIFT={gain_shift}",
               f"-Ploop_logic.SAMPLE_RAISES_CODE={sample_raises_code}",
               f"-Ploop_logic.ACQUIRE_CYCLES={acquire_cycles}",
               f"-Ploop_logic.PRESET_FRACTION={preset_fraction}",
               f"-Ploop_logic.ENTRY_CYCLES={entry_cycles}",
               "-o", str(target)] + [str(source) for source in SOURCES]
    result = subprocess.run(command, capture_output=True, text=True, check=False,
                            stdin=subprocess.DEVNULL)
    message = (result.stdout + result.stderr).strip()
    if result.returncode or message or not target.exists():
        raise CompileError(f"iverilog exit {result.returncode}: {message or 'no output file'}")
    return target


def netlist(vvp=VVP, delay=10e-12):
    """SPICE lines for the bridges and the d_cosim instance, as a string.

    The analog nodes ref, sample, rst_n and enable feed the logic, and the DAC
    nodes therm0..therm14 and bin0..bin5 are driven from 0 to {vdd}. The other
    outputs stay digital (logic_saturated_high, logic_saturated_low,
    logic_sample_copy). DELAY is the logic's clock-to-output time in seconds.
    """
    digital_in = ["logic_" + name for name in INPUTS]
    digital_out = ["logic_" + name for name in OUTPUTS]

    # The shim maps the first node of each vector to the port's top bit.
    cosim_in = " ".join(reversed(digital_in))
    cosim_out = " ".join(reversed(digital_out))

    return "\n".join([
        "* LOGIC INPUTS",
        # One threshold for both levels: a gap between them makes the bridge emit
        # an unknown state, and 0-x-1 is two rising edges for the Verilog clock.
        f"Alogic_in [{' '.join(INPUTS)}] [{' '.join(digital_in)}] logic_in",
        ".model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} "
        "rise_delay=1e-12 fall_delay=1e-12",
        "* LOGIC",
        f"Alogic [{cosim_in}] [{cosim_out}] logic_cosim",
        f'.model logic_cosim d_cosim simulation="ivlng" sim_args=["{vvp}"] delay={delay:g}',
        "* DAC OUTPUTS",
        f"Alogic_therm [{' '.join(digital_out[:15])}] [{' '.join(OUTPUTS[:15])}] logic_out",
        f"Alogic_bin [{' '.join(digital_out[15:21])}] [{' '.join(OUTPUTS[15:21])}] logic_out",
        ".model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} "
        "t_rise=10e-12 t_fall=10e-12",
    ]) + "\n"


def check_log(text):
    """Raise on a co-simulation fault in an ngspice log that spice.run accepted."""
    bad = [line.strip() for line in text.splitlines() if FAULT.search(line)]
    if bad:
        raise SimulationError("d_cosim: " + "; ".join(bad[:5]))
