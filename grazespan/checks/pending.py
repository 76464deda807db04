# Pending rows

import fnmatch
import re
from dataclasses import dataclass

from ..kit import root


# checks whose bound is an accuracy gate, which no pending row may name
GATES = {"arcs", "reference", "unseen", "nets", "paths", "inversion"}

# signoff's checks of a models configuration, and the project's own keys
SIGNOFF_CHECKS = {"lock", "logic", "liberty", "arcs", "reference", "spec", "rebuilt", "goals", "faults"}
PROJECT = "graze"
PROJECT_CHECKS = {"part", "fault"}
# a merged library that the comparator cannot be mapped to: graze:mapping:KIT/CORNER
PROJECT_MAPPING = "mapping"
# a cell whose inversion figure misses its gate: KIT:scaling:CELL
KIT_SCALING = "scaling"

BLOCK_START = "# cells left out of lib/, with their measured errors or failures (rewritten by `graze misses`)"
BLOCK_END = "# end of the cells left out"

_KEY = re.compile(r"^[A-Za-z0-9_*?.-]+:[a-z_]+(?::\S+)?$")
_WORD = re.compile(r"^[a-z]+$")


class PendingError(ValueError):
    pass


@dataclass
class Row:
    key: str
    reason: str
    line: int
    left_out: bool = False

    @property
    def parts(self):
        name, check, *item = self.key.split(":", 2)
        return name, check, item[0] if item else None


def parse(text, source="signoff/pending"):
    """Read pending rows with their line numbers; a garbled row or block fails."""
    rows = []
    opened = None
    closed = False
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()

        # left-out block markers
        if stripped == BLOCK_START:
            if opened is not None or closed:
                raise PendingError(f"{source} line {number}: a second left-out block starts")
            opened = number
            continue
        if stripped == BLOCK_END:
            if opened is None:
                raise PendingError(f"{source} line {number}: the left-out block ends before it starts")
            opened, closed = None, True
            continue
        if not stripped or stripped.startswith("#"):
            continue

        # key and reason
        parts = stripped.split(None, 1)
        if len(parts) < 2 or not parts[1].strip():
            raise PendingError(f"{source} line {number} has no reason: {line!r}")
        if not _KEY.match(parts[0]):
            raise PendingError(f"{source} line {number} has no NAME:CHECK key: {line!r}")
        rows.append(Row(parts[0], parts[1].strip(), number, opened is not None))
    if opened is not None:
        raise PendingError(f"{source} line {opened}: the left-out block is not closed")
    return rows


def known_names(kits):
    """Each kit's locked cells and corners."""
    return {kit.name: (set(kit.cells), set(kit.corners)) for kit in kits}


def _matches(pattern, names):
    return any(fnmatch.fnmatchcase(name, pattern) for name in names)


def validate(rows, kits, source="signoff/pending"):
    """Check that every key names a kit, check, cell and corner that exist."""
    known = known_names(kits)
    for row in rows:
        name, check, item = row.parts
        where = f"{source} line {row.line}"

        # the project's own rows
        if name == PROJECT and check == PROJECT_MAPPING:
            kit, _, corner = (item or "").partition("/")
            if kit not in known or corner not in known[kit][1]:
                raise PendingError(f"{where}: {row.key} is not graze:mapping:KIT/CORNER of a kit and corner "
                                   "that exist")
            continue
        if name == PROJECT:
            if check not in PROJECT_CHECKS or not item or not re.fullmatch(r"[a-z0-9_]+", item):
                raise PendingError(f"{where}: {row.key} is not graze:{'|'.join(sorted(PROJECT_CHECKS))}:WORD "
                                   f"(unknown check {check!r} or item)")
            continue

        # kit, check and item
        kits = [kit for kit in known if fnmatch.fnmatchcase(kit, name)]
        if not kits:
            raise PendingError(f"{where}: {row.key} names no kit ({name!r}; kits: {', '.join(sorted(known))})")
        if check == KIT_SCALING:
            if len(kits) != 1 or item not in known[kits[0]][0]:
                raise PendingError(f"{where}: {row.key} is not KIT:scaling:CELL of a kit and one of its cells")
            continue
        if check not in SIGNOFF_CHECKS | GATES:
            raise PendingError(f"{where}: {row.key} names no check of signoff or of the project ({check!r})")
        for segment in item.split("/") if item else []:
            if segment == "*" or _WORD.match(segment):
                continue
            if not any(_matches(segment, known[kit][0] | known[kit][1]) for kit in kits):
                raise PendingError(f"{where}: {row.key} names no cell or corner of {', '.join(kits)} "
                                   f"in the locked lists ({segment!r})")
    return rows


def gate_rows(rows):
    return [row for row in rows if row.parts[1] in GATES]


def read(path, kits):
    """Parse and validate a pending file against every kit."""
    with open(path, encoding="utf-8") as handle:
        text = handle.read()
    return validate(parse(text, str(path)), kits, str(path))


def corner_key(kit_name, corner):
    return f"{kit_name}:liberty:{corner}/present"


def cell_key(kit_name, cell, corner):
    return f"{kit_name}:liberty:{cell}/{corner}/present"


def pending_path():
    return root() / "signoff" / "pending"


@dataclass
class CornerLibrary:
    kit: str
    corner: str
    cells: list
    row: Row | None

    @property
    def folder(self):
        return f"lib/{self.kit}/{self.corner}/"

    @property
    def installed(self):
        return bool(self.cells)

    @property
    def holds(self):
        count = len(self.cells)
        return f"{self.folder} holds {count} installed cell{'' if count == 1 else 's'}"

    def not_run(self):
        """Why nothing that links this corner's library can run; empty while a cell is installed."""
        if self.cells:
            return ""
        if self.row is None:
            return (f"no installed cell in {self.folder}, and signoff/pending has no "
                    f"{corner_key(self.kit, self.corner)} row for it, which `graze gates` fails on")
        return (f"no installed cell in {self.folder}; signoff/pending line {self.row.line} lists "
                f"{self.row.key}: {self.row.reason}")


def corner_library(kit, corner, rows=None):
    """The cells installed at a corner and, where there is none, the pending row that stands for it.

    rows defaults to signoff/pending, read only when the corner holds no cell; a garbled row fails.
    """
    cells = sorted(path.stem for path in (root() / "lib" / kit.name / corner).glob("*.lib"))
    if cells:
        return CornerLibrary(kit.name, corner, cells, None)
    if rows is None:
        path = pending_path()
        if not path.exists():
            raise FileNotFoundError(f"{path} is missing")
        rows = parse(path.read_text(), str(path))
    found = [row for row in rows if row.key == corner_key(kit.name, corner)]
    return CornerLibrary(kit.name, corner, [], found[0] if found else None)


def check_file(path, kits):
    """Fail on a row that names an accuracy gate, then on a row that names what does not exist."""
    with open(path, encoding="utf-8") as handle:
        rows = parse(handle.read(), str(path))
    named = gate_rows(rows)
    if named:
        listed = "; ".join(f"{row.key} (line {row.line})" for row in named)
        raise PendingError(f"signoff/pending names an accuracy gate: {listed}")
    return validate(rows, kits, str(path))
