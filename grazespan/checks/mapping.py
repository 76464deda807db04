# Yosys mapping check

import itertools
import json
import os
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from .. import libparse
from ..arcs import FunctionError, evaluate, parse_function, pins_of
from ..kit import root

TOP = "comparator4"
SCRIPT, LOG, STAT, NETLIST = "map.ys", "yosys.log", "stat.json", "mapped.v"
PROVEN = "Equivalence successfully proven!"

# ABC 1.01 in Yosys 0.69 rejects a library with fewer than three cell classes, crashes in &nf without a
# buffer, and aborts without a two-input AND-type gate
NEEDED = ("inverter", "buffer", "two-input gate")


class MappingError(ValueError):
    pass


class IncompleteLibrary(MappingError):
    """A library without the cells that ABC needs, refused before Yosys runs."""


@dataclass
class Mapping:
    library: Path
    cells: dict
    verdict: str


def design_path():
    return root() / "yosys" / f"{TOP}.v"


def kind_of(function_text):
    """The kind ABC needs that one output function is, or None."""
    tree = parse_function(function_text)
    pins = sorted(pins_of(tree))
    rows = itertools.product((False, True), repeat=len(pins))
    table = tuple(evaluate(tree, dict(zip(pins, bits))) for bits in rows)
    if table == (True, False):
        return "inverter"
    if table == (False, True):
        return "buffer"

    # AND, NAND, OR and NOR, also with an inverted input, have one odd row out of four
    if len(pins) == 2 and sum(table) in (1, 3):
        return "two-input gate"
    return None


def library_kinds(library):
    """Map each needed kind to the combinational cells of the library that provide it."""
    try:
        group = libparse.read_library(library)
    except (OSError, libparse.LibertyError) as error:
        raise MappingError(f"cannot read the library {library}: {error}") from None
    kinds = {kind: [] for kind in NEEDED}
    for cell in group.all("cell"):
        name = cell.args[0] if cell.args else "?"
        if cell.attrs.get("dont_use") == "true" or cell.find("ff") or cell.find("latch"):
            continue
        inputs = [pin.args[0] for pin in cell.all("pin") if pin.attrs.get("direction") == "input"]
        outputs = [pin for pin in cell.all("pin") if pin.attrs.get("direction") == "output"]
        if len(outputs) != 1 or "function" not in outputs[0].attrs:
            continue
        try:
            kind = kind_of(outputs[0].attrs["function"])
        except FunctionError as error:
            raise MappingError(f"{library}: cell {name} has an unreadable function: {error}") from None
        if kind and len(inputs) == (2 if kind == "two-input gate" else 1):
            kinds[kind].append(name)
    return kinds


def check_library(library):
    """Refuse a library on which ABC would stop, and name what it lacks."""
    kinds = library_kinds(library)
    missing = [kind for kind in NEEDED if not kinds[kind]]
    if missing:
        raise IncompleteLibrary(f"{library} has no {' and no '.join(missing)}, and ABC cannot map to a library without "
                           "an inverter, a buffer and a two-input AND, NAND, OR or NOR gate")
    return kinds


def quoted(path):
    return '"' + str(Path(path).resolve()) + '"'


def script_lines(library, design, gold):
    lines = []
    if gold != design:
        lines += ["# synthesise the gold from its own source", f"read_verilog {quoted(gold)}",
                  f"synth -flatten -top {TOP}", "design -save gold", "design -reset", ""]
    lines += ["# map the design to the library", f"read_verilog {quoted(design)}", f"synth -flatten -top {TOP}"]
    if gold == design:
        lines.append("design -save gold")
    lines += [f"abc -liberty {quoted(library)}", "opt_clean -purge", f"tee -q -o {STAT} stat -json",
              f"write_verilog -noattr {NETLIST}", ""]
    lines += ["# replace each cell by its Liberty function", f"read_liberty {quoted(library)}",
              f"hierarchy -top {TOP}", "flatten", "design -save gate", ""]
    lines += ["# prove the gate netlist against the gold", "design -reset", f"design -copy-from gold -as gold {TOP}",
              f"design -copy-from gate -as gate {TOP}", "equiv_make gold gate equiv", "hierarchy -top equiv",
              "equiv_simple", "equiv_induct", "equiv_status -assert"]
    return lines


def log_problems(text):
    """Lines of a Yosys log that fail the check."""
    problems = []
    for line in text.splitlines():
        if "Cannot find" in line or "Assert" in line or "assertion" in line or "ERROR" in line:
            problems.append(line.strip())
    return problems


def mapped_cells(stat, library, log):
    """Cell counts of the mapped top module from `stat -json`; internal gates fail the check."""
    module = stat.get("modules", {}).get("\\" + TOP)
    if module is None or "num_cells_by_type" not in module:
        raise MappingError(f"{library}: the stat report lacks the cells of {TOP} (see {log})")
    cells = dict(module["num_cells_by_type"])
    internal = sorted(name for name in cells if name.startswith("$"))
    if internal:
        raise MappingError(f"{library}: the mapped netlist still holds internal gates {', '.join(internal)} "
                           f"(see {log})")
    if not cells:
        raise MappingError(f"{library}: the mapped netlist holds no cell (see {log})")
    return cells


