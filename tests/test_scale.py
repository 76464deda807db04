# Scaling runner tests

import json
import os
from types import SimpleNamespace

import pytest

from grazespan import scale
from grazespan.arcs import input_edge
from grazespan.inversion import ScalingError, analyse, check_result
from grazespan.kit import Kit, root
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
    figure = next(item for item in analyse(data, Kit("sg13g2"))["figures"] if item["name"] == "A-Y/negative_unate/rise")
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
    figure = next(item for item in analyse(data, Kit("sg13g2"))["figures"] if item["name"] == "cell")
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
        check_result(result_of(stub, grid, False), Kit("sg13g2"), "fake")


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
    path = scale.result_path(Kit(kit_name), cell_name)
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


# Failed studies and stored results

CASES = os.path.join(os.path.dirname(__file__), "cases")
INV_1_CASE = os.path.join(CASES, "scaling_sky130_inv_1.json")


class FakeSession:
    """A session that runs nothing and costs nothing."""

    def __init__(self, log=None):
        self.log = log
        self.process = SimpleNamespace(poll=lambda: 0)

    def cpu_seconds(self):
        return 0.0

    def close(self):
        pass


class Study(FakeScaler):
    """A fake sg13g2_inv_4 for scale(): FakeScaler's points and no ngspice."""

    def __init__(self, model):
        super().__init__(model)
        self.kit = SimpleNamespace(name="sg13g2", qualified=lambda: (-40.0, 125.0),
                                   config={"qualified_celsius": [-40.0, 125.0]})
        self.cell_name = "sg13g2_inv_4"

    def start(self, folder):
        self.session = FakeSession(root() / "build" / "runs" / "sg13g2" / "scaling" / "sg13g2_inv_4" / "deck.log")


@pytest.fixture
def study(project, monkeypatch):
    """scale() in a project of its own, with Study in place of Scaler; set study.make to the Study to use."""
    monkeypatch.setenv("GRAZE_ROOT", str(project))
    monkeypatch.setattr(scale, "TEMPERATURES", (-40.0, 27.0, 125.0))
    monkeypatch.setattr(scale, "run_record", lambda command: {"command": command, "date": "2001-02-03",
                                                               "graze_span": "0.1.0", "ngspice": "ngspice-45"})
    monkeypatch.setattr(scale, "kit_pair", lambda kit: {"status": "not_shipped", "reason": "a fake kit"})
    holder = SimpleNamespace(make=lambda: Study(inverted_below(1.12)))
    monkeypatch.setattr(scale, "Scaler", lambda kit_name, cell_name: holder.make())
    holder.target = project / "build" / "scaling" / "sg13g2" / "sg13g2_inv_4.json"
    return holder


def test_passing_study_writes_its_result_and_clears_an_old_failure(study, capsys):
    from grazespan import cli, records
    from grazespan.checks.inversion import recheck
    from grazespan.inversion import load_result

    records.write_failure(study.target, {"kit": "sg13g2", "cell": "sg13g2_inv_4", "status": "failed",
                                         "reason": "an earlier run failed", "deck": None, "log": None})
    assert cli.main(["scale", "sg13g2", "sg13g2_inv_4"]) == 0
    kit = Kit("sg13g2")
    data = load_result(kit, "sg13g2_inv_4")
    found, problems = recheck(data, kit)
    print(f"scale: {len(data['gates'])} gates written, recomputed {[record['result'] for record in found]}")
    assert data["gates"] and problems == []
    assert records.read_failure(study.target) is None
    assert cli.main(["scaled", "sg13g2/sg13g2_inv_4"]) == 0
    assert "1 scaling studies read, 0 problems" in capsys.readouterr().out


def test_failed_study_leaves_only_its_failure_record(study, capsys):
    from grazespan import cli, records

    class Broken(Study):
        def start(self, folder):
            raise NgspiceError("ngspice ended before it took its commands", log=root() / "build" / "runs" / "x.log")

    study.make = lambda: Broken(inverted_below(1.12))
    study.target.parent.mkdir(parents=True)
    study.target.write_text('{"status": "complete"}\n')
    assert cli.main(["scale", "sg13g2", "sg13g2_inv_4"]) == 1
    record = records.read_failure(study.target)
    print(f"scale: failure record {record}")
    assert not study.target.exists()
    assert record["status"] == "failed" and record["reason"] == "ngspice ended before it took its commands"
    assert record["log"] == "build/runs/x.log"
    assert "graze: scale sg13g2 sg13g2_inv_4 failed: ngspice ended" in capsys.readouterr().out


