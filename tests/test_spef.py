# SPEF writer, reader and totals

import hashlib
import json
import re
import shutil
from pathlib import Path

import pytest

from grazespan import spef
from grazespan.cli import main
from grazespan.kit import Kit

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
    spef.write_kit(Kit("sky130"), corners=["tt_025C_1v80"])
    data = json.loads((CASES / "perunit_sky130.json").read_text())
    layers = {layer["layer"]: layer for layer in data["layers"]}
    for net in data["nets"]:
        layer = layers[net["layer"]]
        # 25 C against the case's tref of 30 C: 1 + 0.0032 x (-5) - 1e-7 x 25 = 0.9839975
        r_ohm = (layer["r_ohm_per_um"] * net["length_um"] + layer["r0_ohm"]) * 0.9839975
        c_ff = (layer["c_f_per_um"] * net["length_um"] + layer["c0_f"]) * 1e15
        for path, sections in zip(spef.spef_paths(Kit("sky130"), "tt_025C_1v80", net["name"]), (50, 2)):
            found = spef.read_spef(path)[net["name"]]
            assert found["sections"] == sections
            assert found["r_ohm"] == pytest.approx(r_ohm, rel=1e-8), path.name
            assert found["c_f"] * 1e15 == pytest.approx(c_ff, rel=1e-8), path.name


def test_pi_elmore_by_hand(sky130):
    print("comparing the pi SPEF's Elmore delay of met1_w1_100um with a hand calculation")
    spef.write_kit(Kit("sky130"), [NET], corners=["tt_025C_1v80"])

    # R = 0.89 x 100 + 0.6 = 89.6 ohm at the case's tref of 30 C, and at 25 C
    # 89.6 x (1 + 0.0032 x (-5) - 1e-7 x 25) = 89.6 x 0.9839975 = 88.166176 ohm, each half 44.083088 ohm
    # C = 0.095 x 100 + 0.04 = 9.54 fF, each end term half at each end
    # driver 9.5/4 + 0.02 = 2.395 fF, middle 9.5/2 = 4.75 fF, receiver 2.395 fF
    # Elmore = 44.083088 x (4.75 + 2.395) + 44.083088 x 2.395 = 44.083088 x 9.54 = 420.5526595 ohm fF
    hand_ohm_ff = 420.5526595
    path = spef.spef_paths(Kit("sky130"), "tt_025C_1v80", NET)[1]
    assert spef.read_spef(path)[NET]["elmore_s"] * 1e15 == pytest.approx(hand_ohm_ff, rel=1e-9)


def test_hot_corner_resistance_follows_tc(sky130):
    print("checking met1_w1_100um's R at tt_150C_1v62 against tc1 and tc2")
    spef.write_kit(Kit("sky130"), [NET], corners=["tt_150C_1v62"])

    # referred to the case's tref of 30 C: 150 - 30 = 120 K: 1 + 0.0032 x 120 - 1e-7 x 120^2 = 1.38256,
    # so 89.6 ohm becomes 123.877 ohm
    expected = 89.6 * 1.38256
    for path in spef.spef_paths(Kit("sky130"), "tt_150C_1v62", NET):
        found = spef.read_spef(path)[NET]
        assert found["r_ohm"] == pytest.approx(expected, rel=1e-8)
        assert found["c_f"] * 1e15 == pytest.approx(9.54, rel=1e-8)


def test_totals_pass_at_every_corner(sky130):
    print("checking the SPEF totals of the made-up sky130 nets at every corner")
    spef.write_kit(Kit("sky130"))
    assert spef.check_totals(Kit("sky130")) == []


