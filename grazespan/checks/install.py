# Install gate

import glob
import os
import re
import shutil
from dataclasses import dataclass

from ..kit import KitError, expand, read_toml, root, shown
from ..records import ReportError, read_failure, read_json, write_json
from ..sweep import probe_path, sweep_path
from ..units import is_number
from .pending import BLOCK_END, BLOCK_START, cell_key, corner_key, corner_library, parse, read, validate
from .unseen import describe, result_path

LISTED = "listed in signoff/pending"


@dataclass
class Decision:
    installed: bool
    reason: str = ""
    failed: bool = False


def record_path(kit, corner, cell):
    return root() / "build" / "checks" / "install" / kit.name / corner / f"{cell}.json"


def fit_result_path(kit, corner, cell):
    return root() / "build" / "fit" / kit.name / corner / f"{cell}.json"


def listed_out(kit, corner, cell, rows):
    """The reason a pending row outside the left-out block leaves this cell or its corner out, or None."""
    keys = {f"{kit.name}:liberty:{cell}/{corner}/present", f"{kit.name}:liberty:{corner}/present"}
    for row in rows:
        if not row.left_out and row.key in keys:
            return row.reason
    return None


def pending_rows(kits):
    pending = root() / "signoff" / "pending"
    if not pending.exists():
        raise FileNotFoundError(f"{pending} is missing")
    return read(pending, kits)


def _load(path):
    return read_json(path) if path.exists() else None


def steps(kit, corner, cell):
    """The make-driven steps of a cell and corner with their targets, in the order that make runs them."""
    return [("the load probe", probe_path(kit, cell)),
            ("the sweep", sweep_path(kit, corner, cell)),
            ("the Liberty writer", root() / "build" / "lib" / kit.name / corner / f"{cell}.lib"),
            ("the unseen-point check", result_path(kit, corner, cell)),
            ("the switching-resistance fit", fit_result_path(kit, corner, cell))]


def first_failure(kit, corner, cell):
    """The earliest step of a cell and corner that holds a failure record, with the record, or None."""
    for step, target in steps(kit, corner, cell):
        record = read_failure(target)
        if record is not None:
            return step, record
    return None


def _failure(step, record):
    files = [f"{name} {record[name]}" for name in ("deck", "log") if record.get(name)]
    where = f" ({', '.join(files)})" if files else ""
    reason = " ".join(str(record.get("reason") or "no reason recorded").split())
    return Decision(False, f"failed in {step}: {reason}{where}", True)


def decide(sweep, unseen, fit, listed=None, failure=None):
    """Whether a built cell library may be installed, why not, and whether a run failed.

    failure is the earliest failed step as (step, record); it outranks every result, because a failed
    step removes its own target but not the older targets of the steps after it.
    """
    if listed:
        return Decision(False, f"{LISTED}: {listed}")
    if failure is not None:
        return _failure(*failure)

    # sweep
    if sweep is None:
        return Decision(False, "not built: no sweep result and no failure record", True)
    if sweep.get("status") == "failed":
        return _failure("the sweep", sweep)
    if sweep.get("status") != "complete":
        return Decision(False, f"grid refinement: {sweep.get('reason', 'no complete sweep')}")

    # unseen points
    if unseen is None:
        return Decision(False, "not built: no unseen-point result and no failure record", True)
    if unseen.get("status") == "failed":
        return _failure("the unseen-point check", unseen)
    if unseen.get("status") == "fail":
        return Decision(False, f"unseen points: worst {describe(unseen['worst'])}")
    if unseen.get("status") != "pass":
        return Decision(False, f"unseen points not run: {unseen.get('reason', 'no result')}", True)

    # switching-resistance fit
    if fit is None:
        return Decision(False, "not built: no fit result and no failure record", True)
    if fit.get("status") != "complete":
        return _failure("the switching-resistance fit", fit)
    return Decision(True)


def judge(kit, corner, cell, rows):
    """The decision for one cell and corner from its results in build/."""
    return decide(_load(sweep_path(kit, corner, cell)), _load(result_path(kit, corner, cell)),
                  _load(fit_result_path(kit, corner, cell)), listed_out(kit, corner, cell, rows),
                  first_failure(kit, corner, cell))