def test_a_bisection_that_cannot_simulate_fails_the_study(study):
    from grazespan import records

    class Stalled(Study):
        def tc_at(self, vdd, keys, grid):
            if len(self.bisection) >= 4:
                raise NgspiceError("ngspice gave no answer within its time-out of 1 s")
            return super().tc_at(vdd, keys, grid)

    study.make = lambda: Stalled(inverted_below(1.12))
    data = scale.scale(Kit("sg13g2"), "sg13g2_inv_4")
    print(f"scale: {data['reason']}")
    assert data["status"] == "failed" and not study.target.exists()
    assert "the bisection of A-Y/negative_unate/rise between 1.1 V and 1.15 V failed: TC at" in data["reason"]
    assert "no answer within its time-out" in records.read_failure(study.target)["reason"]


def test_an_unexpected_error_leaves_no_result(study):
    from grazespan import records

    class Faulty(Study):
        def walk(self, *args, **kwargs):
            raise KeyError("temp")

    study.make = lambda: Faulty(inverted_below(1.12))
    study.target.parent.mkdir(parents=True)
    study.target.write_text('{"status": "complete"}\n')
    with pytest.raises(KeyError):
        scale.scale(Kit("sg13g2"), "sg13g2_inv_4")
    assert not study.target.exists()
    assert records.read_failure(study.target)["reason"] == "KeyError: 'temp'"


def test_scaled_names_failed_and_unrun_studies(project, monkeypatch, capsys):
    from grazespan import cli, records

    monkeypatch.setenv("GRAZE_ROOT", str(project))
    target = project / "build" / "scaling" / "sg13g2" / "sg13g2_inv_4.json"
    records.write_failure(target, {"kit": "sg13g2", "cell": "sg13g2_inv_4", "status": "failed", "run": None,
                                   "reason": "ngspice gave no answer", "deck": "build/runs/a.sp",
                                   "log": "build/runs/a.log"})
    assert cli.main(["scaled", "sg13g2/sg13g2_inv_4", "sg13g2/sg13g2_buf_8"]) == 1
    output = capsys.readouterr().out
    print(output)
    assert ("graze: FAILED sg13g2:scaling:sg13g2_inv_4: the study failed: ngspice gave no answer "
            "(deck build/runs/a.sp, log build/runs/a.log)") in output
    assert "graze: NOT RUN sg13g2:scaling:sg13g2_buf_8: neither build/scaling/sg13g2/sg13g2_buf_8.json" in output

    # a result beside a failure record leaves the outcome unknown
    target.parent.mkdir(parents=True)
    target.write_text(open(INV_1_CASE).read())
    assert cli.main(["scaled", "sg13g2/sg13g2_inv_4"]) == 1
    assert "both exist" in capsys.readouterr().out


def _pass_500_mv_off(data):
    record = next(record for record in data["gates"] if record["figure"] == "cell")
    record.update(difference_mv=500.0, result="pass")


def _every_gate_deleted(data):
    data["gates"] = []


def _grid_delay_minus_1_ns(data):
    data["arcs"][0]["points"][0]["delay_s"] = -1e-9


def _bisection_delay_minus_1_ns(data):
    data["gates"][0]["points"][0]["delays_s"]["rise"] = -1e-9


def spoilt_project(project, monkeypatch, spoil):
    monkeypatch.setenv("GRAZE_ROOT", str(project))
    data = json.loads(open(INV_1_CASE).read())
    if spoil:
        spoil(data)
    target = project / "build" / "scaling" / "sky130" / "sky130_fd_sc_hd__inv_1.json"
    target.parent.mkdir(parents=True)
    target.write_text(json.dumps(data))


@pytest.mark.parametrize("spoil, code, message", [
    (None, 0, "1 scaling studies read, 0 problems"),
    (_pass_500_mv_off, 1, "difference_mv = 500.0 stored"),
    (_every_gate_deleted, 1, "no gate record for cell between 0.65 V and 0.7 V"),
    (_grid_delay_minus_1_ns, 1, "delay_s = -1e-09 lies below minus the input ramp"),
    (_bisection_delay_minus_1_ns, 1, "delay_s = -1e-09 lies below minus the input ramp"),
])
def test_scaled_recomputes_the_stored_gates(project, monkeypatch, capsys, spoil, code, message):
    from grazespan import cli

    spoilt_project(project, monkeypatch, spoil)
    print(f"scale: graze scaled on the inv_1 case, {spoil.__name__.strip('_') if spoil else 'as written'}")
    assert cli.main(["scaled", "sky130/sky130_fd_sc_hd__inv_1"]) == code
    output = capsys.readouterr().out
    print(output)
    assert message in output


@pytest.mark.parametrize("spoil", [None, _pass_500_mv_off, _every_gate_deleted, _grid_delay_minus_1_ns])
def test_inversion_report_recomputes_the_stored_gates(project, monkeypatch, capsys, spoil):
    from grazespan import cli

    spoilt_project(project, monkeypatch, spoil)
    code = cli.main(["inversion", "sky130"])
    captured = capsys.readouterr()
    report = project / "reports" / "inversion.md"
    print(captured.err)
    if spoil is None:
        assert code == 0
        assert "| sky130_fd_sc_hd__a21oi_2 | not run: run `graze scale sky130 sky130_fd_sc_hd__a21oi_2`" \
            in report.read_text()
        return
    assert code == 1 and not report.exists()
    assert "graze: error:" in captured.err


