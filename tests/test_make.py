# Make job tests

import json
import os
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

import pytest

from conftest import PROJECT

STUB = PROJECT / "tests" / "cases" / "graze_stub.py"
TYP = "build/fit/sg13g2/typ_1p20V_25C/sg13g2_inv_4.json"
ONE_CELL = ["SKY130_CELLS=", "SG13G2_CELLS=sg13g2_inv_4"]


def environment_of(project, pdk_root=None, **extra):
    """The environment of a make run of its own in the project, outside any make that runs the tests."""
    environment = {key: value for key, value in os.environ.items() if key != "GRAZE_RUN_PID"}
    environment.update(GRAZE_ROOT=str(project), **extra)
    if pdk_root:
        environment["PDK_ROOT"] = str(pdk_root)
    return environment


def make(project, *args, pdk_root=None, **extra):
    command = ["make", "--no-print-directory", *args]
    print("running", " ".join(command), flush=True)
    return subprocess.run(command, cwd=project, env=environment_of(project, pdk_root, **extra), capture_output=True,
                          text=True)


def fake_pdk(tmp_path):
    """A PDK_ROOT that links to the real SG13G2 kit but holds its own copy of the Liberty files."""
    real = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    copied = real / "libs.ref" / "sg13g2_stdcell" / "lib"

    def mirror(source, target):
        target.mkdir(parents=True)
        for entry in source.iterdir():
            if entry == copied:
                shutil.copytree(entry, target / entry.name)
            elif copied.is_relative_to(entry):
                mirror(entry, target / entry.name)
            else:
                (target / entry.name).symlink_to(entry)

    mirror(real, tmp_path / "pdk" / "ihp-sg13g2")
    return tmp_path / "pdk", tmp_path / "pdk" / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib"


def stub_steps(project, *args, pdk_root):
    """The simulation steps that one make run asks for, through the stand-in graze."""
    log = project / "stub.log"
    before = log.read_text().splitlines() if log.exists() else []
    result = make(project, TYP, *ONE_CELL, f"PYTHON={sys.executable}",
                  f"GRAZE={sys.executable} {STUB}", *args, pdk_root=pdk_root)
    assert result.returncode == 0, result.stdout + result.stderr
    after = log.read_text().splitlines() if log.exists() else []
    return [line.split()[0] for line in after[len(before):]]


def test_changed_kit_file_rebuilds(project, tmp_path):
    pdk_root, liberty = fake_pdk(tmp_path)
    steps = ["probe", "sweep", "liberty", "unseen", "fit"]

    print("first build, then an unchanged one")
    assert stub_steps(project, pdk_root=pdk_root) == steps
    assert stub_steps(project, pdk_root=pdk_root) == []

    print("editing the shipped header's slew derate")
    header = liberty / "sg13g2_stdcell_typ_1p20V_25C.lib"
    header.write_text(header.read_text().replace("slew_derate_from_library : 1;", "slew_derate_from_library : 0.5;"))
    assert stub_steps(project, pdk_root=pdk_root) == steps
    assert stub_steps(project, pdk_root=pdk_root) == []

    print("editing a deck template")
    deck = project / "decks" / "arc_point.sp"
    deck.write_text(deck.read_text() + "* edited\n")
    assert stub_steps(project, pdk_root=pdk_root) == steps

    print("garbling the shipped header")
    header.write_text(header.read_text().replace("library (sg13g2_stdcell_typ_1p20V_25C) {",
                                                 "library (sg13g2_stdcell_typ_1p20V_25C) {{"))
    result = make(project, TYP, *ONE_CELL, f"PYTHON={sys.executable}", f"GRAZE={sys.executable} {STUB}",
                  pdk_root=pdk_root)
    assert result.returncode != 0
    assert str(header) in result.stderr, result.stdout + result.stderr


def test_missing_packages_stop_before_simulation(project, tmp_path):
    bare = tmp_path / "bare"
    print("making a virtual environment without packages")
    subprocess.run([sys.executable, "-m", "venv", "--without-pip", str(bare)], check=True)
    for python in (bare / "bin" / "python", tmp_path / "none" / "bin" / "python"):
        result = make(project, "lib", f"PYTHON={python}", *ONE_CELL, "SG13G2_CORNERS=typ_1p20V_25C")
        assert result.returncode != 0
        assert "pip install -e ." in result.stdout + result.stderr, result.stdout + result.stderr
        assert not (project / "build" / "runs").exists()


