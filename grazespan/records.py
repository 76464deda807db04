# Result files and their run records

import datetime
import hashlib
import json
import os
from pathlib import Path

RUN_FIELDS = ("date", "graze_span", "ngspice")


class ReportError(ValueError):
    pass


def read_json(path):
    """A result file's JSON object; a missing, unreadable or garbled file fails naming its path."""
    return read_json_digest(path)[0]


def read_json_digest(path):
    """A result file's JSON object and the SHA-256 of the bytes it was read from."""
    path = Path(path)
    try:
        content = path.read_bytes()
        data = json.loads(content.decode())
    except FileNotFoundError:
        raise ReportError(f"{path} is missing") from None
    except OSError as error:
        raise ReportError(f"{path} cannot be read: {error.strerror}") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ReportError(f"{path} is not valid JSON: {error}") from None
    if not isinstance(data, dict):
        raise ReportError(f"{path} does not hold a JSON object")
    return data, hashlib.sha256(content).hexdigest()


def write_json(path, data, sort_keys=True, allow_nan=True):
    """Write a result file through a partial file beside it, so that a reader never sees half of one."""
    path = Path(path)
    text = json.dumps(data, indent=1, sort_keys=sort_keys, allow_nan=allow_nan) + "\n"
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(f"{path.name}.{os.getpid()}.partial")
    partial.write_text(text)
    os.replace(partial, path)
    return path


def recorded_run(path, data):
    """The record of the run that wrote a result file, with every field the report names."""
    run = data.get("run")
    if not isinstance(run, dict):
        raise ReportError(f"{path} has no run record: rerun the command that writes it")

    # check each field the report names
    for key in RUN_FIELDS:
        value = run.get(key)
        if not isinstance(value, str) or not value.strip():
            raise ReportError(f"{path}: the run record lacks {key}")
    try:
        valid = datetime.date.fromisoformat(run["date"]).isoformat() == run["date"]
    except ValueError:
        valid = False
    if not valid:
        raise ReportError(f"{path}: the run date {run['date']!r} is not a date in the form YYYY-MM-DD")
    return run


def listing(values, keep_order=False):
    """Values in words, as A, B and C: sorted without repeats, or in the order given."""
    values = list(values) if keep_order else sorted(set(values))
    if not values:
        return ""
    return values[0] if len(values) == 1 else ", ".join(values[:-1]) + " and " + values[-1]


def provenance(runs):
    """When the runs were made and with which tools: one date or the first and last, and every version."""
    dates = sorted({run["date"] for run in runs})
    when = f"on {dates[0]}" if len(dates) == 1 else f"between {dates[0]} and {dates[-1]}"
    return (f"{when} (graze-span {listing(run['graze_span'] for run in runs)}, "
            f"{listing(run['ngspice'] for run in runs)})")


# failure records

def failure_path(target):
    """build/failed/... for a step's target under build/: where its failure is recorded instead."""
    from .kit import root
    target = Path(target).resolve()
    build = root() / "build"
    if not target.is_relative_to(build):
        raise ValueError(f"{target} is not under {build}")
    return build / "failed" / target.relative_to(build)


def write_failure(target, record):
    """Record a failed step beside build/ and remove its target, so that the next make runs the step again."""
    Path(target).unlink(missing_ok=True)
    return write_json(failure_path(target), record)


def clear_failure(target):
    failure_path(target).unlink(missing_ok=True)


def read_failure(target):
    """The failure record of a step's target, or None."""
    path = failure_path(target)
    return read_json(path) if path.exists() else None
