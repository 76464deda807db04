# Scaling runner tests

import json
import os
from types import SimpleNamespace

import pytest

from grazespan import scale
from grazespan.arcs import input_edge
from grazespan.inversion import analyse, check_result
from grazespan.kit import root
from grazespan.liberty import read_tables
from grazespan.ngspice import NgspiceError, point_output_edge
from grazespan.table import interpolate

SAMPLE = [("sky130", "sky130_fd_sc_hd__clkbuf_4", "tt_027C_1v80"), ("sg13g2", "sg13g2_inv_4", "typ_1p20V_27C")]
PS = 1e-12


class FakeScaler(scale.Scaler):
    """A scaler of one arc whose points come from model(edge, vdd, temp, input slew), with no ngspice run."""

    def __init__(self, model, sense="negative_unate", nominal=1.2, highest=1.32, lowest=1.0):
        self.kit = SimpleNamespace(name="sg13g2")
        self.cell_name = "fake"
        self.nominal, self.highest = nominal, highest
        self.supplies = scale.grid_supplies(nominal, lowest)
        self.above = scale.supplies_above(nominal, highest)
        self.slews = {("A-Y", sense, "rise"): 60 * PS, ("A-Y", sense, "fall"): 40 * PS}
        self.load = 40e-15
        self.settle = lambda load, slew: 1e-9
        self.arc = SimpleNamespace(related="A", output="Y", sense=sense, states=[{}])
        self.session = None
        self.runs = self.transients = 0
        self.bisection = []
        self.model = model
        self.calls = []

    def arcs(self):
        return [("A-Y", self.arc)]

    def simulate(self, point, vdd, temp):
        edge = point_output_edge(point)
        self.calls.append((temp, vdd, edge, point.slew))
        found = self.model(edge, vdd, temp, point.slew)
        return None if found is None else (*found, 1)


def chain(rise_ps, fall_ps, share=0.1):
    """Output slew of each edge: its own base plus a share of the input slew; delay falls with the supply."""
    base = {"rise": rise_ps * PS, "fall": fall_ps * PS}
    return lambda edge, vdd, temp, slew: (20 * PS / vdd, base[edge] + share * slew)


def result_of(scaler, grid, extended, fixed=None):
    """A complete result file around a fake scaler's grid."""
    supplies = sorted({point["vdd"] for points in grid.values() for point in points}, reverse=True)
    return {"kit": "sg13g2", "cell": "fake", "status": "complete",
            "run": {"command": "test", "date": "2001-02-03", "graze_span": "0.0.7", "ngspice": "ngspice-41"},
            "extrapolated_celsius": [temp for temp in (-55.0, 150.0) if temp in scale.TEMPERATURES],
            "reference": {"slew_rule": scale.SLEW_RULE, "fixed_rule": scale.FIXED_RULE, "load_f": scaler.load,
                          "repeats": scale.REPEATS, "slews_s": {}},
            "temperatures": list(scale.TEMPERATURES), "supplies": supplies, "nominal_v": scaler.nominal,
            "highest_v": scaler.highest, "extended": extended,
            "kit_comparison": {"status": "not_shipped", "reason": "fake kit"}, "cost": {"total_cpu_s": 0.0},
            "arcs": scale.entries(grid), "fixed": scale.entries(fixed or grid)}


# Descent

def test_no_switch_stops_the_descent_and_is_no_delay(monkeypatch):
    monkeypatch.setattr(scale, "TEMPERATURES", (-40.0, 125.0))
    lowest = {-40.0: 1.1, 125.0: 1.05}
    model = chain(50, 40)
    stub = FakeScaler(lambda edge, vdd, temp, slew: None if vdd < lowest[temp] else model(edge, vdd, temp, slew),
                      lowest=1.05)
    grid = stub.walk(stub.supplies, True)
    rise = grid["A-Y", "negative_unate", "rise"]
    cold = [point for point in rise if point["temp"] == -40.0]
    print(f"scale: -40 C points {[(point['vdd'], point['status']) for point in cold]}")
    assert [point["vdd"] for point in cold] == [1.2, 1.15, 1.1, 1.05]
    assert cold[-1]["status"] == "no_switch" and "delay_s" not in cold[-1]
    assert all(point["status"] == "switch" for point in rise if point["temp"] == 125.0)
    assert max(vdd for temp, vdd, _, _ in stub.calls if temp == -40.0) == 1.2
    assert not [call for call in stub.calls if call[0] == -40.0 and call[1] < 1.05]


# Settled input slews

