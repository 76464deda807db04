# Diffusion lengths from the layout

import tomllib
from pathlib import Path

import pytest

from grazespan import diffusion
from grazespan.diffusion import Device, DiffusionError, Finger, Rect, annotate, fingers, read_mag
from grazespan.kit import Kit, expand

PROJECT = Path(__file__).resolve().parents[1]
CASES = PROJECT / "tests" / "cases" / "layouts"
with open(PROJECT / "kits" / "sky130.toml", "rb") as handle:
    SKY130 = tomllib.load(handle)
TECH = expand(SKY130["magic_tech"])
# a unit of the made-up layouts, at magscale 1 2 with the kit's 10 nm lambda
UNIT = 0.005


def by_start(found):
    return {finger.gate.x1: finger for finger in found}


def test_lambda_from_the_tech_file():
    assert diffusion.lambda_um(TECH) == pytest.approx(0.01)


@pytest.mark.parametrize("case,expected", [
    # gate at 40 (length 10) and at 120 (length 20) in one diffusion from 0 to 200
    ("two_fingers.mag", {40: (40, 150, 70), 120: (120, 60, 70)}),
    # the same two fingers in the other order
    ("two_fingers_mirrored.mag", {150: (150, 40, 70), 60: (60, 120, 70)}),
])
def test_unequal_fingers_in_both_orders(case, expected):
    print(f"diffusion: sa, sb and sd of two unequal fingers in {case}")
    found = by_start(fingers(read_mag(CASES / case, diffusion.lambda_um(TECH))))
    assert sorted(found) == sorted(expected)
    for start, (sa, sb, sd) in expected.items():
        finger = found[start]
        assert (finger.sa_um, finger.sb_um, finger.sd_um) == pytest.approx((sa * UNIT, sb * UNIT, sd * UNIT))


def test_inv_1_hand_figure():
    print("diffusion: inv_1's single fingers have sa = sb = 0.26 um, which is ad/w of the extraction")
    layout = read_mag(expand(SKY130["layout"].format(cell="sky130_fd_sc_hd__inv_1")), diffusion.lambda_um(TECH))
    found = fingers(layout)
    assert len(found) == 2
    for finger in found:
        assert (finger.sa_um, finger.sb_um) == pytest.approx((0.26, 0.26))
    assert 0.169 / 0.65 == pytest.approx(0.26) and 0.26 / 1.0 == pytest.approx(0.26)


def test_clkbuf_4_output_finger_hand_figure():
    # The nmos diffusion of clkbuf_4 runs from x = 27 (ndiff 27 67 35 101) to x = 523 (ndiff 510 63 523 97).
    # The output finger at x = 263 to 293 has its neighbours at 177 to 207 and 349 to 379, at 0.005 um a unit.
    print("diffusion: clkbuf_4's nmos finger at x = 263 by hand from the .mag coordinates")
    layout = read_mag(expand(SKY130["layout"].format(cell="sky130_fd_sc_hd__clkbuf_4")), diffusion.lambda_um(TECH))
    finger = next(finger for finger in fingers(layout) if finger.layer == "scnmos" and finger.gate.x1 == 263)
    sa, sb, sd = (263 - 27) * 0.005, (523 - 293) * 0.005, (263 - 207) * 0.005
    assert (sa, sb, sd) == pytest.approx((1.18, 1.15, 0.28))
    assert (finger.sa_um, finger.sb_um, finger.sd_um) == pytest.approx((sa, sb, sd))
    assert (finger.width_um, finger.length_um) == pytest.approx((0.42, 0.15))


def test_gate_with_diffusion_on_one_side_fails():
    with pytest.raises(DiffusionError, match="no diffusion on both sides"):
        fingers(read_mag(CASES / "one_sided.mag", 0.01))


def test_missing_layout_fails(tmp_path):
    with pytest.raises(DiffusionError, match="missing"):
        read_mag(tmp_path / "sky130_fd_sc_hd__inv_1.mag", 0.01)


def test_garbled_layout_names_its_line():
    with pytest.raises(DiffusionError, match=r"garbled.mag, line 5: unreadable rect"):
        read_mag(CASES / "garbled.mag", 0.01)


# matching to the extracted netlist

NETLIST = """* made-up two-finger cell
.subckt cell A VGND VNB Y
X0 Y A n1 VNB sky130_fd_pr__nfet_01v8 ad=0.05 pd=1 as=0.02 ps=1 w=0.25 l=0.05
X1 n1 A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.02 pd=1 as=0.04 ps=1 w=0.25 l=0.1
.ends cell
"""
PORTS = ["A", "VGND", "VNB", "Y"]