def test_failed_study_is_run_again_by_make(project, tmp_path):
    import subprocess
    import sys

    # The fake ngspice gives its version and then ends, so the study fails after its grid would have started.
    for name in ("build/sweeps/sg13g2/probe/sg13g2_inv_4.json", "build/fit/sg13g2/typ_1p20V_25C/sg13g2_inv_4.json"):
        (project / name).parent.mkdir(parents=True, exist_ok=True)
        (project / name).write_text((root() / name).read_text())
    path = fake_ngspice(tmp_path / "bin", 'if [ "$1" = "-v" ]; then echo "ngspice-45 : fake"; exit 0; fi\nexit 3\n')
    environment = {**os.environ, "GRAZE_ROOT": str(project), "PATH": path}
    target = "build/scaling/sg13g2/sg13g2_inv_4.json"
    command = ["make", "--no-print-directory", target, "SKY130_CELLS=", "SG13G2_CELLS=sg13g2_inv_4",
               f"PYTHON={sys.executable}", "-o", "build/fit/sg13g2/typ_1p20V_25C/sg13g2_inv_4.json"]
    for attempt in (1, 2):
        print(f"scale: make {target}, attempt {attempt}", flush=True)
        result = subprocess.run(command, cwd=project, env=environment, capture_output=True, text=True)
        output = result.stdout + result.stderr
        print(output[-1500:])
        assert result.returncode != 0
        assert "grazespan.cli scale sg13g2 sg13g2_inv_4" in output
        assert not (project / target).exists()
        assert "ngspice ended" in (project / "build" / "failed" / target.split("/", 1)[1]).read_text()


# Reference slews from the fit

def fit_of(*inputs):
    return {"status": "complete", "fits": [
        {"arc": "A-Y", "sense": "negative_unate", "edge": edge, "reference_slew_s": 40 * PS, "cin_f": cin}
        for edge, cin in zip(("rise", "fall"), inputs)]}


@pytest.mark.parametrize("inputs", [(2.1e-15, 2.4e-15), (2.4e-15, 2.1e-15)])
def test_reference_load_takes_the_largest_cin(inputs):
    slews, largest = scale.reference_of(fit_of(*inputs), "fit.json")
    print(f"scale: Cin {inputs} gives the largest {largest:.3e} F")
    assert largest == 2.4e-15 and slews["A-Y", "negative_unate", "rise"] == 40 * PS


def _fit_failed(fit):
    fit.update(status="failed", reason="the fit did not converge")


def _fit_no_cin(fit):
    del fit["fits"][1]["cin_f"]


def _fit_negative_slew(fit):
    fit["fits"][0]["reference_slew_s"] = -4e-11


def _fit_no_fits(fit):
    del fit["fits"]


@pytest.mark.parametrize("spoil, message", [
    (_fit_failed, "fit.json: status = 'failed', so the cell has no reference slew \\(the fit did not converge\\)"),
    (_fit_no_cin, "fit.json: A-Y \\(negative_unate\\) fall: cin_f = None is not a positive number"),
    (_fit_negative_slew, "fit.json: A-Y \\(negative_unate\\) rise: reference_slew_s = -4e-11 is not a positive"),
    (_fit_no_fits, "fit.json: fits = None is not a list"),
])
def test_garbled_fit_names_its_file_and_key(spoil, message):
    fit = fit_of(2.1e-15, 2.4e-15)
    spoil(fit)
    with pytest.raises(ScalingError, match=message):
        scale.reference_of(fit, "fit.json")


def _spec_removed(project):
    (project / "spec" / "accuracy.toml").unlink()
    return "accuracy.toml is missing, so the inversion gate has no bound"


def _result_truncated(project):
    target = project / "build" / "scaling" / "sky130" / "sky130_fd_sc_hd__inv_1.json"
    target.write_text(target.read_text()[:500])
    return "sky130_fd_sc_hd__inv_1.json is not valid JSON"


@pytest.mark.parametrize("spoil", [_spec_removed, _result_truncated])
def test_scaled_fails_when_it_cannot_check(project, monkeypatch, capsys, spoil):
    from grazespan import cli

    spoilt_project(project, monkeypatch, None)
    message = spoil(project)
    assert cli.main(["scaled", "sky130/sky130_fd_sc_hd__inv_1"]) == 1
    output = capsys.readouterr().out
    print(output)
    assert "graze: FAILED sky130:scaling:sky130_fd_sc_hd__inv_1: " in output and message in output
