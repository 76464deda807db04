# Test set-up

import numbers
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


# refuse pytest.approx on values in seconds or farads without an explicit abs: its default absolute
# tolerance of 1e-12 passes any two values of a femtofarad or a picosecond scale
_approx = pytest.approx


def _flat(value):
    if isinstance(value, numbers.Number):
        return [value]
    if isinstance(value, dict):
        return [item for entry in value.values() for item in _flat(entry)]
    if isinstance(value, (list, tuple)):
        return [item for entry in value for item in _flat(entry)]
    return []


def approx(expected, rel=None, abs=None, nan_ok=False):
    if abs is None and any(value != 0 and -1e-9 < value < 1e-9 for value in _flat(expected)):
        raise ValueError(f"pytest.approx({expected!r}) needs abs= (abs=0 with rel=) on values this small")
    return _approx(expected, rel=rel, abs=abs, nan_ok=nan_ok)


pytest.approx = approx
