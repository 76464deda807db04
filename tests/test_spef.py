# SPEF writer, reader and totals

import json
import shutil
from pathlib import Path

import pytest

from grazespan import spef
from grazespan.cli import main

CASES = Path(__file__).parent / "cases"
PROJECT = Path(__file__).resolve().parents[1]
NET = "met1_w1_100um"


@pytest.fixture
def sky130(project, monkeypatch):
    """A project copy with the made-up sky130 per-unit figures and the typical library merged from lib/."""
    monkeypatch.setenv("GRAZE_ROOT", str(project))
    target = project / "build" / "wires" / "sky130" / "perunit.json"
    target.parent.mkdir(parents=True)
    shutil.copy(CASES / "perunit_sky130.json", target)
    shutil.copytree(PROJECT / "lib" / "sky130" / "tt_025C_1v80", project / "lib" / "sky130" / "tt_025C_1v80")
    assert main(["merge", "sky130", "tt_025C_1v80"]) == 0
    shutil.copytree(PROJECT / "sta", project / "sta")
    return project


def write_ladder(path, r_ohm, c_f, count=2):
    resistors, capacitors = spef.sections(r_ohm, 0.0, c_f, 0.0, count)
    path.write_text(spef.spef_text(NET, "drv", "rcv", resistors, capacitors))
    return path


# total check

def test_totals_within_one_percent_pass(tmp_path):
    print("checking a SPEF 0.99% above its reference totals")
    path = write_ladder(tmp_path / "net.spef", 100.0 * 1.0099, 10e-15 * 0.9901)
    assert spef.total_problems(path, NET, 100.0, 10e-15) == []


@pytest.mark.parametrize("quantity", ["R", "C"])
def test_totals_just_past_one_percent_fail(tmp_path, quantity):
    print(f"checking a SPEF whose total {quantity} lies 1.01% off its reference")
    r_ohm, c_f = (101.01, 10e-15) if quantity == "R" else (100.0, 10.101e-15)
    path = write_ladder(tmp_path / "net.spef", r_ohm, c_f)
    problems = spef.total_problems(path, NET, 100.0, 10e-15)
    assert len(problems) == 1 and f"total {quantity}" in problems[0], problems


@pytest.mark.parametrize("cut, message", [
    (f"2 {NET}:1 rcv_{NET}:A", "chain stops"),
    (f"2 {NET}:1 4.75", "without capacitance"),
    ("*RES", "unreadable line"),
    ("*END", "has no *END"),
    ("*C_UNIT 1 FF", "units"),
])
def test_missing_section_fails(tmp_path, cut, message):
    print(f"checking that a SPEF without the line starting {cut!r} fails")
    path = write_ladder(tmp_path / "net.spef", 100.0, 9.5e-15)
    text = path.read_text()
    line = next(line for line in text.splitlines() if line.startswith(cut))
    path.write_text(text.replace(line + "\n", ""))
    problems = spef.total_problems(path, NET, 100.0, 9.5e-15)
    assert len(problems) == 1 and message in problems[0], problems


@pytest.mark.parametrize("good, bad", [
    ("4.75", "4.7x5"),
    (" 50\n", " 5O\n"),
    ("*D_NET met1_w1_100um 9.5", "*D_NET met1_w1_100um nan"),
])
def test_garbled_value_fails(tmp_path, good, bad):
    print(f"checking that a SPEF with {bad.strip()!r} in place of {good.strip()!r} fails")
    path = write_ladder(tmp_path / "net.spef", 100.0, 9.5e-15)
    text = path.read_text()
    assert good in text
    path.write_text(text.replace(good, bad, 1))
    problems = spef.total_problems(path, NET, 100.0, 9.5e-15)
    assert len(problems) == 1 and "line" in problems[0], problems


def test_missing_file_fails(tmp_path):
    print("checking that a missing SPEF fails the total check")
    problems = spef.total_problems(tmp_path / "absent.spef", NET, 100.0, 9.5e-15)
    assert len(problems) == 1 and "missing" in problems[0]


# written totals

def test_both_forms_hold_the_per_unit_totals(sky130):
    print("writing the made-up sky130 nets at tt_025C_1v80 and reading their totals back")
    spef.write_kit("sky130", corners=["tt_025C_1v80"])
    data = json.loads((CASES / "perunit_sky130.json").read_text())
    layers = {layer["layer"]: layer for layer in data["layers"]}
    for net in data["nets"]:
        layer = layers[net["layer"]]
        r_ohm = layer["r_ohm_per_um"] * net["length_um"] + layer["r0_ohm"]
        c_f = layer["c_f_per_um"] * net["length_um"] + layer["c0_f"]
        for path, sections in zip(spef.spef_paths("sky130", "tt_025C_1v80", net["name"]), (50, 2)):
            found = spef.read_spef(path)[net["name"]]
            assert found["sections"] == sections
            assert found["r_ohm"] == pytest.approx(r_ohm, rel=1e-8), path.name
            assert found["c_f"] == pytest.approx(c_f, rel=1e-8), path.name


