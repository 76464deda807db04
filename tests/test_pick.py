# Worst-case and gate tests

import pytest

from grazespan.checks.pending import PendingError, check_file, gate_rows, parse
from grazespan.checks.unseen import error_ratio
from grazespan.kit import Kit, kit_names
from grazespan.sweep import slowest


def test_slowest_state_either_order():
    early, late = (10e-12, 5e-12, "A=0"), (12e-12, 4e-12, "A=1")
    assert slowest([early, late]) == (12e-12, 5e-12, "A=1")
    assert slowest([late, early]) == (12e-12, 5e-12, "A=1")


def test_unseen_bound_edges():
    # 5% of 100 ps is 5 ps, larger than 2 ps
    assert error_ratio(105.0e-12 * 0.9999, 100e-12, 5.0, 2e-12) <= 1.0
    assert error_ratio(105.01e-12, 100e-12, 5.0, 2e-12) > 1.0
    # 5% of 20 ps is 1 ps, so the 2 ps bound holds
    assert error_ratio(21.99e-12, 20e-12, 5.0, 2e-12) <= 1.0
    assert error_ratio(22.01e-12, 20e-12, 5.0, 2e-12) > 1.0


def test_pending_gate_rows(tmp_path):
    rows = parse("sky130:liberty:tt_m55C_1v80/present  not built\nsky130:arcs:x  missed\n")
    assert [row.key for row in gate_rows(rows)] == ["sky130:arcs:x"]
    path = tmp_path / "pending"
    path.write_text("graze:unseen:sky130  worst 6%\n")
    with pytest.raises(PendingError, match="accuracy gate"):
        check_file(path, [Kit(name) for name in kit_names()])


def test_pending_garbled_row_fails():
    with pytest.raises(PendingError):
        parse("sky130:liberty:tt_m55C_1v80/present\n")
    with pytest.raises(PendingError):
        parse("no key here  reason\n")