def test_failed_cell_is_listed_and_others_finish(project):
    kit_file = project / "kits" / "sg13g2.toml"
    kit_file.write_text(kit_file.read_text().replace('ff = ["mos_ff"]', 'ff = ["mos_missing"]'))

    print("characterising sg13g2_inv_4 at two corners, the fast one with a missing model section")
    result = make(project, "lib", "JOBS=2", *ONE_CELL, "SG13G2_CORNERS=typ_1p20V_25C fast_1p32V_m40C",
                  f"PYTHON={sys.executable}")
    output = result.stdout + result.stderr
    assert result.returncode != 0, output
    assert "FAILED sg13g2 fast_1p32V_m40C sg13g2_inv_4" in output

    # the other corner finished
    assert (project / "build" / "lib" / "sg13g2" / "typ_1p20V_25C" / "sg13g2_inv_4.lib").exists()
    assert json.loads((project / TYP).read_text())["status"] == "complete"

    # the failed one stands in pending with its deck and log
    rows = [line for line in (project / "signoff" / "pending").read_text().splitlines()
            if line.startswith("sg13g2:liberty:sg13g2_inv_4/fast_1p32V_m40C/present")]
    assert len(rows) == 1, output
    assert "failed in the sweep" in rows[0]
    deck = rows[0].split("(deck ")[1].split(",")[0]
    log = rows[0].split(", log ")[1].rstrip(")")
    assert (project / deck).exists() and (project / log).exists()
    assert "mos_missing" in (project / log).read_text()


# dry runs

def phony_targets():
    text = (PROJECT / "Makefile").read_text()
    line = text.split(".PHONY:", 1)[1].split("\n.DELETE_ON_ERROR")[0]
    return [word for word in line.replace("\\", " ").split() if word != "FORCE"]


def snapshot(folder):
    """Every file and folder under folder, with its size, time and content."""
    found = {}
    for path in sorted(folder.rglob("*")):
        status = path.lstat()
        content = path.read_bytes() if path.is_file() else None
        found[str(path.relative_to(folder))] = (status.st_mode, status.st_size, status.st_mtime_ns, content)
    return found


@pytest.mark.parametrize("target", phony_targets())
def test_dry_run_writes_nothing(project, target):
    before = snapshot(project)
    result = make(project, "-n", target, f"PYTHON={sys.executable}")
    print(f"make -n {target}: status {result.returncode}, {len(result.stdout.splitlines())} lines")
    changed = sorted(name for name in set(before) | set(snapshot(project))
                     if before.get(name) != snapshot(project).get(name))
    assert changed == [], result.stdout[-2000:] + result.stderr


# a killed ngspice

def stub_ngspice(tmp_path):
    """A bin folder whose ngspice is the stand-in of tests/cases, and the stand-in's settings."""
    real = shutil.which("ngspice")
    assert real, "ngspice is not on the path"
    folder = tmp_path / "bin"
    folder.mkdir()
    (folder / "ngspice").symlink_to(PROJECT / "tests" / "cases" / "ngspice_stub.sh")
    return {"PATH": f"{folder}:{os.environ['PATH']}", "STUB_REAL": real, "STUB_LOG": str(tmp_path / "killed.log")}


ONE_CORNER = [*ONE_CELL, "SG13G2_CORNERS=typ_1p20V_25C", "JOBS=1", f"PYTHON={sys.executable}"]
SWEEP = "build/sweeps/sg13g2/typ_1p20V_25C/sg13g2_inv_4.json"
PENDING_KEY = "sg13g2:liberty:sg13g2_inv_4/typ_1p20V_25C/present"


def pending_rows(project):
    return [line for line in (project / "signoff" / "pending").read_text().splitlines()
            if line.startswith(PENDING_KEY)]


def test_killed_ngspice_is_run_again(project, tmp_path):
    # graze misses also holds every corner of lib/ to the signoff configurations, so the copy needs lib/
    shutil.copytree(PROJECT / "lib", project / "lib")
    stub = {**stub_ngspice(tmp_path), "STUB_KILL": "pin capacitance"}
    killed = tmp_path / "killed.log"
    target = project / SWEEP
    record = project / "build" / "failed" / "sweeps" / "sg13g2" / "typ_1p20V_25C" / "sg13g2_inv_4.json"

    for attempt in (1, 2):
        print(f"make lib number {attempt}, ngspice stops itself with SIGTERM on the sweep's first deck")
        result = make(project, "lib", *ONE_CORNER, **stub)
        output = result.stdout + result.stderr
        assert result.returncode != 0, output
        assert len(killed.read_text().splitlines()) == attempt, output
        assert "FAILED sg13g2 typ_1p20V_25C sg13g2_inv_4: failed in the sweep: ngspice exited with -15" in output
        assert not target.exists()
        assert json.loads(record.read_text())["reason"] == "ngspice exited with -15"
        rows = pending_rows(project)
        assert len(rows) == 1 and "failed in the sweep: ngspice exited with -15" in rows[0], rows

    print("make lib with ngspice left alone")
    result = make(project, "lib", *ONE_CORNER, **{**stub, "STUB_KILL": ""})
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert len(killed.read_text().splitlines()) == 2
    assert json.loads(target.read_text())["status"] == "complete"
    assert json.loads((project / TYP).read_text())["status"] == "complete"
    assert not record.exists() and pending_rows(project) == []


