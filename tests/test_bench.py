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
    print("bench: loads read at 0.2 s and spans of 4.0 s over 100 points give 0.04 s a point")
    found = bench.figures([0.2, 0.3, 0.1], [4.2, 5.3, 3.1], [3.0, 3.6, 3.4], 100)
    assert found["model_load"] == pytest.approx(0.2)
    assert found["per_point"] == pytest.approx(0.04)
    assert found["analysis_per_point"] == pytest.approx(0.034)
    assert found["analysis_share"] == pytest.approx(0.85)


@pytest.mark.parametrize("loads,done,analysis,count", [
    ([], [], [], 10), ([1.0], [], [1.0], 10), ([1.0], [5.0], [], 10), ([1.0], [5.0], [1.0], 0),
    ([5.0], [5.0], [1.0], 10), ([6.0], [5.0], [1.0], 10), ([1.0, 6.0], [5.0, 5.0], [1.0, 1.0], 10)])
def test_figures_refuse_empty_or_inverted_runs(loads, done, analysis, count):
    with pytest.raises(ValueError):
        bench.figures(loads, done, analysis, count)


@pytest.mark.parametrize("loaded,done,process,ok", [
    (0.2, 3.0, 3.1, True), (0.2, 3.0, 2.995, True), (0.2, 3.0, 2.9, False), (3.0, 0.2, 3.1, False),
    (0.2, 0.2, 3.1, False)])
def test_readings_must_rise_within_the_process(tmp_path, loaded, done, process, ok):
    print(f"bench: readings {loaded} s and {done} s inside a process of {process} s")
    if ok:
        bench.check_readings(loaded, done, process, tmp_path)
    else:
        with pytest.raises(NgspiceError, match="not of this process"):
            bench.check_readings(loaded, done, process, tmp_path)


def test_stat_line_gives_user_plus_system(tmp_path):
    tick = os.sysconf("SC_CLK_TCK")
    path = tmp_path / "stat.txt"
    path.write_text(f"4242 (ngspice) R 1 2 3 4 5 6 7 8 9 10 {3 * tick} {tick} 0 0 20 0 1 0\n")
    assert bench.stat_seconds(path) == pytest.approx(4.0)


@pytest.mark.parametrize("text", ["", "4242 (ngspice) R 1 2\n", "4242 (ngspice) R 1 2 3 4 5 6 7 8 9 10 x 1\n",
                                  "no bracket here\n"])
def test_stat_line_garbled_fails(tmp_path, text):
    path = tmp_path / "stat.txt"
    path.write_text(text)
    with pytest.raises(NgspiceError):
        bench.stat_seconds(path)


def test_stat_line_missing_fails(tmp_path):
    with pytest.raises(NgspiceError, match="missing"):
        bench.stat_seconds(tmp_path / "stat.txt")


def test_readings_inside_ngspice_against_the_process(tmp_path):
    print("bench: a small deck reads its own CPU twice inside ngspice")
    deck = ("* readings\nr1 a 0 1k\nc1 a 0 1p\nv1 a 0 pulse(0 1 0 1n 1n 5n 10n)\n.control\n"
            "shell sh cpu.sh cpu_loaded.txt\ntran 1p 2u\nshell sh cpu.sh cpu_done.txt\nquit\n.endc\n.end\n")
    seconds, _ = bench.cpu_run(tmp_path / "run", deck, "set num_threads=1\n")
    loaded = bench.stat_seconds(tmp_path / "run" / "cpu_loaded.txt")
    done = bench.stat_seconds(tmp_path / "run" / "cpu_done.txt")
    bench.check_readings(loaded, done, seconds, tmp_path)
    assert done > 0.5 * seconds


def test_ngspice_time_out_fails(tmp_path, monkeypatch):
    print("bench: a run past its time-out fails and names its log")
    monkeypatch.setenv("GRAZE_PATIENCE", "0.0002")
    deck = "* long\nr1 a 0 1k\nc1 a 0 1p\nv1 a 0 pulse(0 1 0 1n 1n 5n 10n)\n.control\ntran 1p 100u\nquit\n.endc\n.end\n"
    with pytest.raises(NgspiceError, match="time-out") as caught:
        bench.cpu_run(tmp_path / "run", deck, "set num_threads=1\n")
    assert caught.value.log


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
