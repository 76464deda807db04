# Kit and threshold tests

import subprocess
from pathlib import Path

import pytest

from grazespan.kit import Kit, KitError, read_thresholds, section_text
from grazespan.stamp import stamp_lines

CASES = Path(__file__).parent / "cases"


def test_missing_threshold_fails():
    with pytest.raises(KitError, match="slew_upper_threshold_pct_fall"):
        read_thresholds((CASES / "header_missing.lib").read_text())


def test_garbled_threshold_fails():
    with pytest.raises(KitError, match="not a number"):
        read_thresholds((CASES / "header_garbled.lib").read_text())


@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
def test_real_headers(kit_name):
    kit = Kit(kit_name)
    for corner in kit.corners:
        thresholds = kit.thresholds(corner)
        assert thresholds.input_rise == 50 and thresholds.output_fall == 50
        assert thresholds.slew_span("rise") == pytest.approx(0.6)
        assert thresholds.derate == 1


def test_nearest_shipped_corner():
    kit = Kit("sky130")
    assert kit.nearest_liberty("tt_150C_1v62").endswith("sky130_fd_sc_hd__tt_100C_1v80.lib")
    assert kit.nearest_liberty("ss_100C_1v60").endswith("sky130_fd_sc_hd__ss_100C_1v60.lib")


def test_nokit_is_refused():
    with pytest.raises(KitError, match="no kit named 'nokit'"):
        Kit("nokit")


def test_unknown_kit_key_fails(project, monkeypatch):
    monkeypatch.setenv("GRAZE_ROOT", str(project))
    kit_file = project / "kits" / "sg13g2.toml"
    text = kit_file.read_text()
    kit_file.write_text('liberty = "$PDK_ROOT/unused_{corner}.lib"\n' + text)
    with pytest.raises(KitError, match="unknown keys \\['liberty'\\]"):
        Kit("sg13g2")
    kit_file.write_text(text.replace('models = ', 'model = '))
    with pytest.raises(KitError, match="missing keys \\['models'\\]"):
        Kit("sg13g2")


# one-section copies of a model library

MODELS = CASES / "models" / "two_sections.lib.spice"


def test_section_copy_holds_one_section_with_absolute_includes():
    print("kit: the tt copy of a two-section library holds tt alone")
    text = section_text(MODELS, "tt")
    assert ".lib tt" in text and ".endl tt" in text
    assert "params_ss" not in text and ".lib ss" not in text
    assert f".include {MODELS.parent / 'continuous' / 'params_tt.spice'}" in text
    assert f".lib {MODELS.parent / 'continuous' / 'shared.lib.spice'} nom" in text


def test_section_copy_of_a_missing_section_fails():
    with pytest.raises(KitError, match="no complete section 'ff'"):
        section_text(MODELS, "ff")


def test_section_copy_with_a_missing_include_fails(tmp_path):
    library = tmp_path / "broken.lib.spice"
    library.write_text(".lib tt\n.include continuous/absent.spice\n.endl tt\n")
    with pytest.raises(KitError, match="line 2: .*absent.spice is missing"):
        section_text(library, "tt")


def test_section_copy_without_its_end_fails(tmp_path):
    library = tmp_path / "cut.lib.spice"
    library.write_text(".lib tt\n.param corner_factor=1\n")
    with pytest.raises(KitError, match="no complete section 'tt'"):
        section_text(library, "tt")


def test_sky130_decks_read_the_copy_and_the_stamp_covers_it(project, monkeypatch):
    print("kit: sky130 decks name build/models/sky130/tt.lib.spice, which the stamp lists")
    monkeypatch.setenv("GRAZE_ROOT", str(project))
    kit = Kit("sky130")
    copy = project / "build" / "models" / "sky130" / "tt.lib.spice"
    assert kit.model_lines("tt_025C_1v80") == [f".lib {copy} tt"]
    text = copy.read_text()
    assert text.count(".lib ") == 1 and "models_fet.spice" in text
    assert str(copy.relative_to(project)) in "\n".join(stamp_lines(kit, []))

    # a copy damaged by hand is rewritten from the kit's file
    copy.write_text("* damaged\n")
    kit.model_lines("tt_025C_1v80")
    assert copy.read_text() == text


def test_section_copy_loads_bit_identical_to_the_kit_library(tmp_path):
    print("kit: one inverter point through the copy and through the kit's whole library")
    kit = Kit("sky130")
    copy = kit.section_copy("tt")
    results = []
    for models in (f".lib {copy} tt", f".lib {kit.models_file()} tt"):
        deck = ["* copy against library", models,
                "xn out in 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15",
                "xp out in vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15",
                "vdd vdd 0 1.8", "vin in 0 pulse(0 1.8 10p 20p 20p 200p 400p)", "cl out 0 5f",
                ".control", "tran 0.5p 300p", "meas tran tfall when v(out)=0.9 fall=1",
                "print tfall", "quit", ".endc", ".end"]
        folder = tmp_path / f"run{len(results)}"
        folder.mkdir()
        (folder / ".spiceinit").write_text(kit.spiceinit())
        (folder / "deck.sp").write_text("\n".join(deck) + "\n")
        process = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
        found = [line for line in process.stdout.splitlines() if line.strip().startswith("tfall")]
        assert process.returncode == 0 and found, process.stdout[-2000:] + process.stderr[-2000:]
        results.append(found[0])
    assert results[0] == results[1]