def install(kit, corner, cell, kits):
    rows = pending_rows(kits)
    decision = judge(kit, corner, cell, rows)
    built = root() / "build" / "lib" / kit.name / corner / f"{cell}.lib"
    target = root() / "lib" / kit.name / corner / f"{cell}.lib"
    if decision.installed:
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(built, target)
        print(f"graze: installed {target.relative_to(root())}", flush=True)
    else:
        if target.exists():
            target.unlink()
        print(f"graze: left out {cell} at {corner}: {decision.reason}", flush=True)
    write_json(record_path(kit, corner, cell), {"kit": kit.name, "corner": corner, "cell": cell,
                                                "installed": decision.installed, "reason": decision.reason})
    return decision


def built_jobs():
    """Every (kit name, corner, cell) with a sweep result or a failed sweep in build/."""
    found = set()
    for folder in (root() / "build" / "sweeps", root() / "build" / "failed" / "sweeps"):
        found |= {(path.parent.parent.name, path.parent.name, path.stem)
                  for path in folder.glob("*/*/*.json") if path.parent.name != "probe"}
    return sorted(found)


def write_pending(jobs, kits):
    """Rewrite the block of left-out cells in signoff/pending; return the jobs that failed in simulation."""
    pending = root() / "signoff" / "pending"
    if not pending.exists():
        raise FileNotFoundError(f"{pending} is missing")
    text = pending.read_text()

    # read every row first, so a garbled file is left as it is
    rows = validate(parse(text, str(pending)), kits, str(pending))

    # decide each job
    block_rows, failed = [], []
    for kit, corner, cell in jobs:
        decision = judge(kit, corner, cell, rows)
        if decision.failed:
            failed.append((kit, corner, cell, decision.reason))
        if not decision.installed and not decision.reason.startswith(LISTED):
            block_rows.append(f"{kit.name}:liberty:{cell}/{corner}/present  left out, {decision.reason}")

    # replace the block
    if BLOCK_START in text:
        head, rest = text.split(BLOCK_START, 1)
        tail = rest.split(BLOCK_END, 1)[1]
    else:
        head, tail = text, "\n"
    block = "\n".join([BLOCK_START] + block_rows + [BLOCK_END])
    temporary = pending.with_suffix(".tmp")
    temporary.write_text(head.rstrip("\n") + "\n\n" + block + tail)
    os.replace(temporary, pending)
    print(f"graze: {len(block_rows)} left-out rows in signoff/pending", flush=True)
    return failed


# Corners with no installed cell

# the measured median that a left-out cell's row gives, and the best one that a corner row states
CELL_MEDIAN = re.compile(r"\bkit median error ([0-9]+(?:\.[0-9]+)?)%")
STATED_MEDIAN = re.compile(r"\bbest kit median error ([0-9]+(?:\.[0-9]+)?)%")


def signoff_report_path(kit):
    return root() / "build" / "signoff" / kit.name / "report.json"


def measured_medians(kit, corner, rows):
    """Every kit median measured at a corner, as (percent, what was measured, where it is written).

    The left-out cells' pending rows give each cell's own median, and signoff's last report gives the
    median of the library that the corner held at that run.
    """
    found = []
    keys = {cell_key(kit.name, cell, corner): cell for cell in kit.cells}
    for row in rows:
        match = CELL_MEDIAN.search(row.reason) if row.key in keys else None
        if match:
            found.append((float(match.group(1)), keys[row.key], f"signoff/pending line {row.line}"))

    # signoff's figures of its last run
    path = signoff_report_path(kit)
    if path.exists():
        figures = read_json(path).get("figures")
        if not isinstance(figures, dict):
            raise ReportError(f"{path} has no figures table")
        for name, value in figures.items():
            if not (name.startswith(f"kit_median_error_{corner}_") and name.endswith("_pct")) \
                    or "constraints" in name:
                continue
            if not is_number(value):
                raise ReportError(f"{path}: {name} = {shown(value)} is not a number")
            found.append((float(value), "the corner's library at the last signoff run",
                          f"{name} in build/signoff/{kit.name}/report.json"))
    return found


def best_median(kit, corner, rows):
    """The smallest measured kit median of a corner, or None where none was measured."""
    found = measured_medians(kit, corner, rows)
    return min(found, key=lambda item: item[0]) if found else None


def signoff_libs(kit):
    """The kit's signoff configuration and the `lib` globs of each corner that has one."""
    path = root() / kit.config["signoff_config"]
    entries = read_toml(path).get("corner", [])
    if not isinstance(entries, list) or not all(isinstance(entry, dict) and isinstance(entry.get("name"), str)
                                                for entry in entries):
        raise KitError(f"{path}: every [[corner]] needs a name")
    libs = {}
    for entry in entries:
        if "lib" not in entry:
            continue
        lib = entry["lib"]
        if not isinstance(lib, list) or not lib or not all(isinstance(pattern, str) for pattern in lib):
            raise KitError(f"{path}: corner {entry['name']}: lib = {shown(lib)} is not a list of paths")
        libs[entry["name"]] = lib
    return path, libs


