# External tool runs

import os
import shutil
import signal
import subprocess
from pathlib import Path

# seconds a single run may take before it fails, set far above a normal run so that only a hung tool meets them
TIMEOUTS = {"ngspice": 1800, "yosys": 600, "yosys-abc": 600, "sta": 300, "magic": 600, "signoff": 1800}
# seconds to read what a stopped tool wrote before giving up on its pipes
GRACE = 10


class ToolError(RuntimeError):
    """A tool that is missing, that did not start, or that ran past its time-out; the message names the log."""

    def __init__(self, message, log=None):
        self.message = message
        self.log = str(log) if log else None
        super().__init__(message + (f" (log {log})" if log else ""))


def patience():
    """GRAZE_PATIENCE multiplies every time-out, for a slow machine; a garbled value fails."""
    text = os.environ.get("GRAZE_PATIENCE", "1")
    try:
        value = float(text)
    except ValueError:
        raise ToolError(f"GRAZE_PATIENCE={text!r} is not a number") from None
    if not value > 0:
        raise ToolError(f"GRAZE_PATIENCE={text!r} is not above zero")
    return value


def timeout_of(tool):
    if tool not in TIMEOUTS:
        raise ToolError(f"no time-out is set for {tool}")
    return TIMEOUTS[tool] * patience()


def executable(tool, log=None):
    found = shutil.which(tool)
    if found is None:
        raise ToolError(f"{tool} is not on the path", log)
    return found


def run(command, log, cwd=None, env=None, stdin=None, tool=None):
    """Run a tool to its end with its own time-out, and write its output and errors to the log.

    A missing tool or a time-out raises ToolError naming the log; the caller judges the exit status
    and the output of the CompletedProcess returned.
    """
    tool = tool or Path(command[0]).name
    limit = timeout_of(tool)
    log = Path(log)
    log.parent.mkdir(parents=True, exist_ok=True)

    # a missing tool leaves a log that says so, since the error names it
    try:
        command = [executable(command[0], log), *command[1:]]
    except ToolError as error:
        log.write_text(f"graze: {error.message}\n")
        raise

    # start the tool in its own session so a time-out ends its children too
    try:
        process = subprocess.Popen(command, cwd=cwd, env=env, stdout=subprocess.PIPE, stderr=subprocess.PIPE,
                                   stdin=subprocess.DEVNULL if stdin is None else subprocess.PIPE, text=True,
                                   errors="replace", start_new_session=True)
    except OSError as error:
        log.write_text(f"graze: {tool} did not start: {error}\n")
        raise ToolError(f"{tool} did not start: {error.strerror or error}", log) from None
    try:
        stdout, stderr = process.communicate(stdin, timeout=limit)
    except subprocess.TimeoutExpired:
        stop(process)
        stdout, stderr = drain(process)
        log.write_text(f"{stdout}\n--- stderr\n{stderr}\ngraze: {tool} stopped after its time-out of {limit:g} s\n")
        raise ToolError(f"{tool} ran past its time-out of {limit:g} s", log) from None
    log.write_text(f"{stdout}\n--- stderr\n{stderr}")
    return subprocess.CompletedProcess(command, process.returncode, stdout, stderr)


def drain(process):
    """The output of a stopped process; a child that left its session and holds the pipes cannot hang the read."""
    try:
        return process.communicate(timeout=GRACE)
    except subprocess.TimeoutExpired:
        for pipe in (process.stdout, process.stderr):
            pipe.close()
        process.wait()
        return "", f"graze: the output was lost, a child of the tool still held its pipes {GRACE:g} s after the stop"


def stop(process):
    """End a process and everything it started."""
    try:
        os.killpg(process.pid, signal.SIGKILL)
    except ProcessLookupError:
        pass
