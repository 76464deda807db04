# Temperature inversion tests

import json
import math
import re
from pathlib import Path

import numpy
import pytest

from grazespan.checks.inversion import STEPS, STORED, GateError, bound_mv, gate, pending_line, recheck
from grazespan.inversion import (FIGURE, ScalingError, analyse, check_result, crossing, find_brackets, kit_pair,
                                 kit_table_delay, load_result, pattern_of, read_result, slowest_arc)
from grazespan.inversion_report import change_per_100k, write_plot, write_report
from grazespan.kit import Kit
from grazespan.records import ReportError

from cases.scaling_cases import gated

CASES = Path(__file__).parent / "cases"
INV_1 = CASES / "scaling_sky130_inv_1.json"
NAND2_1 = CASES / "scaling_sky130_nand2_1.json"
INV_4 = CASES / "scaling_sg13g2_inv_4.json"
PS = 1e-12
KITS = {name: Kit(name) for name in ("sky130", "sg13g2")}
SKY130, SG13G2 = KITS["sky130"], KITS["sg13g2"]


def kit_of(data):
    return KITS[data["kit"]]


def case(path):
    return json.loads(path.read_text())


def curve_of(supplies, values):
    return [(vdd, value * PS) for vdd, value in zip(supplies, values)]


def piecewise(knots):
    """A TC function, linear between (supply, TC) knots."""
    knots = sorted(knots)
    supplies = [vdd for vdd, _ in knots]
    values = [value for _, value in knots]
    return lambda vdd: float(numpy.interp(vdd, supplies, values))


def bracket_of(high_vdd, high_tc, low_vdd, low_tc):
    return {"high_vdd": high_vdd, "high_tc_s_per_k": high_tc, "low_vdd": low_vdd, "low_tc_s_per_k": low_tc,
            "zero": False, "inversion_vdd": crossing(high_vdd, high_tc, low_vdd, low_tc)}


def figure(result, name):
    return next(item for item in result["figures"] if item["name"] == name)


# TC interpolation

@pytest.mark.parametrize("values, expected", [
    ((0.31, 0.17, 0.06, -0.09), 0.88),
    ((-0.31, -0.17, -0.06, 0.09), 0.88),
    ((0.12, -0.36, -0.51, -0.74), 0.9875),
])
def test_crossing_off_the_grid(values, expected):
    supplies = (1.0, 0.95, 0.9, 0.85)
    brackets = find_brackets(curve_of(supplies, values))
    print(f"TC {values} ps/K: inversion at {[round(item['inversion_vdd'], 5) for item in brackets]} V")
    assert len(brackets) == 1
    assert brackets[0]["inversion_vdd"] == pytest.approx(expected, abs=1e-9)
    assert brackets[0]["inversion_vdd"] not in supplies
    assert brackets[0]["low_vdd"] < brackets[0]["inversion_vdd"] < brackets[0]["high_vdd"]


def test_crossing_in_the_last_interval_of_a_case():
    result = analyse(read_result(INV_1, SKY130), SKY130)
    cell = figure(result, FIGURE)
    (high, high_tc), (low, low_tc) = cell["curve"][-2:]
    expected = high + high_tc * (low - high) / (high_tc - low_tc)
    print(f"inv_1 figure: TC {high_tc / PS:+.4f} ps/K at {high} V, {low_tc / PS:+.4f} ps/K at {low} V, "
          f"inversion at {cell['brackets'][0]['inversion_vdd']:.4f} V")
    assert len({value for _, value in cell["curve"]}) == len(cell["curve"])
    assert [(item["high_vdd"], item["low_vdd"]) for item in cell["brackets"]] == [(high, low)]
    assert cell["brackets"][0]["inversion_vdd"] == pytest.approx(expected, abs=1e-12)
    assert low < expected < high


def test_crossing_refuses_equal_tc():
    with pytest.raises(ValueError, match="no zero"):
        crossing(0.9, 1e-13, 0.85, 1e-13)


# Brackets

@pytest.mark.parametrize("label, values, pairs, pattern, sign", [
    ("negative to positive going down", (-0.42, -0.21, 0.08, 0.33), [(0.95, 0.9)], "one_inversion", None),
    ("positive to negative going down", (0.42, 0.21, -0.08, -0.33), [(0.95, 0.9)], "one_inversion", None),
    ("positive throughout", (0.42, 0.21, 0.08, 0.33), [], "one_sign", "positive"),
    ("negative throughout", (-0.42, -0.21, -0.08, -0.33), [], "one_sign", "negative"),
    ("two sign changes", (0.42, -0.21, -0.08, 0.33), [(1.0, 0.95), (0.9, 0.85)], "several_inversions", None),
    ("two sign changes, other way", (-0.42, 0.21, 0.08, -0.33), [(1.0, 0.95), (0.9, 0.85)],
     "several_inversions", None),
])
def test_brackets(label, values, pairs, pattern, sign):
    curve = curve_of((1.0, 0.95, 0.9, 0.85), values)
    brackets = find_brackets(curve)
    print(f"{label}: brackets {[(item['high_vdd'], item['low_vdd']) for item in brackets]}")
    assert [(item["high_vdd"], item["low_vdd"]) for item in brackets] == pairs
    assert pattern_of(curve, brackets) == (pattern, sign)
    for item in brackets:
        assert item["high_tc_s_per_k"] * item["low_tc_s_per_k"] < 0


@pytest.mark.parametrize("values, zero", [
    ((0.42, 0.21, 0.0, -0.33), 0.9),
    ((-0.42, 0.0, 0.21, 0.33), 0.95),
    ((0.42, 0.21, 0.08, 0.0), 0.85),
])
def test_zero_on_the_grid_is_one_inversion(values, zero):
    brackets = find_brackets(curve_of((1.0, 0.95, 0.9, 0.85), values))
    print(f"TC {values} ps/K: brackets {[(item['high_vdd'], item['low_vdd']) for item in brackets]}")
    assert len(brackets) == 1
    assert brackets[0]["zero"] and brackets[0]["inversion_vdd"] == zero
    assert brackets[0]["high_vdd"] == brackets[0]["low_vdd"] == zero


def test_two_sign_changes_in_a_case():
    result = analyse(read_result(NAND2_1, SKY130), SKY130)
    cell = figure(result, FIGURE)
    print(f"nand2_1 figure: inversions at {[round(item['inversion_vdd'], 4) for item in cell['brackets']]} V")
    assert cell["pattern"] == "several_inversions"
    assert [(item["high_vdd"], item["low_vdd"]) for item in cell["brackets"]] == [(0.95, 0.9), (0.75, 0.7)]


