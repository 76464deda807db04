# Yosys mapping check

import os
import shutil
import signal
import subprocess
import sys
from pathlib import Path

import pytest

from grazespan import cli, libparse
from grazespan.checks import mapping
from grazespan.checks.mapping import MappingError, check_mapping
from grazespan.kit import Kit, expand, root
from grazespan.liberty import merge

CASES = Path(__file__).parent / "cases"
SHIPPED = Path(expand("$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"))
PREFIX = "sky130_fd_sc_hd__"
KITS = [Kit(name) for name in ("sky130", "sg13g2")]


def lib_folders():
    return sorted(folder for folder in (root() / "lib").glob("*/*") if any(folder.glob("*.lib")))


def cut_shipped(target, cells):
    """Write the header of the shipped sky130 tt library and the named cells of it to target."""
    print(f"cutting {', '.join(cells)} out of {SHIPPED.name}")
    head = libparse.header_text(SHIPPED)
    head = head[:head.rstrip().rfind("}")]
    bodies = ["  " + libparse.cell_text(SHIPPED, PREFIX + cell) for cell in cells]
    target.write_text(head + "\n".join(bodies) + "\n}\n")
    return target


def stub_path(tmp_path, monkeypatch, mode, tool="yosys", stub="yosys_stub.sh"):
    """Put a stand-in tool first on PATH."""
    folder = tmp_path / "bin"
    folder.mkdir()
    shutil.copy(CASES / stub, folder / tool)
    monkeypatch.setenv("PATH", f"{folder}:{os.environ['PATH']}")
    monkeypatch.setenv("YOSYS_STUB", mode)
    monkeypatch.setenv("YOSYS_ABC_STUB", mode)


def only_on_path(tmp_path, monkeypatch, *names):
    """A PATH that holds the named tools and nothing else."""
    folder = tmp_path / "only"
    folder.mkdir()
    for name in names:
        (folder / name).symlink_to(shutil.which(name))
    monkeypatch.setenv("PATH", str(folder))


# Libraries refused before Yosys runs

@pytest.mark.parametrize("case, missing", [
    ("no_inverter.lib", "no inverter"),
    ("no_two_input.lib", "no two-input gate"),
    ("no_buffer.lib", "no buffer"),
    ("xor_only.lib", "no two-input gate"),
])
def test_library_lacking_a_gate_fails(tmp_path, case, missing):
    print(f"mapping to {case}, which must be refused for {missing}")
    with pytest.raises(MappingError, match=missing) as error:
        check_mapping(CASES / case, tmp_path / "run")
    assert case in str(error.value)
    assert not (tmp_path / "run").exists()


def test_missing_library_fails(tmp_path):
    print("mapping to a library that does not exist")
    with pytest.raises(MappingError, match="cannot read the library .*absent.lib"):
        check_mapping(tmp_path / "absent.lib", tmp_path / "run")


def test_garbled_library_fails(tmp_path):
    print("mapping to library_garbled.lib")
    with pytest.raises(MappingError, match=r"library_garbled.lib, line 7: nom_voltage"):
        check_mapping(CASES / "library_garbled.lib", tmp_path / "run")


def test_garbled_function_fails(tmp_path):
    print("mapping to a copy of test_gates.lib whose NAND function is cut short")
    library = tmp_path / "function_garbled.lib"
    library.write_text((CASES / "test_gates.lib").read_text().replace('"!(A&B)"', '"!(A&"'))
    with pytest.raises(MappingError, match="cell test_nand2 has an unreadable function"):
        check_mapping(library, tmp_path / "run")


def test_missing_design_fails(tmp_path):
    print("mapping a design file that does not exist")
    with pytest.raises(MappingError, match="absent.v is missing"):
        check_mapping(CASES / "test_gates.lib", tmp_path / "run", design=tmp_path / "absent.v")


# Yosys runs that fail

