# Net reduction and its gate

import json
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

from grazespan import ngspice, reduction, spef
from grazespan.checks import wires
from grazespan.checks.pending import parse
from grazespan.cli import main
from grazespan.kit import Kit, KitError, Thresholds
from grazespan.ngspice import NgspiceError
from grazespan.records import ReportError
from grazespan.report import reduction_lines
from grazespan.reduction import (Point, ReductionError, chain_elmore, elmore, greatest_cin, greatest_rise_rsw,
                                 least_rsw, simulate)
from test_make import make

CASES = Path(__file__).parent / "cases"
PROJECT = Path(__file__).resolve().parents[1]
HALVES = Thresholds(50.0, 50.0, 50.0, 50.0, 20.0, 20.0, 80.0, 80.0, 1.0, {})
IDEAL = {"name": "ideal", "resistance_ohm": 0.0}


def driven(resistance):
    return {"name": "strongest", "resistance_ohm": resistance}


def net(name="net", length=100.0, fitted=False):
    return {"name": name, "layer": "met1", "width_um": 0.14, "length_um": length, "fitted": fitted}


# hand figures

def test_elmore_sum_by_hand():
    print("Elmore sum of a 1 kohm driver, a 200 ohm and 50 fF wire and a 10 fF load")
    # 1000 x (50 + 10) fF + 200 x (25 + 10) fF = 60 ps + 7 ps = 67 ps, and ln 2 x 67 ps = 46.441 ps
    assert elmore(1000.0, 200.0, 50e-15, 10e-15) == pytest.approx(67e-12, rel=1e-12, abs=0)
    assert math.log(2) * elmore(1000.0, 200.0, 50e-15, 10e-15) == pytest.approx(46.4412e-12, rel=1e-5, abs=0)


def test_pi_form_of_one_r_and_c_by_hand():
    print("pi form of a 200 ohm, 50 fF wire, and the Elmore delay at its far end")
    resistors, capacitors = spef.sections(200.0, 0.0, 50e-15, 0.0, 2)
    assert resistors == pytest.approx([100.0, 100.0], rel=1e-12)
    assert capacitors == pytest.approx([12.5e-15, 25e-15, 12.5e-15], rel=1e-12, abs=0)

    # 1000 x 60 fF + 100 x (25 + 12.5 + 10) fF + 100 x (12.5 + 10) fF = 60 + 4.75 + 2.25 ps = 67 ps
    assert chain_elmore(1000.0, resistors, capacitors, 10e-15) == pytest.approx(67e-12, rel=1e-12, abs=0)


def test_one_section_in_ngspice_by_hand(tmp_path):
    print("one 1 kohm section of 100 fF with a 50 fF load, driven by the ideal 1 ps step, in ngspice")
    # The step holds the near end, so the far end is one pole of tau = 1 kohm x (50 + 50) fF = 100 ps. Past the
    # 1 ps ramp (T) it reads 1 - (tau/T)(e^(T/tau) - 1) e^(-t/tau) from the ramp's start, so
    # t50 = tau ln(2 x 100 x (e^0.01 - 1)) = 100 ps x ln(2.0100334) = 69.8147 ps, and the delay from the ramp's
    # middle is 69.3147 ps. The 20% to 80% slew is tau ln 4 = 138.6294 ps.
    one = spef.sections(1000.0, 0.0, 100e-15, 0.0, 1)
    pi = spef.sections(1000.0, 0.0, 100e-15, 0.0, 2)
    found = simulate([Point("h0", net(), IDEAL, 50e-15, one, pi)], tmp_path / "run", "one section", HALVES,
                     count=1)["h0"]
    print(f"ngspice: delay {found['ladder_delay_s'] * 1e12:.4f} ps, slew {found['ladder_slew_s'] * 1e12:.4f} ps")
    assert found["ladder_delay_s"] == pytest.approx(69.3147e-12, rel=2e-5, abs=0)
    assert found["ladder_slew_s"] == pytest.approx(138.6294e-12, rel=2e-5, abs=0)


# the 50-section ladder against a second solution

