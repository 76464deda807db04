# Install decision tests

import pytest

from grazespan.checks.install import LISTED, decide

FAILED = {"status": "failed", "reason": "ngspice exited with 1", "deck": "build/runs/x/deck.sp",
          "log": "build/runs/x/deck.log"}
WORST = {"table": "cell_rise", "arc": "sky130/tt/x/A-Y/negative_unate/rise", "slew": 1e-10, "load": 1e-14,
         "error_pct": 6.1, "error_ps": 3.0, "ratio": 1.22}
COMPLETE, PASS, FIT = {"status": "complete"}, {"status": "pass"}, {"status": "complete"}


@pytest.mark.parametrize("sweep, unseen, fit, installed, failed, words", [
    (COMPLETE, PASS, FIT, True, False, ""),
    (None, None, None, False, True, "no sweep result"),
    (FAILED, None, None, False, True, "deck build/runs/x/deck.sp, log build/runs/x/deck.log"),
    ({"status": "refinement_failed", "reason": "3 centres miss"}, None, None, False, False, "3 centres miss"),
    (COMPLETE, None, None, False, True, "no unseen-point result"),
    (COMPLETE, FAILED, None, False, True, "failed in the unseen-point check"),
    (COMPLETE, {"status": "fail", "worst": WORST}, None, False, False, "+6.10%"),
    (COMPLETE, PASS, None, False, True, "no fit result"),
    (COMPLETE, PASS, FAILED, False, True, "failed in the switching-resistance fit"),
])
def test_decide(sweep, unseen, fit, installed, failed, words):
    decision = decide(sweep, unseen, fit)
    assert (decision.installed, decision.failed) == (installed, failed)
    assert words in decision.reason


def test_listed_row_wins():
    decision = decide(COMPLETE, PASS, FIT, "kit median 24.8% against 10%")
    assert not decision.installed and not decision.failed
    assert decision.reason.startswith(LISTED)
