import numpy as np

from wenlix import core, measure, spice, tuning

CODES = [0, 256, 512, 768, 1023]
BAND = 4                 # the typical loop point's band
FASTEST = 10e9           # above band 4's top code at every corner
STEPS_PER_CYCLE = 40
FIRST_DWELL = 3.2e-9     # the units' capacitors charge from 0 V at the start
CODE_DWELL = 2.4e-9
MEASURE_TIME = 0.8e-9    # the end of each dwell, after the header has settled


# RING LEVELS
# One chained run of the ring and header with both flops and the node dummies, band 4, every
# code of CODES. With the strobe held high the track switches stay open, so each hold node
# leaves its ring node and the ring runs faster.

def ring_segments():
    segments = []
    for index, code in enumerate(CODES):
        dwell = FIRST_DWELL if index == 0 else CODE_DWELL
        segments.append({"band": BAND, "code": code, "estimate": FASTEST, "dwell": dwell,
                         "settle_periods": (dwell - MEASURE_TIME) * FASTEST})
    return segments


def ring_levels(folder, strobe_high):
    """vddr, its drift over the window and the ring period at every code of CODES."""
    segments = ring_segments()
    name = "ring_" + ("open" if strobe_high else "closed")
    waves, starts, seconds = tuning.run(folder, name, segments, FASTEST, STEPS_PER_CYCLE,
                                        strobe_high=strobe_high)
    found = tuning.read_settings(waves, starts, segments)
    return {code: {"vddr": found[(BAND, code)]["vddr"], "drift": found[(BAND, code)]["drift"],
                   "period": 1 / found[(BAND, code)]["hz"]} for code in CODES}, seconds


# FLOP DECK
# The flop as the core places it: strobed by the pulse generator at width 3 from a reference
# with 15 ps edges through 1 kOhm, with the other flop's clock inverter and the node dummies
# on the strobe, and its inputs driven through 2 kOhm and 10 fF at a quarter of vddr. Each
# input is stepped 0.6 ns before its strobe. Every small input follows a large decision of
# the opposite sign and, separately, of the same sign. A 2 ps step cap is kept because larger
# caps stopped the run at the reference's edges (time step too small). abstol is 10 pA,
# because at 1 pA the flop on vdd fell to 0.25 ps steps through every low reference phase at
# some vddr levels and a deck took ten times as long.

PERIOD = 1e-9
FIRST_STROBE = 1e-9      # the reference's first rising edge
STEP_LEAD = 0.6e-9
LARGE = 20e-3
MAGNITUDES = [2e-3, 0.5e-3, 0.1e-3, 0.05e-3]
WARM_UP = [LARGE, -LARGE]
RESOLUTION_INPUT = 0.1e-3
KICK_WINDOW = 300e-12
TMAX = 2e-12


def events():
    """Input differences, one a strobe: warm-up, then every magnitude after both priors."""
    sequence = list(WARM_UP)
    for magnitude in MAGNITUDES:
        sequence += [LARGE, -magnitude, -LARGE, magnitude, -LARGE, -magnitude, LARGE, magnitude]
    return sequence


def input_pwl(differences, common, sign):
    points = [(0.0, common + sign * differences[0] / 2)]
    for index, difference in enumerate(differences[1:], start=1):
        step = FIRST_STROBE + index * PERIOD - STEP_LEAD
        points.append((step, points[-1][1]))
        points.append((step + 15e-12, common + sign * difference / 2))
    return "pwl(" + " ".join(f"{time:.6e} {level:.7f}" for time, level in points) + ")"


