# Error messages that name their cause

import re
import shutil
from pathlib import Path

import pytest
from conftest import PROJECT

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
        liberty.merge(Kit("sky130"), "tt_025C_1v80", [source], target)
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


# graze merge reads every cell of every source

INSTALLED = Path(__file__).resolve().parents[1] / "lib" / "sky130" / "tt_025C_1v80"
MERGED_CELLS = ("sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nand2_1")


def first_line(text, pattern):
    """The line number of the first match of a pattern, which must match."""
    match = re.search(pattern, text, re.M)
    assert match, pattern
    return 1 + text.count("\n", 0, match.start())


def substituted(pattern, replacement):
    """A change of the first match of a pattern, returning the text and the line of the match."""
    def change(text):
        line = first_line(text, pattern)
        return re.sub(pattern, replacement, text, count=1, flags=re.M), line
    return change


def pin_a_left_open(text, stray=""):
    """Drop the brace that closes input pin A, and add a stray one at the end if asked."""
    lines = text.split("\n")
    opened = lines.index('    pin ("A") {')
    closing = next(index for index in range(opened + 1, len(lines)) if lines[index] == "    }")
    del lines[closing]
    return "\n".join(lines) + stray, opened + 1


def dropped_row(text):
    """Drop the second row of the first table, which is then one row short."""
    lines = text.split("\n")
    values = next(index for index, line in enumerate(lines) if line.strip() == "values ( \\")
    del lines[values + 2]
    return "\n".join(lines), values + 1


GARBLES = {
    "word for capacitance": (substituted(r"^(      capacitance : )[^;]+;", r"\1banana;"),
                             "capacitance 'banana' is not a number"),
    "area with two points": (substituted(r"^(    area : )[^;]+;", r"\g<1>3.75.36;"), "area '3.75.36' is not a number"),
    "nan for a rise capacitance": (substituted(r"^(      rise_capacitance : )[^;]+;", r"\1nan;"),
                                   "rise_capacitance 'nan' is not a number"),
    "word in a template index": (substituted(r'^(    index_1 \("0.005, )0.01129', r"\g<1>0.0l129"),
                                 "index_1 ['0.005, 0.0l129, "),
    "table index out of order": (substituted(r'^(          index_2 \(")([^,"]+), ([^,"]+)', r"\1\3, \2"),
                                 "index_2 '"),
    "row one number short": (substituted(r'^(          "[^"]*), [^,"]+(" *, *\\)$', r"\1\2"),
                             "cell_rise values row has "),
    "word in a row": (substituted(r'^(          "[^,"]*), [^,"]+', r"\1, fast"), "cell_rise values row '"),
    "row missing": (dropped_row, "cell_rise values has 9 rows, its indexes need 10"),
    "word for a supply": (substituted(r'^(  voltage_map \("VPWR", )[^)]+\);', r"\1high);"),
                          "voltage_map ('VPWR', 'high') has no number at argument 2"),
    "pin left open": (pin_a_left_open, "'pin (\"A\") {' is not closed where its indentation ends"),
    "pin left open, stray brace at the end": (lambda text: pin_a_left_open(text, "}\n"),
                                              "'pin (\"A\") {' is not closed where its indentation ends"),
}


@pytest.mark.parametrize("garble", sorted(GARBLES))
def test_merge_reads_every_cell(tmp_path, garble):
    change, says = GARBLES[garble]
    print(f"merging two installed sky130 cells, one with a {garble}")
    sources = [tmp_path / f"{cell}.lib" for cell in MERGED_CELLS]
    for source in sources:
        shutil.copy(INSTALLED / source.name, source)
    text, line = change(sources[0].read_text())
    sources[0].write_text(text)
    target = tmp_path / "merged.lib"
    with pytest.raises(LibertyError) as error:
        liberty.merge(Kit("sky130"), "tt_025C_1v80", sources, target)
    assert str(error.value).startswith(f"{sources[0]}, line {line}: {says}"), str(error.value)
    assert not target.exists()


