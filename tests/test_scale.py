# Scaling runner tests

import json

import pytest

from grazespan import scale
from grazespan.kit import root
from grazespan.liberty import read_tables
from grazespan.table import interpolate

SAMPLE = [("sky130", "sky130_fd_sc_hd__clkbuf_4", "tt_027C_1v80"), ("sg13g2", "sg13g2_inv_4", "typ_1p20V_27C")]


class StubScaler(scale.Scaler):
    """A scaler whose points switch down to a given supply and then stop, with no ngspice run."""

    def __init__(self, lowest):
        self.lowest = lowest
        self.kit = type("K", (), {"name": "sg13g2"})()
        self.cell_name = "stub"
        self.supplies = [1.2, 1.15, 1.1, 1.05]
        self.slews = {("A-Y", "negative_unate", "rise"): 50e-12, ("A-Y", "negative_unate", "fall"): 40e-12}
        self.load = 40e-15
        self.settle = lambda load, slew: 1e-9
        arc = type("Arc", (), {"related": "A", "output": "Y", "sense": "negative_unate", "states": [{}]})()
        self.arcs = [arc]
        self.calls = []

    def targets(self):
        return [("A-Y", self.arcs[0], "rise"), ("A-Y", self.arcs[0], "fall")]

    def simulate(self, point, vdd, temp):
        self.calls.append((temp, vdd))
        if vdd < self.lowest[temp]:
            return None
        return 10e-12 / vdd, 8e-12 / vdd, 1


def test_no_switch_stops_the_descent_and_is_no_delay(monkeypatch):
    monkeypatch.setattr(scale, "TEMPERATURES", (-40.0, 125.0))
    stub = StubScaler({-40.0: 1.1, 125.0: 1.05})
    grid = stub.run_grid()
    rise = grid[("A-Y", "negative_unate", "rise")]
    cold = [point for point in rise if point["temp"] == -40.0]
    print(f"scale: -40 C points {[(point['vdd'], point['status']) for point in cold]}")
    assert [point["vdd"] for point in cold] == [1.2, 1.15, 1.1, 1.05]
    assert cold[-1]["status"] == "no_switch" and "delay_s" not in cold[-1]
    assert all(point["status"] == "switch" for point in rise if point["temp"] == 125.0)
    assert max(vdd for temp, vdd in stub.calls if temp == -40.0) == 1.2
    assert (-40.0, 1.05) in stub.calls and not [call for call in stub.calls if call[0] == -40.0 and call[1] < 1.05]


def test_input_slew_follows_the_own_output_slew():
    stub = StubScaler({-40.0: 0.0})
    key = ("A-Y", "negative_unate", "rise")
    nominal = {key: (1e-11, 20e-12), ("A-Y", "negative_unate", "fall"): (1e-11, 10e-12)}
    above = {key: (2e-11, 40e-12), ("A-Y", "negative_unate", "fall"): (2e-11, 20e-12)}
    print("scale: the input slew doubles where the output slews doubled at the supply above")
    assert stub.input_slew(key, {}, {}) == 50e-12
    assert stub.input_slew(key, above, nominal) == pytest.approx(100e-12)


@pytest.mark.parametrize("kit_name,cell_name,corner", SAMPLE)
def test_nominal_27C_agrees_with_the_installed_table(kit_name, cell_name, corner):
    path = scale.result_path(kit_name, cell_name)
    data = json.loads(path.read_text())
    assert data["status"] == "complete", data.get("reason")
    tables = read_tables(root() / "lib" / kit_name / corner / f"{cell_name}.lib")
    for entry in data["arcs"]:
        point = next(point for point in entry["points"] if point["temp"] == 27.0 and point["vdd"] == data["supplies"][0])
        name = "cell_rise" if entry["edge"] == "rise" else "cell_fall"
        related, output = entry["arc"].split("-")
        key = next(key for key in tables if key[1:4] == (related, output, entry["sense"]) and key[5] == name)
        index_1, index_2, values = tables[key]
        expected = interpolate(index_1, index_2, values, point["input_slew_s"], data["reference"]["load_f"])
        error = 100 * (point["delay_s"] - expected) / expected
        print(f"scale: {cell_name} {entry['arc']} {entry['edge']} at 27 C: scaling run "
              f"{point['delay_s'] * 1e12:.2f} ps, {corner} table {expected * 1e12:.2f} ps ({error:+.2f}%)")
        assert abs(error) <= 2.0
