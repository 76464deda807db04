# Run records of result files

import datetime
import json

RUN_FIELDS = ("date", "graze_span", "ngspice")


class ReportError(ValueError):
    pass


def read_json(path):
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ReportError(f"{path} is not valid JSON: {error}") from None
    if not isinstance(data, dict):
        raise ReportError(f"{path} does not hold a JSON object")
    return data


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


def listing(values):
    values = sorted(set(values))
    if len(values) == 1:
        return values[0]
    return ", ".join(values[:-1]) + " and " + values[-1]


def provenance(runs):
    """When the runs were made and with which tools: one date or the first and last, and every version."""
    dates = sorted({run["date"] for run in runs})
    when = f"on {dates[0]}" if len(dates) == 1 else f"between {dates[0]} and {dates[-1]}"
    return (f"{when} (graze-span {listing(run['graze_span'] for run in runs)}, "
            f"{listing(run['ngspice'] for run in runs)})")
