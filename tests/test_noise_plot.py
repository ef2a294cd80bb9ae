import importlib.util
import json
import pathlib

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent


def load_tool():
    spec = importlib.util.spec_from_file_location("plot_noise", ROOT / "tools" / "plot_noise.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def record(frequency_count=5):
    frequency = np.geomspace(1e4, 125e6, frequency_count).tolist()
    names = ("reference", "pulse_generator", "ring", "tracking")
    return {"generator": "benches/model.py", "run": "runs/model_x", "corner": "tt_0p70v_25c",
            "wire_scale": 1, "frequency_hz": frequency,
            "levels_dbc": {name: [-120.0] * 5 for name in names},
            "jitter_ps": {**{name: 0.1 for name in names}, "total": 0.2}}


def test_plot_from_a_record(tmp_path):
    tool = load_tool()
    source = tmp_path / "noise.json"
    source.write_text(json.dumps(record()))
    output = tmp_path / "noise.png"
    tool.plot(source, output)
    assert output.stat().st_size > 1000


def test_total_adds_in_power():
    tool = load_tool()
    total = tool.total_dbc({"a": [-120.0], "b": [-120.0]})
    assert total[0] == pytest.approx(-120 + 10 * np.log10(2), abs=1e-9)


@pytest.mark.parametrize("change", ["missing", "short", "text"])
def test_garbled_record_fails(tmp_path, change):
    tool = load_tool()
    data = record()
    if change == "missing":
        del data["levels_dbc"]["ring"]
    elif change == "short":
        data["levels_dbc"]["ring"] = [-120.0] * 4
    else:
        data["jitter_ps"]["total"] = "small"
    source = tmp_path / "noise.json"
    source.write_text(json.dumps(data))
    with pytest.raises(SystemExit):
        tool.plot(source, tmp_path / "noise.png")
