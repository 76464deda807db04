# CI set-up check

import os
import shutil
import subprocess
from pathlib import Path

import pytest

PROJECT = Path(__file__).resolve().parents[1]
SETUP = PROJECT / ".ci" / "setup"
TOOLS = ("ngspice", "sta", "yosys", "yosys-abc", "magic", "signoff", "make", "python3", "patch", "grep", "head",
         "bash", "env", "cat")


def tool_folder(tmp_path, leave_out=(), ngspice_says=None):
    """A PATH folder of links to the machine's tools, less some, with an optional stand-in ngspice."""
    folder = tmp_path / "bin"
    folder.mkdir()
    for tool in TOOLS:
        if tool in leave_out:
            continue
        found = shutil.which(tool)
        assert found, f"{tool} is not on this machine's path"
        (folder / tool).symlink_to(found)
    if ngspice_says is not None:
        (folder / "ngspice").unlink()
        (folder / "ngspice").write_text(f"#!/bin/sh\necho '{ngspice_says}'\n")
        (folder / "ngspice").chmod(0o755)
    return folder


def run_setup(path, pdk_root=None):
    env = {"PATH": str(path), "HOME": "/nonexistent", "PDK_ROOT": pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk")}
    return subprocess.run(["bash", str(SETUP)], env=env, capture_output=True, text=True)


def test_setup_passes_on_this_machine(tmp_path):
    print("setup: every tool and kit folder of this machine")
    result = run_setup(tool_folder(tmp_path))
    assert result.returncode == 0, result.stdout + result.stderr
    assert "ci: tools found, ngspice-45" in result.stdout


@pytest.mark.parametrize("tool", ["sta", "yosys-abc", "signoff"])
def test_missing_tool_is_named(tmp_path, tool):
    print(f"setup: {tool} left off the path")
    result = run_setup(tool_folder(tmp_path, leave_out=(tool,)))
    assert result.returncode != 0
    assert f"ci: {tool} is not on the path" in result.stdout


@pytest.mark.parametrize("says,shown", [("** ngspice-44 : Circuit level simulation program", "ngspice-44"),
                                        ("ngspice, of no version", "of no known version")])
def test_wrong_ngspice_is_named(tmp_path, says, shown):
    print(f"setup: an ngspice that says {says!r}")
    result = run_setup(tool_folder(tmp_path, ngspice_says=says))
    assert result.returncode != 0
    assert f"ci: ngspice is {shown}, not ngspice-45" in result.stdout


def test_missing_kit_folder_is_named(tmp_path):
    print("setup: a PDK_ROOT that lacks the SG13G2 process specification's folder")
    pdk = tmp_path / "pdk"
    real = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    for kit in ("sky130A", "ihp-sg13g2"):
        (pdk / kit).mkdir(parents=True)
        for part in ("libs.tech", "libs.ref"):
            (pdk / kit / part).symlink_to(real / kit / part)
    result = run_setup(tool_folder(tmp_path), pdk_root=str(pdk))
    assert result.returncode != 0
    assert f"ci: kit folder {pdk}/ihp-sg13g2/libs.doc/doc is missing" in result.stdout