def exact_crossings(rdrv, resistors, capacitors, cload, levels):
    """Crossing times (from the ramp's middle) of a ladder's far end, solved exactly by its eigenvectors."""
    caps = numpy.array(capacitors, dtype=float)
    caps[-1] += cload
    count = len(caps)
    conductance = numpy.zeros((count, count))
    for index, value in enumerate(resistors):
        conductance[index:index + 2, index:index + 2] += numpy.array([[1, -1], [-1, 1]]) / value
    drive = numpy.zeros(count)
    conductance[0, 0] += 1 / rdrv
    drive[0] = 1 / rdrv
    system = -conductance / caps[:, None]
    values, vectors = numpy.linalg.eig(system)
    weights = numpy.linalg.solve(vectors, drive / caps)
    ramp = reduction.STEP_TIME

    def far_end(time):
        # the response to a unit ramp, t - integral of the decaying modes, minus the same a ramp later
        def ramp_response(start):
            span = max(start, 0.0)
            return (vectors @ (weights / values * ((numpy.exp(values * span) - 1) / values - span))).real[-1]
        return (ramp_response(time) - ramp_response(time - ramp)) / ramp

    found = []
    for level in levels:
        low, high = 0.0, ramp + 50 * chain_elmore(rdrv, resistors, capacitors, cload)
        for _ in range(200):
            middle = (low + high) / 2
            low, high = (middle, high) if far_end(middle) < level else (low, middle)
        found.append(low - ramp / 2)
    return found


def test_ladder_against_its_exact_solution_and_elmore(tmp_path):
    print("a 750 um metal 1 ladder of 50 sections behind 1338 ohm into 2.45 fF: ngspice against the exact solution")
    ladder = spef.sections(670.0, 0.0, 63.5e-15, 0.011e-15, 50)
    pi = spef.sections(670.0, 0.0, 63.5e-15, 0.011e-15, 2)
    found = simulate([Point("l0", net(length=750.0), driven(1338.0), 2.45e-15, ladder, pi)], tmp_path / "run",
                     "one ladder", HALVES)["l0"]
    middle, first, second = exact_crossings(1338.0, *ladder, 2.45e-15, (0.5, 0.2, 0.8))
    print(f"delay {found['ladder_delay_s'] * 1e12:.4f} ps against {middle * 1e12:.4f} ps, slew "
          f"{found['ladder_slew_s'] * 1e12:.4f} ps against {(second - first) * 1e12:.4f} ps")
    assert found["ladder_delay_s"] == pytest.approx(middle, rel=1e-4, abs=0)
    assert found["ladder_slew_s"] == pytest.approx(second - first, rel=1e-4, abs=0)

    # the delay lies below the Elmore sum and above ln 2 times the driver's own term
    upper = elmore(1338.0, 670.0, 63.5e-15 + 0.011e-15, 2.45e-15)
    lower = math.log(2) * 1338.0 * (63.511e-15 + 2.45e-15)
    assert lower < found["ladder_delay_s"] < upper


# picks of least and greatest, in both orders

FITS = [{"arc": "A-X", "edge": "rise", "rsw_ohm": 1839.0, "cin_f": 2.30e-15},
        {"arc": "A-X", "edge": "fall", "rsw_ohm": 1338.0, "cin_f": 2.35e-15},
        {"arc": "B-X", "edge": "rise", "rsw_ohm": 2100.0, "cin_f": 2.20e-15}]


@pytest.mark.parametrize("order", [FITS, FITS[::-1]])
def test_picks_in_both_orders(order):
    assert least_rsw(order)["rsw_ohm"] == 1338.0
    assert greatest_rise_rsw(order)["rsw_ohm"] == 2100.0
    assert greatest_cin(order) == 2.35e-15


def test_no_pull_up_fails():
    with pytest.raises(ReductionError, match="no pull-up"):
        greatest_rise_rsw([FITS[1]])


# the gate, just past each limit

def point(ladder_delay, pi_delay, ladder_slew=None, pi_slew=None, source="strongest", rdrv=10e3, wire=100.0):
    ladder_slew = ladder_delay * 2 if ladder_slew is None else ladder_slew
    pi_slew = ladder_slew if pi_slew is None else pi_slew
    upper = elmore(rdrv, wire, 50e-15, 5e-15)
    return {"net": "met1_w1_35um", "source": source, "length_um": 35.0, "rdrv_ohm": rdrv, "cload_f": 5e-15,
            "ladder_r_ohm": wire, "ladder_c_f": 50e-15, "pi_r_ohm": wire, "pi_c_f": 50e-15, "elmore_s": upper,
            "ln2_elmore_s": math.log(2) * upper, "ladder_delay_s": ladder_delay, "pi_delay_s": pi_delay,
            "ladder_slew_s": ladder_slew, "pi_slew_s": pi_slew}


