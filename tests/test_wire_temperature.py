# Wire resistance over temperature

import copy
import json
import re
import shutil
from pathlib import Path
from types import SimpleNamespace

import pytest

from grazespan import cli, pdftext, spef, techlef
from grazespan.extract import RESISTOR_MODELS, ExtractError, metal_tcs
from grazespan.kit import Kit, expand
from grazespan.pdftext import PdfError

PROJECT = Path(__file__).resolve().parents[1]
SPEC = "$PDK_ROOT/ihp-sg13g2/libs.doc/doc/SG13G2_os_process_spec.pdf"


def sg13g2_copy():
    kit = Kit("sg13g2")
    return SimpleNamespace(name=kit.name, config=copy.deepcopy(kit.config))


# the process specification

def test_every_recorded_figure_stands_in_the_installed_document():
    kit = Kit("sg13g2")
    path = techlef.tc_document(kit)
    print(f"reading {path}", flush=True)
    assert str(path) == expand(SPEC)

    # a missing document raises here, so the test fails rather than skips
    problems, evidence = techlef.document_problems(kit)
    for line in evidence:
        print(f"  {line}", flush=True)
    assert problems == []
    assert len(evidence) == 6
    record = kit.config["metal_tc"]
    assert [record[name]["tc1_ppm_per_k"] for name in kit.config["metal_layers"]] == [3400, 3500, 3500, 3500]
    assert record["reference_celsius"] == 27.0


def test_reader_gives_the_pages_and_outline():
    pages, outline = pdftext.read(expand(SPEC))
    print(f"{len(pages)} pages, {len(outline)} outline entries", flush=True)
    assert len(pages) == 26
    assert ("2.13 Resistances, Line Width Deltas, Temperature Coefficients", 14) in outline
    assert ("1.2 Process Control", 6) in outline
    assert "TC1RSMET1 ppm/K 3400 A.af" in pages[13].text
    assert "Page14of26" in pages[13].packed


@pytest.mark.parametrize("change, message", [
    (lambda record: record["Metal2"].update(tc1_ppm_per_k=3400), "Metal2 TC1RSMET2: the document gives 3500 ppm/K"),
    (lambda record: record["Metal3"].update(page=14), "Metal3 TC1RSMET3: 0 matches on page 14"),
    (lambda record: record["Metal4"].update(parameter="TC1RSMET5"), "Metal4 TC1RSMET5: 0 matches on page 15"),
    (lambda record: record.update(reference_celsius=25.0), "reference temperature: the document gives 27 C"),
    (lambda record: record.update(reference_page=7), "reference temperature: 0 matches on page 7"),
    (lambda record: record.update(section="2.14 Contact & Via Resistances"), "stands in section '2.13 Resistances"),
    (lambda record: record.update(revision="Rev. 1.3"), "does not carry the header"),
])
def test_a_wrong_record_is_caught(change, message):
    kit = sg13g2_copy()
    change(kit.config["metal_tc"])
    problems, _ = techlef.document_problems(kit)
    print("\n".join(problems), flush=True)
    assert any(message in line for line in problems), problems


def test_missing_document_fails(tmp_path):
    path = tmp_path / "SG13G2_os_process_spec.pdf"
    print(f"reading {path}, which is not there", flush=True)
    with pytest.raises(PdfError, match=rf"{re.escape(str(path))} is missing"):
        techlef.document_problems(Kit("sg13g2"), path)


def test_text_file_is_not_a_pdf(tmp_path):
    path = tmp_path / "spec.pdf"
    path.write_text("SG13G2 Process Specification\nTC1RSMET1 3400 ppm/K\n")
    with pytest.raises(PdfError, match="is not a PDF file"):
        techlef.document_problems(Kit("sg13g2"), path)


def test_garbled_content_stream_fails(tmp_path):
    """The installed document with the deflate stream of page 14, which holds Metal1 and Metal2, damaged."""
    source = Path(expand(SPEC))
    document = pdftext.Document(source)
    page = document.get(document.page_refs()[13])
    number = page["Contents"].number
    data = bytearray(source.read_bytes())
    start = data.index(b"stream", document.offsets[number]) + len(b"stream\n")
    data[start + 40:start + 80] = b"\xff" * 40
    path = tmp_path / "spec.pdf"
    path.write_bytes(bytes(data))
    print(f"damaged bytes 40 to 80 of object {number}'s stream", flush=True)
    with pytest.raises(PdfError, match=rf"object {number}: its FlateDecode stream does not inflate"):
        techlef.document_problems(Kit("sg13g2"), path)