def scale_capacitance(path, factor):
    """Multiply every capacitor of a SPEF and its *D_NET total by a factor, leaving every other line as it is."""
    lines, section = [], None
    for line in path.read_text().splitlines():
        words = line.split()
        if words[:1] == ["*D_NET"]:
            line = f"*D_NET {words[1]} {float(words[2]) * factor:.9g}"
        elif words[:1] and words[0].startswith("*"):
            section = words[0]
        elif section == "*CAP" and len(words) == 3:
            line = f"{words[0]} {words[1]} {float(words[2]) * factor:.9g}"
        lines.append(line)
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("corner", list(Kit("sky130").corners))
def test_tenfold_capacitance_at_any_corner_fails(sky130, corner):
    print(f"checking that every capacitance times 10 at {corner} alone fails the total check there")
    spef.write_kit(Kit("sky130"))
    data = json.loads((CASES / "perunit_sky130.json").read_text())
    for net in data["nets"]:
        for path in spef.spef_paths(Kit("sky130"), corner, net["name"]):
            scale_capacitance(path, 10)
    problems = spef.check_totals(Kit("sky130"))
    assert len(problems) == 2 * len(data["nets"]), problems
    # each SPEF lay within 1% of its net's reference before, so it now reads 900% +- 10% above it
    for line in problems:
        found = re.search(r": total C .* against the reference .*, \+(\S+)% \(bound 1%\)$", line)
        assert line.startswith(f"sky130 {corner} ") and found and 890 < float(found.group(1)) < 910, line


def test_spef_names_its_per_unit_file(sky130):
    print("reading the per-unit line that graze spef writes into the SPEF header")
    spef.write_kit(Kit("sky130"), [NET], corners=["tt_025C_1v80"])
    digest = hashlib.sha256((sky130 / "build" / "wires" / "sky130" / "perunit.json").read_bytes()).hexdigest()
    for path in spef.spef_paths(Kit("sky130"), "tt_025C_1v80", NET):
        header = path.read_text().split("*D_NET")[0].splitlines()
        assert f"// per-unit figures build/wires/sky130/perunit.json sha256 {digest}" in header


@pytest.mark.parametrize("change, message", [
    (lambda text: re.sub(r"^// per-unit.*\n", "", text, flags=re.M), "names no per-unit figures"),
    (lambda text: re.sub(r"^(// per-unit.*\n)", r"\1\1", text, flags=re.M), "or more than one"),
    (lambda text: re.sub(r"sha256 [0-9a-f]{64}", "sha256 " + "0" * 64, text), "with sha256 000000000000, but"),
    (lambda text: text.replace("build/wires/sky130/perunit.json", "build/wires/sg13g2/perunit.json"),
     "written from build/wires/sg13g2/perunit.json"),
])
def test_spef_from_other_figures_fails(sky130, change, message):
    print(f"checking that a SPEF whose per-unit line is changed fails ({message})")
    spef.write_kit(Kit("sky130"), [NET])
    path = spef.spef_paths(Kit("sky130"), "tt_125C_1v80", NET)[1]
    path.write_text(change(path.read_text()))
    problems = spef.check_totals(Kit("sky130"), [NET])
    assert len(problems) == 1 and problems[0].startswith(f"sky130 tt_125C_1v80 {NET}: {path.name} "), problems
    assert message in problems[0] and "run `graze spef sky130` again" in problems[0], problems


def test_stale_spef_fails_totals(sky130):
    print("checking that a SPEF written at 25 C fails the total check at 150 C")
    spef.write_kit(Kit("sky130"), [NET])
    hot = spef.spef_paths(Kit("sky130"), "tt_150C_1v62", NET)
    for path, old in zip(hot, spef.spef_paths(Kit("sky130"), "tt_025C_1v80", NET)):
        shutil.copy(old, path)
    problems = spef.check_totals(Kit("sky130"), [NET])
    assert len(problems) == 2 and all("tt_150C_1v62" in line and "total R" in line for line in problems), problems


# OpenSTA read