# ladder, error and outcome: 5% of 100 ps is 5 ps; the crossover lies at 40 ps; below it the 2 ps holds
LIMITS = [(100e-12, 4.99e-12, True), (100e-12, 5.01e-12, False), (100e-12, -5.01e-12, False),
          (41e-12, 2.04e-12, True), (41e-12, 2.06e-12, False),
          (39e-12, 1.99e-12, True), (39e-12, 2.01e-12, False),
          (20e-12, -1.99e-12, True), (20e-12, -2.01e-12, False)]


@pytest.mark.parametrize("ladder, error, passes", LIMITS)
@pytest.mark.parametrize("figure", ["delay", "slew"])
def test_gate_just_past_each_limit(ladder, error, passes, figure):
    print(f"pi {figure} {error * 1e12:+.2f} ps from a ladder of {ladder * 1e12:g} ps")
    if figure == "delay":
        row = wires.judge(point(ladder, ladder + error, 200e-12), False, 5.0, 2.0)
    else:
        row = wires.judge(point(10e-12, 10e-12, ladder, ladder + error), False, 5.0, 2.0)
    row.update(kit="sky130", corner="tt_150C_1v62")
    assert row["gated"] and row["within"] is passes
    lines = wires.miss_lines(row, 5.0, 2.0)
    assert (lines == []) is passes, lines
    assert all(f"pi {figure}" in line and "outside 5% or 2 ps" in line for line in lines)


def test_bound_comes_from_the_accuracy_limits():
    assert wires.net_bound() == (5.0, 2.0)


@pytest.mark.parametrize("text, says", [("[paths]\npercent = 10.0\n", "has no [unseen_nets]"),
                                        ("[unseen_nets]\npercent = 5.0\nps = \"2\"\n", "ps of the accuracy limits"),
                                        ("[unseen_nets]\npercent = 0.0\nps = 2.0\n", "percent of the accuracy limits"),
                                        ("[unseen_nets\npercent = 5.0\n", "accuracy.toml")])
def test_missing_or_garbled_bound_fails(tmp_path, text, says):
    path = tmp_path / "accuracy.toml"
    path.write_text(text)
    with pytest.raises(KitError, match=re.escape(says)):
        wires.net_bound(path)


@pytest.mark.parametrize("fitted, source", [(True, "strongest"), (False, "ideal")])
def test_fitted_nets_and_the_ideal_source_are_not_gated(fitted, source):
    ideal = source == "ideal"
    row = wires.judge(point(100e-12, 120e-12, source=source, rdrv=0.0 if ideal else 10e3, wire=10e3 if ideal else 100.0),
                      fitted, 5.0, 2.0)
    row.update(kit="sky130", corner="tt_150C_1v62")
    assert not row["gated"] and not row["within"]
    assert wires.miss_lines(row, 5.0, 2.0) == []


@pytest.mark.parametrize("units, holds", [(0.5, True), (0.99, True), (1.01, False), (3.0, False)])
def test_elmore_bound_to_the_printed_figure(units, holds):
    upper = elmore(10e3, 100.0, 50e-15, 5e-15)
    ladder = upper + units * wires.printed_unit(upper)
    print(f"ladder delay {ladder!r} s against the Elmore sum {upper!r} s, {units} printed units above it")
    row = wires.judge(point(ladder, ladder), True, 5.0, 2.0)
    row.update(kit="sky130", corner="tt_150C_1v62")
    assert row["elmore_holds"] is holds
    assert any("lies below the ladder" in line for line in wires.miss_lines(row, 5.0, 2.0)) is not holds


def test_printed_unit():
    assert wires.printed_unit(1.258191e-14) == pytest.approx(1e-20, rel=1e-12, abs=0)
    assert wires.printed_unit(9.99e-11) == pytest.approx(1e-17, rel=1e-12, abs=0)


@pytest.mark.parametrize("order", [(0.5, 1.2), (1.2, 0.5)])
def test_worst_and_least_margin_in_both_orders(order):
    rows = [{"share": share, "elmore_margin_pct": 10 * share} for share in order]
    assert wires.worst(rows)["share"] == 1.2
    assert wires.least_margin(rows)["elmore_margin_pct"] == 5.0


