# Corners with no installed cell

import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from grazespan import cli, spef
from grazespan.checks import install
from grazespan.checks.pending import BLOCK_START, PendingError
from grazespan.kit import Kit, KitError, kit_names

CASES = Path(__file__).parent / "cases"
PROJECT = Path(__file__).resolve().parents[1]
CORNER = "ff_n40C_1v95"
KEY = f"sky130:liberty:{CORNER}/present"
NET = "met1_w1_100um"

# clkbuf_4 is the one cell installed at ff; here it misses too, on a made-up unseen point
CLKBUF_ROW = (f"sky130:liberty:sky130_fd_sc_hd__clkbuf_4/{CORNER}/present  left out, unseen points: worst +6.10% "
              "(+3.00 ps) at cell_rise")
# a21oi_2's row gives the smallest kit median of the four cells that the committed pending lists at ff
CORNER_ROW = f"{KEY}  left out, no cell installed; best kit median error 11.0% (sky130_fd_sc_hd__a21oi_2)"
LIB_LINE = f'name = "{CORNER}"\nlib = ["lib/sky130/{CORNER}/*.lib"]\n'


def every_kit():
    return [Kit(name) for name in kit_names()]


def pending(project):
    return project / "signoff" / "pending"


def add_rows(project, *rows, inside=False):
    """Put rows just above the left-out block, or just inside it."""
    text = pending(project).read_text()
    marker = BLOCK_START + "\n"
    added = "".join(f"{row}\n" for row in rows)
    pending(project).write_text(text.replace(marker, marker + added) if inside else
                                text.replace(marker, added + "\n" + marker))


def drop_cell_rows(project):
    """Remove the rows of ff's cells and of ff's mapping, which signoff and graze map fail once ff has no lib."""
    lines = pending(project).read_text().splitlines()
    kept = [line for line in lines
            if not (line.startswith("sky130:liberty:sky130_fd_sc_hd__") and f"/{CORNER}/" in line)
            and not line.startswith(f"graze:mapping:sky130/{CORNER}")]
    pending(project).write_text("\n".join(kept) + "\n")


def drop_lib(project):
    config = project / "signoff" / "sky130.toml"
    text = config.read_text()
    assert LIB_LINE in text
    config.write_text(text.replace(LIB_LINE, f'name = "{CORNER}"\n'))


def problems_of():
    kits = every_kit()
    found = install.corner_problems(kits, install.pending_rows(kits))
    print("\n".join(found) or "no problems")
    return found


@pytest.fixture
def emptied(project, monkeypatch):
    """A project copy with the committed lib/ and pending, except that every cell at ff misses."""
    monkeypatch.setenv("GRAZE_ROOT", str(project))
    shutil.copytree(PROJECT / "lib", project / "lib")
    for path in (project / "lib" / "sky130" / CORNER).glob("*.lib"):
        path.unlink()
    add_rows(project, CLKBUF_ROW)
    print(f"lib/sky130/{CORNER}/ emptied; signoff/pending lists each of its five cells")
    return project


@pytest.fixture
def settled(emptied):
    """The emptied copy with ff's lib dropped, its corner row added and its cells' rows removed."""
    drop_lib(emptied)
    drop_cell_rows(emptied)
    add_rows(emptied, CORNER_ROW)
    return emptied


# the committed pair

def test_committed_corners_agree():
    print("checking every corner of the committed lib/, signoff configurations and pending")
    assert problems_of() == []


# a corner whose every cell misses

def test_lib_kept_and_no_row_fails(emptied):
    found = problems_of()
    assert found and all(line.startswith(f"sky130 {CORNER}: ") for line in found), found
    text = "\n".join(found)
    assert "drop lib from the [[corner]] named ff_n40C_1v95 in signoff/sky130.toml" in text
    assert f"signoff/pending has no {KEY} row: add `{CORNER_ROW}`" in text


def test_lib_dropped_and_no_row_fails(emptied):
    drop_lib(emptied)
    text = "\n".join(problems_of())
    assert f"has no {KEY} row" in text and "drop lib" not in text