def test_opensta_reads_every_file(sky130):
    print("reading the made-up sky130 nets' SPEF at ff_n40C_1v95 in OpenSTA, linked to the typical library")
    # ff holds clkbuf_4 but not inv_1, so its read falls back to tt
    shutil.copytree(PROJECT / "lib" / "sky130" / "ff_n40C_1v95", sky130 / "lib" / "sky130" / "ff_n40C_1v95")
    assert not (sky130 / "lib" / "sky130" / "ff_n40C_1v95" / "sky130_fd_sc_hd__inv_1.lib").exists()
    assert main(["merge", "sky130", "ff_n40C_1v95"]) == 0
    spef.write_kit(Kit("sky130"), corners=["ff_n40C_1v95"])
    assert spef.read_corner(Kit("sky130"), "ff_n40C_1v95") == []
    assert spef.liberty_for(Kit("sky130"), "ff_n40C_1v95").name == "tt_025C_1v80.lib"
    log = (sky130 / "build" / "spef" / "sky130" / "ff_n40C_1v95" / "read_spef.log").read_text()
    assert "read_spef: done 12 files" in log


def test_opensta_warning_fails(sky130):
    print("checking that an OpenSTA warning on a SPEF with a wrong pin fails the read")
    spef.write_kit(Kit("sky130"), [NET], corners=["tt_025C_1v80"])
    path = spef.spef_paths(Kit("sky130"), "tt_025C_1v80", NET)[1]
    path.write_text(path.read_text().replace(f"rcv_{NET}:A", f"rcv_{NET}:Q"))
    problems = spef.read_corner(Kit("sky130"), "tt_025C_1v80", [NET])
    assert any(line.startswith("OpenSTA: Warning") for line in problems), problems


def test_opensta_missing_file_fails(sky130):
    print("checking that a missing SPEF fails the OpenSTA read")
    spef.write_kit(Kit("sky130"), [NET], corners=["tt_025C_1v80"])
    spef.spef_paths(Kit("sky130"), "tt_025C_1v80", NET)[0].unlink()
    problems = spef.read_corner(Kit("sky130"), "tt_025C_1v80", [NET])
    assert len(problems) == 1 and "missing" in problems[0]


def test_opensta_error_fails(sky130):
    print("checking that an OpenSTA syntax error on a garbled SPEF fails the read")
    spef.write_kit(Kit("sky130"), [NET], corners=["tt_025C_1v80"])
    path = spef.spef_paths(Kit("sky130"), "tt_025C_1v80", NET)[0]
    path.write_text(path.read_text().replace("*RES", "*RES 3.0", 1))
    problems = spef.read_corner(Kit("sky130"), "tt_025C_1v80", [NET])
    assert any(line.startswith("OpenSTA: Error") for line in problems), problems
    assert any("did not finish" in line for line in problems), problems


# any straight net: graze net KIT LAYER WIDTH LENGTH

@pytest.fixture
def sg13g2(project, monkeypatch):
    """A project copy with SG13G2's per-unit figures from the LEF and the typical library merged from lib/."""
    monkeypatch.setenv("GRAZE_ROOT", str(project))
    assert main(["wires-perunit", "sg13g2"]) == 0
    shutil.copytree(PROJECT / "lib" / "sg13g2" / "typ_1p20V_25C", project / "lib" / "sg13g2" / "typ_1p20V_25C")
    assert main(["merge", "sg13g2", "typ_1p20V_25C"]) == 0
    shutil.copytree(PROJECT / "sta", project / "sta")
    return project


def test_metal2_at_any_width_by_hand(sg13g2):
    print("taking SG13G2 Metal2 to 0.3 um through its 0.2 and 0.4 um records")
    data = spef.checked_perunit(Kit("sg13g2"))
    layer = spef.layer_at_width(data, "Metal2", 0.3)

    # 0.103 / 0.3 = 0.343333 ohm/um; 1.81e-5 x 0.3 + 2 x 4.47e-5 = 9.483e-5 pF/um = 0.09483 fF/um;
    # C0 = 2 x 4.47e-5 x 0.3 = 2.682e-5 pF = 0.02682 fF
    assert layer["r_ohm_per_um"] == pytest.approx(0.103 / 0.3, rel=1e-9)
    assert layer["c_f_per_um"] * 1e15 == pytest.approx(0.09483, rel=1e-9)
    assert layer["c0_f"] * 1e15 == pytest.approx(0.02682, rel=1e-9)
    assert layer["r0_ohm"] == 0.0
    assert (layer["tc1"], layer["tc2"], layer["reference_celsius"]) == (3500e-6, 0.0, 27.0)