@pytest.mark.parametrize("rise_ps, fall_ps", [(231.5, 89.8), (89.8, 231.5)])
def test_inverting_arc_takes_the_opposite_edge(rise_ps, fall_ps):
    stub = FakeScaler(chain(rise_ps, fall_ps))
    found, repeats, slews = stub.settle_arc("A-Y", stub.arc, 1.2, 27.0, {"rise": 60 * PS, "fall": 40 * PS}, {})

    # solve the two-stage fixed point by hand: r = R + 0.1 f and f = F + 0.1 r
    rise = (rise_ps + 0.1 * fall_ps) / 0.99 * PS
    fall = fall_ps * PS + 0.1 * rise
    print(f"scale: rise base {rise_ps} ps, fall base {fall_ps} ps: settled output rise {found['rise'][1] / PS:.2f} ps, "
          f"fall {found['fall'][1] / PS:.2f} ps (hand {rise / PS:.2f}, {fall / PS:.2f}); rise-output point driven at "
          f"{slews['rise'] / PS:.2f} ps, fall-output point at {slews['fall'] / PS:.2f} ps, {repeats} repeats")
    assert found["rise"][1] == pytest.approx(rise, rel=0.01, abs=0)
    assert found["fall"][1] == pytest.approx(fall, rel=0.01, abs=0)
    assert slews["rise"] == pytest.approx(fall, rel=0.01, abs=0)
    assert slews["fall"] == pytest.approx(rise, rel=0.01, abs=0)
    assert repeats <= scale.REPEATS


@pytest.mark.parametrize("rise_ps, fall_ps", [(231.5, 89.8), (89.8, 231.5)])
def test_buffer_takes_the_same_edge(rise_ps, fall_ps):
    stub = FakeScaler(chain(rise_ps, fall_ps), sense="positive_unate")
    found, repeats, slews = stub.settle_arc("A-Y", stub.arc, 1.2, 27.0, {"rise": 60 * PS, "fall": 40 * PS}, {})
    print(f"scale: buffer, rise-output point driven at {slews['rise'] / PS:.2f} ps, fall-output point at "
          f"{slews['fall'] / PS:.2f} ps")
    assert slews["rise"] == pytest.approx(rise_ps / 0.9 * PS, rel=0.01, abs=0)
    assert slews["fall"] == pytest.approx(fall_ps / 0.9 * PS, rel=0.01, abs=0)


@pytest.mark.parametrize("change, repeats", [(0.0099, 0), (0.0101, 1)])
def test_settling_at_one_percent(change, repeats):
    # Output slews that ignore the input land exactly the given share above the start slews of the other edge.
    start = {"rise": 40 * PS, "fall": 60 * PS}
    outputs = {"rise": start["fall"] * (1 + change), "fall": start["rise"] * (1 + change)}
    stub = FakeScaler(lambda edge, vdd, temp, slew: (10 * PS, outputs[edge]))
    found, count, slews = stub.settle_arc("A-Y", stub.arc, 1.2, 27.0, start, {})
    print(f"scale: first change {change:.2%}: settled after {count} repeats at {slews['rise'] / PS:.4f} ps")
    assert count == repeats
    assert len(stub.calls) == 2 * (repeats + 1)


def test_a_point_that_does_not_settle_fails():
    stub = FakeScaler(lambda edge, vdd, temp, slew: (10 * PS, 2 * slew))
    print("scale: output slew twice the input slew never settles")
    with pytest.raises(NgspiceError, match=f"has not settled after {scale.REPEATS} repeats"):
        stub.settle_arc("A-Y", stub.arc, 1.2, 27.0, {"rise": 40 * PS, "fall": 60 * PS}, {})
    assert len(stub.calls) == 2 * (scale.REPEATS + 1)


def test_a_grid_point_that_does_not_settle_fails_the_walk():
    stub = FakeScaler(lambda edge, vdd, temp, slew: (10 * PS, (2 if vdd < 1.1 else 0.1) * slew + 50 * PS))
    with pytest.raises(NgspiceError, match="at 1.0500 V and -55 C has not settled"):
        stub.walk(stub.supplies, True)


def test_fixed_grid_keeps_the_reference_slew():
    stub = FakeScaler(chain(231.5, 89.8))
    grid = stub.walk(stub.supplies, False)
    for edge in ("rise", "fall"):
        slews = {point["input_slew_s"] for point in grid["A-Y", "negative_unate", edge]}
        print(f"scale: fixed grid, {edge}: input slews {sorted(slews)}")
        assert slews == {stub.slews["A-Y", "negative_unate", edge]}
    assert {call[3] for call in stub.calls if call[2] == "rise"} == {60 * PS}