@pytest.mark.parametrize("change, says", [
    (lambda row: row.update(pi_delay_s="12 ps"), "pi_delay_s '12 ps' is not a number"),
    (lambda row: row.update(ladder_slew_s=float("nan")), "ladder_slew_s nan"),
    (lambda row: row.pop("ladder_delay_s"), "ladder_delay_s None"),
    (lambda row: row.update(elmore_s=row["elmore_s"] * 2), "does not follow from its R, C and load"),
    (lambda row: row.update(net=None), "has no net name"),
])
def test_garbled_point_fails(change, says):
    row = point(10e-12, 10e-12)
    change(row)
    assert says in wires.point_fault(row)


# garbled and failed ngspice results

def fake_ngspice(monkeypatch, text):
    def run(deck, log):
        Path(log).write_text(text)
        return subprocess.CompletedProcess(["ngspice"], 0, text, "")
    monkeypatch.setattr(ngspice, "run_ngspice", run)


def a_point():
    return Point("w0", net(), driven(1000.0), 5e-15, spef.sections(100.0, 0.0, 50e-15, 0.0, 50),
                 spef.sections(100.0, 0.0, 50e-15, 0.0, 2))


def test_garbled_ladder_result_fails(monkeypatch, tmp_path):
    fake_ngspice(monkeypatch, "@@ point w0\nt_in = 1.5e-12\nladder_delay = 1.2e-1x1\n")
    with pytest.raises(NgspiceError, match="unparsed measure") as raised:
        simulate([a_point()], tmp_path / "run", "garbled", HALVES)
    assert raised.value.deck and raised.value.log


def test_measure_that_never_crosses_fails_after_two_doublings(monkeypatch, tmp_path):
    lines = ["@@ point w0", "t_in = 1.5e-12"] + [f" meas tran {form}_{name} when v(x)=0.5 rise=1 failed!"
                                                  for form in ("ladder", "pi")
                                                  for name in ("mid", "first", "second", "delay", "slew")]
    lines += ["ladder_end = 0.3", "pi_end = 0.3"]
    fake_ngspice(monkeypatch, "\n".join(lines) + "\n")
    found = a_point()
    with pytest.raises(NgspiceError, match="has not settled after 2 doublings"):
        simulate([found], tmp_path / "run", "never", HALVES)
    assert found.doublings == 2


def test_point_that_printed_nothing_fails(monkeypatch, tmp_path):
    fake_ngspice(monkeypatch, "nothing here\n")
    with pytest.raises(NgspiceError, match="printed nothing"):
        simulate([a_point()], tmp_path / "run", "silent", HALVES)


# whole commands on a project copy

SKY130_CORNER = "tt_150C_1v62"
SKY130_CELLS = {"sky130_fd_sc_hd__clkbuf_4": [("A-X", "rise", 1892.0, 2.39e-15), ("A-X", "fall", 1721.0, 2.39e-15)],
                "sky130_fd_sc_hd__a21oi_2": [("A1-Y", "rise", 7769.0, 4.81e-15), ("A1-Y", "fall", 3923.0, 4.81e-15),
                                             ("B1-Y", "rise", 7684.0, 4.96e-15)],
                "sky130_fd_sc_hd__inv_1": [("A-Y", "rise", 6698.0, 2.52e-15), ("A-Y", "fall", 4608.0, 2.52e-15)]}
# SG13G2's fitted figures at typ_1p20V_150C, rounded from a run of `make lib` on this machine
SG13G2_CORNER = "typ_1p20V_150C"
SG13G2_CELLS = {"sg13g2_buf_8": [("A-X", "rise", 360.0, 9.68e-15), ("A-X", "fall", 315.0, 9.68e-15)],
                "sg13g2_nand3_1": [("A-Y", "rise", 2894.0, 3.75e-15), ("A-Y", "fall", 6750.0, 3.75e-15)],
                "sg13g2_inv_4": [("A-Y", "rise", 721.0, 12.65e-15), ("A-Y", "fall", 625.0, 12.65e-15)]}