# two makes at once

def test_second_make_is_refused(project, tmp_path):
    release = tmp_path / "release"
    stub = {**stub_ngspice(tmp_path), "STUB_KILL": "pin capacitance", "STUB_HOLD": str(release)}
    killed = tmp_path / "killed.log"
    pending = (project / "signoff" / "pending").read_text()

    print("first make: its sweep waits inside ngspice")
    command = ["make", "--no-print-directory", "lib", *ONE_CORNER]
    first = subprocess.Popen(command, cwd=project, env=environment_of(project, **stub), stdout=subprocess.PIPE,
                             stderr=subprocess.STDOUT, text=True, start_new_session=True)
    try:
        for _ in range(600):
            if killed.exists() or first.poll() is not None:
                break
            time.sleep(0.1)
        assert killed.exists(), "the first make did not reach its sweep"

        # the second make's ngspice never waits, so that a second make that is let through ends too
        print("second make while the first one runs")
        second = make(project, "lib", *ONE_CORNER, **{**stub, "STUB_HOLD": ""})
        output = second.stdout + second.stderr
        print(output)
        assert second.returncode != 0
        assert f"another run holds {project / 'build' / 'lock'}: pid {first.pid} (make " in output
        assert len(killed.read_text().splitlines()) == 1
        assert not (project / "build" / "failed").exists()
        assert (project / "signoff" / "pending").read_text() == pending
    finally:
        release.touch()
        try:
            first.wait(timeout=120)
        except subprocess.TimeoutExpired:
            os.killpg(first.pid, signal.SIGKILL)
            first.wait()
    output = first.stdout.read()
    print(f"first make: status {first.returncode}")
    assert first.returncode != 0 and "another run" not in output
    assert "FAILED sg13g2 typ_1p20V_25C sg13g2_inv_4: failed in the sweep: ngspice exited with -15" in output


# test wires of one kit

def test_wires_of_one_kit(project):
    result = make(project, "-n", "wires", "WIRE_KITS=sky130", f"PYTHON={sys.executable}")
    lines = [line for line in result.stdout.splitlines() if "wires" in line or "spef" in line]
    print("\n".join(lines))
    assert result.returncode == 0, result.stderr
    text = "\n".join(lines)
    for words in ("wires-perunit sky130", "spef sky130", "wires-check sky130"):
        assert words in text
    for words in ("wires-perunit sg13g2", "spef sg13g2", "wires-check sg13g2", "wires-report"):
        assert words not in text
    assert "WIRE_KITS leaves out sg13g2" in text

    every = make(project, "-n", "wires", f"PYTHON={sys.executable}").stdout
    for words in ("wires-perunit sky130", "wires-perunit sg13g2", "wires-check sg13g2",
                  "wires-report sky130 sg13g2"):
        assert words in every


# reports

def test_reports_name_the_target_to_run(project):
    installed = ["sky130/tt_m55C_1v80/sky130_fd_sc_hd__inv_1", "sg13g2/typ_1p20V_25C/sg13g2_inv_4"]
    for job in installed:
        library = project / "lib" / f"{job}.lib"
        library.parent.mkdir(parents=True)
        library.write_text("/* stand-in */\n")
    inputs = {"lib": [f"build/{folder}/{job}.json" for job in installed for folder in ("checks/unseen", "fit")],
              "playback": [f"build/checks/playback/{installed[1]}.json"],
              "signoff": ["build/signoff/sky130/report.json", "build/signoff/sg13g2/report.json"]}
    arguments = ["reports", f"PYTHON={sys.executable}", "GRAZE=echo graze"]

    print("nothing that the reports read is there, as after make test")
    result = make(project, *arguments)
    output = result.stdout + result.stderr
    print(output)
    assert result.returncode != 0 and "graze report" not in result.stdout
    for target, files in inputs.items():
        lines = [line for line in output.splitlines() if line.endswith(f"run 'make {target}' first")]
        assert len(lines) == 1 and files[0] in lines[0], output
        assert f"read {len(files)} files that are missing" in lines[0] if len(files) > 1 else "which is missing" in lines[0]

    print("every file there but one")
    for path in [path for files in inputs.values() for path in files][1:]:
        (project / path).parent.mkdir(parents=True, exist_ok=True)
        (project / path).write_text("{}\n")
    result = make(project, *arguments)
    output = result.stdout + result.stderr
    print(output)
    assert result.returncode != 0
    assert f"the reports read {inputs['lib'][0]}, which is missing: run 'make lib' first" in output
    assert "make playback" not in output and "make signoff" not in output

    print("every file there")
    (project / inputs["lib"][0]).parent.mkdir(parents=True, exist_ok=True)
    (project / inputs["lib"][0]).write_text("{}\n")
    result = make(project, *arguments)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "graze report sky130 sg13g2" in result.stdout.splitlines()