# errors in the kit and limits files name the file, the key and the value

def edited(path, old, new):
    text = path.read_text()
    assert old in text, f"{old!r} is not in {path}"
    path.write_text(text.replace(old, new, 1))
    return path


def test_kit_file_syntax_error_names_file_line_and_text(project, monkeypatch):
    monkeypatch.setenv("GRAZE_ROOT", str(project))
    path = edited(project / "kits" / "sg13g2.toml", "path_net_farads = 150e-15", "path_net_farads = 150 fF")
    with pytest.raises(KitError) as error:
        Kit("sg13g2")
    message = str(error.value)
    print(f"kit: {message}")
    line = path.read_text().splitlines().index("path_net_farads = 150 fF") + 1
    assert message.startswith(f"{path}: ") and f"(at line {line}, column " in message
    assert message.endswith(": 'path_net_farads = 150 fF'")


def test_limits_file_syntax_error_names_file_line_and_text(project, monkeypatch):
    monkeypatch.setenv("GRAZE_ROOT", str(project))
    path = edited(project / "signoff" / "sg13g2.limits.toml", 'name = "typ_1p20V_25C"', 'name = typ_1p20V_25C')
    with pytest.raises(KitError) as error:
        Kit("sg13g2")
    print(f"kit: {error.value}")
    assert str(error.value).startswith(f"{path}: ") and "(at line 14, column " in str(error.value)
    assert str(error.value).endswith(": 'name = typ_1p20V_25C'")


@pytest.mark.parametrize("old, new, message", [
    ("vdd = 1.2", 'vdd = "1.2V"', 'corner typ_1p20V_25C: vdd = "1.2V" is not a number'),
    ("temp = 25", 'temp = "25C"', 'corner typ_1p20V_25C: temp = "25C" is not a number'),
    ("vdd = 1.2", "vdd = true", "corner typ_1p20V_25C: vdd = true is not a number"),
    ("vdd = 1.2", "vdd = nan", "corner typ_1p20V_25C: vdd = NaN is not a number"),
    ("vdd = 1.2", "vdd = 0.0", "corner typ_1p20V_25C: vdd = 0.0 is not a supply above 0 V"),
    ("vdd = 1.2\n", "", "corner typ_1p20V_25C has no vdd"),
    ('process = "tt"', 'process = "typical"', 'corner typ_1p20V_25C: process = "typical" has no entry in [sections]'),
    ('name = "typ_1p20V_25C"', 'name = "slow_1p08V_125C"', "corner slow_1p08V_125C appears twice"),
])
def test_garbled_limits_corner_names_file_corner_key_and_value(project, monkeypatch, old, new, message):
    monkeypatch.setenv("GRAZE_ROOT", str(project))
    path = edited(project / "signoff" / "sg13g2.limits.toml", old, new)
    with pytest.raises(KitError) as error:
        Kit("sg13g2")
    print(f"kit: {error.value}")
    assert str(error.value).startswith(f"{path}: ") and message in str(error.value)


def test_a_supply_just_above_zero_is_read(project, monkeypatch):
    monkeypatch.setenv("GRAZE_ROOT", str(project))
    edited(project / "signoff" / "sg13g2.limits.toml", "vdd = 1.2", "vdd = 1e-6")
    assert Kit("sg13g2").corner("typ_1p20V_25C").vdd == 1e-6


@pytest.mark.parametrize("value, message", [
    ("[125.0, -40.0]", "does not rise from the lowest to the highest temperature"),
    ("[25.0, 25.0]", "does not rise from the lowest to the highest temperature"),
    ('["-40", 125]', "is not a list of two temperatures in C"),
    ("[-40.0]", "is not a list of two temperatures in C"),
    ("[-40.0, 125.0, 150.0]", "is not a list of two temperatures in C"),
])
def test_garbled_qualified_range_fails_at_load(project, monkeypatch, value, message):
    monkeypatch.setenv("GRAZE_ROOT", str(project))
    path = edited(project / "kits" / "sg13g2.toml", "qualified_celsius = [-40.0, 125.0]",
                  f"qualified_celsius = {value}")
    with pytest.raises(KitError) as error:
        Kit("sg13g2")
    print(f"kit: {error.value}")
    shown = value.replace(" ", "").replace(",", ", ")
    assert str(error.value) == f"{path}: qualified_celsius = {shown} {message}"


def test_a_qualified_range_just_wider_than_a_point_is_read(project, monkeypatch):
    monkeypatch.setenv("GRAZE_ROOT", str(project))
    edited(project / "kits" / "sg13g2.toml", "qualified_celsius = [-40.0, 125.0]", "qualified_celsius = [24.9, 25.0]")
    kit = Kit("sg13g2")
    assert kit.qualified() == (24.9, 25.0)
    assert not kit.extrapolated("typ_1p20V_25C") and kit.extrapolated("typ_1p20V_27C")
