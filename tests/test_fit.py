# Switching-resistance fit tests

import json

import pytest

from grazespan.fit import FitError, fit_line, reference_slew
from grazespan.kit import root


def test_recovers_line():
    loads = [1e-15, 5e-15, 20e-15, 80e-15]
    delays = [2000.0 * (30e-15 + load) for load in loads]
    rsw, cout = fit_line(loads, delays)
    assert rsw == pytest.approx(2000.0, rel=1e-3)
    assert cout == pytest.approx(30e-15, rel=1e-3)


def test_refuses_two_loads():
    with pytest.raises(FitError, match="three"):
        fit_line([1e-15, 2e-15], [1e-12, 2e-12])


def test_reference_slew_is_fixed_point():
    slews, loads = [0.01e-9, 1e-9], [1e-15, 100e-15]
    transitions = [[0.02e-9, 0.5e-9], [0.04e-9, 0.6e-9]]
    slew = reference_slew(slews, loads, transitions, 1e-15)
    assert slew == pytest.approx(0.02e-9 + 0.02 * (slew - 0.01e-9) / 0.99, rel=1e-4)


@pytest.mark.parametrize("kit_name, corner, cell", [
    ("sky130", "tt_025C_1v80", "sky130_fd_sc_hd__clkbuf_4"),
    ("sg13g2", "typ_1p20V_25C", "sg13g2_inv_4"),
])
def test_two_point_second_opinion(kit_name, corner, cell):
    path = root() / "build" / "fit" / kit_name / corner / f"{cell}.json"
    print(f"reading {path}")
    data = json.loads(path.read_text())
    for fit in data["fits"]:
        # the local slope between FO 4 and FO 16 must match the fitted Rsw well inside a factor of 2
        assert fit["two_point_rsw_ohm"] == pytest.approx(fit["rsw_ohm"], rel=0.3), fit