def test_truncated_document_fails(tmp_path):
    data = Path(expand(SPEC)).read_bytes()
    path = tmp_path / "spec.pdf"
    path.write_bytes(data[:len(data) // 3])
    with pytest.raises(PdfError, match=re.escape(str(path))):
        techlef.document_problems(Kit("sg13g2"), path)


def test_missing_record_fails():
    kit = sg13g2_copy()
    del kit.config["metal_tc"]["Metal3"]
    with pytest.raises(Exception, match=r"kits/sg13g2.toml \[metal_tc\]: .*missing keys \['Metal3'\]"):
        techlef.metal_tc(kit)


# SG13G2 resistance at the corners

@pytest.fixture
def sg13g2_perunit(project, monkeypatch):
    monkeypatch.setenv("GRAZE_ROOT", str(project))
    assert cli.main(["wires-perunit", "sg13g2"]) == 0
    return project


def test_metal2_at_150_and_minus_55_by_hand(sg13g2_perunit):
    spef.write_kit(Kit("sg13g2"), ["Metal2_w1_1000um"])

    # RPERSQ 0.103 ohm/sq over 0.2 um = 0.515 ohm/um at 27 C, so 515 ohm over 1000 um
    # 150 C: 1 + 3500e-6 x (150 - 27) = 1 + 0.4305 = 1.4305, 515 x 1.4305 = 736.7075 ohm
    # -55 C: 1 + 3500e-6 x (-55 - 27) = 1 - 0.287 = 0.713, 515 x 0.713 = 367.195 ohm
    hand = {"typ_1p20V_150C": 736.7075, "typ_1p20V_m55C": 367.195, "typ_1p20V_27C": 515.0}
    for corner, r_ohm in hand.items():
        for path in spef.spef_paths(Kit("sg13g2"), corner, "Metal2_w1_1000um"):
            found = spef.read_spef(path)["Metal2_w1_1000um"]
            print(f"{path.name} at {corner}: R {found['r_ohm']:.4f} ohm, hand {r_ohm} ohm", flush=True)
            assert found["r_ohm"] == pytest.approx(r_ohm, rel=1e-9)
    assert spef.check_totals(Kit("sg13g2"), ["Metal2_w1_1000um"]) == []


# sky130: R referred to the resistor model's tref

def test_sky130_metal_models_state_30_c():
    found = metal_tcs(expand(RESISTOR_MODELS), ["met1", "met2", "met3", "met4"])
    print(found, flush=True)
    assert {layer: values["tref"] for layer, values in found.items()} == dict.fromkeys(found, 30.0)


def models_copy(tmp_path, old, new):
    text = Path(expand(RESISTOR_MODELS)).read_text()
    line = next(line for line in text.splitlines() if line.startswith(".model sky130_fd_pr__res_generic_m2 "))
    assert old in line
    path = tmp_path / "models_resistors.spice"
    path.write_text(text.replace(line, line.replace(old, new)))
    return path


def test_missing_tref_fails_naming_the_file(tmp_path):
    path = models_copy(tmp_path, " tref = 30", "")
    with pytest.raises(ExtractError, match=rf"{re.escape(str(path))}: .model sky130_fd_pr__res_generic_m2 gives "
                                           "0 tref values"):
        metal_tcs(path, ["met1", "met2"])


def test_garbled_tref_fails_naming_the_file(tmp_path):
    path = models_copy(tmp_path, "tref = 30", "tref = 3O")
    with pytest.raises(ExtractError, match=rf"{re.escape(str(path))}: tref of sky130_fd_pr__res_generic_m2 '3O' "
                                           "is not a number"):
        metal_tcs(path, ["met2"])


def test_sky130_extraction_refers_to_tref_and_met1_by_hand(project, monkeypatch):
    """Magic's sheet resistances carry no temperature; the extracted R is taken at the model's tref, 30 C."""
    monkeypatch.setenv("GRAZE_ROOT", str(project))
    shutil.copytree(PROJECT / "magic", project / "magic")
    assert cli.main(["wires-perunit", "sky130"]) == 0
    data = json.loads((project / "build" / "wires" / "sky130" / "perunit.json").read_text())
    for layer in data["layers"]:
        assert layer["reference_celsius"] == 30.0
        assert layer["reference_source"].startswith("tref of .model sky130_fd_pr__res_generic_m")

    # Magic: 125 mohm/sq x 1000 / 0.14 squares = 892.857 ohm; met1 tc1 3.179e-3, tc2 3.094e-7 from tref 30 C
    # 150 C: 1 + 3.179e-3 x 120 + 3.094e-7 x 120^2 = 1.38593536, 892.857 x 1.38593536 = 1237.442 ohm
    # 25 C:  1 - 3.179e-3 x 5 + 3.094e-7 x 25 = 0.98411235, 892.857 x 0.98411235 = 878.672 ohm
    spef.write_kit(Kit("sky130"), ["met1_w1_1000um"], corners=["tt_150C_1v80", "tt_025C_1v80"])
    for corner, r_ohm in (("tt_150C_1v80", 1237.442), ("tt_025C_1v80", 878.672)):
        found = spef.read_spef(spef.spef_paths(Kit("sky130"), corner, "met1_w1_1000um")[1])["met1_w1_1000um"]
        print(f"met1_w1_1000um at {corner}: R {found['r_ohm']:.3f} ohm, hand {r_ohm} ohm", flush=True)
        assert found["r_ohm"] == pytest.approx(r_ohm, rel=2e-4)
