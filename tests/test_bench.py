# Benchmark arithmetic tests (no timing is asserted)

import os
import subprocess
import sys

import pytest

from grazespan import bench
from grazespan.ngspice import NgspiceError

LOG = """No. of Data Rows : 423
Total analysis time (seconds) = 0.5
@@ point b1
Total analysis time (seconds) = 1.25
ngspice-45 done
"""


def result(load, point, share=0.9):
    return {"model_load": load, "per_point": point, "analysis_per_point": point * share, "analysis_share": share}


def test_figures_against_hand_calculation():
    print("bench: medians 2.0 s and 6.0 s over 100 points give 0.04 s a point")
    found = bench.figures([1.0, 3.0, 2.0], [7.0, 5.0, 6.0], [3.0, 3.6, 3.4], 100)
    assert found["model_load"] == pytest.approx(2.0)
    assert found["per_point"] == pytest.approx(0.04)
    assert found["analysis_per_point"] == pytest.approx(0.034)
    assert found["analysis_share"] == pytest.approx(0.85)


@pytest.mark.parametrize("loads,points,analysis,count", [
    ([], [5.0], [1.0], 10), ([1.0], [], [1.0], 10), ([1.0], [5.0], [], 10), ([1.0], [5.0], [1.0], 0),
    ([5.0], [5.0], [1.0], 10), ([6.0], [5.0], [1.0], 10)])
def test_figures_refuse_empty_or_inverted_runs(loads, points, analysis, count):
    with pytest.raises(ValueError):
        bench.figures(loads, points, analysis, count)


@pytest.mark.parametrize("kit,budget", sorted(bench.LOAD_BUDGETS.items()))
def test_model_load_budget_edges(kit, budget):
    print(f"bench: {kit} model load just inside and just past {budget} s")
    assert bench.judge(kit, result(budget * 0.999, 0.01)) == {}
    assert list(bench.judge(kit, result(budget * 1.001, 0.01))) == ["model load over"]


def test_point_budget_edges():
    assert bench.judge("sg13g2", result(0.1, bench.POINT_BUDGET * 0.999)) == {}
    assert list(bench.judge("sg13g2", result(0.1, bench.POINT_BUDGET * 1.001))) == ["point over"]


@pytest.mark.parametrize("share,ok", [(0.599, False), (0.601, True), (1.199, True), (1.201, False),
                                      (0.5, False), (2.0, False)])
def test_second_opinion_band(share, ok):
    assert (bench.judge("sg13g2", result(0.1, 0.01, share)) == {}) is ok


def test_every_problem_is_named():
    problems = bench.judge("sky130", result(9.0, 0.09, 2.0))
    assert len(problems) == 3


def test_analysis_time_takes_the_last_line():
    assert bench.analysis_seconds(LOG) == 1.25


@pytest.mark.parametrize("text", ["ngspice-45 done\n", "Total analysis time (seconds) = fast\n",
                                  "Total analysis time (seconds) =\n", "Total analysis time = 1.0\n"])
def test_analysis_time_missing_or_garbled_fails(text):
    with pytest.raises(NgspiceError):
        bench.analysis_seconds(text)


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(NgspiceError, match="not on the path"):
        bench.cpu_run(tmp_path / "run", "* empty\n.end\n", "")


def test_failing_deck_fails(tmp_path):
    deck = "* broken\nr1 a 0 1k\n.control\ntran 1p 1n\nmeas tran x find v(nosuchnode) at=1p\nquit\n.endc\n.end\n"
    with pytest.raises(NgspiceError):
        bench.cpu_run(tmp_path / "run", deck, "set num_threads=1\n")


def test_bench_without_probe_fails(project):
    print("bench: a cell with no load probe stops the benchmark")
    env = {**os.environ, "GRAZE_ROOT": str(project)}
    process = subprocess.run([sys.executable, "-m", "grazespan.cli", "bench",
                              "sg13g2/typ_1p20V_25C/sg13g2_inv_4"], cwd=project, env=env,
                             capture_output=True, text=True)
    assert process.returncode == 1
    assert "graze bench" not in process.stdout
    assert "probe" in process.stderr
