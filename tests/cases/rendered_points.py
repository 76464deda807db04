# Rendered point blocks

import sys
from pathlib import Path

from grazespan.kit import Kit, thresholds_from
from grazespan.ngspice import Bench, Point

CASES = Path(__file__).resolve().parent
TARGET = CASES / "rendered_points.sp"
TITLE = "* Rendered point blocks, written by tests/cases/rendered_points.py from ngspice.Bench; do not edit\n"

# Every threshold differs, so a swapped edge or threshold changes the text.
ATTRIBUTES = {"input_threshold_pct_rise": "40", "input_threshold_pct_fall": "60",
              "output_threshold_pct_rise": "45", "output_threshold_pct_fall": "55",
              "slew_lower_threshold_pct_rise": "10", "slew_lower_threshold_pct_fall": "20",
              "slew_upper_threshold_pct_rise": "90", "slew_upper_threshold_pct_fall": "70",
              "slew_derate_from_library": "0.5"}
BENCHES = [("sky130", "tt_025C_1v80", "nokit_nand3", "nand3_stage.spice", ["A", "B", "C"], ["Y"]),
           ("sg13g2", "typ_1p08V_m55C", "nokit_a21oi", "a21oi_stage.spice", ["A1", "A2", "B1"], ["Y"])]


def points(inputs):
    """Arc points of both edges and senses with their doublings, and one pin-capacitance point."""
    found = []
    for edge in ("rise", "fall"):
        for sense in ("negative_unate", "positive_unate"):
            found.append(Point(f"a{len(found)}", "arc", inputs[0], "Y", edge, 37.5e-12, 12.25e-15, sense,
                               {inputs[1]: True, inputs[2]: False}, 1.5e-9, len(found) % 3))
    found.append(Point(f"c{len(found)}", "pincap", inputs[1], "Y", "fall", 50e-12, 0.5e-15, "negative_unate",
                       {inputs[0]: True}, 2e-9))
    return found


def render():
    """The blocks at each corner, with and without a time step, then the arc points at two supplies and temperatures."""
    blocks = []
    thresholds = thresholds_from(ATTRIBUTES, "fixed")
    for kit_name, corner, cell, netlist, inputs, outputs in BENCHES:
        kit = Kit(kit_name)
        bench = Bench(kit, corner, cell, inputs, outputs, netlist=CASES / netlist, thresholds=thresholds)
        for point in points(inputs):
            blocks += [bench.block(point), bench.block(point, max_step=1e-12)]
        for vdd, temp in ((kit.corner(corner).vdd, -55.0), (0.65, 150.0)):
            blocks += [bench.block(point, vdd=vdd, temp=temp) for point in points(inputs) if point.kind == "arc"]
    return TITLE + "".join(block if block.endswith("\n") else block + "\n" for block in blocks)


# rewrite the expected text, from the project root, only after a deliberate change to the rendering
if __name__ == "__main__":
    TARGET.write_text(render())
    print(f"rendered_points: wrote {TARGET}", file=sys.stderr)
