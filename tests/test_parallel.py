import pathlib

import numpy as np
import pytest

from wenlix import core, cosim, measure, parallel, spice
from wenlix.flop_lock import PLANTED_FLOP, planted_cells

CELL = """.subckt stage a y vdd vss
.func jarea(n) {n*27n*50n}
Np1 y a vdd vdd pmos_lvt l=40n nfin=24 asej={jarea(24)} $ six copies
Np2 y a vdd vdd pmos_lvt l=40n nfin=24 asej={jarea(24)}
Np3 y a vdd vdd pmos_lvt l=40n nfin=24 asej={jarea(24)}
Nn1 y a vss vss nmos_lvt l=40n nfin=16 asej={jarea(16)}
Nn2 y a vss vss nmos_lvt l=40n nfin=16 asej={jarea(16)}
Cw_y y vss {0.15f*wire_scale*cap_scale}
.ends
"""


def devices(text):
    return [line for line in text.splitlines() if line[:1] in "Nn"]


def test_identical_copies_become_one_device_with_m():
    text, count = parallel.merged(CELL)
    assert count == {"before": 5, "after": 2}
    assert devices(text) == [
        "Np1 y a vdd vdd pmos_lvt l=40n nfin=24 asej={jarea(24)} m=3 $ six copies",
        "Nn1 y a vss vss nmos_lvt l=40n nfin=16 asej={jarea(16)} m=2"]
    assert "Cw_y y vss" in text and ".func jarea" in text


@pytest.mark.parametrize("changed", ["Np2 y a vdd vdd pmos_lvt l=40n nfin=12 asej={jarea(24)}",
                                     "Np2 y b vdd vdd pmos_lvt l=40n nfin=24 asej={jarea(24)}",
                                     "Np2 y a vdd vdd pmos_lvt l=20n nfin=24 asej={jarea(24)}",
                                     "Np2 y a vdd vdd pmos_lvt l=40n nfin=24 asej={jarea(12)}",
                                     "Np2 y a vdd vdd pmos_lvt l=40n nfin=24",
                                     "Np2 y a vdd vdd nmos_lvt l=40n nfin=24 asej={jarea(24)}"])
def test_unequal_device_stays_apart(changed):
    text, count = parallel.merged(CELL.replace(
        "Np2 y a vdd vdd pmos_lvt l=40n nfin=24 asej={jarea(24)}", changed))
    assert count["after"] == 3
    assert changed in devices(text)
    assert "Np1 y a vdd vdd pmos_lvt l=40n nfin=24 asej={jarea(24)} m=2 $ six copies" in text


def test_delvtrand_device_stays_apart_even_when_alike():
    shifted = CELL.replace("Np2 y a vdd vdd pmos_lvt l=40n nfin=24 asej={jarea(24)}",
                           "Np2 y a vdd vdd pmos_lvt l=40n nfin=24 asej={jarea(24)} "
                           "delvtrand=0.01")
    shifted = shifted.replace("Np3 y a vdd vdd pmos_lvt l=40n nfin=24 asej={jarea(24)}",
                              "Np3 y a vdd vdd pmos_lvt l=40n nfin=24 asej={jarea(24)} "
                              "delvtrand=0.01")
    text, count = parallel.merged(shifted)
    assert count["after"] == 4
    assert sum("delvtrand=0.01" in line for line in devices(text)) == 2
    assert not any("m=" in line for line in devices(text) if line.startswith("Np"))


def test_own_multiplier_continuation_and_other_cells_stay_apart():
    text = CELL.replace("Nn2 y a vss vss nmos_lvt l=40n nfin=16 asej={jarea(16)}",
                        "Nn2 y a vss vss nmos_lvt l=40n nfin=16 asej={jarea(16)} m=2")
    assert parallel.merged(text)[1]["after"] == 3
    text = CELL.replace("Nn2 y a vss vss nmos_lvt l=40n nfin=16",
                        "Nn2 y a vss vss nmos_lvt l=40n\n+ nfin=16")
    assert parallel.merged(text)[1]["after"] == 3
    other = CELL.replace(".subckt stage", ".subckt other")
    assert parallel.merged(CELL + other)[1]["after"] == 4
    top = "Nload y a 0 0 nmos_lvt l=20n nfin=2\nNload2 y a 0 0 nmos_lvt l=20n nfin=2\n"
    assert parallel.merged(top)[1]["after"] == 2