def install(project, kit_name, corner, cells, leave_out=()):
    """Stand-in Liberty files and fit records of the cells at the corner."""
    for cell, fits in cells.items():
        if cell not in leave_out:
            library = project / "lib" / kit_name / corner / f"{cell}.lib"
            library.parent.mkdir(parents=True, exist_ok=True)
            library.write_text(f"/* stand-in for {cell} */\n")
        record = {"kit": kit_name, "corner": corner, "cell": cell, "status": "complete",
                  "fits": [{"arc": arc, "sense": "negative_unate", "edge": edge, "rsw_ohm": rsw, "cin_f": cin}
                           for arc, edge, rsw, cin in fits]}
        target = project / "build" / "fit" / kit_name / corner / f"{cell}.json"
        target.parent.mkdir(parents=True, exist_ok=True)
        target.write_text(json.dumps(record))


@pytest.fixture
def sky130(project, monkeypatch):
    """A project copy with the made-up sky130 per-unit figures, their SPEF, and stand-in fits."""
    monkeypatch.setenv("GRAZE_ROOT", str(project))
    target = project / "build" / "wires" / "sky130" / "perunit.json"
    target.parent.mkdir(parents=True)
    shutil.copy(CASES / "perunit_sky130.json", target)
    spef.write_kit(Kit("sky130"), corners=[SKY130_CORNER, "tt_025C_1v80"])
    install(project, "sky130", SKY130_CORNER, SKY130_CELLS)
    return project


def record_of(project, kit_name, corner):
    return json.loads((project / "build" / "checks" / "wires" / kit_name / f"{corner}.json").read_text())


def test_reduce_and_check_pass(sky130, capsys):
    print("reducing the made-up sky130 nets at tt_150C_1v62 and checking them")
    assert main(["reduce", "sky130", SKY130_CORNER]) == 0
    record = record_of(sky130, "sky130", SKY130_CORNER)
    picked = {entry["name"]: (entry.get("cell"), entry.get("edge"), entry["resistance_ohm"])
              for entry in record["sources"]}
    assert picked == {"ideal": (None, None, 0.0), "strongest": ("sky130_fd_sc_hd__clkbuf_4", "fall", 1721.0),
                      "weakest": ("sky130_fd_sc_hd__a21oi_2", "rise", 7769.0)}
    assert record["receiver"]["cin_f"] == pytest.approx(2.52e-15, rel=1e-12, abs=0)
    assert len(record["points"]) == 6 * 3 and record["convergence"] is None
    assert main(["reduce-check", "sky130", SKY130_CORNER]) == 0
    assert "reduction check of sky130: 0 problems" in capsys.readouterr().out


def test_convergence_point_at_the_typical_corner(sky130, capsys):
    print("reducing at tt_025C_1v80, where met1_w1_1000um runs again at 400 sections and a finer time step")
    install(sky130, "sky130", "tt_025C_1v80", SKY130_CELLS)
    assert main(["reduce", "sky130", "tt_025C_1v80", "--nets", "met1_w1_1000um", "--sources", "strongest"]) == 0
    found = record_of(sky130, "sky130", "tt_025C_1v80")["convergence"]
    assert found["net"] == "met1_w1_1000um" and found["sections"]["sections"] == 400
    assert found["time_steps"]["time_steps"] == 4 * found["coarse"]["time_steps"]
    arguments = ["reduce-check", "sky130", "tt_025C_1v80", "--nets", "met1_w1_1000um", "--sources", "strongest"]
    assert main(arguments) == 0

    # a 400-section delay just past a tenth of the gate fails
    path = sky130 / "build" / "checks" / "wires" / "sky130" / "tt_025C_1v80.json"
    record = json.loads(path.read_text())
    coarse = record["convergence"]["coarse"]["delay_s"]
    bound = 0.1 * wires.allowed(coarse, 5.0, 2.0)
    record["convergence"]["sections"]["delay_s"] = coarse - 1.02 * bound
    path.write_text(json.dumps(record))
    capsys.readouterr()
    assert main(arguments) == 1
    assert "outside a tenth of the gate" in capsys.readouterr().out


def test_missing_net_fails(sky130, capsys):
    assert main(["reduce", "sky130", SKY130_CORNER, "--nets", "met9_w1_35um"]) == 1
    assert "no net met9_w1_35um" in capsys.readouterr().out
    assert not (sky130 / "build" / "checks" / "wires" / "sky130" / f"{SKY130_CORNER}.json").exists()
    failure = sky130 / "build" / "failed" / "checks" / "wires" / "sky130" / f"{SKY130_CORNER}.json"
    assert "no net met9_w1_35um" in json.loads(failure.read_text())["reason"]


