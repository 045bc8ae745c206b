"""The ctle cell as drawn: the core's placement and, once drawn, the boost DAC's, from the one drawing toolkit."""
import json
from pathlib import Path

from busora.layout import core, draw
from busora.layout.core import area_um2, bounding_box, branch_currents

PORTS = ["vdd", "vss", "inp", "inn", "outp", "outn", "ibias", "vctl"]

__all__ = ["PORTS", "area_um2", "bounding_box", "branch_currents", "build"]


def build(devices, currents, out_dir):
    out_dir = Path(out_dir)
    script = core.draw(devices, currents)
    gds = draw.run_magic([("ctle", script)], "ctle", out_dir)
    record = {"cell": "ctle", "pair_box_um": script.pair_box, "box_um": script.box, "currents": currents,
              "derating": draw.DERATING, "margin": draw.MARGIN, "rated": script.rated}
    (out_dir / "layout.json").write_text(json.dumps(record, indent=1) + "\n")
    return gds["ctle"]