def placed():
    """The two layout devices of two_fingers.mag, as Magic names them, with their fingers."""
    first = Finger(Rect(40, 0, 50, 50), "scnmos", 0.2, 0.75, 0.35, 0.25, 0.05)
    second = Finger(Rect(120, 0, 140, 50), "scnmos", 0.6, 0.3, 0.35, 0.25, 0.1)
    return [(Device("ext0", "sky130_fd_pr__nfet_01v8", "A", (("Y", 0.05), ("a_50_0", 0.02)), 0.25, 0.05), first),
            (Device("ext1", "sky130_fd_pr__nfet_01v8", "A", (("a_50_0", 0.02), ("VGND", 0.04)), 0.25, 0.1), second)]


def test_devices_take_their_own_fingers():
    print("diffusion: each device of a made-up netlist takes the finger of its own size and nets")
    lines = annotate(NETLIST, placed(), "cell", PORTS).splitlines()
    assert lines[2].endswith(" sa=0.2 sb=0.75 sd=0.35")
    assert lines[3].endswith(" sa=0.6 sb=0.3 sd=0.35")


def test_devices_in_the_other_order_take_the_same_fingers():
    swapped = NETLIST.replace("X0 Y A n1", "X9 Y A n1")
    lines = swapped.splitlines()
    lines[2], lines[3] = lines[3], lines[2]
    out = annotate("\n".join(lines) + "\n", placed(), "cell", PORTS).splitlines()
    assert out[2].endswith(" sa=0.6 sb=0.3 sd=0.35") and out[3].endswith(" sa=0.2 sb=0.75 sd=0.35")


def test_layout_gate_without_a_device_fails():
    text = "\n".join(line for line in NETLIST.splitlines() if not line.startswith("X1")) + "\n"
    with pytest.raises(DiffusionError, match="cell: the layout has 2 transistors and the extracted netlist 1"):
        annotate(text, placed(), "cell", PORTS)


def test_device_without_a_layout_gate_fails():
    text = NETLIST.replace("w=0.25 l=0.1", "w=0.5 l=0.1")
    with pytest.raises(DiffusionError, match="cell: device X1 .* has no gate in the layout"):
        annotate(text, placed(), "cell", PORTS)


def test_device_on_another_port_fails():
    text = NETLIST.replace("X0 Y A n1", "X0 VGND A n1")
    with pytest.raises(DiffusionError, match="device X0"):
        annotate(text, placed(), "cell", PORTS)


def test_device_with_a_diffusion_length_already_fails():
    text = NETLIST.replace("l=0.05", "l=0.05 sa=1")
    with pytest.raises(DiffusionError, match="device X0 already has a diffusion length"):
        annotate(text, placed(), "cell", PORTS)


def test_garbled_device_line_fails():
    text = NETLIST.replace("w=0.25 l=0.05", "w=wide l=0.05")
    with pytest.raises(DiffusionError, match="line 3: unreadable transistor"):
        annotate(text, placed(), "cell", PORTS)


def test_inv_1_netlist_carries_its_layout_lengths(project, monkeypatch):
    print("diffusion: the sky130 netlist copy of inv_1, extracted by signoff and by Magic from its layout")
    monkeypatch.setenv("GRAZE_ROOT", str(project))
    extracted = PROJECT / "build" / "extracted" / "sky130_fd_sc_hd__inv_1.spice"
    if not extracted.exists():
        pytest.fail(f"{extracted} is missing: run `make sample` first")
    (project / "build" / "extracted").mkdir(parents=True)
    (project / "build" / "extracted" / extracted.name).write_text(extracted.read_text())
    text = Kit("sky130").netlist("sky130_fd_sc_hd__inv_1").read_text()
    devices = [line for line in text.splitlines() if line.startswith("X")]
    assert len(devices) == 2
    for line in devices:
        words = dict(word.split("=") for word in line.split() if "=" in word)
        assert float(words["sa"]) == pytest.approx(float(words["ad"]) / float(words["w"]))
        assert (words["sa"], words["sb"], words["sd"]) == ("0.26", "0.26", "0")


def test_layout_gate_that_no_device_takes_fails():
    text = NETLIST.replace("X1 n1 A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.02 pd=1 as=0.04 ps=1 w=0.25 l=0.1",
                           "X1 Y A n1 VNB sky130_fd_pr__nfet_01v8 ad=0.05 pd=1 as=0.02 ps=1 w=0.25 l=0.05")
    with pytest.raises(DiffusionError, match=r"cell: the scnmos gate at \(120, 0\) of the layout has no device"):
        annotate(text, placed(), "cell", PORTS)