def test_one_sign_in_a_case():
    cell = figure(analyse(read_result(INV_4, SG13G2), SG13G2), FIGURE)
    print(f"inv_4 figure: {cell['pattern']}, {cell['sign']}")
    assert (cell["pattern"], cell["sign"], cell["brackets"]) == ("one_sign", "positive", [])


# No-switch points

def test_no_switch_gives_no_tc():
    data = read_result(INV_1, SKY130)
    rise = next(entry for entry in data["arcs"] if entry["edge"] == "rise")
    statuses = {(point["temp"], point["vdd"]): point["status"] for point in rise["points"]}
    assert statuses[-40.0, 0.6] == "no_switch" and statuses[125.0, 0.6] == "switch"
    result = analyse(data, kit_of(data))
    curve = figure(result, "A-Y/negative_unate/rise")["curve"]
    fall = figure(result, "A-Y/negative_unate/fall")["curve"]
    print(f"rise TC at {[vdd for vdd, _ in curve]} V, fall TC at {[vdd for vdd, _ in fall]} V")
    assert 0.6 not in [vdd for vdd, _ in curve]
    assert 0.6 in [vdd for vdd, _ in fall]
    assert 0.6 not in [vdd for vdd, _ in figure(result, FIGURE)["curve"]]
    assert figure(result, FIGURE)["lowest_switching_v"][-40.0] == 0.65


def test_tc_is_the_delay_difference_over_165_kelvin():
    data = read_result(INV_1, SKY130)
    fall = next(entry for entry in data["arcs"] if entry["edge"] == "fall")
    delay = {(point["temp"], point["vdd"]): point.get("delay_s") for point in fall["points"]}
    curve = dict(figure(analyse(data, kit_of(data)), "A-Y/negative_unate/fall")["curve"])
    print(f"fall TC at 0.8 V: {curve[0.8] / PS:+.4f} ps/K")
    assert curve[0.8] == pytest.approx((delay[125.0, 0.8] - delay[-40.0, 0.8]) / 165.0, rel=1e-12, abs=0)


# Missing or garbled results

def test_missing_result_fails():
    print("loading the scaling result of nokit_inv_1, which has none")
    with pytest.raises(ScalingError, match="missing"):
        load_result(SKY130, "nokit_inv_1")
    with pytest.raises(ScalingError, match="missing"):
        read_result(CASES / "scaling_nokit_inv_1.json", SKY130)


def test_garbled_json_fails():
    print(f"reading {CASES / 'scaling_garbled.json'}")
    with pytest.raises(ReportError, match="not valid JSON"):
        read_result(CASES / "scaling_garbled.json", SKY130)


def test_delay_with_no_switch_fails():
    print(f"reading {CASES / 'scaling_delay_no_switch.json'}")
    with pytest.raises(ScalingError, match="no_switch yet has a delay"):
        read_result(CASES / "scaling_delay_no_switch.json", SKY130)


def _drop_run(data):
    del data["run"]


def _drop_arcs(data):
    data["arcs"] = []


def _point_below_stop(data):
    rise = data["arcs"][0]
    rise["points"].append({"temp": -40.0, "vdd": 0.55, "status": "switch", "delay_s": 1e-9, "slew_s": 1e-9})


def _point_after_no_switch(data):
    data["supplies"].append(0.55)
    rise = data["arcs"][0]
    rise["points"].append({"temp": -40.0, "vdd": 0.55, "status": "switch", "delay_s": 1e-9, "slew_s": 1e-9,
                           "input_slew_s": 1e-9, "repeats": 1})


def _gap(data):
    rise = data["arcs"][0]
    rise["points"] = [point for point in rise["points"] if (point["temp"], point["vdd"]) != (27.0, 0.8)]


def _twice(data):
    data["arcs"][0]["points"].append(dict(data["arcs"][0]["points"][0]))


def _odd_status(data):
    data["arcs"][0]["points"][0]["status"] = "switched"


def _string_delay(data):
    data["arcs"][0]["points"][0]["delay_s"] = "3.3e-11"


def _no_cold(data):
    data["temperatures"].remove(-40.0)


def _rising_supplies(data):
    data["supplies"].reverse()


def _no_slew_rule(data):
    del data["reference"]["slew_rule"]


def _odd_edge(data):
    data["arcs"][0]["edge"] = "up"


def _failed_without_reason(data):
    data["status"] = "failed"


@pytest.mark.parametrize("spoil, message", [
    (_drop_run, "run record"),
    (_drop_arcs, "no arcs"),
    (_point_below_stop, "off the grid"),
    (_point_after_no_switch, "below a no-switch point"),
    (_gap, "unbroken descent"),
    (_twice, "appears twice"),
    (_odd_status, "neither switch nor no_switch"),
    (_string_delay, "lacks a delay"),
    (_no_cold, "lack -40 C"),
    (_rising_supplies, "do not fall"),
    (_no_slew_rule, "slew rule"),
    (_odd_edge, "has edge"),
    (_failed_without_reason, "no reason"),
])
def test_garbled_result_fails(spoil, message):
    data = case(INV_1)
    spoil(data)
    print(f"{spoil.__name__.strip('_')}: expecting {message!r}")
    with pytest.raises(ReportError, match=message):
        check_result(data, kit_of(data), "spoilt case")


def test_failed_run_is_a_result():
    data = {"kit": "sky130", "cell": "sky130_fd_sc_hd__inv_1", "status": "failed", "reason": "ngspice ended",
            "deck": None, "log": "build/runs/sky130/scaling/sky130_fd_sc_hd__inv_1/run.log"}
    result = analyse(data, kit_of(data))
    print(f"failed run: {result['status']}, {result['reason']}")
    assert result["status"] == "failed" and result["figures"] == []


# Slowest arc

TEMPERATURES = [-55.0, -40.0, 27.0, 125.0, 150.0]