def test_row_added_and_lib_kept_fails(emptied):
    drop_cell_rows(emptied)
    add_rows(emptied, CORNER_ROW)
    found = problems_of()
    assert len(found) == 1 and "signoff fails on its empty library glob: drop lib" in found[0], found


def test_settled_corner_passes(settled, capsys):
    assert problems_of() == []
    assert cli.main(["gates"]) == 0
    assert cli.main(["misses"]) == 0
    output = capsys.readouterr().out
    print(output, end="")
    assert "26 of 26 corners agree" in output


def test_corner_entry_dropped_whole_passes(settled):
    # signoff takes the corner from the locked limits file, so its entry in the configuration may go too
    config = settled / "signoff" / "sky130.toml"
    text = config.read_text()
    config.write_text(text.replace(f'[[corner]]\nname = "{CORNER}"\n\n', ""))
    assert CORNER not in config.read_text()
    assert problems_of() == []


def test_cell_rows_left_beside_the_corner_row_fail(emptied):
    drop_lib(emptied)
    add_rows(emptied, CORNER_ROW)
    found = problems_of()
    assert len(found) == 1 and "signoff judges nothing at a corner without lib" in found[0], found
    lines = [number for number, line in enumerate(pending(emptied).read_text().splitlines(), 1)
             if line.startswith("sky130:liberty:sky130_fd_sc_hd__") and f"/{CORNER}/" in line]
    assert len(lines) == 5 and f"remove signoff/pending lines {', '.join(map(str, lines))}," in found[0]


def test_corner_row_inside_the_block_fails(emptied):
    drop_lib(emptied)
    drop_cell_rows(emptied)
    add_rows(emptied, CORNER_ROW, inside=True)
    found = problems_of()
    assert len(found) == 1 and "inside the left-out block" in found[0], found


def test_block_rows_of_the_corner_fail_until_misses_runs(settled):
    add_rows(settled, CLKBUF_ROW, inside=True)
    found = problems_of()
    assert len(found) == 1 and "run `graze misses`" in found[0], found


def test_cli_names_the_corner_and_fails(emptied, capsys):
    assert cli.main(["gates"]) == 1
    assert cli.main(["misses"]) == 1
    output = capsys.readouterr().out
    print(output, end="")
    assert f"graze: FAILED sky130 {CORNER}: lib/sky130/{CORNER}/ holds no installed cell" in output
    assert "25 of 26 corners agree" in output


# the best measured median

@pytest.mark.parametrize("stated, fails", [("11.0", False), ("11.1", True), ("22.0", True)])
def test_corner_row_states_the_smallest_row_median(emptied, stated, fails):
    drop_lib(emptied)
    add_rows(emptied, f"{KEY}  left out, no cell installed; best kit median error {stated}%")
    found = [line for line in problems_of() if "must state" in line]
    assert bool(found) is fails
    if fails:
        assert "`best kit median error 11.0%`, the smallest measured (sky130_fd_sc_hd__a21oi_2, signoff/pending " \
               "line" in found[0], found


def write_report(project, figures):
    path = project / "build" / "signoff" / "sky130" / "report.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps({"version": "1.6c", "verdict": "OPEN", "figures": figures}))
    return path


@pytest.mark.parametrize("report, best, source", [
    (7.478743032607182, 7.478743032607182, "report.json"),
    (14.0, 11.0, "signoff/pending line"),
])
def test_best_median_is_the_smallest_of_rows_and_report(emptied, report, best, source):
    write_report(emptied, {f"kit_median_error_{CORNER}_extracted_pct": report,
                           f"kit_median_error_{CORNER}_constraints_pct": 1.0,
                           "kit_median_error_tt_025C_1v80_extracted_pct": 0.5})
    rows = install.pending_rows(every_kit())
    value, _, where = install.best_median(Kit("sky130"), CORNER, rows)
    print(f"best median {value}% from {where}")
    assert value == best and source in where


