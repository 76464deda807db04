# SG13G2 technology LEF reader

import json
from pathlib import Path

import pytest

from grazespan import cli, techlef, wires
from grazespan.kit import Kit, KitError
from grazespan.techlef import LefError

CASES = Path(__file__).parent / "cases"
METALS = ["Metal1", "Metal2", "Metal3", "Metal4"]

# hand figures worked from the LEF's WIDTH, RPERSQ, CPERSQDIST and EDGECAPACITANCE
HAND = [
    # layer, width (um), R arithmetic, R (ohm/um), C arithmetic, C (fF/um)
    ("Metal1", 0.16, "0.135 / 0.16", 0.84375, "3.49e-5 x 0.16 + 2 x 3.16e-5 pF/um", 0.068784),
    ("Metal1", 0.32, "0.135 / 0.32", 0.421875, "3.49e-5 x 0.32 + 2 x 3.16e-5 pF/um", 0.074368),
    ("Metal2", 0.20, "0.103 / 0.20", 0.515, "1.81e-5 x 0.20 + 2 x 4.47e-5 pF/um", 0.09302),
    ("Metal2", 0.40, "0.103 / 0.40", 0.2575, "1.81e-5 x 0.40 + 2 x 4.47e-5 pF/um", 0.09664),
    ("Metal3", 0.20, "0.103 / 0.20", 0.515, "1.20e-5 x 0.20 + 2 x 4.48e-5 pF/um", 0.0920),
    ("Metal3", 0.40, "0.103 / 0.40", 0.2575, "1.20e-5 x 0.40 + 2 x 4.48e-5 pF/um", 0.0944),
    ("Metal4", 0.20, "0.103 / 0.20", 0.515, "8.94e-6 x 0.20 + 2 x 4.50e-5 pF/um", 0.091788),
    ("Metal4", 0.40, "0.103 / 0.40", 0.2575, "8.94e-6 x 0.40 + 2 x 4.50e-5 pF/um", 0.093576),
]


# first-order temperature coefficients (SG13G2 Process Specification, Section 2.13) and EDGECAPACITANCE in fF/um
TC1 = {"Metal1": 3400e-6, "Metal2": 3500e-6, "Metal3": 3500e-6, "Metal4": 3500e-6}
C0_EDGE_FF_PER_UM = {"Metal1": 0.0316, "Metal2": 0.0447, "Metal3": 0.0448, "Metal4": 0.0450}


def hand_ids():
    return [f"{layer}_{width:.2f}um" for layer, width, *_ in HAND]


def metals():
    return {metal.name: metal for metal in techlef.read_metals(techlef.lef_path(), METALS)}


# reading the installed LEF

def test_reads_installed_tech_lef():
    path = techlef.lef_path()
    layers = metals()
    print(f"read {', '.join(layers)} from {path}", flush=True)
    assert list(layers) == METALS
    assert [layers[name].width_um for name in METALS] == [0.16, 0.20, 0.20, 0.20]
    for metal in layers.values():
        assert metal.rpersq_ohm > 0 and metal.cpersqdist_pf > 0 and metal.edge_pf > 0


@pytest.mark.parametrize("layer, width, r_sum, r_hand, c_sum, c_hand", HAND, ids=hand_ids())
def test_hand_figures(layer, width, r_sum, r_hand, c_sum, c_hand):
    metal = metals()[layer]
    r, c = techlef.per_unit(metal, width)
    print(f"{layer} {width:.2f} um: {r_sum} = {r_hand:g} ohm/um (read {r:.6g}), "
          f"{c_sum} = {c_hand:g} fF/um (read {c * 1e15:.6g})", flush=True)
    assert r == pytest.approx(r_hand, rel=1e-3)
    assert c * 1e15 == pytest.approx(c_hand, rel=1e-3)

    # check the independent text path against the same hand figure
    hand = techlef.hand_figure(techlef.lef_path(), layer, 2 if width > metal.width_um else 1)
    assert hand["r_ohm_per_um"] == pytest.approx(r_hand, rel=1e-3)
    assert hand["c_f_per_um"] * 1e15 == pytest.approx(c_hand, rel=1e-3)


def test_metal2_minimum_width_is_0p0930_ff_per_um():
    r, c = techlef.per_unit(metals()["Metal2"], 0.20)
    print(f"Metal2 0.20 um: 1.81e-5 x 0.20 + 2 x 4.47e-5 pF/um = {c * 1e15:.4f} fF/um", flush=True)
    assert round(c * 1e15, 4) == 0.0930


