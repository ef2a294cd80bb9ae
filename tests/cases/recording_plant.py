import atexit
import json

from wenlix import model

CALLS = {"strobes": 0, "advances": [], "stopped_strobes": 0}


class Plant(model.Plant):
    """The model plant, recording how the harness drives it, written to plant_calls.json at exit."""

    def reference_edge(self, band, code, dac_enable, inject_en, width, ratio, post_sel):
        CALLS["strobes"] += 1
        return super().reference_edge(band, code, dac_enable, inject_en, width, ratio, post_sel)

    def advance(self, duration_s, band, code, dac_enable, ratio):
        CALLS["advances"].append(duration_s)
        return super().advance(duration_s, band, code, dac_enable, ratio)


@atexit.register
def write():
    with open("plant_calls.json", "w") as handle:
        json.dump(CALLS, handle)
