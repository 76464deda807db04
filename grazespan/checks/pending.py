# Pending rows

import re

# checks whose bound is an accuracy gate of the specification; none may stand in pending
GATES = {"arcs", "reference", "unseen", "nets", "paths", "inversion"}

_KEY = re.compile(r"^[A-Za-z0-9_*.-]+:[a-z_]+(?::\S+)?$")


class PendingError(ValueError):
    pass


def parse(text):
    """Read pending rows as (key, reason); a garbled row fails."""
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("#"):
            continue
        parts = stripped.split(None, 1)
        if len(parts) < 2 or not parts[1].strip():
            raise PendingError(f"pending line {number} has no reason: {line!r}")
        if not _KEY.match(parts[0]):
            raise PendingError(f"pending line {number} has no NAME:CHECK key: {line!r}")
        rows.append((parts[0], parts[1].strip()))
    return rows


def gate_rows(rows):
    return [(key, reason) for key, reason in rows if key.split(":")[1] in GATES]


def check_file(path):
    with open(path, encoding="utf-8") as handle:
        rows = parse(handle.read())
    named = gate_rows(rows)
    if named:
        listed = "; ".join(key for key, _ in named)
        raise PendingError(f"signoff/pending names an accuracy gate: {listed}")
    return rows
