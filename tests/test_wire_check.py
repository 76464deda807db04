# Wire check and the metal 2 fault

import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from grazespan.checks import wires
from grazespan.kit import Kit
from test_spef import scale_capacitance

CASES = Path(__file__).parent / "cases"
PROJECT = Path(__file__).resolve().parents[1]
PATCH = Path(__file__).parent / "faults" / "metal2_pf.patch"


def graze(project, *words):
    environment = dict(os.environ, GRAZE_ROOT=str(project))
    result = subprocess.run([sys.executable, "-m", "grazespan.cli", *words], cwd=project, env=environment,
                            capture_output=True, text=True)
    return result.returncode, result.stdout + result.stderr


def prepare(project, kit, corners):
    """Give a project copy the OpenSTA script and the kit's libraries at the corners, merged from lib/."""
    shutil.copytree(PROJECT / "sta", project / "sta")
    for corner in corners:
        shutil.copytree(PROJECT / "lib" / kit / corner, project / "lib" / kit / corner)
    code, output = graze(project, "merge", kit, *corners)
    assert code == 0, output


def sky130_case(project, change=None):
    data = json.loads((CASES / "perunit_sky130.json").read_text())
    if change:
        change(data)
    target = project / "build" / "wires" / "sky130" / "perunit.json"
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(json.dumps(data))
    return data


def met2(data):
    return next(layer for layer in data["layers"] if layer["layer"] == "met2")


# hand figures

def test_clean_sky130_case_passes(project):
    print("running graze wires-check on the made-up sky130 figures")
    prepare(project, "sky130", ["tt_025C_1v80"])
    sky130_case(project)
    assert graze(project, "spef", "sky130")[0] == 0
    code, output = graze(project, "wires-check", "sky130")
    assert code == 0, output
    assert "wire check of sky130: 0 problems" in output


@pytest.mark.parametrize("ratio, fails", [(1.0049, False), (1.0051, True), (2.0, True), (0.5, True)])
def test_sky130_c_bound(project, ratio, fails):
    print(f"checking met2's per-unit C at {ratio} times its hand figure against the 0.5% bound")
    data = sky130_case(project)
    layer = met2(data)
    layer["c_f_per_um"] = layer["hand"]["c_f_per_um"] * ratio
    problems = wires.hand_problems(Kit("sky130"), data)
    assert bool(problems) == fails, problems
    assert all("met2" in line and "per-unit C" in line for line in problems)


@pytest.mark.parametrize("ratio, fails", [(1.0049, False), (1.0051, True), (2.0, True)])
def test_sky130_r_bound(ratio, fails):
    print(f"checking met2's per-unit R at {ratio} times its hand figure against the 0.5% bound")
    data = json.loads((CASES / "perunit_sky130.json").read_text())
    layer = met2(data)
    layer["r_ohm_per_um"] = layer["hand"]["r_ohm_per_um"] * ratio
    problems = wires.hand_problems(Kit("sky130"), data)
    assert bool(problems) == fails, problems


@pytest.mark.parametrize("ratio, fails", [(1.0009, False), (1.0011, True)])
def test_sg13g2_c_bound(ratio, fails):
    print(f"checking a Metal2 per-unit C at {ratio} times its hand figure against the 0.1% bound")
    layer = {"layer": "Metal2", "width_um": 0.2, "r_ohm_per_um": 0.515, "c_f_per_um": 0.09302e-15 * ratio,
             "hand": {"r_ohm_per_um": 0.515, "c_f_per_um": 0.09302e-15,
                      "arithmetic": "1.81E-05 x 0.20 + 2 x 4.47E-05 pF/um = 0.09302 fF/um"}}
    problems = wires.hand_problems(Kit("sg13g2"), {"layers": [layer]})
    assert bool(problems) == fails, problems


@pytest.mark.parametrize("arithmetic", ["17.5 x 0.14 + 2 x 37.76 = 87.0 aF/um", "17.5 x 0.14 + 2 x 37.7.6 = 78.0 aF/um",
                                        "about 78 aF/um", None])