def flop_deck(vddr, differences, data="flop_waves.txt"):
    common = vddr / 4
    stop = FIRST_STROBE + len(differences) * PERIOD
    dummies = [line.replace(" ring0 ", " quiet0 ").replace(" ring1 ", " quiet1 ")
               .replace(" ring2 ", " quiet2 ") for line in core.node_dummies()]
    lines = [
        "* sense_flop block check",
        spice.header(),
        spice.cells_netlist(),
        "Vdd vdd 0 {vdd}",
        "Vss vss 0 0",
        f"Vddr vddr 0 {vddr:.5f}",
        "Vinject_en inject_en 0 {vdd}",
        "Vwidth0 width0 0 {vdd}",
        "Vwidth1 width1 0 {vdd}",
        "",
        "* REFERENCE",
        f"Vref ref_src 0 pulse(0 {{vdd}} {FIRST_STROBE - 15e-12:.4e} 15p 15p "
        f"{PERIOD / 2 - 15e-12:.4e} {PERIOD:.4e})",
        "Rref ref_src ref {1k*res_scale}",
        "Xpulse ref inject_en width0 width1 inject strobe vdd vss pulse_generator",
        "Ninject_switch vss inject vss vss nmos_lvt l=20n nfin=36 $ the injection switch's gate",
        "",
        "* OTHER READERS OF THE STROBE",
        "Vquiet0 quiet0 0 {0.25*" + f"{vddr:.5f}" + "+5m}",
        "Vquiet1 quiet1 0 {0.25*" + f"{vddr:.5f}" + "}",
        "Vquiet2 quiet2 0 {0.25*" + f"{vddr:.5f}" + "-5m}",
        "Nother_clock_n other_strobe_b strobe vss vss nmos_lvt l=20n nfin=12 $ the other flop's clock inverter",
        "Nother_clock_p other_strobe_b strobe vdd vdd pmos_lvt l=20n nfin=6 $ the other flop's clock inverter",
        *dummies,
        "",
        "* INPUTS",
        f"Vinp inp_src 0 {input_pwl(differences, common, 1)}",
        f"Vinn inn_src 0 {input_pwl(differences, common, -1)}",
        "Rinp inp_src inp {2k*res_scale}",
        "Rinn inn_src inn {2k*res_scale}",
        "Cinp inp vss {10f*cap_scale}",
        "Cinn inn vss {10f*cap_scale}",
        "",
        "* DEVICE UNDER TEST",
        "Xflop strobe inp inn sample sample_b vddr vdd vss sense_flop",
        "Nn_sample sample_in sample vss vss nmos_lvt l=20n nfin=2",
        "Np_sample sample_in sample vdd vdd pmos_lvt l=20n nfin=2",
        "Nn_sample_b sample_b_in sample_b vss vss nmos_lvt l=20n nfin=2",
        "Np_sample_b sample_b_in sample_b vdd vdd pmos_lvt l=20n nfin=2",
        "",
        "* WIRE LOADS",
        *[f"Cw_{net} {net} vss {{0.15f*wire_scale*cap_scale}}"
          for net in ("ref", "strobe", "inject", "inp", "inn", "sample", "sample_b",
                      "sample_in", "sample_b_in", "other_strobe_b")],
        ".options method=trap abstol=1e-11",
        spice.control(f"set xtrtol=7\ntran {TMAX:.3e} {stop:.6e} 0 {TMAX:.3e}",
                      ["v(ref)", "v(strobe)", "v(inp)", "v(inn)", "v(inp_src)", "v(inn_src)",
                       "v(sample)", "v(sample_b)", "v(xflop.out_l)", "v(xflop.out_r)",
                       "v(xflop.hold_l)", "v(xflop.hold_r)", "v(xflop.track)"], data),
        ".end", ""]
    return "\n".join(lines)


# MEASUREMENT

def strobe_edges(time, strobe, half):
    """Rising and falling strobe crossings of HALF, paired; a strobe that never falls fails."""
    rises = measure.crossings(time, strobe, half, "rise")
    falls = measure.crossings(time, strobe, half, "fall")
    pairs = []
    for rise in rises:
        later = falls[falls > rise]
        if later.size == 0:
            raise measure.MeasurementError(f"the strobe that rose at {rise:.4e} s never fell")
        pairs.append((rise, later[0]))
    return pairs


