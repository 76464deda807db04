# Error messages that name their cause

import shutil
from pathlib import Path

import pytest

from grazespan import cli, libparse, liberty
from grazespan.kit import Kit, KitError, root
from grazespan.libparse import LibertyError

CASES = Path(__file__).parent / "cases"

# where each kit's shipped Liberty of one corner sits under PDK_ROOT, and that corner
SHIPPED = {
    "sky130": ("sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib", "ss_100C_1v60"),
    "sg13g2": ("ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_slow_1p08V_125C.lib", "slow_1p08V_125C"),
}


def fake_pdk(tmp_path, kit_name, case):
    """Make tmp_path a PDK_ROOT whose only Liberty of the kit is the given case."""
    relative, corner = SHIPPED[kit_name]
    path = tmp_path / relative
    path.parent.mkdir(parents=True)
    shutil.copy(CASES / case, path)
    return path, corner


# Liberty parse errors

def test_read_library_names_file_and_line(tmp_path):
    path = tmp_path / "library_garbled.lib"
    shutil.copy(CASES / "library_garbled.lib", path)
    with pytest.raises(LibertyError) as error:
        libparse.read_library(path)
    assert str(error.value).startswith(f"{path}, line 7: nom_voltage: expected ':' or '('"), str(error.value)


def test_parse_without_source_still_gives_line():
    with pytest.raises(LibertyError, match=r"^line 3: group library is not closed$"):
        libparse.parse('\n\nlibrary (x) {\n  a : 1;\n')


@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
def test_kit_header_names_file_and_line(tmp_path, monkeypatch, kit_name):
    path, corner = fake_pdk(tmp_path, kit_name, "kit_header_garbled.lib")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(LibertyError) as error:
        Kit(kit_name).thresholds(corner)
    assert str(error.value).startswith(f"{path}, line 9: input_threshold_pct_rise: attribute has no value"), \
        str(error.value)


def test_kit_cell_names_file_and_line(tmp_path, monkeypatch):
    path, corner = fake_pdk(tmp_path, "sky130", "kit_cell_garbled.lib")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(LibertyError) as error:
        Kit("sky130").cell_view("nokit_inv_1", corner)
    assert str(error.value).startswith(f"{path}, line 20: capacitance: expected ':' or '('"), str(error.value)


def test_merge_names_source_and_line(tmp_path):
    source = tmp_path / "library_garbled.lib"
    shutil.copy(CASES / "library_garbled.lib", source)
    target = tmp_path / "merged.lib"
    with pytest.raises(LibertyError) as error:
        liberty.merge("sky130", "tt_025C_1v80", [source], target)
    assert str(error.value).startswith(f"{source}, line 7: "), str(error.value)
    assert not target.exists()


# kit files missing under PDK_ROOT

@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
def test_empty_pdk_root_is_named(tmp_path, monkeypatch, kit_name):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    corner = SHIPPED[kit_name][1]
    with pytest.raises(KitError) as error:
        Kit(kit_name).thresholds(corner)
    message = str(error.value)
    assert "no shipped Liberty matches" in message and f"{tmp_path}/" in message, message
    assert f"(PDK_ROOT={tmp_path})" in message, message


def test_default_pdk_root_is_named(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    kit = Kit("sky130")
    kit.config["liberty_corners"] = "$PDK_ROOT/nokit/lib/nokit__*.lib"
    with pytest.raises(KitError, match=r"nokit__\*\.lib \(PDK_ROOT=/opt/pdk\)"):
        kit.nearest_liberty("tt_025C_1v80")


def test_missing_process_names_pdk_root(tmp_path, monkeypatch):
    fake_pdk(tmp_path, "sky130", "kit_cell_garbled.lib")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError) as error:
        Kit("sky130").nearest_liberty("tt_025C_1v80")
    message = str(error.value)
    assert "ships no Liberty of process tt" in message and f"PDK_ROOT={tmp_path}" in message, message


@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
def test_missing_models_are_named(tmp_path, monkeypatch, kit_name):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    kit = Kit(kit_name)
    corner = SHIPPED[kit_name][1]
    with pytest.raises(KitError) as error:
        kit.model_lines(corner)
    message = str(error.value)
    assert f"{tmp_path}/" in message and f"(PDK_ROOT={tmp_path})" in message, message


# graze merge

def test_merge_of_unknown_corner_fails(capsys):
    assert cli.main(["merge", "sky130", "tt_025C_1v81"]) == 1
    captured = capsys.readouterr()
    assert "graze: error:" in captured.err and "tt_025C_1v81" in captured.err, captured.err
    assert captured.out == ""


def test_merge_of_unknown_kit_fails(capsys):
    assert cli.main(["merge", "nokit"]) == 1
    assert "no kit named 'nokit'" in capsys.readouterr().err


def test_merge_without_installed_cell_says_so(tmp_path, monkeypatch, capsys):
    # a project root of its own, so that nothing is read from or written to the shared lib/ and build/
    for folder in ("kits", "signoff"):
        (tmp_path / folder).symlink_to(root() / folder)
    monkeypatch.setenv("GRAZE_ROOT", str(tmp_path))
    assert cli.main(["merge", "sky130", "tt_025C_1v80"]) == 0
    captured = capsys.readouterr()
    assert "nothing merged for sky130 tt_025C_1v80" in captured.out, captured.out
    assert "no installed cell in lib/sky130/tt_025C_1v80/" in captured.out, captured.out
    assert not (tmp_path / "build").exists()