def synthetic(delay, supplies, labels=("A-Y",), fixed=None, nominal=None, highest=None, extended=False):
    """A complete result whose settled delays are delay(label, edge, temp, vdd), and fixed-slew ones fixed(...)."""
    fixed = fixed or delay
    grids = {}
    for name, source in (("arcs", delay), ("fixed", fixed)):
        grids[name] = []
        for label in labels:
            for edge in ("rise", "fall"):
                points = [{"temp": temp, "vdd": vdd, "status": "switch", "delay_s": source(label, edge, temp, vdd),
                           "slew_s": 50e-12, "input_slew_s": 50e-12, "repeats": 1}
                          for temp in TEMPERATURES for vdd in supplies]
                grids[name].append({"arc": label, "sense": "negative_unate", "edge": edge, "points": points})
    nominal = supplies[0] if nominal is None else nominal
    return {"kit": "sky130", "cell": "sky130_fd_sc_hd__nand2_1", "status": "complete",
            "run": {"command": "synthetic", "date": "2001-02-03", "graze_span": "0.0.7", "ngspice": "ngspice-41"},
            "extrapolated_celsius": [-55.0, 150.0],
            "reference": {"slew_rule": "synthetic", "fixed_rule": "synthetic", "load_f": 1e-14, "slews_s": {},
                          "repeats": 4},
            "temperatures": TEMPERATURES, "supplies": list(supplies), "nominal_v": nominal,
            "highest_v": supplies[0] if highest is None else highest, "extended": extended,
            "kit_comparison": {"status": "not_shipped", "reason": "the synthetic kit ships one typical table"},
            "cost": {"total_cpu_s": 1.0}, **grids}


def two_arcs(first, second, top=1.0):
    """A two-arc result whose arcs have the given rise and fall delays at the top supply and 27 C."""
    delays = {"A-Y": dict(zip(("rise", "fall"), first)), "B-Y": dict(zip(("rise", "fall"), second))}
    return synthetic(lambda label, edge, temp, vdd: delays[label][edge] * (1 + 0.001 * temp) / vdd,
                     [top, top - 0.05], ("A-Y", "B-Y"))


@pytest.mark.parametrize("first, second, expected", [
    ((40e-12, 30e-12), (36e-12, 30e-12), "A-Y"),
    ((36e-12, 30e-12), (40e-12, 30e-12), "B-Y"),
    ((30e-12, 41e-12), (40e-12, 30e-12), "A-Y"),
    ((40e-12, 30e-12), (30e-12, 41e-12), "B-Y"),
    ((40e-12, 30e-12), (30e-12, 40e-12), "A-Y"),
])
def test_slowest_arc(first, second, expected):
    data = two_arcs(first, second)
    chosen = slowest_arc(check_result(data, kit_of(data)))
    print(f"A-Y {first}, B-Y {second}: slowest {chosen['arc']}")
    assert chosen["arc"] == expected
    keys = figure(analyse(data, kit_of(data)), FIGURE)["keys"]
    assert keys == [f"{expected}/negative_unate/{edge}" for edge in ("rise", "fall")]


def test_slowest_arc_of_a_case():
    data = read_result(NAND2_1, SKY130)
    chosen = slowest_arc(data)
    print(f"nand2_1: slowest {chosen['arc']} at {chosen['mean_delay_s'] / PS:.2f} ps")
    assert chosen["arc"] == "B-Y"
    data["arcs"] = data["arcs"][2:] + data["arcs"][:2]
    assert slowest_arc(data)["arc"] == "B-Y"


def test_slowest_arc_must_switch_at_nominal():
    data = two_arcs((40e-12, 30e-12), (36e-12, 30e-12))
    fall = data["arcs"][1]
    fall["points"] = [point for point in fall["points"] if point["temp"] != 27.0]
    fall["points"].append({"temp": 27.0, "vdd": 1.0, "status": "no_switch", "input_slew_s": 50e-12, "repeats": 0})
    print("A-Y fall does not switch at the nominal supply and 27 C")
    with pytest.raises(ScalingError, match="does not switch"):
        slowest_arc(check_result(data, kit_of(data)))


# Inversion gate

@pytest.fixture
def bound():
    value = bound_mv()
    # The constructed cases below need the bound well inside the 25 mV halves of a 50 mV bracket.
    assert value < 23.0, "the gate cases assume a bound under 23 mV"
    return value


@pytest.mark.parametrize("offset_mv, expected", [(-0.5, "pass"), (0.5, "midpoint")])
def test_gate_grid_interpolation_at_the_bound(bound, offset_mv, expected):
    # Interpolating between +1 and -1 gives 0.825 V, so the true zero sits the bound plus an offset below it.
    zero = 0.825 - (bound + offset_mv) / 1000
    tc_at = piecewise([(0.80, -1 * PS), (zero, 0.0), (0.85, 1 * PS)])
    record = gate(bracket_of(0.85, 1 * PS, 0.80, -1 * PS), tc_at)
    print(f"true zero {zero:.4f} V: interpolated {record['grid_interpolated_v']:.4f} V, bisected "
          f"{record['bisected_v']:.5f} V, {record['grid_difference_mv']:+.2f} mV, {record['result']}, "
          f"midpoint added {record['midpoint_added']}")
    assert record["steps"] == STEPS
    assert record["bisected_v"] == pytest.approx(zero, abs=0.2e-3)
    assert abs(record["grid_difference_mv"]) == pytest.approx(bound + offset_mv, abs=0.2)
    if expected == "pass":
        assert record["result"] == "pass" and not record["midpoint_added"]
    else:
        assert record["midpoint_added"] and record["midpoint_v"] == 0.825


@pytest.mark.parametrize("half", ["lower", "upper"])
@pytest.mark.parametrize("offset_mv, expected", [(-0.5, "pass"), (0.5, "miss")])
def test_gate_midpoint_interpolation_at_the_bound(bound, offset_mv, expected, half):
    # Set the midpoint's TC so that interpolation between the midpoint and the bracket end beside the true zero
    # lands the bound plus an offset from that zero, while the grid interpolation at 0.825 V misses by more.
    high, middle, low = 0.85, 0.825, 0.80
    if half == "lower":
        zero = low + 0.001
        target = zero + (bound + offset_mv) / 1000
        middle_tc = (middle - target) * -1 * PS / (middle - target - (middle - low))
    else:
        zero = high - 0.001
        target = zero - (bound + offset_mv) / 1000
        middle_tc = (1 - (middle - high) / (target - high)) * PS
    tc_at = piecewise([(low, -1 * PS), (zero, 0.0), (middle, middle_tc), (high, 1 * PS)])
    record = gate(bracket_of(high, 1 * PS, low, -1 * PS), tc_at)
    print(f"true zero {zero:.3f} V, {half} half: grid {record['grid_difference_mv']:+.2f} mV, after the midpoint "
          f"{record['interpolated_v']:.4f} V, {record['difference_mv']:+.2f} mV, {record['result']}")
    assert record["midpoint_added"] and record["midpoint_tc_s_per_k"] == pytest.approx(middle_tc, rel=1e-6, abs=0)
    assert abs(record["grid_difference_mv"]) > bound
    assert record["interpolated_v"] == pytest.approx(target, abs=1e-9)
    assert abs(record["difference_mv"]) == pytest.approx(bound + offset_mv, abs=0.2)
    assert record["result"] == expected
    if expected == "miss":
        line = pending_line(SKY130, "sky130_fd_sc_hd__inv_1", record)
        print(line)
        assert line.startswith("sky130:scaling:sky130_fd_sc_hd__inv_1  ")
        assert f"{abs(record['difference_mv']):.1f} mV off" in line