def test_garbled_hand_arithmetic_fails(arithmetic):
    print(f"checking that the hand arithmetic {arithmetic!r} fails")
    data = json.loads((CASES / "perunit_sky130.json").read_text())
    met2(data)["hand"]["arithmetic"] = arithmetic
    problems = wires.hand_problems(Kit("sky130"), data)
    assert len(problems) == 1 and "met2" in problems[0] and "arithmetic" in problems[0], problems


def test_hand_figure_sharing_the_error_still_fails():
    print("checking that met2's C fails when its recorded hand figure carries the same factor of 1000")
    data = json.loads((CASES / "perunit_sky130.json").read_text())
    layer = met2(data)
    layer["c_f_per_um"] *= 1000
    layer["hand"]["c_f_per_um"] *= 1000
    problems = wires.hand_problems(Kit("sky130"), data)
    assert len(problems) == 2, problems
    assert "recorded hand C" in problems[0] and "per-unit C" in problems[1] and "ratio 1002" in problems[1]


def test_missing_perunit_fails(project):
    print("checking that graze wires-check fails without per-unit figures")
    prepare(project, "sky130", ["tt_025C_1v80"])
    code, output = graze(project, "wires-check", "sky130")
    assert code == 1 and "perunit.json is missing" in output, output


def test_missing_spef_fails(project):
    print("checking that graze wires-check fails when no SPEF was written")
    prepare(project, "sky130", ["tt_025C_1v80"])
    sky130_case(project)
    code, output = graze(project, "wires-check", "sky130")
    assert code == 1 and "FAILED" in output and "is missing" in output, output


def test_nokit_fails(project):
    print("checking that graze wires-check refuses kit nokit")
    code, output = graze(project, "wires-check", "nokit")
    assert code == 1 and "no kit named 'nokit'" in output, output


# metal 2 fault