def test_yosys_missing_fails(tmp_path, monkeypatch):
    print("mapping with an empty PATH")
    empty = tmp_path / "empty"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    with pytest.raises(MappingError, match="yosys is not on the path, so .*test_gates.lib was not mapped"):
        check_mapping(CASES / "test_gates.lib", tmp_path / "run")


def test_yosys_exit_status_fails(tmp_path, monkeypatch):
    print("mapping with a stand-in yosys that exits with status 2")
    stub_path(tmp_path, monkeypatch, "exit")
    with pytest.raises(MappingError, match="test_gates.lib: yosys exited with status 2 on synth.ys: no ERROR line"):
        check_mapping(CASES / "test_gates.lib", tmp_path / "run")
    assert "yosys stub: -s synth.ys" in (tmp_path / "run" / "synth.log").read_text()


def test_yosys_abc_missing_fails(tmp_path, monkeypatch):
    print("mapping with yosys on the path but not yosys-abc")
    only_on_path(tmp_path, monkeypatch, "yosys")
    with pytest.raises(MappingError, match="yosys-abc is not on the path, so .*test_gates.lib was not mapped "
                                           r"\(see .*abc.log\)"):
        check_mapping(CASES / "test_gates.lib", tmp_path / "run")
    assert "yosys-abc is not on the path" in (tmp_path / "run" / "abc.log").read_text()


@pytest.mark.parametrize("mode, message", [
    ("error", r"yosys-abc exited with status 0: \*\* cmd error: aborting 'source abc.script'"),
    ("empty", "yosys-abc wrote no mapped netlist mapped.blif"),
    ("silent", "yosys-abc wrote no mapped netlist mapped.blif"),
])
def test_yosys_abc_failure_fails(tmp_path, monkeypatch, mode, message):
    print(f"mapping with a stand-in yosys-abc that exits with status 0 ({mode})")
    stub_path(tmp_path, monkeypatch, mode, "yosys-abc", "yosys_abc_stub.sh")
    with pytest.raises(MappingError, match=message) as error:
        check_mapping(CASES / "test_gates.lib", tmp_path / "run")
    print(f"refused: {error.value}")
    assert "abc.log" in str(error.value)
    assert "yosys-abc stub: -s -F abc.script" in (tmp_path / "run" / "abc.log").read_text()
    assert not (tmp_path / "run" / "prove.log").exists()


@pytest.mark.parametrize("tool", ["yosys", "yosys-abc"])
def test_tool_time_out_fails_the_mapping(tmp_path, monkeypatch, tool):
    print(f"mapping with a {tool} that sleeps past a time-out cut to a fraction of a second")
    folder = tmp_path / "bin"
    folder.mkdir()
    stub = folder / tool
    stub.write_text("#!/bin/sh\nsleep 30\n")
    stub.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}:{os.environ['PATH']}")
    monkeypatch.setenv("GRAZE_PATIENCE", "0.001")
    log = tmp_path / "run" / ("synth.log" if tool == "yosys" else "abc.log")
    with pytest.raises(MappingError, match=f"{tool} ran past its time-out of .* s, so .*test_gates.lib was not "
                                           f"mapped \\(see {log}\\)") as error:
        check_mapping(CASES / "test_gates.lib", tmp_path / "run")
    print(f"refused: {error.value}")
    assert "stopped after its time-out" in log.read_text()


@pytest.mark.parametrize("line", [
    "ABC: Cannot find the liberty cell for the buffer.",
    "yosys-abc: src/map/mio/mioUtils.c:1: Mio_Func: Assertion `0' failed.",
    "ABC: an assertion was hit",
    "ERROR: ABC failed with status B",
])
def test_log_problem_lines_are_found(line):
    print(f"scanning a log holding {line!r}")
    assert mapping.log_problems(f"3. Executing ABC pass\n{line}\nequiv_status -assert\n") == [line]