def test_best_median_is_the_smallest_whatever_the_row_order(emptied):
    # the committed rows fall from 21.9% to 11.0%, so turn them round to put the smallest first
    lines = pending(emptied).read_text().splitlines()
    rows = [number for number, line in enumerate(lines) if line.startswith("sky130:liberty:sky130_fd_sc_hd__")
            and f"/{CORNER}/" in line and "kit median error" in line]
    picked = [lines[number] for number in rows]
    for number, line in zip(rows, reversed(picked)):
        lines[number] = line
    pending(emptied).write_text("\n".join(lines) + "\n")
    assert "a21oi_2" in lines[rows[0]] and "mux2_1" in lines[rows[-1]]
    value, cell, where = install.best_median(Kit("sky130"), CORNER, install.pending_rows(every_kit()))
    print(f"best median {value}% of {cell} at {where}")
    assert (value, cell, where) == (11.0, "sky130_fd_sc_hd__a21oi_2", f"signoff/pending line {rows[0] + 1}")


@pytest.mark.parametrize("stated, fails", [("7.5", False), ("11.0", True)])
def test_settled_row_must_match_the_report(settled, stated, fails):
    write_report(settled, {f"kit_median_error_{CORNER}_extracted_pct": 7.478743032607182})
    text = pending(settled).read_text().replace("error 11.0% (sky130_fd_sc_hd__a21oi_2)", f"error {stated}%")
    pending(settled).write_text(text)
    found = problems_of()
    assert bool(found) is fails
    if fails:
        assert "`best kit median error 7.5%`" in found[0] and "report.json" in found[0]


def test_settled_row_without_a_figure_fails(settled):
    text = pending(settled).read_text().replace("; best kit median error 11.0% (sky130_fd_sc_hd__a21oi_2)", "")
    pending(settled).write_text(text)
    found = problems_of()
    assert len(found) == 1 and "states no `best kit median error N%`" in found[0], found


def test_garbled_report_fails(emptied):
    path = write_report(emptied, {})
    path.write_text('{"figures": {')
    with pytest.raises(ValueError, match="report.json is not valid JSON"):
        problems_of()


def test_report_figure_that_is_no_number_fails(emptied):
    write_report(emptied, {f"kit_median_error_{CORNER}_extracted_pct": "7.5"})
    with pytest.raises(ValueError, match=f'kit_median_error_{CORNER}_extracted_pct = "7.5" is not a number'):
        problems_of()


# a corner row or a missing lib beside installed cells

def test_corner_row_beside_installed_cells_fails(project, monkeypatch):
    monkeypatch.setenv("GRAZE_ROOT", str(project))
    shutil.copytree(PROJECT / "lib", project / "lib")
    add_rows(project, CORNER_ROW)
    found = problems_of()
    assert len(found) == 1 and f"lib/sky130/{CORNER}/ holds 1 installed cell, but signoff/pending line" in found[0]


def test_installed_cells_without_lib_fail(project, monkeypatch):
    monkeypatch.setenv("GRAZE_ROOT", str(project))
    shutil.copytree(PROJECT / "lib", project / "lib")
    drop_lib(project)
    found = problems_of()
    assert len(found) == 1 and f'has no lib: add lib = ["lib/sky130/{CORNER}/*.lib"]' in found[0], found


def test_lib_glob_that_matches_nothing_fails(project, monkeypatch):
    monkeypatch.setenv("GRAZE_ROOT", str(project))
    shutil.copytree(PROJECT / "lib", project / "lib")
    config = project / "signoff" / "sky130.toml"
    config.write_text(config.read_text().replace(f"lib/sky130/{CORNER}/*.lib", "lib/sky130/ff/*.lib"))
    found = problems_of()
    assert len(found) == 1 and "'lib/sky130/ff/*.lib' of corner ff_n40C_1v95" in found[0], found


# missing and garbled inputs

def test_missing_signoff_configuration_fails(settled, capsys):
    (settled / "signoff" / "sky130.toml").unlink()
    assert cli.main(["gates"]) == 1
    error = capsys.readouterr().err
    print(error, end="")
    assert "signoff/sky130.toml is missing" in error


def test_garbled_signoff_configuration_fails(settled):
    config = settled / "signoff" / "sky130.toml"
    config.write_text(config.read_text().replace(f'name = "{CORNER}"', f'name = "{CORNER}'))
    with pytest.raises(KitError, match="not valid TOML"):
        problems_of()


