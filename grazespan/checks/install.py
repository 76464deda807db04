# Install gate

import json
import os
import shutil

from ..kit import root
from ..sweep import load_sweep, write_json
from .pending import parse
from .unseen import describe, result_path

BLOCK_START = "# cells left out by `make install-lib`, with their measured errors (rewritten by `graze misses`)"
BLOCK_END = "# end of the cells left out"


def record_path(kit, corner, cell):
    return root() / "build" / "checks" / "install" / kit / corner / f"{cell}.json"


LISTED = "listed in signoff/pending"


def listed_out(kit, corner, cell, rows):
    """The reason a pending row leaves this cell or its corner out, or None."""
    keys = {f"{kit}:liberty:{cell}/{corner}/present", f"{kit}:liberty:{corner}/present"}
    for key, reason in rows:
        if key in keys:
            return reason
    return None


def pending_rows():
    pending = root() / "signoff" / "pending"
    if not pending.exists():
        raise FileNotFoundError(f"{pending} is missing")
    text = pending.read_text()
    if BLOCK_START in text:
        head, rest = text.split(BLOCK_START, 1)
        text = head + (rest.split(BLOCK_END, 1)[1] if BLOCK_END in rest else "")
    return parse(text)


def decide(sweep, unseen, listed=None):
    """Whether a built cell library may be installed, and why not."""
    if listed:
        return False, f"{LISTED}: {listed}"
    if sweep.get("status") != "complete":
        return False, f"grid refinement: {sweep.get('reason', 'no complete sweep')}"
    if unseen.get("status") != "pass":
        if unseen.get("status") == "fail":
            return False, f"unseen points: worst {describe(unseen['worst'])}"
        return False, f"unseen points not run: {unseen.get('reason', 'no result')}"
    return True, ""


def install(kit, corner, cell):
    sweep = load_sweep(kit, corner, cell)
    unseen_file = result_path(kit, corner, cell)
    if not unseen_file.exists():
        raise FileNotFoundError(f"{unseen_file} is missing: run the unseen-point check first")
    unseen = json.loads(unseen_file.read_text())
    built = root() / "build" / "lib" / kit / corner / f"{cell}.lib"
    target = root() / "lib" / kit / corner / f"{cell}.lib"
    installed, reason = decide(sweep, unseen, listed_out(kit, corner, cell, pending_rows()))
    if installed:
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(built, target)
        print(f"graze: installed {target.relative_to(root())}", flush=True)
    else:
        if target.exists():
            target.unlink()
        print(f"graze: left out {cell} at {corner}: {reason}", flush=True)
    write_json(record_path(kit, corner, cell), {"kit": kit, "corner": corner, "cell": cell,
                                                "installed": installed, "reason": reason})


def write_pending():
    """Rewrite the block of left-out cells in signoff/pending from the install records."""
    rows = []
    for path in sorted((root() / "build" / "checks" / "install").glob("*/*/*.json")):
        record = json.loads(path.read_text())
        if not record["installed"] and not record["reason"].startswith(LISTED):
            rows.append(f"{record['kit']}:liberty:{record['cell']}/{record['corner']}/present"
                        f"  left out, {record['reason']}")
    pending = root() / "signoff" / "pending"
    text = pending.read_text() if pending.exists() else ""
    if BLOCK_START in text:
        head, rest = text.split(BLOCK_START, 1)
        tail = rest.split(BLOCK_END, 1)[1] if BLOCK_END in rest else ""
    else:
        head, tail = text, "\n"
    block = "\n".join([BLOCK_START] + rows + [BLOCK_END])
    temporary = pending.with_suffix(".tmp")
    temporary.write_text(head.rstrip("\n") + "\n\n" + block + tail)
    os.replace(temporary, pending)
    print(f"graze: {len(rows)} left-out rows in signoff/pending", flush=True)