def test_settled_grid_records_its_repeats_and_slews():
    stub = FakeScaler(chain(231.5, 89.8))
    grid = stub.walk(stub.supplies, True)
    points = grid["A-Y", "negative_unate", "rise"]
    print(f"scale: repeats {[point['repeats'] for point in points[:6]]}")
    assert all(0 <= point["repeats"] <= scale.REPEATS for point in points)
    assert all(point["input_slew_s"] == pytest.approx(114.09 * PS, rel=0.01, abs=0) for point in points)


# Above nominal

def inverted_below(volts):
    """A delay model whose TC changes sign at the given supply, negative below it."""
    def model(edge, vdd, temp, slew):
        return 20 * PS / vdd * (1 + 0.002 * (vdd - volts) * (temp - 27.0)), 50 * PS + 0.1 * slew
    return model


def test_grid_continues_above_nominal_and_brackets_the_inversion(monkeypatch):
    monkeypatch.setattr(scale, "TEMPERATURES", (-40.0, 27.0, 125.0))
    stub = FakeScaler(inverted_below(1.28))
    grid, extended = stub.run_grid()
    data = result_of(stub, grid, extended)
    figure = next(item for item in analyse(data)["figures"] if item["name"] == "A-Y/negative_unate/rise")
    pairs = [(item["high_vdd"], item["low_vdd"]) for item in figure["brackets"]]
    inversion = figure["brackets"][0]["inversion_vdd"]
    print(f"scale: supplies {data['supplies']}, brackets {pairs}, inversion {inversion:.4f} V")
    assert extended and data["supplies"][:4] == [1.32, 1.3, 1.25, 1.2]
    assert pairs == [(1.3, 1.25)]
    assert inversion == pytest.approx(1.28, abs=0.002)


def test_grid_inverted_up_to_the_highest_supply(monkeypatch):
    monkeypatch.setattr(scale, "TEMPERATURES", (-40.0, 27.0, 125.0))
    stub = FakeScaler(inverted_below(1.5))
    grid, extended = stub.run_grid()
    data = result_of(stub, grid, extended)
    figure = next(item for item in analyse(data)["figures"] if item["name"] == "cell")
    print(f"scale: top {data['supplies'][0]} V, pattern {figure['pattern']} {figure['sign']}")
    assert extended and data["supplies"][0] == 1.32
    assert (figure["pattern"], figure["sign"]) == ("one_sign", "negative")


def test_grid_stays_at_nominal_where_tc_is_positive(monkeypatch):
    monkeypatch.setattr(scale, "TEMPERATURES", (-40.0, 27.0, 125.0))
    stub = FakeScaler(inverted_below(1.1))
    grid, extended = stub.run_grid()
    supplies = sorted({point["vdd"] for points in grid.values() for point in points}, reverse=True)
    print(f"scale: top {supplies[0]} V, extended {extended}")
    assert not extended and supplies[0] == 1.2
    assert not [call for call in stub.calls if call[1] > 1.2]


def test_result_that_stops_at_nominal_despite_a_negative_tc_fails(monkeypatch):
    monkeypatch.setattr(scale, "TEMPERATURES", (-40.0, 27.0, 125.0))
    stub = FakeScaler(inverted_below(1.28))
    grid = stub.walk(stub.supplies, True)
    with pytest.raises(Exception, match="negative TC at the nominal supply"):
        check_result(result_of(stub, grid, False), "fake")


@pytest.mark.parametrize("nominal, highest, expected", [
    (1.8, 1.95, [1.85, 1.9, 1.95]),
    (1.2, 1.32, [1.25, 1.3, 1.32]),
    (1.2, 1.2, []),
])
def test_supplies_above_nominal(nominal, highest, expected):
    print(f"scale: above {nominal} V up to {highest} V: {scale.supplies_above(nominal, highest)}")
    assert scale.supplies_above(nominal, highest) == expected


# Bisection

def test_bisection_settles_at_its_own_supply(monkeypatch):
    monkeypatch.setattr(scale, "TEMPERATURES", (-40.0, 27.0, 125.0))

    # The output slew grows steeply below 1.15 V, so a slew interpolated from the grid is off at 1.12 V.
    def model(edge, vdd, temp, slew):
        own = (50 + 4000 * max(0.0, 1.15 - vdd) ** 2) * PS
        return 20 * PS / vdd * (1 + 0.002 * (vdd - 1.12) * (temp - 27.0)), own + 0.1 * slew

    stub = FakeScaler(model)
    grid, _ = stub.run_grid()
    keys = [("A-Y", "negative_unate", "rise"), ("A-Y", "negative_unate", "fall")]
    value = stub.tc_at(1.12, keys, grid)
    settled = (50 + 4000 * 0.03 ** 2) * PS / 0.9
    point = stub.bisection[0]
    print(f"scale: TC at 1.12 V {value:.3e} s/K; input slews {point['input_slews_s']['rise'] / PS:.3f} ps against "
          f"{settled / PS:.3f} ps by hand, after {point['repeats']} repeats")
    assert len(stub.bisection) == 2
    for record in stub.bisection:
        assert record["input_slews_s"]["rise"] == pytest.approx(settled, rel=0.01, abs=0)
        assert record["input_slews_s"]["fall"] == pytest.approx(settled, rel=0.01, abs=0)
    assert abs(value) < 1e-18