def test_nameless_corner_entry_fails(settled):
    config = settled / "signoff" / "sky130.toml"
    config.write_text(config.read_text().replace(f'name = "{CORNER}"\n', ""))
    with pytest.raises(KitError, match=r"every \[\[corner\]\] needs a name"):
        problems_of()


def test_garbled_row_fails_the_corner_lookup(settled, capsys):
    from grazespan.checks.pending import corner_library
    pending(settled).write_text(pending(settled).read_text() + "sky130:liberty:tt_025C_1v80/present\n")
    with pytest.raises(PendingError, match="has no reason"):
        corner_library(Kit("sky130"), CORNER)
    assert cli.main(["merge", "sky130", CORNER]) == 1
    error = capsys.readouterr().err
    print(error, end="")
    assert "has no reason" in error


# merge and mapping

def test_merge_names_the_corner_as_not_run(settled, capsys):
    assert cli.main(["merge", "sky130", CORNER]) == 0
    output = capsys.readouterr().out
    print(output, end="")
    assert f"nothing merged for sky130 {CORNER}, not run: no installed cell in lib/sky130/{CORNER}/; signoff/pending " \
           f"line" in output
    assert f"lists {KEY}: left out, no cell installed; best kit median error 11.0%" in output


@pytest.mark.parametrize("candidate", ["", "candidate/"])
def test_map_names_the_corner_as_not_run(settled, capsys, candidate):
    library = settled / "build" / "lib" / f"{candidate}sky130" / f"{CORNER}.lib"
    assert cli.main(["map", str(library)]) == 0
    output = capsys.readouterr().out
    print(output, end="")
    assert f"graze: not run: {library}: no installed cell in lib/sky130/{CORNER}/; signoff/pending line" in output
    assert "best kit median error 11.0%" in output
    assert "graze: 0 of 1 libraries map comparator4 with a proven equivalence or stand in signoff/pending, 1 not run" \
           in output


def test_map_fails_a_mapping_row_of_a_corner_not_run(emptied, capsys):
    drop_lib(emptied)
    library = emptied / "build" / "lib" / "sky130" / f"{CORNER}.lib"
    assert cli.main(["map", str(library)]) == 1
    output = capsys.readouterr().out
    print(output, end="")
    assert f"lists graze:mapping:sky130/{CORNER}, but nothing is mapped under it" in output


@pytest.mark.parametrize("candidate, command", [("", "graze merge sky130 tt_025C_1v80"),
                                                ("candidate/", "graze merge --candidate sky130 tt_025C_1v80")])
def test_map_fails_a_missing_library_of_installed_cells(settled, capsys, candidate, command):
    library = settled / "build" / "lib" / f"{candidate}sky130" / "tt_025C_1v80.lib"
    assert cli.main(["map", str(library)]) == 1
    output = capsys.readouterr().out
    print(output, end="")
    assert f"graze: FAILED: {library} is missing, though lib/sky130/tt_025C_1v80/ holds 5 installed cells: run " \
           f"`{command}`" in output


def test_mapping_target_names_every_corner(project):
    result = subprocess.run(["make", "-n", "mapping"], cwd=project, capture_output=True, text=True)
    print(result.stdout[-2000:], result.stderr, end="")
    assert result.returncode == 0
    line = next(line for line in result.stdout.splitlines() if " map " in line)
    libraries = line.split(" map ", 1)[1].split()
    kits = every_kit()
    expected = [f"build/lib/{prefix}{kit.name}/{corner}.lib" for prefix in ("", "candidate/") for kit in
                sorted(kits, key=lambda kit: kit.name != "sky130") for corner in kit.corners]
    assert libraries == expected


# SPEF reads

def spef_copy(project, corners):
    """Write the made-up sky130 per-unit figures and the SPEF of one net, and merge the given corners."""
    target = project / "build" / "wires" / "sky130" / "perunit.json"
    target.parent.mkdir(parents=True)
    shutil.copy(CASES / "perunit_sky130.json", target)
    shutil.copytree(PROJECT / "sta", project / "sta")
    assert cli.main(["merge", "sky130", *corners]) == 0
    spef.write_kit(Kit("sky130"), [NET])