def test_gate_bisects_a_curved_tc():
    zero = 0.8137
    calls = []

    def tc_at(vdd):
        calls.append(vdd)
        return 2e-13 * (vdd - zero) * (1 + 40 * (vdd - 0.78) ** 2)

    record = gate(bracket_of(0.85, tc_at(0.85), 0.80, tc_at(0.80)), tc_at)
    print(f"curved TC: bisected {record['bisected_v']:.5f} V against {zero} V in {record['steps']} steps")
    assert len(calls) == 2 + STEPS and record["steps"] == STEPS
    assert record["bisected_v"] == pytest.approx(zero, abs=0.05 / 2 ** (STEPS + 1))
    assert record["result"] == "pass"


def test_gate_zero_on_the_grid():
    bracket = find_brackets(curve_of((0.9, 0.85, 0.8), (0.2, 0.0, -0.3)))[0]

    def tc_at(vdd):
        raise AssertionError("a zero on the grid needs no simulation")

    record = gate(bracket, tc_at)
    print(f"zero at {bracket['inversion_vdd']} V: {record['result']} in {record['steps']} steps")
    assert (record["result"], record["steps"], record["bisected_v"]) == ("pass", 0, 0.85)


def _raises(vdd):
    raise RuntimeError("ngspice ended before it answered")


def _raises_later():
    calls = []

    def tc_at(vdd):
        calls.append(vdd)
        if len(calls) > 3:
            raise RuntimeError("no switch in the bisection")
        return (vdd - 0.82) * PS
    return tc_at


@pytest.mark.parametrize("label, tc_at", [
    ("raises", _raises),
    ("raises on the fourth step", _raises_later()),
    ("returns None", lambda vdd: None),
    ("returns text", lambda vdd: "1e-13"),
    ("returns NaN", lambda vdd: math.nan),
    ("returns True", lambda vdd: True),
])
def test_gate_fails_without_a_number(label, tc_at):
    record = gate(bracket_of(0.85, 1 * PS, 0.80, -1 * PS), tc_at)
    print(f"tc_at {label}: {record['result']}, {record['reason']}")
    assert record["result"] == "fail"
    assert record["reason"] and record["bisected_v"] is None and record["difference_mv"] is None
    assert pending_line(SKY130, "sky130_fd_sc_hd__inv_1", record).startswith(
        "sky130:scaling:sky130_fd_sc_hd__inv_1  inversion gate failed: ")


def test_gate_refuses_a_bracket_without_a_sign_change():
    print("a bracket with TC positive at both ends")
    with pytest.raises(ValueError, match="does not change sign"):
        gate(bracket_of(0.85, 2 * PS, 0.80, 1 * PS), lambda vdd: 1.0)


@pytest.mark.parametrize("text, message", [
    (None, "missing"),
    ("[inversion\nmillivolts = 20.0\n", "not valid TOML"),
    ("[paths]\npercent = 10.0\n", "no positive"),
    ("[inversion]\nmillivolts = \"20\"\n", "no positive"),
    ("[inversion]\nmillivolts = 0.0\n", "no positive"),
])
def test_gate_bound_from_a_bad_spec_fails(tmp_path, text, message):
    path = tmp_path / "accuracy.toml"
    if text is not None:
        path.write_text(text)
    print(f"spec {text!r}: expecting {message!r}")
    with pytest.raises(GateError, match=message):
        gate(bracket_of(0.85, 1 * PS, 0.80, -1 * PS), lambda vdd: (vdd - 0.82) * PS, spec_path=path)


def test_gate_bound_is_read_from_the_spec(tmp_path):
    path = tmp_path / "accuracy.toml"
    path.write_text("[inversion]\nmillivolts = 5.0\n")
    tc_at = piecewise([(0.80, -1 * PS), (0.815, 0.0), (0.85, 1 * PS)])
    tight = gate(bracket_of(0.85, 1 * PS, 0.80, -1 * PS), tc_at, spec_path=path)
    project = gate(bracket_of(0.85, 1 * PS, 0.80, -1 * PS), tc_at)
    print(f"grid interpolation {tight['grid_difference_mv']:+.2f} mV: midpoint added under {tight['bound_mv']:g} mV "
          f"{tight['midpoint_added']}, under {project['bound_mv']:g} mV {project['midpoint_added']}")
    assert tight["bound_mv"] == 5.0 and project["bound_mv"] == bound_mv()
    assert tight["midpoint_added"] and not project["midpoint_added"]


# Report and plot

def failed_result():
    folder = "build/runs/sky130/scaling/sky130_fd_sc_hd__clkbuf_4"
    return {"kit": "sky130", "cell": "sky130_fd_sc_hd__clkbuf_4", "status": "failed",
            "reason": "point s12 printed nothing", "deck": f"{folder}/commands.sp", "log": f"{folder}/run.log"}