def test_net_writes_both_forms_at_every_corner(sg13g2, capsys):
    print("graze net sg13g2 Metal2 0.3 150")
    assert main(["net", "sg13g2", "Metal2", "0.3", "150"]) == 0
    output = capsys.readouterr().out
    name = "Metal2_w0p3um_150um"
    kit = Kit("sg13g2")

    # R = 0.103 / 0.3 x 150 = 51.5 ohm at 27 C; C = 0.09483 x 150 + 0.02682 = 14.25132 fF
    for corner_name, corner in kit.corners.items():
        r_ohm = 51.5 * (1 + 3500e-6 * (corner.temp - 27))
        printed = re.search(rf"^graze: {corner_name} \({corner.temp:g} C\): R (\S+) ohm, C 14.251 fF: ", output, re.M)
        assert printed and float(printed.group(1)) == pytest.approx(r_ohm, rel=1e-4), output
        for path, sections in zip(spef.spef_paths(Kit("sg13g2"), corner_name, name), (50, 2)):
            found = spef.read_spef(path)[name]
            assert found["sections"] == sections
            assert found["r_ohm"] == pytest.approx(r_ohm, rel=1e-9)
            assert found["c_f"] * 1e15 == pytest.approx(14.25132, rel=1e-9)
    # 150 C: 51.5 x (1 + 3500e-6 x 123) = 51.5 x 1.4305 = 73.67075 ohm
    hot = spef.read_spef(spef.spef_paths(Kit("sg13g2"), "typ_1p20V_150C", name)[1])[name]
    assert hot["r_ohm"] == pytest.approx(73.67075, rel=1e-9)


def test_opensta_reads_a_net_of_any_size(sg13g2):
    print("reading Metal3_w0p25um_42p5um at slow_1p08V_125C in OpenSTA, linked to that corner's library")
    shutil.copytree(PROJECT / "lib" / "sg13g2" / "slow_1p08V_125C", sg13g2 / "lib" / "sg13g2" / "slow_1p08V_125C")
    assert main(["merge", "sg13g2", "slow_1p08V_125C"]) == 0
    assert main(["net", "sg13g2", "Metal3", "0.25", "42.5"]) == 0
    assert spef.read_nets(Kit("sg13g2"), "slow_1p08V_125C", ["Metal3_w0p25um_42p5um"]) == []
    log = (sg13g2 / "build" / "spef" / "sg13g2" / "slow_1p08V_125C" / "read_spef.log").read_text()
    assert "read_spef: done 2 files" in log and "Warning" not in log


def test_opensta_reads_a_sky130_net_of_any_length(sky130):
    print("graze net sky130 met1 0.14 123.5, read by OpenSTA at tt_025C_1v80")
    assert main(["net", "sky130", "met1", "0.14", "123.5"]) == 0
    name = "met1_w1_123p5um"
    assert spef.read_nets(Kit("sky130"), "tt_025C_1v80", [name]) == []

    # (0.89 x 123.5 + 0.6) x 0.9839975 = 110.515 x 0.9839975 = 108.746 ohm at 25 C, tref 30 C
    found = spef.read_spef(spef.spef_paths(Kit("sky130"), "tt_025C_1v80", name)[0])[name]
    assert found["r_ohm"] == pytest.approx(110.515 * 0.9839975, rel=1e-8)


def test_fixed_net_keeps_its_name_and_content(sg13g2):
    print("graze net sg13g2 Metal2 0.2 1000 against graze spef sg13g2 Metal2_w1_1000um")
    assert main(["spef", "sg13g2", "Metal2_w1_1000um"]) == 0
    fixed = [path.read_text() for path in spef.spef_paths(Kit("sg13g2"), "typ_1p20V_150C", "Metal2_w1_1000um")]
    assert main(["net", "sg13g2", "Metal2", "0.20", "1000.0"]) == 0
    again = [path.read_text() for path in spef.spef_paths(Kit("sg13g2"), "typ_1p20V_150C", "Metal2_w1_1000um")]
    assert again == fixed
    assert main(["net", "sg13g2", "Metal2", "0.4", "35"]) == 0
    assert spef.spef_paths(Kit("sg13g2"), "typ_1p20V_150C", "Metal2_w2_35um")[0].exists()


