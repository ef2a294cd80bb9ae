import pytest

from wenlix import core, parallel, spice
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