def test_report_and_plot(tmp_path):
    results = [read_result(INV_1, SKY130), read_result(NAND2_1, SKY130), read_result(INV_4, SG13G2), failed_result()]
    path = write_report([SKY130, SG13G2], results, tmp_path / "inversion.md")
    text = path.read_text()
    print(text)
    sky130 = text.split("## sky130")[1].split("## sg13g2")[0]
    sg13g2 = text.split("## sg13g2")[1]
    assert "between 2001-02-03 and 2001-02-05 (graze-span 0.0.7 and 0.1.0, ngspice-41 and ngspice-45)" in sky130
    assert "on 2001-02-04 (graze-span 0.1.0, ngspice-45)" in sg13g2
    assert "Synthetic case: every point is driven at the reference slew." in text
    assert "-55 C (extrapolated) | -40 C | 27 C | 125 C | 150 C (extrapolated) |" in sky130
    assert "TC is positive from 1.200 V to 0.950 V" in sg13g2
    assert "(TC changes sign 2 times)" in sky130
    assert "not run" not in sky130
    assert "scaling run failed: point s12 printed nothing" in sky130
    assert re.search(r"\b[Yy]ou\b", text)
    table = sky130.split("### ")[0]
    rows = [line for line in table.splitlines() if line.startswith("| sky130_fd_sc_hd__inv_1 ")]
    assert len(rows) == 3
    assert rows[-1].split(" | ")[2] == "mean of rise and fall"
    assert rows[-1].split(" | ")[7] == "pass"
    assert rows[-1].endswith("| 0.650 V | 0.650 V | 0.600 V | 0.600 V | 0.600 V |")

    for kit_name in ("sky130", "sg13g2"):
        plot = write_plot(KITS[kit_name], results, tmp_path / f"{kit_name}_inversion.png")
        print(f"wrote {plot.name}, {plot.stat().st_size} bytes")
        assert plot.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_report_without_a_kit_fails(tmp_path):
    print("a report of two kits with results of one")
    with pytest.raises(ReportError, match="no scaling result of sg13g2"):
        write_report([SKY130, SG13G2], [read_result(INV_1, SKY130)], tmp_path / "inversion.md")


def test_report_of_a_kit_whose_runs_failed(tmp_path):
    text = write_report([SKY130], [failed_result()], tmp_path / "inversion.md").read_text()
    print(text.split("## sky130")[1])
    assert "The failed sky130 runs hold no run record." in text
    assert "| sky130_fd_sc_hd__clkbuf_4 | scaling run failed: point s12 printed nothing" in text


def test_report_names_a_study_that_was_not_run(tmp_path):
    idle = {"kit": "sky130", "cell": "sky130_fd_sc_hd__a21oi_2", "status": "not_run"}
    text = write_report([SKY130], [read_result(INV_1, SKY130), idle], tmp_path / "inversion.md").read_text()
    row = next(line for line in text.splitlines() if line.startswith("| sky130_fd_sc_hd__a21oi_2 |"))
    print(row)
    assert "not run: run `graze scale sky130 sky130_fd_sc_hd__a21oi_2`" in row
    assert "The scaling study of sky130_fd_sc_hd__a21oi_2 has not been run" in text


# Stored gates, recomputed

def record_of(data, name):
    return next(record for record in data["gates"] if record["figure"] == name)


def test_stored_gates_of_the_cases_recompute():
    for path in (INV_1, NAND2_1, INV_4):
        data = read_result(path, SG13G2 if path == INV_4 else SKY130)
        records, problems = recheck(data, kit_of(data))
        print(f"{path.name}: {len(records)} gates recomputed, problems {problems}")
        assert problems == []
        assert len(records) == len(data["gates"])


@pytest.mark.parametrize("kit_name, cell_name", [("sky130", "sky130_fd_sc_hd__clkbuf_4"), ("sg13g2", "sg13g2_inv_4")])
def test_stored_gates_of_the_sample_studies_recompute_exactly(kit_name, cell_name):
    data = load_result(KITS[kit_name], cell_name)
    records, problems = recheck(data, kit_of(data))
    assert problems == []
    for record in records:
        stored = next(item for item in data["gates"] if item["figure"] == record["figure"]
                      and item["bracket"]["high_vdd"] == record["bracket"]["high_vdd"])
        print(f"{cell_name} {record['figure']}: bisected {record['bisected_v']:.5f} V, "
              f"{record['difference_mv']:+.3f} mV, {record['result']}")
        assert {name: stored[name] for name in STORED} == {name: record[name] for name in STORED}


def test_recomputed_difference_by_hand():
    # The bisection sees the grid's TC line moved 6 mV up in supply, so every bisected supply lies 6 mV
    # above the interpolated one, less than half the last bisection interval (50 mV / 2**9) either way.
    data = gated(read_result(INV_1, SKY130), shape=lambda vdd, line: line(vdd - 0.006))
    records, problems = recheck(data, kit_of(data))
    assert problems == [] and len(records) == 3
    for record in records:
        hand = record["bracket"]["inversion_vdd"] + 0.006
        print(f"{record['figure']}: bisected {record['bisected_v']:.5f} V, by hand {hand:.5f} V, "
              f"difference {record['difference_mv']:+.3f} mV")
        assert abs(record["bisected_v"] - hand) <= 0.05 / 2 ** 9
        assert abs(record["difference_mv"] + 6.0) <= 0.1
        assert record["result"] == "pass" and not record["midpoint_added"]


def test_recheck_takes_the_bound_from_the_spec(tmp_path):
    # The records were judged against 50 mV, so the cell figure's 30 mV miss of the grid interpolation was
    # stored as a pass without the midpoint. The other brackets' zeros move past their ends and stay in bound.
    loose = tmp_path / "accuracy.toml"
    loose.write_text("[inversion]\nmillivolts = 50.0\n")
    data = gated(read_result(INV_1, SKY130), shape=lambda vdd, line: line(vdd - 0.030), spec_path=loose)
    stored = record_of(data, FIGURE)
    print(f"stored: {stored['result']} at {stored['difference_mv']:+.1f} mV, bound {stored['bound_mv']:g} mV")
    assert stored["result"] == "pass" and stored["bound_mv"] == 50.0 and not stored["midpoint_added"]
    records, problems = recheck(data, kit_of(data))
    print("\n".join(problems))
    assert len(problems) == 1 and problems[0].startswith("gate record 3 (cell, 0.65 V to 0.7 V)")
    assert "the bound of 20 mV" in problems[0]
    assert "midpoint_added = False stored, True recomputed" in problems[0]
    records, problems = recheck(data, kit_of(data), spec_path=loose)
    assert problems == []


def _pass_500_mv_off(data):
    record = record_of(data, FIGURE)
    record.update(difference_mv=500.0, result="pass")


def _grid_difference(data):
    record_of(data, FIGURE)["grid_difference_mv"] += 1.0


def _bisected_outside(data):
    record_of(data, FIGURE)["bisected_v"] += 0.5


def _bisected_inside(data):
    record = record_of(data, FIGURE)
    record["bisected_v"] += 0.005
    record["difference_mv"] -= 5.0
    record["grid_difference_mv"] -= 5.0


def _interpolated(data):
    record_of(data, FIGURE)["interpolated_v"] += 0.001


def _marked_miss(data):
    record_of(data, FIGURE)["result"] = "miss"


