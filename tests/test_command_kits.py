# Kits of one command

import json
import shutil
from collections import Counter
from pathlib import Path
from types import SimpleNamespace

import pytest

from grazespan import cli, scale, sweep
from grazespan.kit import Kit

PROJECT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
PS = 1e-12


@pytest.fixture
def made(project, monkeypatch):
    """The names of the kits built while a command runs in a project copy."""
    monkeypatch.setenv("GRAZE_ROOT", str(project))
    names = []
    original = Kit.__init__

    def counted(self, name):
        names.append(name)
        original(self, name)

    monkeypatch.setattr(Kit, "__init__", counted)
    return names


def copy_build(project, *parts):
    source = PROJECT / "build" / Path(*parts)
    target = project / "build" / Path(*parts)
    target.parent.mkdir(parents=True, exist_ok=True)
    shutil.copy(source, target)


def linear_run(bench, points, folder, title, max_step=None):
    """Delay and slew linear in slew and load, so no grid centre misses, and a fixed pin capacitance."""
    return {point.ident: 2e-15 if point.kind == "pincap" else
            (10 * PS + 1e3 * point.load + 0.2 * point.slew, 5 * PS + 2e3 * point.load + 0.1 * point.slew)
            for point in points}


def test_sweep_command_builds_its_kit_once(made, project, monkeypatch):
    probe = project / "build" / "sweeps" / "sg13g2" / "probe" / "sg13g2_inv_4.json"
    probe.parent.mkdir(parents=True)
    terms = {"slew_slope": 1e3, "slew_at_zero": 10 * PS, "delay_slope": 1e3, "delay_at_zero": 10 * PS}
    probe.write_text(json.dumps({"status": "complete", "largest_load": 100e-15,
                                 "terms": {"rise": terms, "fall": terms}}))
    monkeypatch.setattr(sweep, "run", linear_run)
    assert cli.main(["sweep", "sg13g2", "typ_1p20V_25C", "sg13g2_inv_4"]) == 0
    print(f"graze sweep built the kits {made}")
    assert Counter(made) == {"sg13g2": 1}


class FakeSession:
    def __init__(self):
        self.process = SimpleNamespace(poll=lambda: 0)

    def cpu_seconds(self):
        return 0.0

    def close(self):
        pass


def test_scale_builds_its_kit_once(made, project, monkeypatch):
    copy_build(project, "fit", "sg13g2", "typ_1p20V_25C", "sg13g2_inv_4.json")
    copy_build(project, "sweeps", "sg13g2", "probe", "sg13g2_inv_4.json")

    # every point switches, with a TC of one sign, so the study needs no bisection
    def simulate(self, point, vdd, temp):
        self.transients += 1
        return 20 * PS / vdd * (1 + 0.002 * (temp - 27.0)), 30 * PS + 0.1 * point.slew, 1

    monkeypatch.setattr(scale, "TEMPERATURES", (-40.0, 27.0, 125.0))
    monkeypatch.setattr(scale.Scaler, "simulate", simulate)
    monkeypatch.setattr(scale.Scaler, "start", lambda self, folder: setattr(self, "session", FakeSession()))
    assert cli.main(["scale", "sg13g2", "sg13g2_inv_4"]) == 0
    print(f"graze scale built the kits {made}")
    assert Counter(made) == {"sg13g2": 1}


def scaling_cases(project):
    for name, kit_name, cell in (("scaling_sky130_inv_1.json", "sky130", "sky130_fd_sc_hd__inv_1"),
                                 ("scaling_sg13g2_inv_4.json", "sg13g2", "sg13g2_inv_4")):
        target = project / "build" / "scaling" / kit_name / f"{cell}.json"
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(CASES / name, target)


@pytest.mark.parametrize("words", [["scaled", "sky130/sky130_fd_sc_hd__inv_1"], ["inversion", "sky130", "sg13g2"]],
                         ids=["scaled", "inversion"])
def test_reading_commands_build_each_kit_once(made, project, words):
    scaling_cases(project)
    cli.main(words)
    print(f"graze {' '.join(words)} built the kits {made}")
    assert Counter(made) == {"sky130": 1, "sg13g2": 1}

