# External tool runs and their time-outs

import json
import os
import shutil
import time
from pathlib import Path
from types import SimpleNamespace

import pytest

from grazespan import ngspice, tools
from grazespan.checks import smoke
from grazespan.cli import main
from grazespan.kit import Kit
from grazespan.ngspice import NgspiceError
from grazespan.playback import PlaybackPoint, simulate
from grazespan.tools import ToolError

CASES = Path(__file__).parent / "cases"
INV_1 = ("sky130", "tt_025C_1v80", "sky130_fd_sc_hd__inv_1")
# the time-out, in seconds, that a stand-in sleeps past
SHORT = 0.5


def stub(tmp_path, monkeypatch, name, body):
    """Put a stand-in tool with the given shell body first on PATH."""
    folder = tmp_path / "stubs"
    folder.mkdir(exist_ok=True)
    path = folder / name
    path.write_text(f"#!/bin/sh\n{body}\n")
    path.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}:{os.environ['PATH']}")
    return path


def shorten(monkeypatch, name):
    """Cut the time-out of a tool to SHORT seconds."""
    monkeypatch.setenv("GRAZE_PATIENCE", repr(SHORT / tools.TIMEOUTS[name]))


def empty_path(tmp_path, monkeypatch):
    folder = tmp_path / "empty"
    folder.mkdir()
    monkeypatch.setenv("PATH", str(folder))


def sleeper(tmp_path, monkeypatch, name):
    """A stand-in that starts a child, records its process id and sleeps past any tiny time-out."""
    pids = tmp_path / f"{name}.pid"
    stub(tmp_path, monkeypatch, name, f"echo started\nsleep 30 &\necho $! > {pids}\nwait")
    shorten(monkeypatch, name)
    return pids


def ended(pid):
    """True once a process is gone or a zombie."""
    try:
        state = Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()[0]
    except FileNotFoundError:
        return True
    return state == "Z"


# tools.run

def test_run_writes_stdout_then_stderr(tmp_path, monkeypatch):
    stub(tmp_path, monkeypatch, "yosys", "echo out; echo err >&2; exit 3")
    result = tools.run(["yosys"], tmp_path / "logs" / "run.log")
    print(f"status {result.returncode}, log {(tmp_path / 'logs' / 'run.log').read_text()!r}")
    assert result.returncode == 3 and result.stdout == "out\n" and result.stderr == "err\n"
    assert (tmp_path / "logs" / "run.log").read_text() == "out\n\n--- stderr\nerr\n"


def test_time_out_fails_and_names_its_log(tmp_path, monkeypatch):
    pids = sleeper(tmp_path, monkeypatch, "yosys")
    log = tmp_path / "run.log"
    start = time.monotonic()
    with pytest.raises(ToolError, match=f"yosys ran past its time-out of .* s \\(log {log}\\)") as error:
        tools.run(["yosys", "-s", "x.ys"], log)
    print(f"after {time.monotonic() - start:.2f} s: {error.value}")
    assert error.value.log == str(log)
    assert "started" in log.read_text() and "stopped after its time-out" in log.read_text()

    # the child that the tool started is ended with it
    pid = int(pids.read_text())
    for _ in range(50):
        if ended(pid):
            break
        time.sleep(0.1)
    assert ended(pid), f"the child {pid} of the stopped tool still runs"


def test_time_out_with_a_child_holding_the_pipes_fails(tmp_path, monkeypatch):
    # a child in its own session outlives the stop and keeps the output pipes open
    pids = tmp_path / "escaped.pid"
    stub(tmp_path, monkeypatch, "magic", f"setsid sh -c 'echo $$ > {pids}; exec sleep 30' &\nsleep 30")
    shorten(monkeypatch, "magic")
    monkeypatch.setattr(tools, "GRACE", 0.5)
    log = tmp_path / "magic.log"
    try:
        with pytest.raises(ToolError, match="magic ran past its time-out") as error:
            tools.run(["magic"], log)
        print(f"refused: {error.value}")
        assert "output was lost" in log.read_text()
    finally:
        for _ in range(20):
            if pids.exists() and pids.read_text().strip():
                break
            time.sleep(0.1)
        if pids.exists() and pids.read_text().strip():
            os.kill(int(pids.read_text()), 9)


def test_missing_tool_fails_and_names_its_log(tmp_path, monkeypatch):
    empty_path(tmp_path, monkeypatch)
    log = tmp_path / "run" / "sta.log"
    with pytest.raises(ToolError, match=f"sta is not on the path \\(log {log}\\)") as error:
        tools.run(["sta", "-exit", "x.tcl"], log)
    print(f"refused: {error.value}")
    assert "sta is not on the path" in log.read_text()


def test_tool_that_cannot_start_fails(tmp_path, monkeypatch):
    path = stub(tmp_path, monkeypatch, "ngspice", "")
    path.write_bytes(b"\x7fELF garbled")
    with pytest.raises(ToolError, match="ngspice did not start") as error:
        tools.run(["ngspice", "-v"], tmp_path / "ngspice.log")
    print(f"refused: {error.value}")


def test_tool_without_a_time_out_fails(tmp_path):
    with pytest.raises(ToolError, match="no time-out is set for gnuplot"):
        tools.run(["gnuplot"], tmp_path / "gnuplot.log")


@pytest.mark.parametrize("value, message", [("slow", "not a number"), ("0", "not above zero"),
                                            ("-2", "not above zero")])