def test_missing_corner_fails(sky130, capsys):
    assert main(["reduce", "sky130", "tt_151C_1v62"]) == 1
    assert "no corner 'tt_151C_1v62'" in capsys.readouterr().err
    assert main(["reduce-check", "sky130", "tt_025C_1v80", "--nets", "met1_w1_35um"]) == 1
    assert "tt_025C_1v80.json is missing: run `graze reduce sky130 tt_025C_1v80`" in capsys.readouterr().out


def test_missing_point_fails(sky130, capsys):
    assert main(["reduce", "sky130", SKY130_CORNER, "--nets", "met1_w1_35um"]) == 0
    assert main(["reduce-check", "sky130", SKY130_CORNER, "--nets", "met1_w1_35um", "met2_w1_35um"]) == 1
    assert "no point of met2_w1_35um with the ideal source" in capsys.readouterr().out


def test_missing_fit_fails(sky130, capsys):
    (sky130 / "build" / "fit" / "sky130" / SKY130_CORNER / "sky130_fd_sc_hd__inv_1.json").unlink()
    assert main(["reduce", "sky130", SKY130_CORNER]) == 1
    assert "sky130_fd_sc_hd__inv_1.json is missing" in capsys.readouterr().out


def test_garbled_fit_fails(sky130, capsys):
    path = sky130 / "build" / "fit" / "sky130" / SKY130_CORNER / "sky130_fd_sc_hd__clkbuf_4.json"
    record = json.loads(path.read_text())
    record["fits"][1]["rsw_ohm"] = "1.7k"
    path.write_text(json.dumps(record))
    assert main(["reduce", "sky130", SKY130_CORNER]) == 1
    assert "rsw_ohm '1.7k' is not a number above zero" in capsys.readouterr().out


def test_stale_record_fails(sky130, capsys):
    assert main(["reduce", "sky130", SKY130_CORNER, "--nets", "met1_w1_35um"]) == 0
    path = sky130 / "build" / "wires" / "sky130" / "perunit.json"
    path.write_text(path.read_text() + "\n")
    assert main(["reduce-check", "sky130", SKY130_CORNER, "--nets", "met1_w1_35um"]) == 1
    assert "was made from other per-unit figures" in capsys.readouterr().out


def test_left_out_driver_is_not_run_with_its_row(sky130, capsys):
    row = f"sky130:liberty:sky130_fd_sc_hd__a21oi_2/{SKY130_CORNER}/present  left out, kit median error 11% against 10%"
    rows = parse(row + "\n")
    (sky130 / "lib" / "sky130" / SKY130_CORNER / "sky130_fd_sc_hd__a21oi_2.lib").unlink()
    found = reduction.source(Kit("sky130"), SKY130_CORNER, "weakest", rows)
    assert found["status"] == "not_run" and "kit median error 11%" in found["reason"]
    with pytest.raises(ReductionError, match="signoff/pending has no"):
        reduction.source(Kit("sky130"), SKY130_CORNER, "weakest", [])


def test_left_out_receiver_leaves_the_corner_not_run(sky130, capsys):
    pending = sky130 / "signoff" / "pending"
    block_end = "# end of the cells left out"
    row = f"sky130:liberty:sky130_fd_sc_hd__inv_1/{SKY130_CORNER}/present  left out, kit median error 12% against 10%"
    pending.write_text(pending.read_text().replace(block_end, f"{row}\n{block_end}"))
    (sky130 / "lib" / "sky130" / SKY130_CORNER / "sky130_fd_sc_hd__inv_1.lib").unlink()
    assert main(["reduce", "sky130", SKY130_CORNER]) == 0
    assert record_of(sky130, "sky130", SKY130_CORNER)["status"] == "not_run"
    assert main(["reduce-check", "sky130", SKY130_CORNER]) == 0
    assert "reduction not run" in capsys.readouterr().out


# a per-unit table swapped at one corner

@pytest.fixture
def sg13g2(project, monkeypatch):
    """A project copy with SG13G2's per-unit figures from the LEF, the SPEF of two nets and stand-in fits."""
    monkeypatch.setenv("GRAZE_ROOT", str(project))
    assert main(["wires-perunit", "sg13g2"]) == 0
    assert main(["spef", "sg13g2", "Metal1_w1_750um", "Metal4_w1_750um"]) == 0
    install(project, "sg13g2", SG13G2_CORNER, SG13G2_CELLS)
    return project


