import os

import numpy as np
import pytest

from wenlix import dac, mismatch, spice
from wenlix.measure import MeasurementError

UNIT = 1.1e-6  # one LSB


def ideal_devices():
    """Every four-high stack two LSB, the eight-high stack of bit 0 one LSB, the base 100 LSB."""
    on = {device: 2 * UNIT for device in dac.DEVICES}
    on["nbin0a"] = UNIT
    on["nbase"] = 100 * UNIT
    return on


# TRANSFER

def test_ideal_transfer_is_one_lsb_a_code():
    currents = dac.transfer(ideal_devices())
    assert currents[0] == pytest.approx(100 * UNIT)
    assert np.diff(currents) == pytest.approx(np.full(1023, UNIT))
    assert dac.dnl(currents) == pytest.approx(np.zeros(1023), abs=1e-12)
    assert dac.inl(currents) == pytest.approx(np.zeros(1024), abs=1e-9)


def test_groups_count_every_stack_once():
    assert [len(group) for group in dac.UNITS] == [32] * 15
    assert [len(group) for group in dac.BITS] == [1, 1, 2, 4, 8, 16]
    assert all(set(group) == {f"nu{unit}a"} for unit, group in enumerate(dac.UNITS))
    assert all(set(group) == {f"nbin{bit}a"} for bit, group in enumerate(dac.BITS))
    assert len(dac.DEVICES) == 22 and "nbase" in dac.DEVICES


def test_codes_pick_units_and_bits():
    on = {device: 0.0 for device in dac.DEVICES}
    on["nu0a"] = 1.0
    on["nbin0a"] = 10.0
    assert dac.code_current(on, 63) == 10.0
    assert dac.code_current(on, 64) == 32.0
    assert dac.code_current(on, 65) == 42.0
    on["nu14a"] = 100.0
    assert dac.code_current(on, 959) == 42.0
    assert dac.code_current(on, 960) == 3232.0
    for code in (-1, 1024):
        with pytest.raises(ValueError):
            dac.code_current(on, code)


def test_weak_unit_shows_at_its_boundary():
    on = ideal_devices()
    on["nu0a"] = 2 * UNIT * 62 / 64
    steps = dac.dnl(dac.transfer(on))
    lsb = 1021 / 1023
    assert steps[63] == pytest.approx(-1 / lsb - 1)
    assert np.argmin(steps) == 63
    assert steps[62] == pytest.approx(1 / lsb - 1)


def test_dnl_keeps_its_sign():
    currents = np.arange(10.0)
    currents[5:] += 1.0  # one step of two
    steps = dac.dnl(currents)
    assert steps[4] == pytest.approx(2 / (10 / 9) - 1)
    assert steps[3] == pytest.approx(1 / (10 / 9) - 1)
    levels = dac.inl(currents)
    assert levels[4] == pytest.approx(-0.4)
    assert levels[5] == pytest.approx(0.4)
    assert levels[-1] == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("currents", [np.arange(10.0)[::-1], np.full(10, 3.0), [1.0, 2.0],
                                      [1.0, np.nan, 3.0], np.ones((3, 3))])
def test_dnl_refuses_a_transfer_it_cannot_read(currents):
    with pytest.raises(MeasurementError):
        dac.dnl(currents)


def test_mismatch_lands_on_the_current_devices_only():
    text, count = mismatch.seeded(spice.cells_netlist(), 1, dac.carries_current)
    assert count == 15 * 128 + 4 * 31 + 8 + 1  # four-high stacks, bit 0 eight high, the base
    body = text[text.index(".subckt header_dac"):text.index(".ends header_dac")]
    for line in body.splitlines():
        if line.startswith(("Nu", "Nbin", "Nbase")):
            assert "delvtrand=" in line
            assert " m=" not in line
        elif line.startswith("N"):
            assert "delvtrand" not in line
    outside = text.replace(body, "")
    assert "delvtrand" not in outside


def test_seeded_groups_name_each_stack():
    text, _ = mismatch.seeded(spice.cells_netlist(), 1, dac.carries_current)
    units, bits, names = dac.groups(text)
    assert [len(set(group)) for group in units] == [32] * 15
    assert [len(set(group)) for group in bits] == [1, 1, 2, 4, 8, 16]
    assert units[3][:2] == ["nu3a_0", "nu3a_1"]
    assert len(names) == 15 * 32 + 32 + 1


# MULTIPLIER EXPANSION

CELL = """.subckt cell a b vdd
Nwide a b vdd vdd pmos_lvt l=60n nfin=1 m=3 $ three devices
Nlone b a vdd vdd pmos_lvt l=60n nfin=2
Nleft a a vdd vdd pmos_lvt l=60n nfin=1 M=2
.ends cell
"""


def every(cell, fields):
    return True