def test_garbled_patience_fails(tmp_path, monkeypatch, value, message):
    monkeypatch.setenv("GRAZE_PATIENCE", value)
    with pytest.raises(ToolError, match=message):
        tools.run(["yosys"], tmp_path / "yosys.log")


def test_patience_multiplies_the_time_out(monkeypatch):
    monkeypatch.setenv("GRAZE_PATIENCE", "2.5")
    assert tools.timeout_of("yosys-abc") == 2.5 * tools.TIMEOUTS["yosys-abc"]


def test_every_tool_of_the_project_has_a_time_out():
    assert {"ngspice", "yosys", "yosys-abc", "sta", "magic"} <= set(tools.TIMEOUTS)


# ngspice runs

class StubBench:
    """What ngspice.run asks of a bench before it reads any measure."""

    class kit:
        @staticmethod
        def spiceinit():
            return "* no settings\n"

    def frame(self, blocks, title):
        return f"* {title}\n" + "\n".join(blocks) + "\n.end\n"

    def block(self, point, max_step=None):
        return f"* point {point.ident}"


STUB_POINT = SimpleNamespace(ident="p0", kind="arc")


def test_ngspice_time_out_fails_the_deck(tmp_path, monkeypatch):
    sleeper(tmp_path, monkeypatch, "ngspice")
    with pytest.raises(NgspiceError, match="ngspice ran past its time-out") as error:
        ngspice.run(StubBench(), [STUB_POINT], tmp_path / "run", "time-out")
    print(f"refused: {error.value}")
    assert error.value.deck.endswith("deck.sp") and error.value.log.endswith("deck.log")
    log = (tmp_path / "run" / "deck.log").read_text()
    assert "--- stderr" in log and "stopped after its time-out" in log
    assert error.value.record()["status"] == "failed"


def test_missing_ngspice_fails_the_deck(tmp_path, monkeypatch):
    empty_path(tmp_path, monkeypatch)
    with pytest.raises(NgspiceError, match="ngspice is not on the path") as error:
        ngspice.run(StubBench(), [STUB_POINT], tmp_path / "run", "no ngspice")
    print(f"refused: {error.value}")
    assert (tmp_path / "run" / "deck.sp").exists() and (tmp_path / "run" / "deck.log").exists()


def test_ngspice_version_time_out_fails(project, tmp_path, monkeypatch):
    monkeypatch.setenv("GRAZE_ROOT", str(project))
    sleeper(tmp_path, monkeypatch, "ngspice")
    ngspice.ngspice_version.cache_clear()
    try:
        with pytest.raises(NgspiceError, match="ngspice ran past its time-out .*log build/runs/ngspice-version/"):
            ngspice.ngspice_version()
    finally:
        ngspice.ngspice_version.cache_clear()
    logs = list((project / "build" / "runs" / "ngspice-version").glob("*.log"))
    print(f"kept {[log.name for log in logs]}")
    assert len(logs) == 1 and "stopped after its time-out" in logs[0].read_text()


def test_ngspice_version_keeps_no_log_when_read(project, monkeypatch):
    monkeypatch.setenv("GRAZE_ROOT", str(project))
    ngspice.ngspice_version.cache_clear()
    try:
        version = ngspice.ngspice_version()
    finally:
        ngspice.ngspice_version.cache_clear()
    print(f"read {version}")
    assert version.startswith("ngspice-")
    assert not list((project / "build" / "runs" / "ngspice-version").glob("*.log"))


def test_playback_time_out_fails(tmp_path, monkeypatch):
    sleeper(tmp_path, monkeypatch, "ngspice")
    point = PlaybackPoint("p0", "A-Y", "negative_unate", "fall", 1.0, 12.7e-15, 552.0, 42.5e-15)
    with pytest.raises(NgspiceError, match="ngspice ran past its time-out") as error:
        simulate([point], tmp_path / "run", "time-out")
    print(f"refused: {error.value}")
    assert (tmp_path / "run" / "deck.sp").exists()
    assert "stopped after its time-out" in (tmp_path / "run" / "deck.log").read_text()


def test_playback_time_out_fails_the_command(project, tmp_path, monkeypatch):
    monkeypatch.setenv("GRAZE_ROOT", str(project))
    kit_name, corner, cell = INV_1
    library = project / "lib" / kit_name / corner / f"{cell}.lib"
    library.parent.mkdir(parents=True)
    library.write_text(f"/* stand-in for {cell} */\n")
    fit = project / "build" / "fit" / kit_name / corner / f"{cell}.json"
    fit.parent.mkdir(parents=True)
    shutil.copy(CASES / f"fit_{cell}_{corner}.json", fit)
    sleeper(tmp_path, monkeypatch, "ngspice")
    assert main(["playback", *INV_1]) == 1
    data = json.loads((project / "build" / "checks" / "playback" / kit_name / corner / f"{cell}.json").read_text())
    print(f"timed out: {data['status']}, {data['reason']}, log {data['log']}")
    assert data["status"] == "failed" and "ran past its time-out" in data["reason"]
    assert "stopped after its time-out" in (project / data["log"]).read_text()


def test_psp_check_time_out_fails(project, tmp_path, monkeypatch):
    monkeypatch.setenv("GRAZE_ROOT", str(project))
    sleeper(tmp_path, monkeypatch, "ngspice")
    with pytest.raises(NgspiceError, match="ngspice ran past its time-out .*log build/runs/psp/psp.log") as error:
        smoke.load_psp(Kit("sg13g2"))
    print(f"refused: {error.value}")
    assert "stopped after its time-out" in (project / "build" / "runs" / "psp" / "psp.log").read_text()
