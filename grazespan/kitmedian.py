# Kit-table medians per cell

import csv
import datetime
import statistics
from pathlib import Path

from .kit import root
from .records import ReportError, read_json, write_json
from .units import is_number

COLUMNS = ("cell", "table", "own_ps", "kit_ps")


def reference_errors(path):
    """Each entry's error against the kit (percent) by cell, from signoff's models/reference.CORNER.csv."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path} is missing: run `signoff run` with the corner's cells installed first")
    errors = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        missing = [name for name in COLUMNS if name not in (reader.fieldnames or [])]
        if missing:
            raise ReportError(f"{path} lacks the columns {', '.join(missing)}")
        for number, row in enumerate(reader, 2):
            try:
                own, kit = float(row["own_ps"]), float(row["kit_ps"])
            except (TypeError, ValueError):
                raise ReportError(f"{path}, line {number}: unreadable delay or slew {row!r}") from None
            if not (is_number(own) and is_number(kit)) or kit == 0:
                raise ReportError(f"{path}, line {number}: the kit's value {row['kit_ps']!r} cannot be compared")
            errors.setdefault(row["cell"], []).append(abs(own / kit - 1.0) * 100.0)
    if not errors:
        raise ReportError(f"{path} holds no entry")
    return errors


def medians(kit, corners, label, folder=None):
    """The kit median of every corner and of each cell in it, as signoff's reference check forms it."""
    folder = Path(folder) if folder else root() / "build" / "signoff" / kit.name / "models"
    report = folder.parent / "report.json"
    if not report.is_file():
        raise ReportError(f"{report} is missing: run `signoff run signoff/{kit.name}.toml` first")
    date = datetime.datetime.fromtimestamp(report.stat().st_mtime, datetime.timezone.utc).date().isoformat()
    found = {"kit": kit.name, "netlist": label, "signoff_run": date, "corners": {}}
    for corner in corners:
        errors = reference_errors(folder / f"reference.{corner}.csv")
        every = [value for values in errors.values() for value in values]
        found["corners"][corner] = {
            "median_pct": statistics.median(every), "entries": len(every),
            "cells": {cell: {"median_pct": statistics.median(values), "entries": len(values)}
                      for cell, values in sorted(errors.items())}}
    return found


def medians_path(kit):
    return root() / "build" / "checks" / "kit_median" / f"{kit.name}.json"


def write_medians(kit, label):
    corners = kit.kit_corners()
    data = medians(kit, corners, label)
    data["made_by"] = f"graze kit-medians {kit.name} {label}"
    return write_json(medians_path(kit), data)


def read_medians(path):
    """A kit-median summary; a missing field or figure fails naming the file."""
    data = read_json(path)
    for key in ("kit", "netlist", "signoff_run", "made_by", "corners"):
        if key not in data:
            raise ReportError(f"{path} lacks {key}")
    for corner, entry in data["corners"].items():
        cells = entry.get("cells")
        if not is_number(entry.get("median_pct")) or not isinstance(cells, dict) or not cells:
            raise ReportError(f"{path}: corner {corner} lacks its median or its cells")
        for cell, figures in cells.items():
            if not isinstance(figures, dict) or not is_number(figures.get("median_pct")):
                raise ReportError(f"{path}: {cell} at {corner} lacks its median")
    return data
