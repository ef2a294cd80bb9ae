import atexit
import json

from wenlix import model

STROBES = []


class Plant(model.Plant):
    """The model plant, recording each strobe's settings and flops, written to strobes.json at exit."""

    def reference_edge(self, band, code, dac_enable, inject_en, width, ratio, post_sel):
        sample, crossing = super().reference_edge(band, code, dac_enable, inject_en, width, ratio,
                                                  post_sel)
        STROBES.append({"code": code, "inject_en": inject_en, "sample": sample,
                        "crossing": crossing, "error_ps": self.phase_error_s * 1e12})
        return sample, crossing


@atexit.register
def write():
    with open("strobes.json", "w") as handle:
        json.dump(STROBES, handle)
