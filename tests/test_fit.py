# Switching-resistance fit tests

import json
import math
from pathlib import Path
from types import SimpleNamespace

import pytest

from grazespan import fit
from grazespan.arcs import Arc
from grazespan.fit import FitError, fit_line, reference_slew
from grazespan.kit import root

CASES = Path(__file__).parent / "cases"


def test_recovers_line():
    loads = [1e-15, 5e-15, 20e-15, 80e-15]
    delays = [2000.0 * (30e-15 + load) for load in loads]
    rsw, cout = fit_line(loads, delays)
    assert rsw == pytest.approx(2000.0, rel=1e-3)
    assert cout == pytest.approx(30e-15, rel=1e-3, abs=0)


def test_refuses_two_loads():
    with pytest.raises(FitError, match="three"):
        fit_line([1e-15, 2e-15], [1e-12, 2e-12])


def test_reference_slew_is_fixed_point():
    slews, loads = [0.01e-9, 1e-9], [1e-15, 100e-15]
    transitions = [[0.02e-9, 0.5e-9], [0.04e-9, 0.6e-9]]
    slew = reference_slew(slews, loads, transitions, 1e-15)
    assert slew == pytest.approx(0.02e-9 + 0.02 * (slew - 0.01e-9) / 0.99, rel=1e-4, abs=0)


@pytest.mark.parametrize("kit_name, corner, cell", [
    ("sky130", "tt_025C_1v80", "sky130_fd_sc_hd__clkbuf_4"),
    ("sg13g2", "typ_1p20V_25C", "sg13g2_inv_4"),
])
def test_two_point_second_opinion(kit_name, corner, cell):
    path = root() / "build" / "fit" / kit_name / corner / f"{cell}.json"
    print(f"reading {path}")
    data = json.loads(path.read_text())
    for fit in data["fits"]:
        # the local slope between FO 4 and FO 16 must match the fitted Rsw well inside a factor of 2
        assert fit["two_point_rsw_ohm"] == pytest.approx(fit["rsw_ohm"], rel=0.3), fit
        # so must the edge slope against the fitted Redge
        assert fit["two_point_redge_ohm"] == pytest.approx(fit["redge_ohm"], rel=0.3), fit


class StubKit:
    config = {"power_pins": ["VDD"], "ground_pins": ["VSS"]}

    def __init__(self, name):
        self.name = name

    def netlist(self, cell_name):
        return CASES / "a21oi_stage.spice"

    def extrapolated(self, corner_name):
        return False


class StubCell:
    def __init__(self, kit, corner, name, states):
        self.arcs = [Arc("B1", "Y", "negative_unate", states)]

    def bench(self, corner, thresholds):
        return SimpleNamespace(thresholds=SimpleNamespace(lower_rise=20.0, upper_rise=80.0, lower_fall=20.0,
                                                          upper_fall=80.0, derate=1.0))


# made-up drive per side state of the a21oi_stage.spice B1 arc, ohm
DRIVES = {(False, False): 4000.0, (False, True): 5000.0, (True, False): 6000.0}
COUT = 2e-15
CIN = 1e-15
CPAR = 3e-15


def simulate(bench, points, folder, title):
    results = {}
    for point in points:
        rsw = DRIVES[(point.state["A1"], point.state["A2"])]
        results[point.ident] = (rsw * (COUT + point.load), math.log(4) * rsw / 2 * (CPAR + point.load))
    return results


