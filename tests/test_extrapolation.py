# Model-extrapolation flag tests

import json

import pytest

from grazespan.kit import Kit, root
from grazespan.liberty import check_extrapolation_flag, merge, write_cell

SLEWS, LOADS = [10e-12, 100e-12, 1e-9], [1e-15, 10e-15, 100e-15]
FLAGGED = {"sky130": ("tt_m55C_1v80", "tt_150C_1v62"), "sg13g2": ("typ_1p20V_m55C", "typ_1p08V_150C")}
PLAIN = {"sky130": ("tt_m40C_1v80", "tt_125C_1v62"), "sg13g2": ("typ_1p20V_m40C", "typ_1p08V_125C")}
CELLS = {"sky130": "sky130_fd_sc_hd__inv_1", "sg13g2": "sg13g2_inv_4"}


def sweep(kit_name, corner):
    """Sweep results of one inverter arc, with made-up tables whose corners all differ."""
    kit = Kit(kit_name)
    table = [[(1 + i) * 10e-12 + (1 + j) * 3e-12 for j in range(len(LOADS))] for i in range(len(SLEWS))]
    return {
        "kit": kit_name, "corner": corner, "cell": CELLS[kit_name], "status": "complete", "reason": "",
        "extrapolated": kit.extrapolated(corner),
        "thresholds": {"source": "recorded", "attributes": kit.thresholds(corner).attributes},
        "slews": SLEWS, "loads": LOADS, "capacitance": {"A": {"rise": 2e-15, "fall": 2e-15}},
        "arcs": [{"related": "A", "output": "Y", "sense": "negative_unate", "when": None,
                  "tables": {name: table for name in ("cell_rise", "rise_transition", "cell_fall",
                                                      "fall_transition")}}],
    }


@pytest.mark.parametrize("kit_name", sorted(FLAGGED))
def test_flag_at_minus_55_and_150_only(tmp_path, kit_name):
    kit = Kit(kit_name)
    for corner in FLAGGED[kit_name] + PLAIN[kit_name]:
        print(f"extrapolation: {kit_name} {corner}, per-cell and merged files")
        cell = write_cell(kit, corner, CELLS[kit_name], sweep(kit_name, corner), tmp_path / corner / "cell.lib")
        merged = merge(kit, corner, [cell], tmp_path / f"{corner}.lib")
        for path in (cell, merged):
            assert check_extrapolation_flag(path, kit, corner) is (corner in FLAGGED[kit_name])


def test_qualified_edges():
    kit = Kit("sky130")
    assert not kit.extrapolated("tt_m40C_1v80") and not kit.extrapolated("tt_125C_1v80")
    assert kit.extrapolated("tt_m55C_1v80") and kit.extrapolated("tt_150C_1v80")


def test_missing_flag_fails(tmp_path):
    print("extrapolation: a -55 C file whose flag was removed")
    kit = Kit("sg13g2")
    path = write_cell(Kit("sg13g2"), "typ_1p20V_m55C", "sg13g2_inv_4", sweep("sg13g2", "typ_1p20V_m55C"),
                      tmp_path / "cell.lib")
    text = path.read_text()
    path.write_text("\n".join(line for line in text.splitlines() if "model extrapolation" not in line) + "\n")
    with pytest.raises(ValueError, match="lacks the model-extrapolation comment"):
        check_extrapolation_flag(path, kit, "typ_1p20V_m55C")


def test_flag_at_a_qualified_corner_fails(tmp_path):
    print("extrapolation: a -40 C file that carries the flag of -55 C")
    kit = Kit("sg13g2")
    path = write_cell(Kit("sg13g2"), "typ_1p20V_m55C", "sg13g2_inv_4", sweep("sg13g2", "typ_1p20V_m55C"),
                      tmp_path / "cell.lib")
    with pytest.raises(ValueError, match="flags a model extrapolation"):
        check_extrapolation_flag(path, kit, "typ_1p20V_m40C")


def installed_files():
    return sorted((root() / "lib").glob("*/*/*.lib"))


@pytest.mark.parametrize("path", installed_files(), ids=lambda path: "/".join(path.parts[-3:]))
def test_installed_files_carry_the_flag_where_due(path):
    kit_name, corner = path.parts[-3], path.parts[-2]
    check_extrapolation_flag(path, Kit(kit_name), corner)


@pytest.mark.parametrize("kit_name", sorted(FLAGGED))
def test_json_results_carry_the_flag(kit_name):
    print(f"extrapolation: the JSON results of {kit_name}")
    found = 0
    for folder in ("sweeps", "checks/unseen", "fit"):
        for path in sorted((root() / "build" / folder / kit_name).glob("*/*.json")):
            corner = path.parent.name
            if corner == "probe":
                continue
            data = json.loads(path.read_text())
            assert data.get("extrapolated") is Kit(kit_name).extrapolated(corner), path
            found += 1
    print(f"extrapolation: {found} result files checked")