def apply_fault(project):
    result = subprocess.run(["patch", "-p1", "-i", str(PATCH)], cwd=project, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr


def sg13g2_run(project):
    """Write the per-unit figures and the SPEF, which must succeed, then run the wire check."""
    outputs = []
    for words in (("wires-perunit", "sg13g2"), ("spef", "sg13g2")):
        code, output = graze(project, *words)
        assert code == 0, output
        outputs.append(output)
    code, output = graze(project, "wires-check", "sg13g2")
    return code, "".join(outputs) + output


def test_patch_says_it_is_a_test_bug():
    print("reading the first line of the metal 2 fault patch")
    assert PATCH.read_text().splitlines()[0].startswith("Deliberate test bug")


def sky130_run(project):
    """Extract the nets with Magic and write the SPEF, which must succeed, then run the wire check."""
    shutil.copytree(PROJECT / "magic", project / "magic")
    code, extracted = graze(project, "wires-perunit", "sky130")
    assert code == 0, extracted
    code, output = graze(project, "spef", "sky130")
    assert code == 0, output
    code, output = graze(project, "wires-check", "sky130")
    return code, extracted + output


def metal2_failures(output, layer):
    """The failure lines of a faulted run, which must name the metal 2 per-unit C and nothing else broke."""
    failed = [line for line in output.splitlines() if line.startswith("graze: FAILED")]
    assert "error:" not in output and "Traceback" not in output and "OpenSTA" not in "".join(failed), output
    hand = [line for line in failed if "per-unit" in line]
    assert hand and all(layer in line and "per-unit C" in line for line in hand), failed
    return hand


RUNS = {"sg13g2": (sg13g2_run, "typ_1p20V_25C", "Metal2"), "sky130": (sky130_run, "tt_025C_1v80", "met2")}


@pytest.mark.parametrize("kit_name", sorted(RUNS))
def test_clean_copy_passes(project, kit_name):
    run, corner, _ = RUNS[kit_name]
    print(f"running the {kit_name} wire flow on a clean project copy")
    prepare(project, kit_name, [corner])
    code, output = run(project)
    assert code == 0, output


@pytest.mark.parametrize("kit_name", sorted(RUNS))
def test_metal2_fault_caught(project, kit_name):
    run, corner, layer = RUNS[kit_name]
    print(f"running the {kit_name} wire flow on a project copy with the metal 2 fault applied")
    prepare(project, kit_name, [corner])
    apply_fault(project)
    code, output = run(project)
    assert code == 1, output
    hand = metal2_failures(output, layer)
    # sky130 has two metal 2 widths, each failing its C
    if kit_name == "sky130":
        assert len(hand) == 2, hand


# every corner, and the per-unit file each SPEF was written from

def failures(output):
    return [line for line in output.splitlines() if line.startswith("graze: FAILED")]


def test_tenfold_capacitance_at_typical_corner_fails(project):
    print("running graze wires-check after every capacitance of the tt_025C_1v80 SPEF is multiplied by 10")
    prepare(project, "sky130", ["tt_025C_1v80"])
    data = sky130_case(project)
    assert graze(project, "spef", "sky130")[0] == 0
    folder = project / "build" / "spef" / "sky130" / "tt_025C_1v80"
    for net in data["nets"]:
        for name in (f"{net['name']}.spef", f"{net['name']}.pi.spef"):
            scale_capacitance(folder / name, 10)
    code, output = graze(project, "wires-check", "sky130")
    assert code == 1, output
    failed = failures(output)
    assert len(failed) == 2 * len(data["nets"]), failed
    assert all("FAILED sky130 tt_025C_1v80 " in line and ": total C " in line for line in failed), failed


@pytest.mark.parametrize("value, says", [
    ("1OO", "length_um '1OO' is not a number"),
    (float("nan"), "length_um nan is not finite"),
    (float("inf"), "length_um inf is not finite"),
    (0, "length_um 0 is not above zero"),
    (-100.0, "length_um -100.0 is not above zero"),
    (None, "length_um None is not a number"),
    ("missing", "no length_um"),
])
def test_garbled_net_length_is_named(project, value, says):
    print(f"writing a net length of {value!r} into perunit.json after the SPEF, then graze spef and wires-check")
    prepare(project, "sky130", ["tt_025C_1v80"])
    sky130_case(project)
    assert graze(project, "spef", "sky130")[0] == 0

    def garble(data):
        net = next(net for net in data["nets"] if net["name"] == "met1_w1_100um")
        if value == "missing":
            del net["length_um"]
        else:
            net["length_um"] = value

    sky130_case(project, garble)
    expected = f"{project / 'build' / 'wires' / 'sky130' / 'perunit.json'}: net met1_w1_100um: {says}"
    for command in ("spef", "wires-check"):
        code, output = graze(project, command, "sky130")
        assert code == 1 and f"graze: error: {expected}\n" in output, output
        assert "Traceback" not in output, output


def test_spef_older_than_its_figures_fails(project):
    print("restoring SPEF written before perunit.json changed, with newer time stamps, then graze wires-check")
    prepare(project, "sky130", ["tt_025C_1v80"])
    sky130_case(project)
    assert graze(project, "spef", "sky130")[0] == 0
    spef_folder = project / "build" / "spef"
    shutil.copytree(spef_folder, project / "old_spef")

    # raise met1's C by 0.4%, inside its hand bound, so only the SPEF's source can tell
    def raise_met1(data):
        for layer in data["layers"]:
            if layer["layer"] == "met1":
                layer["c_f_per_um"] *= 1.004

    sky130_case(project, raise_met1)
    assert graze(project, "spef", "sky130")[0] == 0
    code, output = graze(project, "wires-check", "sky130")
    assert code == 0, output

    # a copy takes a new time stamp, so the old SPEF is newer than perunit.json and only its hash shows it
    shutil.rmtree(spef_folder)
    shutil.copytree(project / "old_spef", spef_folder, copy_function=shutil.copy)
    perunit = project / "build" / "wires" / "sky130" / "perunit.json"
    assert min(path.stat().st_mtime for path in spef_folder.rglob("*.spef")) >= perunit.stat().st_mtime
    code, output = graze(project, "wires-check", "sky130")
    assert code == 1, output
    failed = failures(output)
    assert len(failed) == 6 * 2 * 13, failed[:3]
    assert all("was written from build/wires/sky130/perunit.json with sha256 " in line and
               "run `graze spef sky130` again" in line for line in failed), failed[:3]