def test_metal2_fault_is_caught_by_hand_figure(monkeypatch):
    proper = wires.per_unit_capacitance

    # patch Metal2 to read its pF figure a thousand times too large, as the planted fault does
    def faulty(layer, value, unit):
        return proper(layer, value * 1000 if layer == "Metal2" else value, unit)

    monkeypatch.setattr(wires, "per_unit_capacitance", faulty)
    _, c = techlef.per_unit(metals()["Metal2"], 0.20)
    hand = techlef.hand_figure(techlef.lef_path(), "Metal2", 1)
    print(f"patched Metal2 reads {c * 1e15:.4g} fF/um against the hand {hand['c_f_per_um'] * 1e15:.4g}", flush=True)
    assert abs(c / hand["c_f_per_um"] - 1) > 1e-3
    assert hand["c_f_per_um"] * 1e15 == pytest.approx(0.09302, rel=1e-3)


def test_itf_sheet_resistance():
    path = techlef.itf_path()
    assert path is not None, "no ITF file under the kit's libs.tech"
    sheets = techlef.read_itf_sheets(path, METALS)
    print(f"ITF RPSQ from {path}: {sheets}", flush=True)
    layers = metals()
    for name in METALS:
        lower = 1 - sheets[name] / layers[name].rpersq_ohm
        assert 0.14 < lower < 0.20, f"{name}: ITF {sheets[name]} against LEF {layers[name].rpersq_ohm}"


# broken inputs

def test_layer_without_rpersq_fails():
    print("reading lef_no_rpersq.lef", flush=True)
    with pytest.raises(LefError, match=r"line 8: LAYER Metal1 has no RPERSQ"):
        techlef.read_metals(CASES / "lef_no_rpersq.lef", ["Metal1"])
    with pytest.raises(LefError, match="0 rpersq statements"):
        techlef.hand_figure(CASES / "lef_no_rpersq.lef", "Metal1", 1)


def test_garbled_number_fails():
    print("reading lef_garbled_number.lef", flush=True)
    with pytest.raises(LefError, match=r"line 13: Metal2 CPERSQDIST: '1.81E-0S' is not a number"):
        techlef.read_metals(CASES / "lef_garbled_number.lef", ["Metal2"])
    with pytest.raises(LefError, match="is not a number"):
        techlef.hand_figure(CASES / "lef_garbled_number.lef", "Metal2", 1)


def test_zero_width_fails():
    print("reading lef_zero_width.lef", flush=True)
    with pytest.raises(LefError, match=r"line 10: Metal3 WIDTH: 0 must be above zero"):
        techlef.read_metals(CASES / "lef_zero_width.lef", ["Metal3"])


def test_scaled_units_fail():
    print("reading lef_scaled_units.lef", flush=True)
    with pytest.raises(LefError, match="CAPACITANCE PICOFARADS 10 scales"):
        techlef.read_metals(CASES / "lef_scaled_units.lef", ["Metal4"])


def test_missing_layer_fails():
    print("asking lef_garbled_number.lef for Metal5", flush=True)
    with pytest.raises(LefError, match="no LAYER Metal5"):
        techlef.read_metals(CASES / "lef_garbled_number.lef", ["Metal5"])


def test_missing_lef_fails(tmp_path):
    print(f"reading a LEF that is not there under {tmp_path}", flush=True)
    with pytest.raises(LefError, match="is missing"):
        techlef.read_metals(tmp_path / "sg13g2_tech.lef", METALS)


def test_garbled_itf_fails():
    print("reading itf_garbled.itf", flush=True)
    with pytest.raises(LefError, match=r"line 3: Metal2 RPSQ: '0.O88' is not a number"):
        techlef.read_itf_sheets(CASES / "itf_garbled.itf", ["Metal1", "Metal2"])


def test_nokit_is_refused(capsys):
    print("asking for kit nokit", flush=True)
    with pytest.raises(KitError, match="no kit named 'nokit'"):
        Kit("nokit")
    assert cli.main(["wires-perunit", "nokit"]) == 1
    assert "no kit named 'nokit'" in capsys.readouterr().err


def test_sky130_is_refused():
    print("asking the LEF reader for sky130", flush=True)
    with pytest.raises(KitError, match="serves sg13g2 only"):
        techlef.perunit_from_lef(Kit("sky130"))


# perunit.json

