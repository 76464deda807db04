# Test set-up

import os
import shutil
from pathlib import Path

import pytest

PROJECT = Path(__file__).resolve().parents[1]
os.environ.setdefault("GRAZE_ROOT", str(PROJECT))


def copy_project(target):
    """Copy the sources, kits, decks and configurations of the project, without build/ or lib/."""
    for folder in ("grazespan", "kits", "decks", "signoff", "spec"):
        shutil.copytree(PROJECT / folder, target / folder, ignore=shutil.ignore_patterns("__pycache__"))
    for name in ("Makefile", "pyproject.toml"):
        shutil.copy(PROJECT / name, target / name)
    return target


@pytest.fixture
def project(tmp_path):
    return copy_project(tmp_path / "project")