def _every_gate_deleted(data):
    data["gates"] = []


def _one_gate_deleted(data):
    data["gates"] = [record for record in data["gates"] if record["figure"] != FIGURE]


def _no_gates(data):
    del data["gates"]


def _gate_twice(data):
    data["gates"].append(json.loads(json.dumps(record_of(data, FIGURE))))


def _stray_figure(data):
    record_of(data, FIGURE)["figure"] = "B-Y/negative_unate/rise"


def _bracket_off_the_grid(data):
    record_of(data, FIGURE)["bracket"]["high_vdd"] = 5.0


def _bracket_tc(data):
    record_of(data, FIGURE)["bracket"]["high_tc_s_per_k"] *= 2


def _no_interpolated(data):
    del record_of(data, FIGURE)["interpolated_v"]


def _nine_steps(data):
    record_of(data, FIGURE)["steps"] = 9


def _failed_bisection(data):
    record_of(data, FIGURE).update(result="fail", reason="ngspice gave no answer within its time-out")


def _negative_delay(data):
    record_of(data, FIGURE)["points"][0]["delays_s"]["rise"] = -1e-9


def _infinite_delay(data):
    record_of(data, FIGURE)["points"][0]["delays_s"]["fall"] = math.inf


def _negative_input_slew(data):
    record_of(data, FIGURE)["points"][0]["input_slews_s"]["rise"] = -4e-11


def _room_temperature(data):
    record_of(data, FIGURE)["points"][1]["temp"] = 27.0


def _point_outside(data):
    record_of(data, FIGURE)["points"][0]["vdd"] = 0.9


def _point_repeats(data):
    record_of(data, FIGURE)["points"][0]["repeats"] = 9


def _points_cut(data):
    del record_of(data, FIGURE)["points"][-2:]


def _points_beyond(data):
    points = record_of(data, FIGURE)["points"]
    points += [{**point, "vdd": 0.651} for point in json.loads(json.dumps(points[-2:]))]


def _point_not_midpoint(data):
    for point in record_of(data, FIGURE)["points"][:2]:
        point["vdd"] += 0.001


def _point_stray_arc(data):
    record_of(data, FIGURE)["points"][0]["arc"] = "B-Y"


@pytest.mark.parametrize("spoil, message", [
    (_pass_500_mv_off, r"difference_mv = 500.0 stored, -?0\.\d+ recomputed"),
    (_grid_difference, r"grid_difference_mv = .* stored"),
    (_bisected_outside, r"bisected_v = 1\.1\d* V lies outside its bracket, 0.65 V to 0.7 V"),
    (_bisected_inside, r"bisected_v = 0\.67\d* stored, 0\.66\d* recomputed"),
    (_interpolated, r"interpolated_v = .* stored"),
    (_marked_miss, "result = 'miss' stored, 'pass' recomputed"),
    (_every_gate_deleted, "no gate record for cell between 0.65 V and 0.7 V"),
    (_one_gate_deleted, "no gate record for cell between 0.65 V and 0.7 V"),
    (_no_gates, "holds no list of gate records"),
    (_gate_twice, "a second record for the same bracket"),
    (_stray_figure, "curve of B-Y/negative_unate/rise has no such bracket"),
    (_bracket_off_the_grid, "high_vdd = 5.0 lies outside the grid, 0.6 V to 1 V"),
    (_bracket_tc, "high_tc_s_per_k = .* disagrees with .* from the grid"),
    (_no_interpolated, "the record lacks interpolated_v"),
    (_nine_steps, "steps = 9 is not a count from 0 to 8"),
    (_failed_bisection, "the bisection failed: ngspice gave no answer"),
    (_negative_delay, r"bisection point 1, rise: delay_s = -1e-09 lies below minus the input ramp"),
    (_infinite_delay, "delay_s = inf is not a finite number"),
    (_negative_input_slew, "input_slews_s rise = -4e-11 is not a positive slew"),
    (_room_temperature, "temp = 27.0 is not a temperature of the bisection"),
    (_point_outside, "vdd = 0.9 lies outside the bracket"),
    (_point_repeats, "repeats = 9 is not a count from 0 to 4"),
    (_points_cut, "holds 7 bisection supplies, but the bisection needs the TC at"),
    (_points_beyond, "1 recorded bisection supplies lie beyond the bisection's end"),
    (_point_not_midpoint, "is not the midpoint 0.675 V"),
    (_point_stray_arc, "arc B-Y .* is not an arc of cell"),
])
def test_spoilt_gate_fails(spoil, message):
    data = read_result(INV_1, SKY130)
    spoil(data)
    records, problems = recheck(data, kit_of(data))
    print(f"{spoil.__name__.strip('_')}: {problems}")
    assert any(re.search(message, problem) for problem in problems), problems


@pytest.mark.parametrize("spoil", [_pass_500_mv_off, _every_gate_deleted, _negative_delay])
def test_report_refuses_a_spoilt_gate(tmp_path, spoil):
    data = read_result(INV_1, SKY130)
    spoil(data)
    print(f"{spoil.__name__.strip('_')}: writing the report")
    with pytest.raises(ReportError, match="the stored inversion gates cannot be reported"):
        write_report([SKY130], [data], tmp_path / "inversion.md")
    with pytest.raises(ReportError, match="the stored inversion gates cannot be reported"):
        write_plot(SKY130, [data], tmp_path / "sky130_inversion.png")
    assert not (tmp_path / "inversion.md").exists()


# Impossible grid values

def _grid_delay_below_ramp(data):
    data["arcs"][0]["points"][0]["delay_s"] = -1e-9


def _grid_delay_nan(data):
    data["arcs"][0]["points"][0]["delay_s"] = math.nan


def _grid_slew_negative(data):
    data["arcs"][0]["points"][0]["slew_s"] = -1e-11


def _grid_slew_zero(data):
    data["fixed"][1]["points"][3]["slew_s"] = 0.0


def _grid_supply_zero(data):
    data["supplies"][-1] = 0.0
    for grid in ("arcs", "fixed"):
        for entry in data[grid]:
            for point in entry["points"]:
                if point["vdd"] == 0.6:
                    point["vdd"] = 0.0


def _grid_odd_sense(data):
    for grid in ("arcs", "fixed"):
        data[grid][0]["sense"] = "non_unate"


def _grid_cost_negative(data):
    data["cost"]["bisection"]["ngspice_cpu_s"] = -1.0


def _grid_cold_below_zero_kelvin(data):
    data["temperatures"][0] = -300.0