def test_command_writes_perunit(project, monkeypatch):
    monkeypatch.setenv("GRAZE_ROOT", str(project))
    assert cli.main(["wires-perunit", "sg13g2"]) == 0
    data = json.loads((project / "build" / "wires" / "sg13g2" / "perunit.json").read_text())
    print(f"perunit.json holds {len(data['layers'])} layer records and {len(data['nets'])} nets", flush=True)

    assert data["kit"] == "sg13g2" and data["status"] == "complete"
    assert data["sources"][0] == str(techlef.lef_path())
    assert data["tc_document"]["title"] == "SG13G2 Process Specification"
    assert [(record["layer"], record["width_um"]) for record in data["layers"]] == [row[:2] for row in HAND]
    for record, (layer, width, _, r_hand, c_sum, c_hand) in zip(data["layers"], HAND):
        assert record["r0_ohm"] == record["tc2"] == 0.0
        assert record["tc1"] == TC1[layer] and record["reference_celsius"] == 27.0
        assert record["tc_source"].startswith("SG13G2 Process Specification Rev. 1.2, Section 2.13 ")
        assert record["c0_f"] * 1e15 == pytest.approx(C0_EDGE_FF_PER_UM[layer] * 2 * width, rel=1e-9)
        assert record["fit_residual_pct"] is None
        assert record["r_ohm_per_um"] == pytest.approx(r_hand, rel=1e-3)
        assert record["c_f_per_um"] * 1e15 == pytest.approx(c_hand, rel=1e-3)
        assert record["hand"]["c_f_per_um"] * 1e15 == pytest.approx(c_hand, rel=1e-3)
        assert float(record["hand"]["arithmetic"].split("=")[1].split()[0]) == pytest.approx(c_hand, rel=1e-3)
        assert record["hand"]["c0_f"] * 1e15 == pytest.approx(record["c0_f"] * 1e15, rel=1e-12)

    # check every net's name, flag and totals, with the end term in C
    nets = {net["name"]: net for net in data["nets"]}
    assert len(nets) == 8 * 10
    for record in data["layers"]:
        multiple = 1 if record["width_um"] in (0.16, 0.20) else 2
        for length in (10, 20, 50, 100, 200, 500, 1000, 35, 350, 750):
            net = nets[f"{record['layer']}_w{multiple}_{length}um"]
            assert net["fitted"] == (length not in (35, 350, 750))
            assert net["r_ohm"] == pytest.approx(record["r_ohm_per_um"] * length)
            assert net["c_f"] * 1e15 == pytest.approx((record["c_f_per_um"] * length + record["c0_f"]) * 1e15)


# wire ends

def test_metal2_net_ends_by_hand(project, monkeypatch):
    """A 100 um Metal2 net at 0.2 um: the LEF's EDGECAPACITANCE runs along the wire's sides and its ends."""
    monkeypatch.setenv("GRAZE_ROOT", str(project))
    assert cli.main(["wires-perunit", "sg13g2"]) == 0
    data = json.loads((project / "build" / "wires" / "sg13g2" / "perunit.json").read_text())
    net = next(net for net in data["nets"] if net["name"] == "Metal2_w1_100um")
    layer = next(layer for layer in data["layers"] if layer["layer"] == "Metal2" and layer["width_um"] == 0.2)

    # area 1.81e-5 x 0.2 x 100 = 3.62e-4 pF, sides 4.47e-5 x 2 x 100 = 8.94e-3 pF,
    # ends 4.47e-5 x 2 x 0.2 = 1.788e-5 pF: 9.31988e-3 pF = 9.31988 fF, of which C0 = 0.01788 fF
    print(f"Metal2_w1_100um: C {net['c_f'] * 1e15:.6g} fF, C0 {layer['c0_f'] * 1e15:.6g} fF "
          f"({layer['hand']['c0_arithmetic']})", flush=True)
    assert layer["hand"]["c0_arithmetic"] == "2 x 4.47E-05 x 0.20 pF = 0.01788 fF"
    assert layer["c0_f"] * 1e15 == pytest.approx(0.01788, rel=1e-9)
    assert net["c_f"] * 1e15 == pytest.approx(9.31988, rel=1e-9)

    # the pi form at the typical corner: C/4 + C0/2 at each end, C/2 in the middle
    # 9.302 / 4 + 0.00894 = 2.33444 fF at each end, 4.651 fF in the middle
    from grazespan import spef
    resistors, capacitors = spef.net_sections(layer, net, 27.0, 2)
    print(f"pi form: {[round(value * 1e15, 6) for value in capacitors]} fF, {resistors} ohm", flush=True)
    assert [value * 1e15 for value in capacitors] == pytest.approx([2.33444, 4.651, 2.33444], rel=1e-9)
    assert resistors == pytest.approx([25.75, 25.75], rel=1e-9)