def run_yosys(folder, library, log):
    executable = shutil.which("yosys")
    if executable is None:
        raise MappingError(f"yosys is not on the path, so {library} was not mapped")

    # Give Yosys its own TMPDIR in the run folder. Its abc pass caches a converted copy of the library under
    # TMPDIR, keyed by path and modification time only, so a library rewritten in the same second could
    # otherwise be read from a stale copy.
    scratch = folder / "tmp"
    shutil.rmtree(scratch, ignore_errors=True)
    scratch.mkdir()
    environment = {**os.environ, "TMPDIR": str(scratch)}

    with open(log, "w") as handle:
        return subprocess.run([executable, "-s", SCRIPT], cwd=folder, stdout=handle, stderr=subprocess.STDOUT,
                              env=environment).returncode


def check_mapping(library, folder, design=None, gold=None):
    """Map the design to the library with Yosys and prove the netlist equivalent to the gold source."""
    library = Path(library)
    design = Path(design) if design else design_path()
    gold = Path(gold) if gold else design
    for source in (design, gold):
        if not source.is_file():
            raise MappingError(f"{source} is missing, so {library} was not mapped")
    check_library(library)

    # clear the outputs of an earlier run
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name in (SCRIPT, LOG, STAT, NETLIST):
        (folder / name).unlink(missing_ok=True)
    (folder / SCRIPT).write_text("\n".join(script_lines(library, design, gold)) + "\n")
    log = folder / LOG

    code = run_yosys(folder, library, log)
    text = log.read_text(errors="replace")
    problems = log_problems(text)
    if any("unproven" in line for line in problems):
        raise MappingError(f"{library}: equivalence with {gold} is not proven: {problems[0]} (see {log})")
    if code != 0 or problems:
        detail = problems[0] if problems else "no ERROR line in the log"
        raise MappingError(f"{library}: yosys exited with status {code}: {detail} (see {log})")

    try:
        stat = json.loads((folder / STAT).read_text())
    except (OSError, ValueError) as error:
        raise MappingError(f"{library}: no readable stat report: {error} (see {log})") from None
    cells = mapped_cells(stat, library, log)
    if PROVEN not in text:
        raise MappingError(f"{library}: the log does not say that equivalence was proven (see {log})")
    return Mapping(library, cells, "equivalent")


def describe(cells):
    return ", ".join(f"{count} {name}" for name, count in sorted(cells.items()))


def run_folder(library):
    """build/runs/mapping/ and the library's path under build/lib, or its bare name from elsewhere."""
    library = Path(library).resolve()
    merged = root() / "build" / "lib"
    name = library.relative_to(merged) if library.is_relative_to(merged) else Path(library.name)
    return root() / "build" / "runs" / "mapping" / name.with_suffix("")


def pending_key(library):
    """graze:mapping:KIT/CORNER of a merged library under build/lib, or None for another file."""
    library = Path(library).resolve()
    merged = root() / "build" / "lib"
    if not library.is_relative_to(merged):
        return None
    parts = library.relative_to(merged).with_suffix("").parts
    parts = parts[1:] if parts[0] == "candidate" else parts
    return f"graze:mapping:{'/'.join(parts)}" if len(parts) == 2 else None


def listed_rows():
    from .pending import read
    return {row.key: row for row in read(root() / "signoff" / "pending")}


def map_libraries(libraries):
    """Map to each library in its own run folder; 1 if any failed, else 0.

    A library refused for lacking cells passes only while signoff/pending lists it, and a listed library
    that maps fails, so that its row is removed.
    """
    folders = [run_folder(library) for library in libraries]
    shared = sorted({folder.name for folder in folders if folders.count(folder) > 1})
    if shared:
        raise MappingError(f"two libraries would share the run folder of {', '.join(shared)}: rename one")
    rows = listed_rows()
    failed = 0
    for library, folder in zip(libraries, folders):
        key = pending_key(library)
        row = rows.get(key)
        print(f"graze: mapping {TOP} to {library} in {shown(folder)}/", flush=True)
        try:
            result = check_mapping(library, folder)
        except IncompleteLibrary as error:
            if row:
                print(f"graze: listed in signoff/pending ({key}): {error}", flush=True)
                continue
            failed += 1
            print(f"graze: FAILED: {error}", flush=True)
            continue
        except MappingError as error:
            failed += 1
            print(f"graze: FAILED: {error}", flush=True)
            continue
        if row:
            failed += 1
            print(f"graze: FAILED: {library} maps, but signoff/pending line {row.line} still lists {key}",
                  flush=True)
            continue
        print(f"graze: {library}: {result.verdict}, {describe(result.cells)}", flush=True)
    print(f"graze: {len(libraries) - failed} of {len(libraries)} libraries map {TOP} with a proven equivalence "
          "or stand in signoff/pending", flush=True)
    return 1 if failed else 0


def shown(path):
    try:
        return path.relative_to(root())
    except ValueError:
        return path