def test_pi_elmore_by_hand(sky130):
    print("comparing the pi SPEF's Elmore delay of met1_w1_100um with a hand calculation")
    spef.write_kit("sky130", [NET], corners=["tt_025C_1v80"])

    # R = 0.89 x 100 + 0.6 = 89.6 ohm, C = 0.095 x 100 + 0.04 = 9.54 fF, each end term half at each end
    # driver 9.5/4 + 0.02 = 2.395 fF, middle 9.5/2 = 4.75 fF, receiver 2.395 fF, each half of R 44.8 ohm
    # Elmore = 44.8 x (4.75 + 2.395) + 44.8 x 2.395 = 320.096 + 107.296 = 427.392 ohm fF = 0.427392 ps
    hand = 427.392e-15
    path = spef.spef_paths("sky130", "tt_025C_1v80", NET)[1]
    assert spef.read_spef(path)[NET]["elmore_s"] == pytest.approx(hand, rel=1e-9)


def test_hot_corner_resistance_follows_tc(sky130):
    print("checking met1_w1_100um's R at tt_150C_1v62 against tc1 and tc2")
    spef.write_kit("sky130", [NET], corners=["tt_150C_1v62"])

    # 150 - 25 = 125 K: 1 + 0.0032 x 125 - 1e-7 x 125^2 = 1.3984375, so 89.6 ohm becomes 125.29 ohm
    expected = 89.6 * 1.3984375
    for path in spef.spef_paths("sky130", "tt_150C_1v62", NET):
        found = spef.read_spef(path)[NET]
        assert found["r_ohm"] == pytest.approx(expected, rel=1e-8)
        assert found["c_f"] == pytest.approx(9.54e-15, rel=1e-8)


def test_totals_pass_at_hot_and_cold_corners(sky130):
    print("checking the SPEF totals of the made-up sky130 nets at the hottest and coldest corners")
    spef.write_kit("sky130")
    assert spef.check_totals("sky130") == []


def test_stale_spef_fails_totals(sky130):
    print("checking that a SPEF written at 25 C fails the total check at 150 C")
    spef.write_kit("sky130", [NET])
    hot = spef.spef_paths("sky130", "tt_150C_1v62", NET)
    for path, old in zip(hot, spef.spef_paths("sky130", "tt_025C_1v80", NET)):
        shutil.copy(old, path)
    problems = spef.check_totals("sky130", [NET])
    assert len(problems) == 2 and all("tt_150C_1v62" in line and "total R" in line for line in problems), problems


# OpenSTA read

def test_opensta_reads_every_file(sky130):
    print("reading the made-up sky130 nets' SPEF at ss_100C_1v60 in OpenSTA, linked to the typical library")
    spef.write_kit("sky130", corners=["ss_100C_1v60"])
    assert spef.read_corner("sky130", "ss_100C_1v60") == []
    assert spef.liberty_for(spef.Kit("sky130"), "ss_100C_1v60").name == "tt_025C_1v80.lib"
    log = (sky130 / "build" / "spef" / "sky130" / "ss_100C_1v60" / "read_spef.log").read_text()
    assert "read_spef: done 12 files" in log


def test_opensta_warning_fails(sky130):
    print("checking that an OpenSTA warning on a SPEF with a wrong pin fails the read")
    spef.write_kit("sky130", [NET], corners=["tt_025C_1v80"])
    path = spef.spef_paths("sky130", "tt_025C_1v80", NET)[1]
    path.write_text(path.read_text().replace(f"rcv_{NET}:A", f"rcv_{NET}:Q"))
    problems = spef.read_corner("sky130", "tt_025C_1v80", [NET])
    assert any(line.startswith("OpenSTA: Warning") for line in problems), problems


def test_opensta_missing_file_fails(sky130):
    print("checking that a missing SPEF fails the OpenSTA read")
    spef.write_kit("sky130", [NET], corners=["tt_025C_1v80"])
    spef.spef_paths("sky130", "tt_025C_1v80", NET)[0].unlink()
    problems = spef.read_corner("sky130", "tt_025C_1v80", [NET])
    assert len(problems) == 1 and "missing" in problems[0]


def test_opensta_error_fails(sky130):
    print("checking that an OpenSTA syntax error on a garbled SPEF fails the read")
    spef.write_kit("sky130", [NET], corners=["tt_025C_1v80"])
    path = spef.spef_paths("sky130", "tt_025C_1v80", NET)[0]
    path.write_text(path.read_text().replace("*RES", "*RES 3.0", 1))
    problems = spef.read_corner("sky130", "tt_025C_1v80", [NET])
    assert any(line.startswith("OpenSTA: Error") for line in problems), problems
    assert any("did not finish" in line for line in problems), problems
