# Threshold record tests

import json

import pytest

from grazespan.checks import unseen
from grazespan.kit import Kit, KitError
from grazespan.liberty import write_cell
from grazespan.libparse import read_library

KIT, CORNER, CELL = "sg13g2", "typ_1p20V_25C", "sg13g2_inv_4"
SLEWS, LOADS = [10e-12, 100e-12, 1e-9], [1e-15, 10e-15, 100e-15]


class Stop(Exception):
    pass


def sweep(derate):
    """Sweep results of one inverter arc whose thresholds were recorded with the given slew derate."""
    attributes = Kit(KIT).thresholds(CORNER).attributes
    table = [[(1 + i) * 10e-12 + (1 + j) * 3e-12 for j in range(len(LOADS))] for i in range(len(SLEWS))]
    return {
        "kit": KIT, "corner": CORNER, "cell": CELL, "status": "complete", "reason": "",
        "thresholds": {"source": "recorded", "attributes": {**attributes, "slew_derate_from_library": derate}},
        "slews": SLEWS, "loads": LOADS, "capacitance": {"A": {"rise": 10e-15, "fall": 11e-15}},
        "arcs": [{"related": "A", "output": "Y", "sense": "negative_unate", "when": None,
                  "tables": {name: table for name in ("cell_rise", "rise_transition", "cell_fall",
                                                      "fall_transition")}}],
    }


def test_liberty_takes_recorded_thresholds(tmp_path):
    assert Kit(KIT).thresholds(CORNER).derate == 1.0
    path = write_cell(Kit(KIT), CORNER, CELL, sweep(0.5), tmp_path / "cell.lib")
    assert float(read_library(path).attrs["slew_derate_from_library"]) == 0.5


def test_sweep_without_record_fails(tmp_path):
    data = sweep(0.5)
    del data["thresholds"]
    with pytest.raises(KitError, match="hold no thresholds"):
        write_cell(Kit(KIT), CORNER, CELL, data, tmp_path / "cell.lib")
    data = sweep("0.5x")
    with pytest.raises(KitError, match="not a number"):
        write_cell(Kit(KIT), CORNER, CELL, data, tmp_path / "cell.lib")


def test_unseen_check_simulates_with_record(project, monkeypatch):
    monkeypatch.setenv("GRAZE_ROOT", str(project))
    data = sweep(0.5)
    lib = write_cell(Kit(KIT), CORNER, CELL, data, project / "build" / "lib" / KIT / CORNER / f"{CELL}.lib")
    probe = project / "build" / "sweeps" / KIT / "probe" / f"{CELL}.json"
    probe.parent.mkdir(parents=True)
    terms = {"slew_slope": 1e3, "slew_at_zero": 10e-12, "delay_slope": 1e3, "delay_at_zero": 10e-12}
    probe.write_text(json.dumps({"status": "complete", "largest_load": 100e-15,
                                 "terms": {"rise": terms, "fall": terms}}))
    seen = []

    def capture(bench, points, folder, title, max_step=None):
        seen.append(bench.thresholds.derate)
        raise Stop

    print("starting the unseen-point check with ngspice replaced")
    monkeypatch.setattr(unseen, "run", capture)
    with pytest.raises(Stop):
        unseen.check(Kit(KIT), CORNER, CELL, data, lib)
    assert seen == [0.5]
