# Install gate

import os
import shutil
from dataclasses import dataclass

from ..kit import root
from ..records import read_failure, read_json, write_json
from ..sweep import probe_path, sweep_path
from .pending import BLOCK_END, BLOCK_START, parse, read, validate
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