def test_fins_conserved_over_the_cells_and_core():
    text = spice.cells_netlist() + "\n" + core.core_netlist()
    merged, count = parallel.merged(text)
    assert parallel.fins(merged) == parallel.fins(text)
    assert count["after"] < count["before"] - 100
    stage = ("ring_oscillator", ("ring1", "ring0", "vddr", "vddr", "pmos_lvt"))
    assert parallel.fins(text)[stage] == 144
    assert parallel.fins(CELL)[("stage", ("y", "a", "vdd", "vdd", "pmos_lvt"))] == 72
    assert parallel.fins(parallel.merged(CELL)[0]) == parallel.fins(CELL)


def test_planted_flop_keeps_its_shifted_devices():
    cells = spice.cells_netlist()
    shifts = {"Np_inp1": 0.004, "Np_inp2": 0.004, "Np_latch3_l": -0.002}
    text = planted_cells(cells, shifts)
    merged, _ = parallel.merged(text)
    assert parallel.fins(merged) == parallel.fins(text)
    planted = merged[merged.index(f".subckt {PLANTED_FLOP} "):]
    planted = planted[:planted.index(".ends")]
    inputs = [line for line in devices(planted) if line.startswith("Np_in")]
    assert sum("delvtrand=0.004" in line for line in inputs) == 2
    assert [line.split("$")[0].split()[-1] for line in inputs if "delvtrand" not in line] \
        == ["m=16", "m=18"]
    latches = [line for line in devices(planted) if line.startswith("Np_latch")]
    assert any("delvtrand=-0.002" in line for line in latches)
    assert sorted(line.split()[-1] for line in latches if "delvtrand" not in line) \
        == ["m=5", "m=6"]


def test_apart_leaves_the_text(monkeypatch):
    monkeypatch.setenv(parallel.APART, "1")
    assert parallel.for_deck(CELL) == CELL
    monkeypatch.delenv(parallel.APART)
    assert "m=3" in parallel.for_deck(CELL)


# OFF BAND UNITS

def ring_cells():
    return spice.cells_netlist() + "\n" + core.core_netlist()


def ring_lines(text):
    ring = text[text.index(f".subckt {parallel.RING} "):]
    return ring[:ring.index(".ends")].splitlines()


def switch_fins(text, prefix):
    return {line.split()[0]: int(line.split("nfin=")[1].split()[0])
            for line in ring_lines(text) if line.startswith(prefix)}


def test_off_units_run_as_one_device_a_node_with_their_fins_added():
    text = ring_cells()
    merged, count = parallel.off_units_merged(text, 4)
    assert count == {"before": 334, "after": 214}
    written = switch_fins(text, "Nb0_")
    assert switch_fins(merged, "Nb0_") == {**{f"Nb0_{unit}": written[f"Nb0_{unit}"]
                                              for unit in range(1, 5)},
                                           "Nb0_5": sum(written[f"Nb0_{unit}"]
                                                        for unit in range(5, 16))}
    assert switch_fins(merged, "Nb0_")["Nb0_5"] == 175
    assert switch_fins(merged, "Ntiep2_")["Ntiep2_5"] == 11
    lines = ring_lines(merged)
    pmos = next(line for line in lines if line.startswith("Nbp1_5 "))
    assert pmos.split()[1:6] == ["ring1", "unit5_b", "cp1_5", "vddr", "pmos_lvt"]
    assert pmos.count("jperim(") == 22 and "psej={jperim(14)+jperim(13)+" in pmos
    nodes = {node for line in lines if line[:1] in "NC" for node in line.split("$")[0].split()[1:]}
    for unit in range(6, 16):
        assert not {f"unit{unit}", f"unit{unit}_b", f"cb0_{unit}", f"cp2_{unit}"} & nodes
    assert {"unit5", "unit5_b", "cb0_5", "cp2_5", "unit6_up"} <= nodes
    assert next(line for line in lines if line.startswith("Cb2_15 ")).split()[1] == "cb2_5"
    on = [line for line in ring_lines(text) if line.startswith(("Nb0_4 ", "Nbp2_1 "))]
    assert all(line in lines for line in on)