@pytest.mark.parametrize("line", [
    "** cmd error: unknown command '&nfx'",
    'Cannot open input file "missing.blif". ',
    "Error: The network is not combinational.",
    "yosys-abc: src/map/mio/mioUtils.c:1: Mio_Func: Assertion `0' failed.",
])
def test_abc_problem_lines_are_found(line):
    print(f"scanning an ABC log holding {line!r}")
    assert mapping.abc_problems(f"abc - > &nf\n{line}\nabc - > &put\n") == [line.strip()]


def test_clean_abc_log_has_no_problem():
    print("scanning an ABC log whose echoed commands and library path hold the words error and failed")
    library = Path("/tmp/test_error_failed0/cut.lib")
    text = (f'abc - > read_lib -w "{library}"\nParsing finished successfully.\n'
            f'Library "cut" from "{library}" has 3 cells (0 skipped).\nabc - > read_blif error.blif\n'
            'Warning: The network is combinational (run "fraig" or "fraig_sweep").\n')
    assert mapping.abc_problems(text, library) == []


def test_clean_log_has_no_problem():
    print("scanning a log without a problem line")
    text = "13. Executing EQUIV_STATUS pass.\n-- Running command `equiv_status -assert' --\n  " + mapping.PROVEN
    assert mapping.log_problems(text) == []


def test_internal_gates_fail():
    print("reading a stat report that still holds $_NAND_")
    stat = {"modules": {"\\comparator4": {"num_cells_by_type": {"test_inv": 3, "$_NAND_": 1}}}}
    with pytest.raises(MappingError, match=r"still holds internal gates \$_NAND_"):
        mapping.mapped_cells(stat, "x.lib", "yosys.log")


def test_stat_without_top_fails():
    print("reading a stat report without comparator4")
    with pytest.raises(MappingError, match="lacks the cells of comparator4"):
        mapping.mapped_cells({"modules": {}}, "x.lib", "yosys.log")


# Pass path

def test_test_gates_map_and_prove(tmp_path):
    print("mapping comparator4 to test_gates.lib")
    result = check_mapping(CASES / "test_gates.lib", tmp_path / "run")
    print(f"mapped: {mapping.describe(result.cells)}")
    assert result.verdict == "equivalent"
    assert set(result.cells) <= {"test_inv", "test_buf", "test_nand2"}
    for name in mapping.OUTPUTS:
        assert (tmp_path / "run" / name).is_file(), name
    assert "yosys-abc" not in (tmp_path / "run" / "synth.log").read_text()


# the cells that `abc -liberty` gave inside Yosys 0.69, before ABC ran in its own process
ABC_LIBERTY_CELLS = [
    pytest.param(None, {"test_inv": 21, "test_nand2": 22}, id="test_gates"),
    pytest.param(("inv_1", "buf_1", "nand2_1"), {PREFIX + "inv_1": 21, PREFIX + "nand2_1": 22},
                 id="inv_1+buf_1+nand2_1"),
    pytest.param(("clkbuf_4", "a21oi_2", "mux2_1", "inv_1", "nand2_1"),
                 {PREFIX + "a21oi_2": 3, PREFIX + "inv_1": 16, PREFIX + "nand2_1": 17}, id="five_sky130_cells"),
]


@pytest.mark.parametrize("cells, expected", ABC_LIBERTY_CELLS)
def test_mapping_keeps_the_cells_of_abc_liberty(tmp_path, cells, expected):
    library = cut_shipped(tmp_path / "cut.lib", cells) if cells else CASES / "test_gates.lib"
    result = check_mapping(library, tmp_path / "run")
    print(f"mapped: {mapping.describe(result.cells)}, abc -liberty gave {mapping.describe(expected)}")
    assert result.cells == expected


def test_wrong_gold_fails_equivalence(tmp_path):
    print("mapping comparator4 to test_gates.lib against a gold with lt and gt swapped")
    with pytest.raises(MappingError, match="equivalence with .*comparator4_swapped.v is not proven"):
        check_mapping(CASES / "test_gates.lib", tmp_path / "run", gold=CASES / "comparator4_swapped.v")