@pytest.mark.parametrize("words, message", [
    (["Metal9", "0.2", "100"], "sg13g2 has no layer 'Metal9'; its layers are Metal1, Metal2, Metal3, Metal4"),
    (["met2", "0.2", "100"], "sg13g2 has no layer 'met2'"),
    (["Metal2", "0.19", "100"], "width 0.19 um is below Metal2's minimum width of 0.2 um"),
    (["Metal2", "wide", "100"], "width 'wide' is not a number"),
    (["Metal2", "0.2", "0"], "length 0 um is not above zero"),
    (["Metal2", "0.2", "-5"], "length -5 um is not above zero"),
    (["Metal2", "0.2", "1OO"], "length '1OO' is not a number"),
    (["Metal2", "0.2", "inf"], "length 'inf' is not a finite number"),
    (["Metal2", "0.2", "nan"], "length 'nan' is not a finite number"),
    (["Metal2", "0.2", "1e999"], "length '1e999' is not a finite number"),
])
def test_net_refuses(sg13g2, capsys, words, message):
    print(f"graze net sg13g2 {' '.join(words)}")
    assert main(["net", "sg13g2", *words]) == 1
    error = capsys.readouterr().err
    assert error.count("\n") == 1 and f"graze: error: {message}" in error, error
    assert not (sg13g2 / "build" / "spef").exists()


def test_negative_infinite_length_is_refused(sg13g2):
    print("custom_net with length -inf, which argparse would take for an option")
    with pytest.raises(spef.SpefError, match="length '-inf' is not a finite number"):
        spef.custom_net(spef.checked_perunit(Kit("sg13g2")), "Metal2", "0.2", "-inf")


def test_net_without_per_unit_figures_fails(project, monkeypatch, capsys):
    monkeypatch.setenv("GRAZE_ROOT", str(project))
    assert main(["net", "sg13g2", "Metal2", "0.2", "100"]) == 1
    assert "perunit.json is missing: run `make wires` first" in capsys.readouterr().err


def test_sky130_form_at_any_width():
    print("taking made-up Magic figures for met1 from 0.14 and 0.28 um to 0.5 um")

    # Magic's forms: r = 0.125 / W ohm/um, c = 25.78 W + 2 x 40.57 aF/um, C0 = 2 x 40.57 W aF
    def record(width):
        return {"layer": "met1", "width_um": width, "r_ohm_per_um": 0.125 / width, "r0_ohm": 0.0,
                "c_f_per_um": (25.78 * width + 2 * 40.57) * 1e-18, "c0_f": 2 * 40.57 * width * 1e-18,
                "tc1": 3.179e-3, "tc2": 3.094e-7, "reference_celsius": 30.0}

    data = {"kit": "sky130", "layers": [record(0.14), record(0.28)]}
    found = spef.layer_at_width(data, "met1", 0.5)
    # 0.125 / 0.5 = 0.25 ohm/um; 25.78 x 0.5 + 81.14 = 94.03 aF/um; C0 = 81.14 x 0.5 = 40.57 aF
    assert found["r_ohm_per_um"] == pytest.approx(0.25, rel=1e-12)
    assert found["c_f_per_um"] * 1e18 == pytest.approx(94.03, rel=1e-12)
    assert found["c0_f"] * 1e18 == pytest.approx(40.57, rel=1e-12)
    assert spef.layer_at_width(data, "met1", 0.28) is data["layers"][1]
    data["layers"][1]["tc1"] = 3.2e-3
    with pytest.raises(ValueError, match="tc1 differs between 0.14 and 0.28 um"):
        spef.layer_at_width(data, "met1", 0.5)