def test_multiplier_is_written_out_as_separate_devices():
    text, count = mismatch.seeded(CELL, 5, every)
    assert count == 6
    lines = [line for line in text.splitlines() if line.startswith("N")]
    assert [line.split()[0] for line in lines] == ["Nwide_0", "Nwide_1", "Nwide_2", "Nlone",
                                                   "Nleft_0", "Nleft_1"]
    for line in lines:
        assert " m=" not in line.lower()
    assert lines[1].endswith("$ three devices")
    assert lines[1].split()[1:8] == ["a", "b", "vdd", "vdd", "pmos_lvt", "l=60n", "nfin=1"]
    values = [float(line.partition("delvtrand=")[2].split()[0]) for line in lines]
    assert values == pytest.approx(np.random.default_rng(5).normal(0.0, 0.01, 6), rel=1e-6)
    assert len(set(values)) == 6


def test_multiplier_left_alone_where_not_chosen():
    text, count = mismatch.seeded(CELL, 5, lambda cell, fields: fields[0] == "Nlone")
    assert count == 1
    assert "Nwide a b vdd vdd pmos_lvt l=60n nfin=1 m=3 $ three devices" in text
    assert "Nleft a a vdd vdd pmos_lvt l=60n nfin=1 M=2" in text


def test_netlist_without_multipliers_draws_as_before():
    plain = CELL.replace(" m=3", "").replace(" M=2", "")
    text, count = mismatch.seeded(plain, 2, every)
    assert count == 3
    values = [float(line.partition("delvtrand=")[2].split()[0])
              for line in text.splitlines() if line.startswith("N")]
    assert values == pytest.approx(np.random.default_rng(2).normal(0.0, 0.01, 3), rel=1e-6)


@pytest.mark.parametrize("field", ["m=0", "m=2.5", "m={k}", "m=2 m=3"])
def test_multiplier_must_be_one_whole_count(field):
    cell = CELL.replace("m=3", field)
    with pytest.raises(ValueError):
        mismatch.seeded(cell, 1, every)


def test_copy_names_must_be_free():
    cell = CELL.replace("Nlone", "Nwide_1")
    with pytest.raises(ValueError):
        mismatch.seeded(cell, 1, every)


# SEEDED CHECK AT TYPICAL
# Seeds 1 to 20, as `make dnl` runs them (schematic, vddr held at 0.59 V).

@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    path = tmp_path_factory.mktemp("dac")
    (path / ".spiceinit").write_text(f"set num_threads=1\nosdi {spice.OSDI}\n")
    return path


@pytest.mark.parametrize("seed", range(1, 21))
def test_seeded_dac_is_monotonic_at_typical(folder, seed, monkeypatch):
    for key in [key for key in os.environ if key.startswith(("SIGNOFF_", "WENLIX_"))]:
        monkeypatch.delenv(key)
    monkeypatch.setenv("WENLIX_CORNER", "tt_0p70v_25c")
    result = dac.seeded(folder, seed)
    assert result["devices"] == 2053
    assert result["lsb_ua"] == pytest.approx(1.095, rel=0.02)
    assert result["dnl"].min() > -1


def test_code_current_leaves_array_inputs_alone():
    on = {device: np.full(3, 1.0) for device in dac.DEVICES}
    first = dac.code_current(on, 1023)
    again = dac.code_current(on, 1023)
    assert np.all(on["nbase"] == 1.0)
    assert np.all(first == again)
    assert first[0] == 15 * 32 + 32 + 1


# NETLIST

def functions(cell):
    text = (spice.ROOT / "spice" / f"{cell}.sp").read_text()
    return [line for line in text.splitlines() if line.startswith(".func")]


@pytest.mark.parametrize("cell, count", [("header_dac", 133), ("ring_oscillator", 334)])
def test_every_device_carries_its_junctions(cell, count):
    assert functions(cell) == functions("post_divider")
    text = (spice.ROOT / "spice" / f"{cell}.sp").read_text()
    devices = [line.partition("$")[0].split() for line in text.splitlines()
               if line.startswith("N")]
    assert len(devices) == count
    for fields in devices:
        values = dict(field.split("=", 1) for field in fields[6:])
        fins = values["nfin"]
        assert values["asej"] == values["adej"] == f"{{jarea({fins})}}", fields[0]
        assert values["psej"] == values["pdej"] == f"{{jperim({fins})}}", fields[0]


def test_nominal_dac_steps_evenly(tmp_path, monkeypatch):
    for key in [key for key in os.environ if key.startswith(("SIGNOFF_", "WENLIX_"))]:
        monkeypatch.delenv(key)
    (tmp_path / ".spiceinit").write_text(f"set num_threads=1\nosdi {spice.OSDI}\n")
    on = dac.device_currents(tmp_path, "nominal", spice.cells_netlist())
    assert np.abs(dac.dnl(dac.transfer(on))).max() < 0.02