@pytest.mark.parametrize("listed", [True, False])
def test_spef_read_of_a_corner_with_no_cell_is_not_run(emptied, capsys, listed):
    if listed:
        drop_lib(emptied)
        drop_cell_rows(emptied)
        add_rows(emptied, CORNER_ROW)
    spef_copy(emptied, ["tt_025C_1v80"])
    capsys.readouterr()
    assert spef.read_corner(Kit("sky130"), CORNER, [NET]) == []
    output = capsys.readouterr().out
    print(output, end="")
    reason = f"lists {KEY}: {CORNER_ROW.split('  ', 1)[1]}" if listed else \
        f"signoff/pending has no {KEY} row for it, which `graze gates` fails on"
    assert f"graze: sky130 {CORNER}: OpenSTA read not run: no installed cell in lib/sky130/{CORNER}/" in output
    assert reason in output
    assert not (emptied / "build" / "spef" / "sky130" / CORNER / "read_spef.log").exists()
    with pytest.raises(spef.CornerNotRun):
        spef.liberty_for(Kit("sky130"), CORNER)

    # the totals read no library, so they are still checked at that corner
    hot = spef.spef_paths(Kit("sky130"), CORNER, NET)[0]
    shutil.copy(spef.spef_paths(Kit("sky130"), "tt_150C_1v80", NET)[0], hot)
    found = spef.check_totals(Kit("sky130"), [NET])
    assert len(found) == 1 and found[0].startswith(f"sky130 {CORNER} {NET}: ") and "total R" in found[0], found


def test_spef_read_falls_back_and_names_the_library_it_linked(project, monkeypatch, capsys):
    monkeypatch.setenv("GRAZE_ROOT", str(project))
    for corner in ("tt_025C_1v80", CORNER):
        shutil.copytree(PROJECT / "lib" / "sky130" / corner, project / "lib" / "sky130" / corner)
    spef_copy(project, ["tt_025C_1v80", CORNER])
    capsys.readouterr()

    # record the library that OpenSTA is given
    linked = []
    run = spef.tools.run

    def recording(command, log, **options):
        linked.append(options["env"]["GRAZE_LIBERTY"])
        return run(command, log, **options)

    monkeypatch.setattr(spef.tools, "run", recording)
    assert spef.read_corner(Kit("sky130"), CORNER, [NET]) == []
    assert linked == [str(project / "build" / "lib" / "sky130" / "tt_025C_1v80.lib")]
    output = capsys.readouterr().out
    print(output, end="")
    assert ("OpenSTA read 2 SPEF files against build/lib/sky130/tt_025C_1v80.lib (the typical corner's library, "
            f"because build/lib/sky130/{CORNER}.lib lacks sky130_fd_sc_hd__inv_1)") \
        in output


def test_spef_read_fails_a_missing_library_of_installed_cells(project, monkeypatch):
    monkeypatch.setenv("GRAZE_ROOT", str(project))
    for corner in ("tt_025C_1v80", CORNER):
        shutil.copytree(PROJECT / "lib" / "sky130" / corner, project / "lib" / "sky130" / corner)
    spef_copy(project, ["tt_025C_1v80"])
    with pytest.raises(KitError, match=f"build/lib/sky130/{CORNER}.lib is missing, though lib/sky130/{CORNER}/ "
                                       f"holds 1 installed cell: run `graze merge sky130 {CORNER}` first"):
        spef.read_corner(Kit("sky130"), CORNER, [NET])


def test_wires_check_names_the_corner_as_not_run(settled):
    corners = [corner for corner in Kit("sky130").corners if corner != CORNER]
    spef_copy(settled, corners)
    result = subprocess.run([sys.executable, "-m", "grazespan.cli", "wires-check", "sky130", NET], cwd=settled,
                            capture_output=True, text=True, env=dict(os.environ, GRAZE_ROOT=str(settled)))
    output = result.stdout + result.stderr
    print(output, end="")
    assert result.returncode == 0
    assert f"graze: sky130 {CORNER}: OpenSTA read not run: no installed cell in lib/sky130/{CORNER}/" in output
    assert f"graze: sky130 {CORNER} (-40 C): SPEF totals of 1 nets checked" in output
    assert output.count("OpenSTA read 2 SPEF files against") == 12
