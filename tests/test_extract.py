# Wire extraction tests

import tomllib
from pathlib import Path

import pytest

from grazespan.extract import (FITTED_LENGTHS, RESISTOR_MODELS, ExtractError, fit_line, hand_figures,
                               metal_tcs, net_name, read_ext, read_tech)
from grazespan.kit import expand
from grazespan.wires import resistance_at

CASES = Path(__file__).parent / "cases"
with open(Path(__file__).resolve().parents[1] / "kits" / "sky130.toml", "rb") as handle:
    SKY130_TECH = tomllib.load(handle)["magic_tech"]


def test_sample_ext():
    print("extract: reading the 10 um met2 sample", flush=True)
    ext = read_ext(CASES / "wire_met2_10um.ext")
    assert (ext.rscale, ext.cscale) == (1000, 1)
    node = ext.node("met2_w1_10um")

    # Magic writes 9 ohm, rounded from 10 / 0.14 squares x 125 mohm = 8928.57 mohm
    assert node.r_written_mohm == 9000
    assert ext.resistance_ohm("met2_w1_10um") == pytest.approx(10 / 0.14 * 0.125, rel=1e-9)

    # 17.5 x 0.14 x 10 + 37.76 x 2 x (10 + 0.14) = 24.5 + 765.7728 = 790.2728 aF
    assert ext.capacitance_af("met2_w1_10um") == pytest.approx(790.2728, rel=1e-5)
    assert ext.couplings == []
    assert ext.ports == {"met2_w1_10um": 2}
    assert (ext.tech, ext.style) == ("sky130A", "ngspice()")


@pytest.mark.parametrize("name, message", [
    ("wire_missing_node.ext", "no node lines"),
    ("wire_garbled.ext", "node capacitance '790.2x3' is not a number"),
    ("wire_no_resistance.ext", "no resistclasses line"),
    ("wire_zero_resistance.ext", "has area but no resistance"),
    ("wire_absent.ext", "is missing"),
])
def test_bad_ext_fails(name, message):
    print(f"extract: {name} must be refused", flush=True)
    with pytest.raises(ExtractError, match=message):
        read_ext(CASES / name)


def test_device_record_fails(tmp_path):
    print("extract: a device record in a wire extraction is refused", flush=True)
    text = (CASES / "wire_met2_10um.ext").read_text()
    copy = tmp_path / "wire_device.ext"
    copy.write_text(text + 'device msubckt sky130_fd_pr__nfet_01v8 0 0 1 1 "VSUBS"\n')
    with pytest.raises(ExtractError, match="device records are not expected"):
        read_ext(copy)


def test_absent_node_fails():
    print("extract: asking for a net the sample does not hold", flush=True)
    ext = read_ext(CASES / "wire_met2_10um.ext")
    with pytest.raises(ExtractError, match="no node line for met1_w1_10um"):
        ext.node("met1_w1_10um")


def test_fit_recovers_line():
    print("extract: fitting a synthetic 77.97 aF/um + 10.57 aF line", flush=True)
    wobble = [1 + 2e-5 * (-1) ** index for index in range(len(FITTED_LENGTHS))]
    values = [(77.97 * length + 10.57) * factor for length, factor in zip(FITTED_LENGTHS, wobble)]
    slope, intercept, residual = fit_line(FITTED_LENGTHS, values)
    assert slope == pytest.approx(77.97, rel=1e-3)
    assert intercept == pytest.approx(10.57, rel=0.05)
    assert 0 < residual < 0.05


def test_fit_limits():
    print("extract: three lengths fit, two are refused", flush=True)
    slope, _, _ = fit_line([10, 20, 50], [20, 40, 100])
    assert slope == pytest.approx(2.0)
    with pytest.raises(ExtractError, match="at least three different lengths"):
        fit_line([10, 20], [20, 40])
    with pytest.raises(ExtractError, match="at least three different lengths"):
        fit_line([10, 20, 20], [20, 40, 40])


def test_temperature_correction_met1():
    print("extract: met1 resistance at 150 C and -55 C, referred to the model's tref", flush=True)
    tcs = metal_tcs(expand(RESISTOR_MODELS), ["met1"])["met1"]
    assert tcs == {"tc1": 3.179e-3, "tc2": 3.094e-7, "tref": 30.0}
    record = {"layer": "met1", "tc1": tcs["tc1"], "tc2": tcs["tc2"], "reference_celsius": tcs["tref"]}

    # 100 x (1 + 3.179e-3 x 120 + 3.094e-7 x 120^2) = 100 x (1 + 0.38148 + 0.0044554) = 138.5935 ohm
    assert resistance_at(record, 100.0, 150.0) == pytest.approx(138.5935, rel=1e-6)

    # 100 x (1 - 3.179e-3 x 85 + 3.094e-7 x 85^2) = 100 x (1 - 0.270215 + 0.0022354) = 73.2020 ohm
    assert resistance_at(record, 100.0, -55.0) == pytest.approx(73.2020, rel=1e-5)


def test_temperature_correction_needs_tc():
    print("extract: a layer record without tc2 is refused", flush=True)
    with pytest.raises(KeyError, match="tc2"):
        resistance_at({"layer": "met1", "tc1": 3.179e-3}, 100.0, 150.0)


def test_hand_figure_met2():
    print("extract: met2 at 0.14 um by hand from the tech file", flush=True)
    tech = expand(SKY130_TECH)
    figures = read_tech(tech, ["met2"])["met2"]
    assert figures["width_um"] == 0.14
    hand = hand_figures("met2", figures["width_um"], figures, tech)
    assert hand["arithmetic"] == "17.5 x 0.14 + 2 x 37.76 = 78.0 aF/um"
    assert hand["c_f_per_um"] * 1e18 == pytest.approx(78.0, rel=1e-3)
    assert hand["r_ohm_per_um"] == pytest.approx(0.125 / 0.14, rel=1e-9)


def test_missing_kit_files_fail(tmp_path):
    print("extract: absent tech and model files are refused", flush=True)
    with pytest.raises(ExtractError, match="is missing"):
        read_tech(tmp_path / "sky130A.tech", ["met1"])
    with pytest.raises(ExtractError, match="are missing"):
        metal_tcs(tmp_path / "models_resistors.spice", ["met1"])


def test_tech_without_extract_section_fails(tmp_path):
    print("extract: a tech file with no extract section is refused", flush=True)
    tech = tmp_path / "short.tech"
    tech.write_text("tech\n sky130A\nend\ncifoutput\nstyle gdsii\n scalefactor 10 nanometers\nend\n"
                    "drc\n scalefactor 10\nend\n")
    with pytest.raises(ExtractError, match="no extract section"):
        read_tech(tech, ["met1"])


def test_net_names():
    print("extract: net names", flush=True)
    assert net_name("met1", 1, 100.0) == "met1_w1_100um"
    assert net_name("met4", 2, 35.0) == "met4_w2_35um"
    with pytest.raises(ExtractError, match="not a sky130 metal"):
        net_name("Metal2", 1, 10.0)
