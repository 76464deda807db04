# Run lock of build/

import json
import os
import subprocess
import sys

import pytest

from grazespan import cli, lock
from grazespan.lock import LockError, RUN_VARIABLE, start_time


@pytest.fixture
def root(project, monkeypatch):
    monkeypatch.setenv("GRAZE_ROOT", str(project))
    monkeypatch.delenv(RUN_VARIABLE, raising=False)
    return project


@pytest.fixture
def other():
    """A process of this test's own that runs until the test ends."""
    process = subprocess.Popen(["sleep", "60"])
    yield process
    process.kill()
    process.wait()


def hold_for(process, root, start=None, held_root=None):
    path = root / "build" / "lock"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps({"pid": process.pid, "start": start or start_time(process.pid),
                                "command": "sleep 60", "root": str(held_root or root)}) + "\n")


def take_in_child(root, run_pid=None):
    """graze env in a child process, under run_pid as its make run when given."""
    environment = {key: value for key, value in os.environ.items() if key != RUN_VARIABLE}
    environment["GRAZE_ROOT"] = str(root)
    if run_pid is not None:
        environment[RUN_VARIABLE] = str(run_pid)
    return subprocess.run([sys.executable, "-m", "grazespan.cli", "env"], env=environment, capture_output=True,
                          text=True)


def test_take_and_release(root):
    mine = lock.take()
    print(f"held: {mine}")
    assert mine["pid"] == os.getpid() and mine["start"] == start_time(os.getpid())
    assert json.loads((root / "build" / "lock").read_text()) == mine
    assert lock.take() == mine
    lock.release(mine)
    assert (root / "build" / "lock").read_text() == ""


def test_running_holder_refuses(root, other):
    hold_for(other, root)
    with pytest.raises(LockError, match=rf"another run holds .*build/lock: pid {other.pid} \(sleep 60\)") as error:
        lock.take()
    print(f"refused: {error.value}")


def test_ended_holder_is_replaced(root):
    ended = subprocess.Popen(["true"])
    start = start_time(ended.pid)
    ended.wait()
    hold_for(ended, root, start=start or 1)
    assert lock.take()["pid"] == os.getpid()


def test_reused_pid_is_replaced(root, other):
    hold_for(other, root, start=start_time(other.pid) + 1)
    print("a record whose pid now belongs to a later process")
    assert lock.take()["pid"] == os.getpid()


def test_copied_lock_is_replaced(root, other, tmp_path):
    hold_for(other, root, held_root=tmp_path / "elsewhere")
    print("a record copied with build/ from another checkout")
    assert lock.take()["pid"] == os.getpid()


def test_garbled_lock_fails(root):
    path = root / "build" / "lock"
    path.parent.mkdir(parents=True)
    path.write_text('{"pid": 12')
    with pytest.raises(LockError, match=rf"{path} is garbled"):
        lock.take()


@pytest.mark.parametrize("value, words", [("12x", "is not a process id"),
                                          ("other", "names no process that this command runs under")])
def test_run_variable_must_name_an_ancestor(root, monkeypatch, other, value, words):
    monkeypatch.setenv(RUN_VARIABLE, str(other.pid) if value == "other" else value)
    with pytest.raises(LockError, match=words):
        lock.take()


def test_processes_of_one_run_share_the_lock(root, monkeypatch):
    # this test process stands for the make run
    monkeypatch.setenv(RUN_VARIABLE, str(os.getpid()))
    mine = lock.take()
    print(f"the run holds the lock: {mine}")

    shared = take_in_child(root, run_pid=os.getpid())
    print(f"a process of the run: status {shared.returncode}")
    assert shared.returncode == 0, shared.stderr

    alone = take_in_child(root)
    print(f"a process of no run: status {alone.returncode}, {alone.stderr.strip()}")
    assert alone.returncode == 1
    assert f"another run holds {root / 'build' / 'lock'}: pid {os.getpid()}" in alone.stderr


def test_refusal_is_one_line(root, other, capsys):
    hold_for(other, root)
    assert cli.main(["stamp", "sg13g2", "sg13g2_inv_4"]) == 1
    error = capsys.readouterr().err
    print(f"stderr: {error.strip()}")
    assert error.count("\n") == 1 and error.startswith("graze: error: another run holds")
    assert not (root / "build" / "stamps").exists()


# a build/ that cannot be written; tests run as root, where chmod stops no write, so a file stands where a folder
# must be, or the write itself is made to fail

def graze(root, *words):
    environment = {key: value for key, value in os.environ.items() if key != RUN_VARIABLE}
    environment["GRAZE_ROOT"] = str(root)
    return subprocess.run([sys.executable, "-m", "grazespan.cli", *words], env=environment, capture_output=True,
                          text=True)


def assert_one_line(result, path):
    print(f"status {result.returncode}: {result.stderr.strip()}")
    assert result.returncode == 1
    assert result.stderr.count("\n") == 1 and result.stderr.startswith("graze: error:")
    assert "Traceback" not in result.stderr and str(path) in result.stderr


def test_build_that_is_a_file(root):
    (root / "build").write_text("")
    assert_one_line(graze(root, "env"), root / "build")


def test_result_folder_that_is_a_file(root):
    (root / "build" / "checks").mkdir(parents=True)
    (root / "build" / "checks" / "install").write_text("")
    assert_one_line(graze(root, "install", "sg13g2", "typ_1p20V_25C", "sg13g2_inv_4"),
                    root / "build" / "checks" / "install")


def test_refused_write(root, monkeypatch, capsys):
    def refuse(source, target):
        raise PermissionError(13, "Permission denied", str(source), str(target))
    monkeypatch.setattr(os, "replace", refuse)
    assert cli.main(["install", "sg13g2", "typ_1p20V_25C", "sg13g2_inv_4"]) == 1
    error = capsys.readouterr().err
    print(f"stderr: {error.strip()}")
    assert error.count("\n") == 1 and error.startswith("graze: error:") and "Permission denied" in error
    assert str(root / "build" / "checks" / "install" / "sg13g2" / "typ_1p20V_25C") in error
