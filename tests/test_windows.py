# Probe windows at the slowest mission corners

import pytest

from grazespan.kit import Kit
from grazespan.ngspice import Point, run
from grazespan.sweep import SLEW_RANGE, Cell, indexes, load_probe, settle_rule

# the mission corners where each kit switches slowest, and the sample cell probed for it
SLOWEST = [("sky130", "tt_m55C_1v62", "sky130_fd_sc_hd__clkbuf_4"),
           ("sky130", "tt_150C_1v62", "sky130_fd_sc_hd__clkbuf_4"),
           ("sg13g2", "typ_1p08V_150C", "sg13g2_inv_4"),
           ("sg13g2", "typ_1p08V_m55C", "sg13g2_inv_4")]


@pytest.mark.parametrize("kit_name,corner,cell_name", SLOWEST)
def test_probe_window_serves_the_slowest_mission_corner(tmp_path, kit_name, corner, cell_name):
    kit = Kit(kit_name)
    probe = load_probe(kit, cell_name)
    _, loads = indexes(probe)
    settle = settle_rule(probe)
    cell = Cell(kit, corner, cell_name)
    arc = cell.arcs[0]

    # run the largest load and the slowest slew on both input edges
    points = [Point(f"w{index}", "arc", arc.related, arc.output, edge, SLEW_RANGE[1], loads[-1], arc.sense,
                    dict(arc.states[0]), settle(loads[-1], SLEW_RANGE[1]))
              for index, edge in enumerate(("rise", "fall"))]
    results = run(cell.bench(corner), points, tmp_path / "run", f"{cell_name} window at {corner}")
    for point in points:
        delay, slew = results[point.ident]
        print(f"windows: {cell_name} at {corner}, input {point.input_edge}, {loads[-1] * 1e15:.0f} fF: "
              f"delay {delay * 1e12:.0f} ps, slew {slew * 1e12:.0f} ps, {point.doublings} window doublings")
        assert point.doublings == 0
