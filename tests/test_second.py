# Second simulations

import pytest

from grazespan.kit import Kit
from grazespan.ngspice import Bench, Point, run
from grazespan.sweep import Cell, load_probe, settle_rule


def test_pin_capacitance_of_hand_capacitor(tmp_path):
    kit = Kit("sg13g2")
    netlist = tmp_path / "hand.sp"
    netlist.write_text(".subckt sg13g2_inv_4 Y A VDD VSS\nc1 A VSS 10f\nr1 Y VSS 1k\n.ends\n")
    bench = Bench(kit, "typ_1p20V_25C", "sg13g2_inv_4", ["A"], ["Y"], netlist=netlist)
    points = [Point(f"c{n}", "pincap", "A", "Y", edge, 50e-12, 1e-15, "negative_unate", {}, 0.5e-9)
              for n, edge in enumerate(("rise", "fall"))]
    print("simulating a 10 fF capacitor on the pin-capacitance bench")
    results = run(bench, points, tmp_path / "run", "hand capacitor")
    for value in results.values():
        assert value == pytest.approx(10e-15, rel=0.005, abs=0)


@pytest.mark.parametrize("kit_name, corner, cell", [
    ("sky130", "tt_025C_1v80", "sky130_fd_sc_hd__clkbuf_4"),
    ("sg13g2", "typ_1p20V_25C", "sg13g2_inv_4"),
])
def test_default_step_against_1ps(kit_name, corner, cell, tmp_path):
    kit = Kit(kit_name)
    target = Cell(kit, corner, cell)
    settle = settle_rule(load_probe(kit, cell))
    arc = target.arcs[0]
    values = []
    for max_step in (None, 1e-12):
        point = Point("t0", "arc", arc.related, arc.output, "rise", 100e-12, 20e-15, arc.sense,
                      dict(arc.states[0]), settle(20e-15, 100e-12))
        print(f"simulating {cell} at {corner}, maximum step {max_step or 'default'}")
        results = run(target.bench(corner), [point], tmp_path / f"run{len(values)}", "time step", max_step)
        values.append(results["t0"])
    for default, fine in zip(*values):
        assert abs(default - fine) < 0.5e-12