def decisions(waves, differences, vdd):
    """One record a strobe: input, decision and the figures read around it.

    A decision is sample's level just before the next strobe, high when inp was above inn.
    """
    time = waves["time"]
    half = vdd / 2
    pairs = strobe_edges(time, waves["strobe"], half)
    if len(pairs) != len(differences):
        raise measure.MeasurementError(
            f"{len(pairs)} strobes for {len(differences)} inputs")
    sample = waves["sample"] - waves["sample_b"]
    flips = np.sort(np.concatenate([measure.crossings(time, sample, 0.0, edge)
                                    for edge in ("rise", "fall")]))
    track = waves["xflop.track"]
    track_falls = measure.crossings(time, track, half, "fall")
    track_rises = measure.crossings(time, track, half, "rise")
    records = []
    for index, ((rise, fall), difference) in enumerate(zip(pairs, differences)):
        before = rise - 10e-12
        after = rise + PERIOD - STEP_LEAD - 20e-12
        if after > time[-1]:
            after = time[-1]
        high = np.interp(after, time, sample) > 0
        window = (time >= rise) & (time <= rise + KICK_WINDOW)
        rest = [np.interp(before, time, waves[node]) for node in ("inp", "inn")]
        kick = max(float(np.max(np.abs(waves[node][window] - level)))
                   for node, level in zip(("inp", "inn"), rest))
        settle = max(abs(np.interp(before, time, waves[node])
                         - np.interp(before, time, waves[node + "_src"]))
                     for node in ("inp", "inn"))
        hold = max(abs(np.interp(before, time, waves["xflop.hold_" + side])
                       - np.interp(before, time, waves[node]))
                   for side, node in (("l", "inp"), ("r", "inn")))
        moved = flips[(flips > rise) & (flips < after)]
        opens = track_falls[(track_falls > rise - 50e-12) & (track_falls < after)]
        closes = track_rises[(track_rises > rise - 50e-12) & (track_rises < after)]
        if opens.size != 1 or closes.size != 1 or closes[0] < opens[0]:
            raise measure.MeasurementError(f"the track switches did not open and close once "
                                           f"at the strobe of {rise:.4e} s")
        records.append({
            "difference": difference, "high": bool(high),
            "previous": records[-1]["high"] if records else None,
            "right": bool(high) == (difference > 0),
            "latch": float(abs(np.interp(fall, time, waves["xflop.out_l"])
                               - np.interp(fall, time, waves["xflop.out_r"]))),
            "clock_to_sample": float(moved[0] - rise) if moved.size else None,
            "kick": kick, "settle": settle, "hold": hold, "open": float(closes[0] - opens[0])})
    return records


def band(records, warm_up=len(WARM_UP)):
    """The largest input magnitude whose decision was wrong, 0 when none was.

    A small input after a large one of the opposite sign that keeps the previous decision is
    the band the review named; one after the same sign that comes out wrong is an offset or a
    decision that follows neither, and counts too. A wrong large decision gives LARGE.
    """
    wrong = [abs(record["difference"]) for record in records[warm_up:] if not record["right"]]
    return max(wrong, default=0.0)


def summary(records, warm_up=len(WARM_UP)):
    measured = records[warm_up:]
    if not measured:
        raise measure.MeasurementError("no measured strobes")
    small = [record for record in measured
             if abs(abs(record["difference"]) - RESOLUTION_INPUT) < 1e-9]
    if not small:
        raise measure.MeasurementError("no strobe at the resolution input")
    large = [record["clock_to_sample"] for record in measured
             if abs(record["difference"]) == LARGE and record["clock_to_sample"] is not None]
    return {
        "band_mv": band(records, warm_up) * 1e3,
        "wrong": sum(not record["right"] for record in measured),
        "followed_previous": sum(not record["right"] and record["high"] == record["previous"]
                                 for record in measured),
        "resolution_mv": min(record["latch"] for record in small) * 1e3,
        "clock_to_sample_ps": max(large) * 1e12 if large else float("nan"),
        "kick_mv": max(record["kick"] for record in measured) * 1e3,
        "switches_open_ps": max(record["open"] for record in measured) * 1e12,
        "input_settle_uv": max(record["settle"] for record in measured) * 1e6,
        "hold_settle_uv": max(record["hold"] for record in measured) * 1e6}


def run_flop(folder, vddr, vdd):
    differences = events()
    name = f"flop_{vddr * 1e3:.1f}mv"
    data = name + "_waves.txt"
    _, seconds = spice.run(flop_deck(vddr, differences, data), folder, name)
    records = decisions(measure.read_waves(folder / data), differences, vdd)
    return summary(records), seconds