def test_swapped_table_at_one_corner_fails_on_a_value(sg13g2, capsys):
    print("writing the pi SPEF of Metal1 and Metal4 at typ_1p20V_150C from each other's per-unit records")
    kit = Kit("sg13g2")
    nets = ["Metal1_w1_750um", "Metal4_w1_750um"]
    arguments = ["sg13g2", SG13G2_CORNER, "--nets", *nets]
    assert main(["reduce", *arguments]) == 0 and main(["reduce-check", *arguments]) == 0

    # swap the two layers' records in the pi forms of that corner alone
    data = spef.checked_perunit(kit)
    records = {layer["layer"]: layer for layer in data["layers"] if math.isclose(layer["width_um"], min(
        other["width_um"] for other in data["layers"] if other["layer"] == layer["layer"]))}
    for entry in spef.pick_nets(data, nets):
        other = records["Metal4" if entry["layer"] == "Metal1" else "Metal1"]
        spef.write_net(kit, data, entry, SG13G2_CORNER, layer=other)
    capsys.readouterr()
    assert main(["reduce", *arguments]) == 0
    assert main(["reduce-check", *arguments]) == 1
    failed = [line for line in capsys.readouterr().out.splitlines() if line.startswith("graze: FAILED")]
    print("\n".join(failed))
    assert failed and all("outside 5% or 2 ps" in line for line in failed)
    assert any("Metal1_w1_750um weakest source: pi delay" in line for line in failed)


# make targets

def test_make_runs_the_gate(project):
    every = make(project, "-n", "wires", f"PYTHON={sys.executable}").stdout
    for words in ("reduce sky130 ||", "reduce-check sky130 ||", "reduce sg13g2 ||", "reduce-check sg13g2 ||"):
        assert words in every, every

    # the sample characterises the fits that it reads before its gate
    sample = make(project, "-n", "test", f"PYTHON={sys.executable}").stdout
    print("\n".join(line for line in sample.splitlines() if "reduce" in line or "150C" in line))
    for words in ("fit sky130 tt_150C_1v62 sky130_fd_sc_hd__inv_1", "fit sg13g2 typ_1p20V_150C sg13g2_buf_8",
                  "fit sg13g2 typ_1p20V_150C sg13g2_inv_4",
                  "reduce sky130 tt_150C_1v62 --nets met1_w1_750um met2_w1_750um met3_w1_750um met4_w1_750um "
                  "--sources ideal strongest",
                  "reduce-check sg13g2 typ_1p20V_150C --nets Metal1_w1_750um Metal2_w1_750um Metal3_w1_750um "
                  "Metal4_w1_750um --sources ideal strongest"):
        assert words in sample
    assert sample.index("fit sg13g2 typ_1p20V_150C sg13g2_inv_4") < sample.index("reduce sg13g2 typ_1p20V_150C")


# the report

def test_report_section_and_plot(sky130, capsys):
    kit = Kit("sky130")
    spef.write_kit(kit)
    for corner in reduction.reduction_corners(kit):
        install(sky130, "sky130", corner, SKY130_CELLS)
    print(f"reducing the made-up sky130 nets at {', '.join(reduction.reduction_corners(kit))}")
    assert main(["reduce", "sky130"]) == 0
    (sky130 / "reports").mkdir()
    lines = reduction_lines([kit])
    text = "\n".join(lines)
    assert "## Reduced nets against their own ladders" in text
    assert "The reductions were run by `graze reduce` on " in text
    assert text.count("met1_w1_1000um strongest source:") == 4
    rows = [line for line in lines if line.startswith("| sky130 | tt_")]
    # one row a net and source, at its worst of the five corners
    assert len(rows) == 6 * 3
    assert len({tuple(line.split("|")[3:6]) for line in rows}) == 6 * 3
    shares = [float(line.split("|")[-3]) for line in rows]
    assert shares == sorted(shares, reverse=True)
    assert (sky130 / "reports" / "sky130_wires.png").stat().st_size > 0

    # a missing record stops the report
    (sky130 / "build" / "checks" / "wires" / "sky130" / "tt_m55C_1v62.json").unlink()
    with pytest.raises(ReportError, match="tt_m55C_1v62.json is missing"):
        reduction_lines([kit])
