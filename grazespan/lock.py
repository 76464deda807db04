# Run lock of build/

import fcntl
import json
import os
from pathlib import Path

from .kit import root

# set by the top make, so that the graze processes of one make run share its hold on the lock
RUN_VARIABLE = "GRAZE_RUN_PID"


class LockError(RuntimeError):
    pass


def lock_path():
    return root() / "build" / "lock"


def process_fields(pid):
    """Fields 3 onwards of /proc/PID/stat, or None when no such process runs."""
    try:
        text = Path(f"/proc/{pid}/stat").read_text()
    except (FileNotFoundError, ProcessLookupError):
        return None
    return text.rsplit(")", 1)[1].split()


def start_time(pid):
    """When a process started, in clock ticks after boot, or None when it has ended."""
    fields = process_fields(pid)
    return int(fields[19]) if fields else None


def ancestors(pid):
    found = []
    while pid > 1:
        fields = process_fields(pid)
        if fields is None:
            break
        pid = int(fields[1])
        found.append(pid)
    return found


def command_line(pid):
    try:
        words = Path(f"/proc/{pid}/cmdline").read_bytes().split(b"\0")
    except OSError:
        return ""
    return " ".join(word.decode(errors="replace") for word in words if word)


def owner():
    """The process that holds the lock for this command: the make run it belongs to, else the command itself."""
    text = os.environ.get(RUN_VARIABLE, "").strip()
    if not text:
        pid = os.getpid()
    else:
        try:
            pid = int(text)
        except ValueError:
            raise LockError(f"{RUN_VARIABLE}={text!r} is not a process id") from None

        # a value that names no make above this process would let two runs share the lock
        if pid != os.getpid() and pid not in ancestors(os.getpid()):
            raise LockError(f"{RUN_VARIABLE}={pid} names no process that this command runs under; "
                            "unset it to run graze by hand")
    return {"pid": pid, "start": start_time(pid), "command": command_line(pid), "root": str(root())}


def read_holder(handle, path):
    handle.seek(0)
    text = handle.read()
    if not text.strip():
        return None
    try:
        holder = json.loads(text)
        holder = {"pid": int(holder["pid"]), "start": int(holder["start"]), "command": str(holder["command"]),
                  "root": str(holder["root"])}
    except (ValueError, KeyError, TypeError):
        raise LockError(f"{path} is garbled; remove it once no make or graze runs in this checkout") from None
    return holder


def is_running(holder):
    """Whether the holder still runs in this checkout; a lock file copied with build/ to another root holds nothing."""
    return holder["root"] == str(root()) and start_time(holder["pid"]) == holder["start"]


def take():
    """Hold build/lock for this command's run, or fail at once naming the run that holds it.

    The record stays in the file after its holder ends; a holder whose process has ended, or whose pid now
    belongs to a later process, no longer holds the lock.
    """
    path = lock_path()
    mine = owner()
    try:
        path.parent.mkdir(parents=True, exist_ok=True)
        handle = open(path, "a+")
    except OSError as error:
        where = f"{error.filename}: " if error.filename and str(error.filename) != str(path) else ""
        raise LockError(f"cannot open the run lock {path}: {where}{error.strerror}") from None
    with handle:
        fcntl.flock(handle, fcntl.LOCK_EX)
        holder = read_holder(handle, path)
        if holder and (holder["pid"], holder["start"]) != (mine["pid"], mine["start"]) and is_running(holder):
            raise LockError(f"another run holds {path}: pid {holder['pid']} ({holder['command']}); "
                            "wait for it to end, because two runs in one checkout overwrite each other's results")
        if holder != mine:
            handle.seek(0)
            handle.truncate()
            handle.write(json.dumps(mine) + "\n")
            handle.flush()
    return mine


def release(mine):
    """Give the lock up at the end of a command run by hand; a make run's hold ends with its make."""
    if mine["pid"] != os.getpid():
        return
    path = lock_path()
    try:
        handle = open(path, "r+")
    except FileNotFoundError:
        return
    with handle:
        fcntl.flock(handle, fcntl.LOCK_EX)
        try:
            holder = read_holder(handle, path)
        except LockError:
            return
        if holder == mine:
            handle.seek(0)
            handle.truncate()