@pytest.mark.parametrize("spoil, message", [
    (_grid_delay_below_ramp, "delay_s = -1e-09 lies below minus the input ramp"),
    (_grid_delay_nan, "lacks a delay or slew"),
    (_grid_slew_negative, "slew_s = -1e-11 is not a positive slew"),
    (_grid_slew_zero, "slew_s = 0.0 is not a positive slew"),
    (_grid_supply_zero, "the lowest supply 0 V is not above 0 V"),
    (_grid_odd_sense, "has sense 'non_unate'"),
    (_grid_cost_negative, "the cost of bisection lacks its CPU time"),
    (_grid_cold_below_zero_kelvin, "do not rise from above absolute zero"),
])
def test_impossible_grid_value_fails(spoil, message):
    data = case(INV_1)
    spoil(data)
    print(f"{spoil.__name__.strip('_')}: expecting {message!r}")
    with pytest.raises(ReportError, match=message):
        check_result(data, kit_of(data), "spoilt case")


@pytest.mark.parametrize("share, passes", [(1 - 1e-9, True), (1 + 1e-9, False)])
def test_delay_floor_is_the_whole_input_ramp(share, passes):
    # sky130's thresholds run the slew from 20% to 80% with no derate, so the ramp is the slew over 0.6
    data = case(INV_1)
    point = data["arcs"][0]["points"][0]
    point["delay_s"] = -point["input_slew_s"] / 0.6 * share
    print(f"delay {point['delay_s']:.6e} s at an input slew of {point['input_slew_s']:.3e} s")
    if passes:
        check_result(data, kit_of(data), "case")
    else:
        with pytest.raises(ReportError, match="lies below minus the input ramp"):
            check_result(data, kit_of(data), "case")


# Whole-grid signs and the fixed-slew column

def tc_sign(sign):
    """Delays whose TC has the given sign at every supply."""
    return lambda label, edge, temp, vdd: 40e-12 / vdd * (1 + sign * 0.002 * (temp - 27.0))


@pytest.mark.parametrize("sign, extended, expected", [
    (-1, True, "inverted at every supply of the grid, TC is negative from 1.950 V to 1.600 V, so the inversion "
               "supply lies above 1.950 V (the kit's highest supply)"),
    (-1, False, "inverted at every supply of the grid, TC is negative from 1.800 V to 1.600 V, so the inversion "
                "supply lies above 1.800 V (the kit's highest supply)"),
    (1, False, "no inversion on the grid, TC is positive from 1.800 V to 1.600 V"),
])
def test_one_sign_over_the_grid(tmp_path, sign, extended, expected):
    supplies = [1.95, 1.9, 1.85, 1.8, 1.75, 1.7, 1.65, 1.6] if extended else [1.8, 1.75, 1.7, 1.65, 1.6]
    data = synthetic(tc_sign(sign), supplies, nominal=1.8, highest=1.95 if extended else 1.8, extended=extended)
    text = write_report([SKY130], [gated(data)], tmp_path / "inversion.md").read_text()
    rows = [line for line in text.splitlines() if line.startswith("| sky130_fd_sc_hd__nand2_1 | A-Y")]
    print(rows[0])
    assert len(rows) == 3
    for row in rows:
        columns = row.split(" | ")
        assert columns[3] == expected
        assert columns[7] == "no bracket to bisect"
        assert columns[8] == ("inverted over the grid" if sign < 0 else "none on the grid")
    assert "no inversion to bisect" not in text


def test_fixed_slew_column_has_its_own_inversion(tmp_path):
    supplies = [1.0, 0.95, 0.9, 0.85, 0.8]

    def settled(label, edge, temp, vdd):
        return 40e-12 / vdd * (1 + 0.002 * (vdd - 0.88) * (temp - 27.0))

    def fixed(label, edge, temp, vdd):
        return 40e-12 / vdd * (1 + 0.002 * (vdd - 0.93) * (temp - 27.0))

    data = synthetic(settled, supplies, fixed=fixed)
    result = analyse(data, kit_of(data))
    cell = figure(result, FIGURE)
    settled_vdd, fixed_vdd = cell["brackets"][0]["inversion_vdd"], cell["fixed"]["brackets"][0]["inversion_vdd"]
    print(f"settled {settled_vdd:.4f} V, fixed {fixed_vdd:.4f} V")
    assert cell["brackets"][0]["inversion_vdd"] == pytest.approx(0.88, abs=0.002)
    assert cell["fixed"]["brackets"][0]["inversion_vdd"] == pytest.approx(0.93, abs=0.002)
    text = write_report([SKY130], [gated(data)], tmp_path / "inversion.md").read_text()
    row = next(line for line in text.splitlines() if line.startswith("| ") and "mean of rise and fall" in line)
    columns = row.split(" | ")
    print(row)
    assert columns[8] == f"{cell['fixed']['brackets'][0]['inversion_vdd']:.3f} V"
    shift = (cell["brackets"][0]["inversion_vdd"] - cell["fixed"]["brackets"][0]["inversion_vdd"]) * 1000
    assert columns[9] == f"{shift:+.1f}" and shift < -40


def _drop_fixed(data):
    del data["fixed"]


def _fixed_lacks_an_edge(data):
    data["fixed"] = data["fixed"][:1]


def _no_repeats(data):
    del data["arcs"][0]["points"][0]["repeats"]


def _too_many_repeats(data):
    data["arcs"][0]["points"][0]["repeats"] = 5


def _no_input_slew(data):
    del data["fixed"][0]["points"][0]["input_slew_s"]


def _no_comparison(data):
    del data["kit_comparison"]


def _comparison_lacks_a_row(data):
    data["kit_comparison"]["rows"] = data["kit_comparison"]["rows"][:1]


def _comparison_garbled(data):
    data["kit_comparison"]["rows"][0]["kit"][1]["delay_s"] = "61"


def _no_cost(data):
    del data["cost"]


def _top_not_nominal(data):
    data["nominal_v"] = 0.95


@pytest.mark.parametrize("spoil, message", [
    (_drop_fixed, "no fixed-slew grid"),
    (_fixed_lacks_an_edge, "the fixed-slew grid holds"),
    (_no_repeats, "repeats None"),
    (_too_many_repeats, "repeats 5"),
    (_no_input_slew, "input_slew_s = None is not a positive slew"),
    (_no_comparison, "kit comparison is missing"),
    (_comparison_lacks_a_row, "not every arc and edge"),
    (_comparison_garbled, "lacks a slew, load or delay"),
    (_no_cost, "CPU time"),
    (_top_not_nominal, "not at 0.95 V"),
])
def test_garbled_new_fields_fail(spoil, message):
    data = case(INV_1)
    spoil(data)
    print(f"{spoil.__name__.strip('_')}: expecting {message!r}")
    with pytest.raises(ReportError, match=message):
        check_result(data, kit_of(data), "spoilt case")