@pytest.mark.parametrize("states", [
    [{"A1": False, "A2": False}, {"A1": True, "A2": False}],
    [{"A1": True, "A2": False}, {"A1": False, "A2": False}],
], ids=["weak-state-last", "weak-state-first"])
def test_fit_record(states, monkeypatch, tmp_path):
    loads = [1e-15, 4e-15, 16e-15, 64e-15]
    transitions = [[2e-11, 4e-11, 1e-10, 3e-10], [3e-11, 5e-11, 1.1e-10, 3.1e-10]]
    sweep = {"status": "complete", "slews": [1e-11, 1e-9], "loads": loads,
             "arcs": [{"tables": {"rise_transition": transitions, "fall_transition": transitions}}],
             "capacitance": {"B1": {"rise": CIN, "fall": CIN}}}
    monkeypatch.setattr(fit, "Cell", lambda kit, corner, name: StubCell(kit, corner, name, states))
    monkeypatch.setattr(fit, "load_sweep", lambda *args: sweep)
    monkeypatch.setattr(fit, "load_probe", lambda *args: {})
    monkeypatch.setattr(fit, "settle_rule", lambda probe: lambda load, slew: 1e-9)
    monkeypatch.setattr(fit, "recorded_thresholds", lambda data: None)
    monkeypatch.setattr(fit, "run", simulate)
    monkeypatch.setattr(fit, "run_folder", lambda *args: tmp_path / "runs")
    monkeypatch.setattr(fit, "run_record", lambda command: {"command": command})
    monkeypatch.setattr(fit, "fit_path", lambda *args: tmp_path / "fit.json")
    print(f"fitting the stubbed a21oi B1 arc in states {states}")
    data = fit.fit_cell(StubKit("nokit"), "tt", "nokit_a21oi")
    assert json.loads((tmp_path / "fit.json").read_text()) == json.loads(json.dumps(data))

    # the slower state drives 6000 ohm, and its width is the smaller: rise 0.857 um, fall 1 um
    weak = DRIVES[(True, False)]
    widths = {"rise": 1 / (1 / 1.5 + 1 / 2), "fall": 1.0}
    for record in data["fits"]:
        print(f"{record['arc']} {record['edge']}: W {record['width_um']:.4f} um, "
              f"delays at FO 4 and FO 16 {record['two_point_delays_s']}")
        assert set(record) >= {"arc", "sense", "edge", "stage", "cin_f", "reference_slew_s", "rsw_ohm", "cout_f",
                               "width_um", "rsw_width_ohm_um", "two_point_rsw_ohm", "two_point_loads_f",
                               "two_point_delays_s", "loads_f", "delays_s", "errors_pct"}
        assert record["two_point_loads_f"] == pytest.approx([4 * CIN, 16 * CIN], rel=1e-6, abs=0)
        assert record["two_point_delays_s"] == pytest.approx([weak * (COUT + 4 * CIN), weak * (COUT + 16 * CIN)], rel=1e-6, abs=0)
        assert record["two_point_rsw_ohm"] == pytest.approx(weak)
        assert record["edge_factor"] == pytest.approx(math.log(4))
        assert record["redge_ohm"] == pytest.approx(weak / 2, rel=1e-6)
        assert record["cpar_f"] == pytest.approx(CPAR, rel=1e-6, abs=0)
        assert record["two_point_redge_ohm"] == pytest.approx(weak / 2)
        assert record["width_um"] == pytest.approx(widths[record["edge"]], rel=1e-9)
        assert record["rsw_width_ohm_um"] == pytest.approx(record["rsw_ohm"] * widths[record["edge"]], rel=1e-9)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_edge_factor_by_hand(edge):
    print(f"fit: single-pole edge factor of a {edge} edge")
    plain = SimpleNamespace(lower_rise=20.0, upper_rise=80.0, lower_fall=20.0, upper_fall=80.0, derate=1.0)
    assert fit.edge_factor(plain, edge) == pytest.approx(1.386294, rel=1e-6)
    # 10% to 90% is ln 9 = 2.197 time constants, and a derate of 0.5 doubles the Liberty figure
    wide = SimpleNamespace(lower_rise=10.0, upper_rise=90.0, lower_fall=10.0, upper_fall=90.0, derate=0.5)
    assert fit.edge_factor(wide, edge) == pytest.approx(2 * 2.197225, rel=1e-6)
