# Install decision tests

import json

import pytest

from grazespan import cli, records
from grazespan.checks import install
from grazespan.checks.install import LISTED, decide
from grazespan.checks.pending import check_file
from grazespan.checks.unseen import result_path
from grazespan.kit import Kit, kit_names
from grazespan.sweep import probe_path, sweep_path

FAILED = {"status": "failed", "reason": "ngspice exited with 1", "deck": "build/runs/x/deck.sp",
          "log": "build/runs/x/deck.log"}
WORST = {"table": "cell_rise", "arc": "sky130/tt/x/A-Y/negative_unate/rise", "slew": 1e-10, "load": 1e-14,
         "error_pct": 6.1, "error_ps": 3.0, "ratio": 1.22}
COMPLETE, PASS, FIT = {"status": "complete"}, {"status": "pass"}, {"status": "complete"}


@pytest.mark.parametrize("sweep, unseen, fit, installed, failed, words", [
    (COMPLETE, PASS, FIT, True, False, ""),
    (None, None, None, False, True, "not built: no sweep result"),
    (FAILED, None, None, False, True, "deck build/runs/x/deck.sp, log build/runs/x/deck.log"),
    ({"status": "refinement_failed", "reason": "3 centres miss"}, None, None, False, False, "3 centres miss"),
    (COMPLETE, None, None, False, True, "not built: no unseen-point result"),
    (COMPLETE, FAILED, None, False, True, "failed in the unseen-point check"),
    (COMPLETE, {"status": "fail", "worst": WORST}, None, False, False, "+6.10%"),
    (COMPLETE, PASS, None, False, True, "not built: no fit result"),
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


def test_failure_record_outranks_older_results():
    decision = decide(COMPLETE, PASS, FIT, failure=("the sweep", FAILED))
    assert (decision.installed, decision.failed) == (False, True)
    assert decision.reason == ("failed in the sweep: ngspice exited with 1 "
                               "(deck build/runs/x/deck.sp, log build/runs/x/deck.log)")


def test_listed_row_outranks_failure_record():
    decision = decide(None, None, None, "kit median 24.8% against 10%", ("the sweep", FAILED))
    assert (decision.installed, decision.failed) == (False, False)


# failure records in a project

JOB = ("sg13g2", "typ_1p20V_25C", "sg13g2_inv_4")
OTHER_CORNER = ("sg13g2", "fast_1p32V_m40C", "sg13g2_inv_4")


def write(path, data):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data))


def fail(target, reason, deck=None, log=None):
    records.write_failure(target, {"status": "failed", "reason": reason, "deck": deck, "log": log})


def every_kit():
    return [Kit(name) for name in kit_names()]


def with_kit(job):
    return (Kit(job[0]), *job[1:])


def judged(job):
    return install.judge(*with_kit(job), install.pending_rows(every_kit()))


def test_neither_target_nor_record_is_not_built(project, monkeypatch):
    monkeypatch.setenv("GRAZE_ROOT", str(project))
    decision = judged(JOB)
    print(f"nothing built: {decision.reason}")
    assert decision.failed and decision.reason.startswith("not built")


def test_probe_failure_fails_every_corner(project, monkeypatch):
    monkeypatch.setenv("GRAZE_ROOT", str(project))
    fail(probe_path(Kit("sg13g2"), "sg13g2_inv_4"), "ngspice exited with -15", "build/runs/p/deck.sp",
         "build/runs/p/deck.log")
    for job in (JOB, OTHER_CORNER):
        decision = judged(job)
        print(f"{job[1]}: {decision.reason}")
        assert decision.failed
        assert decision.reason.startswith("failed in the load probe: ngspice exited with -15 (deck build/runs/p")


@pytest.mark.parametrize("failed_steps, reported", [
    (("sweep", "fit"), "the sweep"),
    (("fit", "sweep"), "the sweep"),
    (("fit",), "the switching-resistance fit"),
    (("liberty",), "the Liberty writer"),
])
def test_earliest_failed_step_is_reported(project, monkeypatch, failed_steps, reported):
    monkeypatch.setenv("GRAZE_ROOT", str(project))
    targets = {"sweep": sweep_path(*with_kit(JOB)),
               "liberty": project / "build" / "lib" / "sg13g2" / JOB[1] / f"{JOB[2]}.lib",
               "fit": install.fit_result_path(*with_kit(JOB))}

    # complete results of an earlier run stay behind the failure
    write(sweep_path(*with_kit(JOB)), COMPLETE)
    write(result_path(*with_kit(JOB)), PASS)
    write(install.fit_result_path(*with_kit(JOB)), FIT)
    for step in failed_steps:
        fail(targets[step], f"{step} stopped")
    decision = judged(JOB)
    print(f"failed in {', '.join(failed_steps)}: {decision.reason}")
    assert decision.failed and decision.reason.startswith(f"failed in {reported}:")


def test_misses_lists_failures_on_one_line(project, monkeypatch, capsys):
    monkeypatch.setenv("GRAZE_ROOT", str(project))
    fail(sweep_path(*with_kit(JOB)), "ngspice exited with -15\nsecond line", "build/runs/x/deck.sp",
         "build/runs/x/deck.log")
    write(sweep_path(*with_kit(OTHER_CORNER)), {"status": "refinement_failed", "reason": "3 centres miss"})
    print("jobs with a sweep result or a failed sweep:", install.built_jobs())
    assert install.built_jobs() == sorted([JOB, OTHER_CORNER])

    assert cli.main(["misses"]) == 1
    output = capsys.readouterr().out
    print(output)
    assert f"FAILED {' '.join(JOB)}: failed in the sweep" in output
    assert f"FAILED {' '.join(OTHER_CORNER)}" not in output
    rows = [line for line in (project / "signoff" / "pending").read_text().splitlines() if "sg13g2_inv_4/" in line]
    assert rows == [
        "sg13g2:liberty:sg13g2_inv_4/fast_1p32V_m40C/present  left out, grid refinement: 3 centres miss",
        "sg13g2:liberty:sg13g2_inv_4/typ_1p20V_25C/present  left out, failed in the sweep: ngspice exited with -15 "
        "second line (deck build/runs/x/deck.sp, log build/runs/x/deck.log)",
    ]
    check_file(project / "signoff" / "pending", every_kit())


def test_install_of_failed_cell_fails(project, monkeypatch):
    monkeypatch.setenv("GRAZE_ROOT", str(project))
    installed = project / "lib" / "sg13g2" / JOB[1] / f"{JOB[2]}.lib"
    installed.parent.mkdir(parents=True)
    installed.write_text("/* an earlier install */\n")
    fail(sweep_path(*with_kit(JOB)), "ngspice exited with -15")
    assert cli.main(["install", *JOB]) == 1
    assert not installed.exists()
