# Progress lines of the long steps

import os
import stat

import pytest

from grazespan import cli, sweep
from grazespan.extract import ExtractError, run_magic
from grazespan.kit import Kit, KitError

CELL = "sky130_fd_sc_hd__inv_1"


def tool(folder, name, body):
    """A stand-in for a tool on the path: a shell script with the given body."""
    path = folder / name
    path.write_text("#!/bin/sh\n" + body)
    path.chmod(path.stat().st_mode | stat.S_IXUSR)
    return path


@pytest.fixture
def bin_path(tmp_path, monkeypatch):
    folder = tmp_path / "bin"
    folder.mkdir()
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    return folder


def lines_of(capsys):
    output = capsys.readouterr().out
    print(output, end="")
    return [line for line in output.splitlines() if line.startswith("graze: ")]


def test_probe_says_when_it_starts_and_ends(project, monkeypatch, capsys):
    monkeypatch.setenv("GRAZE_ROOT", str(project))
    monkeypatch.setattr(sweep, "_probe", lambda cell, slow: {"status": "complete", "useful_load": 80e-15,
                                                             "largest_load": 95e-15})
    assert cli.main(["probe", "sg13g2", "sg13g2_inv_4"]) == 0
    lines = lines_of(capsys)
    assert lines[0] == "graze: probing sg13g2_inv_4 at slow_1p08V_125C for its largest useful load"
    assert lines[1].startswith("graze: probed sg13g2_inv_4: largest load 95 fF, done in ")
    assert lines[1].endswith(" s")


def test_failed_probe_says_only_that_it_started(project, monkeypatch, capsys):
    monkeypatch.setenv("GRAZE_ROOT", str(project))

    def broken(cell, slow):
        raise KitError("no probe today")

    monkeypatch.setattr(sweep, "_probe", broken)
    assert cli.main(["probe", "sg13g2", "sg13g2_inv_4"]) == 1
    lines = lines_of(capsys)
    assert len(lines) == 1 and lines[0].startswith("graze: probing sg13g2_inv_4")


def test_signoff_extraction_says_when_it_starts_and_ends(project, bin_path, monkeypatch, capsys):
    monkeypatch.setenv("GRAZE_ROOT", str(project))
    tool(bin_path, "signoff", "mkdir -p build/extracted\n"
                              'printf ".subckt $3 A Y\\n.ends\\n" > "build/extracted/$3.spice"\n')
    source = Kit("sky130").netlist_source(CELL)
    lines = lines_of(capsys)
    assert source == project / "build" / "extracted" / f"{CELL}.spice" and source.exists()
    assert lines[0] == f"graze: extracting {CELL} with `signoff extract signoff/sky130.toml {CELL}`"
    assert lines[1].startswith(f"graze: extracted {CELL} into build/extracted/{CELL}.spice, done in ")
    assert len(lines) == 2


def test_failed_signoff_extraction_names_its_log(project, bin_path, monkeypatch, capsys):
    monkeypatch.setenv("GRAZE_ROOT", str(project))
    tool(bin_path, "signoff", 'echo "no layout for $3"\nexit 3\n')
    with pytest.raises(KitError, match=rf"failed \(log .*build/runs/extract/sky130/{CELL}.log\): no layout"):
        Kit("sky130").netlist_source(CELL)
    lines = lines_of(capsys)
    assert len(lines) == 1 and lines[0].startswith(f"graze: extracting {CELL}")


NETS = [{"name": "met1_w1_10um", "magic_layer": "m1", "width_um": 0.14, "length_um": 10.0, "row_um": 0.0},
        {"name": "met1_w1_20um", "magic_layer": "m1", "width_um": 0.14, "length_um": 20.0, "row_um": 20.0}]


def test_magic_extraction_says_when_it_starts_and_ends(tmp_path, bin_path, capsys):
    tool(bin_path, "magic", "echo tech sky130A > wires.ext\n")
    folder = tmp_path / "extract"
    ext = run_magic(folder, NETS, tmp_path / "magicrc", tmp_path / "wires.tcl")
    lines = lines_of(capsys)
    assert ext == folder / "wires.ext"
    assert lines[0].startswith("graze: extracting 2 test wires in Magic: magic -dnull -noconsole -rcfile ")
    assert lines[1].startswith("graze: extracted 2 test wires into wires.ext, done in ")
    assert len(lines) == 2


def test_failed_magic_extraction_says_only_that_it_started(tmp_path, bin_path, capsys):
    tool(bin_path, "magic", "exit 1\n")
    with pytest.raises(ExtractError, match="magic exited with 1"):
        run_magic(tmp_path / "extract", NETS, tmp_path / "magicrc", tmp_path / "wires.tcl")
    lines = lines_of(capsys)
    assert len(lines) == 1 and lines[0].startswith("graze: extracting 2 test wires in Magic")