def test_band_sets_which_units_merge():
    text = ring_cells()
    low, _ = parallel.off_units_merged(text, 1)
    high, _ = parallel.off_units_merged(text, 9)
    assert sorted(switch_fins(low, "Nb0_")) == ["Nb0_1", "Nb0_2"]
    assert sorted(switch_fins(high, "Nb0_"), key=lambda name: int(name[4:])) \
        == [f"Nb0_{unit}" for unit in range(1, 11)]
    assert parallel.off_units_merged(text, 15)[0].splitlines() == text.splitlines()
    last, count = parallel.off_units_merged(text, 14)
    assert count == {"before": 334, "after": 334}
    assert switch_fins(last, "Nb0_") == switch_fins(text, "Nb0_")


@pytest.mark.parametrize("band", [-1, 16])
def test_band_out_of_range_fails(band):
    with pytest.raises(ValueError):
        parallel.off_units_merged(ring_cells(), band)


def test_off_units_need_the_ring_and_alike_devices():
    with pytest.raises(ValueError):
        parallel.off_units_merged(CELL, 4)
    text = ring_cells()
    line = next(line for line in text.splitlines() if line.startswith("Nb1_9 "))
    with pytest.raises(ValueError):
        parallel.off_units_merged(text.replace(line, line.replace("l=20n", "l=40n")), 4)


def test_apart_keeps_the_off_units(monkeypatch):
    monkeypatch.setenv(parallel.APART, "1")
    assert parallel.for_deck(ring_cells(), 4) == ring_cells()
    monkeypatch.delenv(parallel.APART)
    assert "nfin=175" in parallel.for_deck(ring_cells(), 4)


def test_static_band_reads_the_band_pins():
    assert core.static_band(core.control_sources(4)) == 4
    assert core.static_band(core.control_sources(1)) == 1
    assert core.static_band(core.control_sources(8)) == 8
    stepped = core.steps("band2", [(0.0, 1), (1e-9, 0)])
    lines = core.control_sources(4).splitlines()
    assert core.static_band("\n".join(lines[:2] + [stepped] + lines[3:])) is None
    assert core.static_band("\n".join(lines[:3] + lines[4:])) is None
    with pytest.raises(ValueError):
        core.static_band("\n".join(lines + [lines[0]]))


def test_deck_merges_off_units_only_under_a_static_band():
    state = {"xcore.xring.cb0_15": 0.0, "xcore.xring.cb0_5": 0.001, "xcore.vddr": 0.6}
    held = core.deck("held", core.control_sources(4), 1e-9, ["v(xcore.ring0)"], 100,
                     state=state)
    assert "nfin=175" in held and "v(xcore.xring.cb0_15)" not in held
    assert "v(xcore.xring.cb0_5)=0.001" in held
    moved = core.deck("moved", core.steps("band0", [(0.0, 0), (1e-9, 1)]) + "\n"
                      + "\n".join(core.control_sources(4).splitlines()[1:]), 1e-9,
                      ["v(xcore.ring0)"], 100, state=state)
    assert "nfin=175" not in moved and "v(xcore.xring.cb0_15)=0" in moved


# DAC UNITS HELD ALIKE

def dac_lines(text):
    dac = text[text.index(f".subckt {parallel.DAC} "):]
    return [line for line in dac[:dac.index(".ends")].splitlines() if line[:1] and line[0] in "NC"]