# listed miss: the design expected an inverter and a two-input NAND to be enough, but ABC 1.01 refuses a
# library of two cell classes, so the check refuses it first
TWO_CLASSES = pytest.param(("inv_1", "nand2_1"), id="inv_1+nand2_1", marks=pytest.mark.xfail(
    strict=True, raises=MappingError, reason="listed miss: ABC needs a buffer as well"))


@pytest.mark.parametrize("cells", [TWO_CLASSES, ("inv_1", "buf_1", "nand2_1")], ids="+".join)
def test_shipped_cells_map_and_prove(tmp_path, cells):
    library = cut_shipped(tmp_path / "cut.lib", cells)
    result = check_mapping(library, tmp_path / "run")
    print(f"mapped: {mapping.describe(result.cells)}")
    assert result.verdict == "equivalent"
    assert set(result.cells) <= {PREFIX + cell for cell in cells}


def test_shipped_cells_wrong_gold_fails(tmp_path):
    library = cut_shipped(tmp_path / "cut.lib", ("inv_1", "buf_1", "nand2_1"))
    print("mapping against a gold with lt and gt swapped")
    with pytest.raises(MappingError, match="is not proven"):
        check_mapping(library, tmp_path / "run", gold=CASES / "comparator4_swapped.v")


# Merged libraries of lib/

def test_lib_holds_cell_libraries():
    print("looking for lib/KIT/CORNER/*.lib")
    assert lib_folders(), "lib/ holds no KIT/CORNER folder with a cell library"


@pytest.mark.parametrize("folder", lib_folders(), ids=lambda folder: f"{folder.parent.name}/{folder.name}")
def test_merged_library_maps(tmp_path, folder):
    kit, corner = folder.parent.name, folder.name
    sources = sorted(folder.glob("*.lib"))
    print(f"merging {len(sources)} cells of {kit} {corner} and mapping comparator4 to them")
    library = merge(Kit(kit), corner, sources, tmp_path / f"{corner}.lib")

    # a library that signoff/pending lists as incomplete must still be refused for its cells
    if f"graze:mapping:{kit}/{corner}" in mapping.listed_rows(KITS):
        with pytest.raises(mapping.IncompleteLibrary):
            check_mapping(library, tmp_path / "run")
        return
    result = check_mapping(library, tmp_path / "run")
    print(f"mapped: {mapping.describe(result.cells)}")
    assert result.verdict == "equivalent"


# A mapping that cannot hang

def sky130_tt(target):
    """Merge the installed cells of lib/sky130/tt_025C_1v80 into target."""
    folder = root() / "lib" / "sky130" / "tt_025C_1v80"
    return merge(Kit("sky130"), "tt_025C_1v80", sorted(folder.glob("*.lib")), target)


def test_mapping_without_term_and_with_tmpdir_in_the_run_folder_finishes(project):
    # Yosys 0.69's coprocess protocol with yosys-abc hung every time here, with both asleep at 0% CPU
    shutil.copytree(root() / "yosys", project / "yosys")
    library = sky130_tt(project / "build" / "lib" / "sky130" / "tt_025C_1v80.lib")
    scratch = project / "build" / "runs" / "mapping" / "sky130" / "tt_025C_1v80" / "tmp"
    scratch.mkdir(parents=True)
    environment = {"PATH": os.environ["PATH"], "TMPDIR": str(scratch)}
    command = [sys.executable, "-m", "grazespan.cli", "map", str(library), str(CASES / "test_gates.lib")]
    print(f"running {' '.join(command)} with only {environment}, as under env -i")

    # a hang fails this test after two minutes, with the tools it started ended
    process = subprocess.Popen(command, cwd=project, env=environment, stdout=subprocess.PIPE,
                               stderr=subprocess.STDOUT, text=True, start_new_session=True)
    try:
        output, _ = process.communicate(timeout=120)
    except subprocess.TimeoutExpired:
        os.killpg(process.pid, signal.SIGKILL)
        output, _ = process.communicate()
        pytest.fail(f"graze map hung without TERM and with TMPDIR in the run folder:\n{output}")
    print(output, end="")
    assert process.returncode == 0
    assert "tt_025C_1v80.lib: equivalent, " in output and "test_gates.lib: equivalent, " in output
    assert "graze: 2 of 2 libraries" in output


