# Make job tests

import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

from conftest import PROJECT

STUB = PROJECT / "tests" / "cases" / "graze_stub.py"
TYP = "build/fit/sg13g2/typ_1p20V_25C/sg13g2_inv_4.json"
ONE_CELL = ["SKY130_CELLS=", "SG13G2_CELLS=sg13g2_inv_4"]


def make(project, *args, pdk_root=None):
    environment = {**os.environ, "GRAZE_ROOT": str(project)}
    if pdk_root:
        environment["PDK_ROOT"] = str(pdk_root)
    command = ["make", "--no-print-directory", *args]
    print("running", " ".join(command), flush=True)
    return subprocess.run(command, cwd=project, env=environment, capture_output=True, text=True)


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
