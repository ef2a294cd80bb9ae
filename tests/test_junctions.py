import pytest

from wenlix import core, spice

JAREA = ".func jarea(n) {n*27n*50n}"
JPERIM = ".func jperim(n) {n*27n+100n}"


def junction_faults(text, prefix="N"):
    """Device lines of TEXT starting with PREFIX whose junctions are not those of their fins."""
    faults = []
    for line in text.splitlines():
        fields = line.partition("$")[0].split()
        if not fields or not fields[0].startswith(prefix):
            continue
        try:
            values = dict(field.split("=", 1) for field in fields[6:])
        except ValueError:
            faults.append(fields[0])
            continue
        fins = values.get("nfin")
        area, perimeter = f"{{jarea({fins})}}", f"{{jperim({fins})}}"
        if (fins is None or values.get("asej") != area or values.get("adej") != area
                or values.get("psej") != perimeter or values.get("pdej") != perimeter):
            faults.append(fields[0])
    return faults


def cell(name):
    return (spice.ROOT / "spice" / f"{name}.sp").read_text()


@pytest.mark.parametrize("name", ["pulse_generator", "ring_oscillator", "header_dac", "sense_flop",
                                  "feedback_divider", "post_divider", "output_buffer"])
def test_every_device_of_the_cell_carries_its_junctions(name):
    text = cell(name)
    functions = [line for line in text.splitlines() if line.startswith(".func")]
    assert functions == [JAREA, JPERIM]
    assert [line for line in text.splitlines() if line.startswith("N")]
    assert junction_faults(text) == []


def test_every_node_dummy_of_the_core_carries_its_junctions():
    text = cell("wenlix_core")
    assert JAREA in text.splitlines() and JPERIM in text.splitlines()
    assert len([line for line in text.splitlines() if line.startswith("Ndummy")]) == 18
    assert junction_faults(text, "Ndummy") == []


def test_junction_check_flags_a_bare_or_wrong_device():
    good = ("Nn_a out in vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} "
            "psej={jperim(2)} pdej={jperim(2)} $ note")
    bare = "Nn_b out in vss vss nmos_lvt l=20n nfin=2 $ note"
    wrong = good.replace("Nn_a", "Nn_c").replace("adej={jarea(2)}", "adej={jarea(3)}")
    garbled = "Nn_d out in vss vss nmos_lvt l=20n nfin=2 asej"
    text = "\n".join([good, bare, wrong, garbled, "* Nn_e a comment"])
    assert junction_faults(text) == ["Nn_b", "Nn_c", "Nn_d"]


def test_benches_take_the_core_dummies_with_their_functions():
    lines = core.node_dummies()
    assert JAREA in lines and JPERIM in lines
    dummies = [line for line in lines if line.startswith("Ndummy")]
    assert len(dummies) == 18
    assert all(" vss " not in f" {line} " for line in lines)
    assert junction_faults("\n".join(dummies), "Ndummy") == []