# Command

def test_command_maps_each_library_and_fails_on_any(project, monkeypatch, capsys):
    print("graze map test_gates.lib no_inverter.lib in a copy of the project")
    shutil.copytree(root() / "yosys", project / "yosys")
    monkeypatch.setenv("GRAZE_ROOT", str(project))
    status = cli.main(["map", str(CASES / "test_gates.lib"), str(CASES / "no_inverter.lib")])
    output = capsys.readouterr().out
    print(output, end="")
    assert status == 1
    assert output.count("graze: mapping comparator4 to") == 2
    assert "test_gates.lib: equivalent, " in output
    assert "graze: FAILED: " in output and "no_inverter.lib has no inverter" in output
    assert "graze: 1 of 2 libraries" in output
    for name in ("synth.log", "abc.log", "prove.log"):
        assert (project / "build" / "runs" / "mapping" / "test_gates" / name).is_file(), name


def listed(project, monkeypatch, name, key):
    """Put a case library at build/lib/<name>.lib of the copy, with or without a pending row."""
    shutil.copytree(root() / "yosys", project / "yosys")
    monkeypatch.setenv("GRAZE_ROOT", str(project))
    target = project / "build" / "lib" / "sky130" / "tt_025C_1v80.lib"
    target.parent.mkdir(parents=True)
    shutil.copy(CASES / name, target)
    pending = project / "signoff" / "pending"
    if key:
        pending.write_text(pending.read_text() + f"{key}  a case library for this test\n")
    return target


def test_pending_key_of_released_and_candidate(project, monkeypatch):
    monkeypatch.setenv("GRAZE_ROOT", str(project))
    merged = project / "build" / "lib"
    assert mapping.pending_key(merged / "sky130" / "ff_n40C_1v95.lib") == "graze:mapping:sky130/ff_n40C_1v95"
    assert mapping.pending_key(merged / "candidate" / "sg13g2" / "typ_1p20V_25C.lib") == \
        "graze:mapping:sg13g2/typ_1p20V_25C"
    assert mapping.pending_key(CASES / "test_gates.lib") is None


@pytest.mark.parametrize("name,key,status", [
    ("no_inverter.lib", "graze:mapping:sky130/tt_025C_1v80", 0),
    ("no_inverter.lib", None, 1),
    ("test_gates.lib", "graze:mapping:sky130/tt_025C_1v80", 1),
    ("no_inverter.lib", "graze:mapping:sg13g2/typ_1p20V_25C", 1),
])
def test_incomplete_library_passes_only_while_listed(project, monkeypatch, capsys, name, key, status):
    print(f"graze map on {name} at sky130 tt_025C_1v80 with pending row {key}")
    library = listed(project, monkeypatch, name, key)
    assert cli.main(["map", str(library)]) == status
    print(capsys.readouterr().out, end="")


def test_pending_mapping_row_of_no_corner_fails(project, monkeypatch):
    from grazespan.checks.pending import PendingError, read
    monkeypatch.setenv("GRAZE_ROOT", str(project))
    pending = project / "signoff" / "pending"
    pending.write_text(pending.read_text() + "graze:mapping:sky130/nocorner  not a corner\n")
    with pytest.raises(PendingError, match="graze:mapping:KIT/CORNER"):
        read(pending, [Kit(name) for name in ("sky130", "sg13g2")])