def corner_row_text(kit, corner, rows):
    """The pending row that stands for a corner with no installed cell, with its best measured median."""
    best = best_median(kit, corner, rows)
    reason = "left out, no cell installed"
    if best is not None:
        reason += f"; best kit median error {best[0]:.1f}% ({best[1]})"
    elif corner in kit.kit_corners():
        reason += "; best kit median error N% (the smallest that you measured, as no row or report gives one)"
    return f"{corner_key(kit.name, corner)}  {reason}"


def median_problems(kit, corner, row, rows):
    """A corner row must state the best measured kit median, where the kit ships tables to measure one."""
    stated = STATED_MEDIAN.search(row.reason)
    best = best_median(kit, corner, rows)
    if best is not None:
        value, measured, source = best
        if stated is None or f"{float(stated.group(1)):.1f}" != f"{value:.1f}":
            return [f"signoff/pending line {row.line} must state `best kit median error {value:.1f}%`, the "
                    f"smallest measured ({measured}, {source})"]
        return []
    if stated is None and corner in kit.kit_corners():
        return [f"signoff/pending line {row.line} states no `best kit median error N%`, and neither a cell's row "
                f"nor build/signoff/{kit.name}/report.json gives one at {corner}"]
    return []


def corner_mismatch(kit, corner, lib, config, rows):
    """What to change so that a corner's installed cells, signoff `lib` and pending row agree."""
    state = corner_library(kit, corner, rows)
    key = corner_key(kit.name, corner)
    listed = [row for row in rows if row.key == key]
    cell_keys = {cell_key(kit.name, cell, corner) for cell in kit.cells}
    cell_rows = [row for row in rows if row.key in cell_keys]
    problems = []
    if len(listed) > 1:
        problems.append(f"signoff/pending lists {key} on lines {', '.join(str(row.line) for row in listed)}: "
                        "keep one")

    # a corner with cells keeps its lib and has no corner row
    if state.installed:
        held = state.holds
        if lib is None:
            problems.append(f"{held}, but its [[corner]] in {config} has no lib: add "
                            f"lib = [\"lib/{kit.name}/{corner}/*.lib\"]")
        for pattern in lib or []:
            if not glob.glob(str(root() / expand(pattern))):
                problems.append(f"lib {pattern!r} of corner {corner} in {config} matches no file, and signoff fails "
                                "on a library glob that matches nothing")
        for row in listed:
            problems.append(f"{held}, but signoff/pending line {row.line} lists {key}: remove the row, or run "
                            "`make install-lib`, which leaves every cell of a listed corner out")
        return problems

    # a corner with no cell has no lib, one corner row above the block and no cell rows
    if lib is not None:
        problems.append(f"{state.folder} holds no installed cell, and signoff fails on its empty library glob: "
                        f"drop lib from the [[corner]] named {corner} in {config}")
    if not listed:
        problems.append(f"signoff/pending has no {key} row: add `{corner_row_text(kit, corner, rows)}` above the "
                        "left-out block")
    for row in listed:
        if row.left_out:
            problems.append(f"signoff/pending line {row.line} lists {key} inside the left-out block, which "
                            "`graze misses` rewrites: move it above the block")
        problems += median_problems(kit, corner, row, rows)
    outside = [row for row in cell_rows if not row.left_out]
    if outside:
        problems.append(f"signoff judges nothing at a corner without lib and fails a row under which nothing "
                        f"fails: remove signoff/pending lines {', '.join(str(row.line) for row in outside)}, "
                        "once the corner row states their best kit median")
    inside = [row for row in cell_rows if row.left_out]
    if inside and listed:
        problems.append(f"the left-out block still lists cells of {corner} on lines "
                        f"{', '.join(str(row.line) for row in inside)}: run `graze misses`, which leaves them out of "
                        "the block while the corner row stands")
    return problems


def corner_problems(kits, rows):
    """Every corner of every kit whose installed cells, signoff `lib` and pending row disagree."""
    problems = []
    for kit in kits:
        path, libs = signoff_libs(kit)
        config = path.relative_to(root()) if path.is_relative_to(root()) else path
        for corner in kit.corners:
            problems += [f"{kit.name} {corner}: {line}"
                         for line in corner_mismatch(kit, corner, libs.get(corner), config, rows)]
    return problems
