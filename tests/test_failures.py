# Failed cell steps

import json

import pytest

from grazespan import cli, fit, records, sweep
from grazespan.checks import unseen
from grazespan.kit import Kit
from grazespan.ngspice import NgspiceError

JOB = ("sg13g2", "typ_1p20V_25C", "sg13g2_inv_4")
KILLED = NgspiceError("ngspice exited with -15", "build/runs/x/deck.sp", "build/runs/x/deck.log")


@pytest.fixture
def root(project, monkeypatch):
    monkeypatch.setenv("GRAZE_ROOT", str(project))
    return project


def write(path, data):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data))
    return path


def with_kit(job):
    return (Kit(job[0]), *job[1:])


def killed(*args, **kwargs):
    raise KILLED


def lib_path(root):
    return root / "build" / "lib" / JOB[0] / JOB[1] / f"{JOB[2]}.lib"


def one_error_line(capsys):
    error = capsys.readouterr().err
    print(f"stderr: {error.strip()}")
    assert error.count("\n") == 1 and error.startswith("graze: error:") and "Traceback" not in error
    return error


def assert_failed(target, capsys, reason="ngspice exited with -15"):
    assert not target.exists()
    record = records.read_failure(target)
    print(f"failure record of {target.name}: {record}")
    assert record["status"] == "failed" and reason in record["reason"]
    one_error_line(capsys)
    return record


# each step: a failure leaves no target and a record, a later success clears the record

def test_probe(root, monkeypatch, capsys):
    target = write(sweep.probe_path(Kit("sg13g2"), "sg13g2_inv_4"), {"status": "complete", "old": True})
    monkeypatch.setattr(sweep, "_probe", killed)
    assert cli.main(["probe", "sg13g2", "sg13g2_inv_4"]) == 1
    record = assert_failed(target, capsys)
    assert (record["deck"], record["log"]) == ("build/runs/x/deck.sp", "build/runs/x/deck.log")

    # a sweep run by hand names the failed probe
    assert cli.main(["sweep", *JOB]) == 1
    assert "the load probe of sg13g2_inv_4 failed: ngspice exited with -15" in capsys.readouterr().err

    monkeypatch.setattr(sweep, "_probe", lambda *args: {"status": "complete", "useful_load": 1e-13,
                                                              "largest_load": 1e-13})
    assert cli.main(["probe", "sg13g2", "sg13g2_inv_4"]) == 0
    assert json.loads(target.read_text())["status"] == "complete"
    assert records.read_failure(target) is None


def test_sweep(root, monkeypatch, capsys):
    write(sweep.probe_path(Kit("sg13g2"), "sg13g2_inv_4"), {"status": "complete"})
    target = write(sweep.sweep_path(*with_kit(JOB)), {"status": "complete", "old": True})
    monkeypatch.setattr(sweep, "_sweep", killed)
    assert cli.main(["sweep", *JOB]) == 1
    assert_failed(target, capsys)

    # a grid that still misses is a result, kept as the target
    monkeypatch.setattr(sweep, "_sweep", lambda *args: {"status": "refinement_failed", "reason": "3 centres miss"})
    assert cli.main(["sweep", *JOB]) == 0
    assert "left out: 3 centres miss" in capsys.readouterr().out
    assert json.loads(target.read_text())["status"] == "refinement_failed"
    assert records.read_failure(target) is None


def test_sweep_refuses_garbled_probe(root, capsys):
    write(sweep.probe_path(Kit("sg13g2"), "sg13g2_inv_4"), {"status": "complete"})
    sweep.probe_path(Kit("sg13g2"), "sg13g2_inv_4").write_text('{"status": "comp')
    assert cli.main(["sweep", *JOB]) == 1
    assert_failed(sweep.sweep_path(*with_kit(JOB)), capsys, reason="is not valid JSON")


def test_liberty(root, capsys):
    target = lib_path(root)
    target.parent.mkdir(parents=True)
    target.write_text("/* an earlier build */\n")

    # no sweep result fails; a garbled one too
    assert cli.main(["liberty", *JOB]) == 1
    assert_failed(target, capsys, reason="is missing")
    write(sweep.sweep_path(*with_kit(JOB)), {}).write_text("{")
    assert cli.main(["liberty", *JOB]) == 1
    assert_failed(target, capsys, reason="is not valid JSON")

    # a left-out sweep gets no Liberty, which is a result
    write(sweep.sweep_path(*with_kit(JOB)), {"status": "refinement_failed", "reason": "3 centres miss"})
    assert cli.main(["liberty", *JOB]) == 0
    assert not target.exists() and records.read_failure(target) is None


def test_unseen(root, monkeypatch, capsys):
    target = write(unseen.result_path(*with_kit(JOB)), {"status": "pass", "old": True})
    write(sweep.sweep_path(*with_kit(JOB)), {"status": "complete"})
    monkeypatch.setattr(unseen, "check", killed)
    assert cli.main(["unseen", *JOB]) == 1
    assert_failed(target, capsys)

    # a left-out sweep is recorded as not run, which is a result
    write(sweep.sweep_path(*with_kit(JOB)), {"status": "refinement_failed", "reason": "3 centres miss"})
    assert cli.main(["unseen", *JOB]) == 0
    assert json.loads(target.read_text())["status"] == "not_run"
    assert records.read_failure(target) is None


def test_fit(root, monkeypatch, capsys):
    target = write(fit.fit_path(*with_kit(JOB)), {"status": "complete", "old": True})
    write(unseen.result_path(*with_kit(JOB)), {"status": "pass"})
    monkeypatch.setattr(fit, "fit_cell", killed)
    assert cli.main(["fit", *JOB]) == 1
    assert_failed(target, capsys)

    def lmfit_fails(*args):
        raise fit.FitError("lmfit did not converge")
    monkeypatch.setattr(fit, "fit_cell", lmfit_fails)
    assert cli.main(["fit", *JOB]) == 1
    record = assert_failed(target, capsys, reason="lmfit did not converge")
    assert record["deck"] is None

    def fitted(*args):
        return records.write_json(fit.fit_path(*args), {"status": "complete"})
    monkeypatch.setattr(fit, "fit_cell", fitted)
    assert cli.main(["fit", *JOB]) == 0
    assert json.loads(target.read_text())["status"] == "complete"
    assert records.read_failure(target) is None


def test_fit_of_left_out_tables_is_a_result(root, monkeypatch, capsys):
    target = fit.fit_path(*with_kit(JOB))
    write(unseen.result_path(*with_kit(JOB)), {"status": "fail"})
    monkeypatch.setattr(fit, "fit_cell", killed)
    assert cli.main(["fit", *JOB]) == 0
    assert json.loads(target.read_text())["status"] == "not_run"
    assert records.read_failure(target) is None