def test_alike_dac_units_run_as_one_with_their_multipliers_added():
    text = ring_cells()
    merged, count = parallel.dac_units_merged(text, [range(0, 7), range(8, 15)])
    assert count == {"before": 133, "after": 61}
    lines = {line.split()[0]: line.split("$")[0].split() for line in dac_lines(merged)}
    assert lines["Nu0a"][1:4] == ["vddr", "gt0", "su0_1"] and lines["Nu0a"][-1] == "m=224"
    assert lines["Nu8d"][1:3] == ["su8_3", "gt8"] and lines["Nu8d"][-1] == "m=224"
    assert lines["Nu7b"][-1] == "m=32"
    assert lines["Ndp_t0"][1:3] == ["gt0", "therm0"] and lines["Ndp_t0"][-1] == "m=7"
    assert lines["Ndn_t8"][-1] == "m=7" and "m=" not in " ".join(lines["Ndp_t7"])
    assert not any(name.startswith(("Nu3", "Nu9", "Ndp_t3", "Ndn_t14")) for name in lines)
    assert lines["Cw_gt5"][1] == "gt0" and lines["Cw_su12_2"][1] == "su8_2"
    assert dac_lines(parallel.dac_units_merged(text, [])[0]) == dac_lines(text)


def test_dac_units_merge_only_in_disjoint_groups_of_the_header():
    with pytest.raises(ValueError):
        parallel.dac_units_merged(ring_cells(), [[0, 1, 2], [2, 3]])
    with pytest.raises(ValueError):
        parallel.dac_units_merged(ring_cells(), [[13, 14, 15]])
    with pytest.raises(ValueError):
        parallel.dac_units_merged(CELL, [[0, 1]])


def test_code_span_keeps_the_units_whose_bits_move():
    assert core.code_span_groups(479, 543) == [list(range(0, 7)), list(range(8, 15))]
    assert core.code_span_groups(756, 820) == [list(range(0, 11)), [12, 13, 14]]
    assert core.code_span_groups(0, 40) == [[], list(range(0, 15))]
    assert core.code_span_groups(960, 1023) == [list(range(0, 15)), []]
    held = "\n".join(core.static(node, level)
                     for node, level in zip(core.THERM + core.BINARY, core.code_bits(496)))
    assert core.static_dac_groups(held) == [list(range(0, 7)), list(range(7, 15))]
    moved = held.replace(core.static("therm7", 0), core.steps("therm7", [(0.0, 0), (1e-9, 1)]))
    assert core.static_dac_groups(moved) == [list(range(0, 7)), list(range(8, 15))]
    flat = held.replace(core.static("therm2", 1), core.steps("therm2", [(0.0, 1), (1e-9, 1)]))
    assert core.static_dac_groups(flat) == core.static_dac_groups(held)


def test_a_code_outside_the_span_fails():
    core.check_code_span([479.2, 511.0, 543.4], 479, 543)
    for codes in ([478.4, 511.0], [511.0, 543.6], [600.0]):
        with pytest.raises(measure.MeasurementError):
            core.check_code_span(codes, 479, 543)


def test_loop_deck_runs_the_span_alike_and_checks_the_codes(monkeypatch):
    decks = []
    codes = {"time": np.array([0.0, 6e-9]), "code": np.array([511.0, 511.0])}
    monkeypatch.setattr(spice, "run", lambda text, folder, name, timeout: decks.append(text)
                        or ("", 1.0))
    monkeypatch.setattr(cosim, "compile", lambda *args, **kwargs: None)
    monkeypatch.setattr(cosim, "check_log", lambda log: None)
    monkeypatch.setattr(cosim, "netlist", lambda: "* logic")
    monkeypatch.setattr(measure, "read_waves", lambda path: codes)
    core.run_loop(pathlib.Path("folder"), 4, 511, [1e-9], 6e-9, 100, True)
    assert "m=224" in decks[0] and "nfin=175" in decks[0]
    codes["code"] = np.array([511.0, 545.0])
    with pytest.raises(measure.MeasurementError):
        core.run_loop(pathlib.Path("folder"), 4, 511, [1e-9], 6e-9, 100, True)