# ngspice pipe

def fake_ngspice(folder, body):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "ngspice"
    path.write_text("#!/bin/sh\n" + body)
    path.chmod(0o755)
    return f"{folder}{os.pathsep}{os.environ['PATH']}"


@pytest.mark.parametrize("label, body, message", [
    ("never answers", "exec sleep 60\n", "time-out"),
    ("ends at once", "exit 0\n", "ended before it"),
])
def test_session_fails_without_an_answer(tmp_path, monkeypatch, label, body, message):
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path / "bin", body))
    monkeypatch.setenv("GRAZE_PATIENCE", "0.0005")
    print(f"scale: an ngspice that {label}")
    with pytest.raises(NgspiceError, match=message) as caught:
        scale.Session(tmp_path / "run", "set num_threads=1\n", "* frame\n.control\nquit\n.endc\n.end\n")
    print(f"scale: {caught.value}")
    assert caught.value.log and caught.value.log.endswith("deck.log")


def test_session_reads_its_answers(tmp_path, monkeypatch):
    body = 'while read line; do case "$line" in "echo "*) echo "${line#echo }";; *) echo "out: $line";; esac; done\n'
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path / "bin", body))
    session = scale.Session(tmp_path / "run", "set num_threads=1\n", "* frame\n.end\n")
    try:
        lines = session.send("print v(y)")
        print(f"scale: answer {lines}")
        assert lines == ["out: print v(y)"]
        assert session.cpu_seconds() >= 0
    finally:
        session.close()


# Against the installed tables

@pytest.mark.parametrize("kit_name,cell_name,corner", SAMPLE)
def test_nominal_27C_agrees_with_the_installed_table(kit_name, cell_name, corner):
    path = scale.result_path(kit_name, cell_name)
    data = json.loads(path.read_text())
    assert data["status"] == "complete", data.get("reason")
    tables = read_tables(root() / "lib" / kit_name / corner / f"{cell_name}.lib")
    for entry in data["arcs"]:
        point = next(point for point in entry["points"] if point["temp"] == 27.0 and point["vdd"] == data["nominal_v"])
        name = "cell_rise" if entry["edge"] == "rise" else "cell_fall"
        related, output = entry["arc"].split("-")
        key = next(key for key in tables if key[1:4] == (related, output, entry["sense"]) and key[5] == name)
        index_1, index_2, values = tables[key]
        expected = interpolate(index_1, index_2, values, point["input_slew_s"], data["reference"]["load_f"])
        error = 100 * (point["delay_s"] - expected) / expected
        print(f"scale: {cell_name} {entry['arc']} {entry['edge']} at 27 C: scaling run "
              f"{point['delay_s'] * 1e12:.2f} ps, {corner} table {expected * 1e12:.2f} ps ({error:+.2f}%)")
        assert abs(error) <= 2.0

        # the settled input slew is the table's output transition of the edge that drives it
        driver_edge = input_edge(entry["sense"], entry["edge"])
        driver = next(item for item in data["arcs"] if (item["arc"], item["sense"], item["edge"])
                      == (entry["arc"], entry["sense"], driver_edge))
        driver_point = next(item for item in driver["points"] if item["temp"] == 27.0
                            and item["vdd"] == data["nominal_v"])
        transition = next(key for key in tables if key[1:4] == (related, output, entry["sense"])
                          and key[5] == f"{driver_edge}_transition")
        index_1, index_2, values = tables[transition]
        slew = interpolate(index_1, index_2, values, driver_point["input_slew_s"], data["reference"]["load_f"])
        error = 100 * (point["input_slew_s"] - slew) / slew
        print(f"scale: {cell_name} {entry['arc']} {entry['edge']} driven at {point['input_slew_s'] * 1e12:.2f} ps, "
              f"{corner} {driver_edge}_transition {slew * 1e12:.2f} ps ({error:+.2f}%)")
        assert abs(error) <= 2.0