def test_merge_of_clean_cells_passes(tmp_path):
    print("merging two installed sky130 cells as they are")
    sources = [tmp_path / f"{cell}.lib" for cell in MERGED_CELLS]
    for source in sources:
        shutil.copy(INSTALLED / source.name, source)
    target = liberty.merge(Kit("sky130"), "tt_025C_1v80", sources, tmp_path / "merged.lib")
    text = target.read_text()
    libparse.check_values(libparse.parse(text, source=target), text, source=target)
    assert sorted(cell.args[0] for cell in libparse.read_library(target).all("cell")) == list(MERGED_CELLS)


def test_merge_refuses_a_cell_twice(tmp_path):
    print("merging inv_1 with a copy of itself under another file name")
    sources = [tmp_path / "a.lib", tmp_path / "b.lib"]
    for source in sources:
        shutil.copy(INSTALLED / f"{MERGED_CELLS[0]}.lib", source)
    with pytest.raises(ValueError, match=f"^{sources[1]}: cell {MERGED_CELLS[0]} is also defined in {sources[0]}$"):
        liberty.merge(Kit("sky130"), "tt_025C_1v80", sources, tmp_path / "merged.lib")


def test_merge_refuses_a_stray_brace(tmp_path):
    print("merging inv_1 with one closing brace too many at its end")
    source = tmp_path / f"{MERGED_CELLS[0]}.lib"
    text = (INSTALLED / source.name).read_text()
    source.write_text(text + "}\n")
    with pytest.raises(LibertyError, match=f"^{source}, line {text.count(chr(10)) + 1}: a closing brace without"):
        liberty.merge(Kit("sky130"), "tt_025C_1v80", [source], tmp_path / "merged.lib")


# a reversed qualified range and a truncated fit

def test_merge_with_a_reversed_qualified_range_names_the_kit_file(project, monkeypatch, capsys):
    monkeypatch.setenv("GRAZE_ROOT", str(project))
    installed = project / "lib" / "sky130" / "tt_025C_1v80"
    installed.mkdir(parents=True)
    shutil.copy(PROJECT / "lib" / "sky130" / "tt_025C_1v80" / "sky130_fd_sc_hd__inv_1.lib", installed)
    kit_file = project / "kits" / "sky130.toml"
    kit_file.write_text(kit_file.read_text().replace("qualified_celsius = [-40.0, 125.0]",
                                                     "qualified_celsius = [125.0, -40.0]"))
    assert cli.main(["merge", "sky130", "tt_025C_1v80"]) == 1
    error = capsys.readouterr().err
    print(error)
    assert f"{kit_file}: qualified_celsius = [125.0, -40.0] does not rise" in error
    assert "another header" not in error
    assert not (project / "build" / "lib" / "sky130" / "tt_025C_1v80.lib").exists()


def test_scale_names_a_truncated_fit(project, monkeypatch, capsys):
    monkeypatch.setenv("GRAZE_ROOT", str(project))
    fit = project / "build" / "fit" / "sg13g2" / "typ_1p20V_25C" / "sg13g2_inv_4.json"
    fit.parent.mkdir(parents=True)
    fit.write_text((PROJECT / "tests" / "cases" / "fit_sg13g2_inv_4_typ_1p20V_25C.json").read_text()[:300])
    assert cli.main(["scale", "sg13g2", "sg13g2_inv_4"]) == 1
    output = capsys.readouterr().out
    print(output)
    assert f"{fit} is not valid JSON" in output
    failure = project / "build" / "failed" / "scaling" / "sg13g2" / "sg13g2_inv_4.json"
    assert f"{fit} is not valid JSON" in failure.read_text()
    assert not (project / "build" / "scaling" / "sg13g2" / "sg13g2_inv_4.json").exists()


def test_merge_of_one_cell_with_another_header_names_its_line(tmp_path):
    print("merge: one installed cell whose header names another temperature")
    source = tmp_path / "sky130_fd_sc_hd__inv_1.lib"
    text = (PROJECT / "lib" / "sky130" / "tt_025C_1v80" / "sky130_fd_sc_hd__inv_1.lib").read_text()
    assert "nom_temperature : 25" in text
    source.write_text(text.replace("nom_temperature : 25", "nom_temperature : 26", 1))
    with pytest.raises(ValueError) as error:
        liberty.merge(Kit("sky130"), "tt_025C_1v80", [source], tmp_path / "merged.lib")
    message = str(error.value)
    assert message.startswith(f"{source}, line ") and "nom_temperature : 26" in message, message
    assert message.count(str(source)) == 1, message