# Kit tables

KIT_LIB = "/opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"


@pytest.fixture(scope="module")
def sky130():
    from grazespan.kit import Kit
    return Kit("sky130")


def test_kit_table_by_hand(sky130):
    # sky130_fd_sc_hd__inv_1 A to Y cell_rise at tt_025C_1v80, rows 3 and 4 (slew), columns 3 and 4 (load), in ns
    slews, loads = (0.0531329, 0.1224740), (0.0035653300, 0.0095206200)
    corner = {(0, 0): 0.0566328, (0, 1): 0.0903158, (1, 0): 0.0847049, (1, 1): 0.1211221}
    slew, load = 0.08, 0.006
    u = (slew - slews[0]) / (slews[1] - slews[0])
    v = (load - loads[0]) / (loads[1] - loads[0])
    hand = ((1 - u) * (1 - v) * corner[0, 0] + (1 - u) * v * corner[0, 1] + u * (1 - v) * corner[1, 0]
            + u * v * corner[1, 1]) * 1e-9
    found = kit_table_delay(KIT_LIB, "sky130_fd_sc_hd__inv_1", "A-Y", "negative_unate", "rise", slew * 1e-9,
                            load * 1e-12, sky130.thresholds("tt_025C_1v80"))
    print(f"kit inv_1 cell_rise at 80 ps and 6 fF: {found['delay_s'] * 1e12:.4f} ps, by hand {hand * 1e12:.4f} ps")
    assert found["delay_s"] == pytest.approx(hand, rel=1e-6, abs=0)
    assert found["kit_slew_index_s"] == pytest.approx(80e-12, rel=1e-9, abs=0)


def test_kit_table_with_its_own_slew_definition(sky130):
    # A 120 ps slew (20% to 80%) is a 200 ps ramp, whose 10% to 90% time of 160 ps over a derate of 0.5 is an
    # index of 320 ps. At 6 fF, halfway between the loads: (31 + 0.68 * 24 + 57 + 0.68 * 26) / 2 = 61.0 ps.
    found = kit_table_delay(CASES / "kit_table_derate.lib", "derate_inv", "A-Y", "negative_unate", "rise", 120e-12,
                            6e-15, sky130.thresholds("tt_025C_1v80"))
    print(f"kit_table_derate: index {found['kit_slew_index_s'] * 1e12:.2f} ps, delay {found['delay_s'] * 1e12:.3f} ps")
    assert found["kit_slew_index_s"] == pytest.approx(320e-12, rel=1e-9, abs=0)
    assert found["delay_s"] == pytest.approx(61.0e-12, rel=1e-9, abs=0)


@pytest.mark.parametrize("path, cell, label, sense, edge, message", [
    (CASES / "kit_table_derate.lib", "derate_inv", "A-Y", "negative_unate", "fall", "no cell_fall table"),
    (CASES / "kit_table_derate.lib", "derate_inv", "A-Y", "positive_unate", "rise", "0 timing groups"),
    (CASES / "kit_table_derate.lib", "derate_nand", "A-Y", "negative_unate", "rise", "not in"),
    (CASES / "kit_table_missing.lib", "derate_inv", "A-Y", "negative_unate", "rise", "No such file"),
    (CASES / "header_garbled.lib", "derate_inv", "A-Y", "negative_unate", "rise", "unbalanced"),
])
def test_missing_kit_table_fails(sky130, path, cell, label, sense, edge, message):
    print(f"{path.name} {cell} {label} {sense} {edge}: expecting {message!r}")
    with pytest.raises(ScalingError, match=message):
        kit_table_delay(path, cell, label, sense, edge, 100e-12, 5e-15, sky130.thresholds("tt_025C_1v80"))


def test_kit_pairs(sky130):
    from grazespan.kit import Kit
    pair = kit_pair(sky130)
    other = kit_pair(Kit("sg13g2"))
    print(f"sky130: {pair['status']} {pair.get('temperatures')}; sg13g2: {other['status']}, {other.get('reason')}")
    assert pair["status"] == "compared" and pair["temperatures"] == [25.0, 100.0] and pair["vdd"] == 1.8
    assert [Path(path).name for path in pair["files"]] == ["sky130_fd_sc_hd__tt_025C_1v80.lib",
                                                           "sky130_fd_sc_hd__tt_100C_1v80.lib"]
    assert other["status"] == "not_shipped" and "25 C only" in other["reason"]


def test_change_per_100k_by_hand():
    # 100 ps at 25 C to 106 ps at 100 C is 6% over 75 K, so 8% per 100 K; the other order is -5.66% per 100 K
    rising = change_per_100k([100e-12, 106e-12], [25.0, 100.0])
    falling = change_per_100k([106e-12, 100e-12], [25.0, 100.0])
    print(f"{rising:.4f} and {falling:.4f} %/100 K")
    assert change_per_100k([100e-12, 106e-12], [25.0, 100.0]) == pytest.approx(8.0)
    assert change_per_100k([106e-12, 100e-12], [25.0, 100.0]) == pytest.approx(-6 / 106 * 100 * 100 / 75)


def test_kit_comparison_in_the_report(tmp_path):
    data = read_result(INV_1, SKY130)
    text = write_report([SKY130], [data], tmp_path / "inversion.md").read_text()
    section = text.split("### Delay change from 25 C to 100 C against the kit")[1]
    row = next(line for line in section.splitlines()
               if line.startswith("| sky130_fd_sc_hd__inv_1 | A-Y (negative_unate) | rise"))
    print(row)
    entry = data["kit_comparison"]["rows"][0]
    ours = (entry["project_delay_s"][1] / entry["project_delay_s"][0] - 1) * 100 * 100 / 75
    theirs = (entry["kit"][1]["delay_s"] / entry["kit"][0]["delay_s"] - 1) * 100 * 100 / 75
    columns = row.strip("| ").split(" | ")
    assert columns[7] == f"{ours:+.2f}" and columns[10] == f"{theirs:+.2f}"
    assert columns[11] == f"{ours - theirs:+.2f}"
