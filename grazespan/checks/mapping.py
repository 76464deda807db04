# Yosys mapping check

import itertools
from dataclasses import dataclass
from pathlib import Path

from .. import libparse, tools
from ..arcs import FunctionError, evaluate, parse_function, pins_of
from ..kit import root
from ..records import ReportError, read_json
from .pending import corner_library, read

TOP = "comparator4"
# the three runs of a mapping and what each writes: Yosys synthesises, ABC maps in its own process, Yosys proves
SYNTH_SCRIPT, SYNTH_LOG, GOLD, INPUT = "synth.ys", "synth.log", "gold.il", "input.blif"
ABC_SCRIPT, ABC_LOG, GATES, GENERIC, MAPPED = "abc.script", "abc.log", "gates.genlib", "generic.blif", "mapped.blif"
SCRIPT, LOG, STAT, NETLIST = "prove.ys", "prove.log", "stat.json", "mapped.v"
OUTPUTS = (SYNTH_SCRIPT, SYNTH_LOG, GOLD, INPUT, ABC_SCRIPT, ABC_LOG, GATES, GENERIC, MAPPED, SCRIPT, LOG, STAT,
           NETLIST)
PROVEN = "Equivalence successfully proven!"

# Any `abc` pass of Yosys 0.69 runs yosys-abc as a coprocess over pipes, which can deadlock, so `synth` runs with
# -noabc and ABC runs on its own on a script file in two stages, as Yosys ran it: first to Yosys's internal gates
# (the `abc` step of `synth`, with the gate library that Yosys writes for it), then to the library (`abc -liberty`,
# which reads the library as `read_lib -w`). Both stages use the default script of the `abc` pass without -D or
# -constr (`yosys -h abc`), so the same cells come out.
ABC_MAPPING = ("strash", "&get -n", "&fraig -x", "&put", "scorr", "dc2", "dretime", "strash", "&get -n", "&dch -f",
               "&nf", "&put")
# the gate library of the `abc` step of `synth` (the default -g set), as Yosys 0.69 writes it for ABC
GATE_LIBRARY = """\
GATE ZERO    1 Y=CONST0;
GATE ONE     1 Y=CONST1;
GATE BUF    1 Y=A;                  PIN * NONINV  1 999 1 0 1 0
GATE NOT    2 Y=!A;                 PIN * INV     1 999 1 0 1 0
GATE AND    4 Y=A*B;                PIN * NONINV  1 999 1 0 1 0
GATE NAND   4 Y=!(A*B);             PIN * INV     1 999 1 0 1 0
GATE OR     4 Y=A+B;                PIN * NONINV  1 999 1 0 1 0
GATE NOR    4 Y=!(A+B);             PIN * INV     1 999 1 0 1 0
GATE XOR    5 Y=(A*!B)+(!A*B);      PIN * UNKNOWN 1 999 1 0 1 0
GATE XNOR   5 Y=(A*B)+(!A*!B);      PIN * UNKNOWN 1 999 1 0 1 0
GATE ANDNOT 4 Y=A*!B;               PIN * UNKNOWN 1 999 1 0 1 0
GATE ORNOT  4 Y=A+!B;               PIN * UNKNOWN 1 999 1 0 1 0
GATE MUX    4 Y=(A*B)+(S*B)+(!S*A); PIN * UNKNOWN 1 999 1 0 1 0
"""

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


def synth_lines(design, gold):
    """Yosys synthesises the gold and the design, and writes the gold as RTLIL and the design as BLIF for ABC."""
    lines = []
    if gold != design:
        lines += ["# synthesise the gold from its own source", f"read_verilog {quoted(gold)}",
                  f"synth -flatten -noabc -top {TOP}", f"write_rtlil {GOLD}", "design -reset", ""]
    lines += ["# synthesise the design to Yosys's internal gates, leaving ABC to its own process",
              f"read_verilog {quoted(design)}", f"synth -flatten -noabc -top {TOP}"]
    if gold == design:
        lines.append(f"write_rtlil {GOLD}")
    lines.append(f"write_blif {INPUT}")
    return lines


def abc_lines(library):
    """ABC maps the BLIF to Yosys's gates and then to the library, as `synth` and `abc -liberty` did in Yosys."""
    return ["# the abc step of synth, to Yosys's internal gates", f"read_library {GATES}", f"read_blif {INPUT}",
            *ABC_MAPPING, "unmap", f"write_blif {GENERIC}",
            "# abc -liberty, to the cells of the library", f"read_lib -w {quoted(library)}", f"read_blif {GENERIC}",
            *ABC_MAPPING, f"write_blif {MAPPED}"]


def prove_lines(library):
    """Yosys reads the mapped netlist back, counts its cells and proves it against the gold."""
    return ["# read the gold and the mapped netlist", f"read_rtlil {GOLD}", "design -save gold", "design -reset",
            f"read_blif -wideports {MAPPED}", "opt_clean -purge", f"tee -q -o {STAT} stat -json",
            f"write_verilog -noattr {NETLIST}", "",
            "# replace each cell by its Liberty function; a cell that the library lacks fails here",
            f"read_liberty {quoted(library)}", f"hierarchy -check -top {TOP}", "flatten", "design -save gate", "",
            "# prove the gate netlist against the gold", "design -reset", f"design -copy-from gold -as gold {TOP}",
            f"design -copy-from gate -as gate {TOP}", "equiv_make gold gate equiv", "hierarchy -top equiv",
            "equiv_simple", "equiv_induct", "equiv_status -assert"]


def log_problems(text):
    """Lines of a Yosys log that fail the check."""
    problems = []
    for line in text.splitlines():
        if "Cannot find" in line or "Assert" in line or "assertion" in line or "ERROR" in line:
            problems.append(line.strip())
    return problems


# ABC 1.01 exits with status 0 after a failed command, so its log is read: "** cmd error: aborting ...",
# "Cannot open input file ...", "Error: ...", and assertion failures
ABC_PROBLEMS = ("error", "cannot", "assert", "failed", "segmentation", "abort")
ABC_ECHO = "abc - >"


def abc_problems(text, library=None):
    """Lines of a yosys-abc log that fail the check.

    The commands that -F echoes are left out, and so is the library's path, which a line names as read.
    """
    problems = []
    for line in text.splitlines():
        if line.startswith(ABC_ECHO):
            continue
        words = line.replace(str(Path(library).resolve()), "") if library else line
        if any(word in words.lower() for word in ABC_PROBLEMS):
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


def run_tool(command, folder, log, library):
    """Run one tool in the run folder with its time-out; a missing tool or a time-out fails the mapping."""
    try:
        result = tools.run(command, log, cwd=folder)
    except tools.ToolError as error:
        where = f" (see {error.log})" if error.log else ""
        raise MappingError(f"{error.message}, so {library} was not mapped{where}") from None
    return result.returncode, result.stdout + result.stderr


def run_yosys(folder, script, log, library, gold):
    """Run a Yosys script and return its log; unproven cells, an exit status or a problem line fail it."""
    code, text = run_tool(["yosys", "-s", script], folder, log, library)
    problems = log_problems(text)
    unproven = [line for line in problems if "unproven" in line]
    if unproven:
        raise MappingError(f"{library}: equivalence with {gold} is not proven: {unproven[0]} (see {log})")
    if code != 0 or problems:
        detail = problems[0] if problems else "no ERROR line in the log"
        raise MappingError(f"{library}: yosys exited with status {code} on {script}: {detail} (see {log})")
    return text


def run_abc(folder, log, library):
    """Run ABC on its script file, as its own process; an error line or a missing netlist fails it."""
    code, text = run_tool(["yosys-abc", "-s", "-F", ABC_SCRIPT], folder, log, library)
    problems = abc_problems(text, library)
    if code != 0 or problems:
        detail = problems[0] if problems else "no error line in the log"
        raise MappingError(f"{library}: yosys-abc exited with status {code}: {detail} (see {log})")
    netlist = folder / MAPPED
    if not netlist.is_file() or netlist.stat().st_size == 0:
        raise MappingError(f"{library}: yosys-abc wrote no mapped netlist {MAPPED} (see {log})")


def written(folder, names, library, log):
    """Fail unless a run wrote each named file with something in it."""
    for name in names:
        path = folder / name
        if not path.is_file() or path.stat().st_size == 0:
            raise MappingError(f"{library}: {name} was not written (see {log})")


def check_mapping(library, folder, design=None, gold=None):
    """Map the design to the library with Yosys and ABC and prove the netlist equivalent to the gold source."""
    library = Path(library)
    design = Path(design) if design else design_path()
    gold = Path(gold) if gold else design
    for source in (design, gold):
        if not source.is_file():
            raise MappingError(f"{source} is missing, so {library} was not mapped")
    check_library(library)

    # clear the outputs of an earlier run and write the three scripts
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name in OUTPUTS:
        (folder / name).unlink(missing_ok=True)
    (folder / SYNTH_SCRIPT).write_text("\n".join(synth_lines(design, gold)) + "\n")
    (folder / GATES).write_text(GATE_LIBRARY)
    (folder / ABC_SCRIPT).write_text("\n".join(abc_lines(library)) + "\n")
    (folder / SCRIPT).write_text("\n".join(prove_lines(library)) + "\n")

    # synthesise, map in ABC's own process, and read the mapped netlist back for the proof
    run_yosys(folder, SYNTH_SCRIPT, folder / SYNTH_LOG, library, gold)
    written(folder, (GOLD, INPUT), library, folder / SYNTH_LOG)
    run_abc(folder, folder / ABC_LOG, library)
    log = folder / LOG
    text = run_yosys(folder, SCRIPT, log, library, gold)

    try:
        stat = read_json(folder / STAT)
    except ReportError as error:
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


def merged_corner(library):
    """(KIT, CORNER) of a released or candidate library under build/lib, or None for another file."""
    library = Path(library).resolve()
    merged = root() / "build" / "lib"
    if not library.is_relative_to(merged) or library.suffix != ".lib":
        return None
    parts = library.relative_to(merged).with_suffix("").parts
    parts = parts[1:] if parts[0] == "candidate" else parts
    return tuple(parts) if len(parts) == 2 else None


def pending_key(library):
    """graze:mapping:KIT/CORNER of a merged library under build/lib, or None for another file."""
    place = merged_corner(library)
    return f"graze:mapping:{'/'.join(place)}" if place else None


def listed_rows(kits):
    return {row.key: row for row in read(root() / "signoff" / "pending", kits)}


def corner_state(library, kits, rows):
    """The installed cells of a merged library's corner with its pending row, or None for another file."""
    place = merged_corner(library)
    known = {kit.name: kit for kit in kits}
    if place is None or place[0] not in known or place[1] not in known[place[0]].corners:
        return None
    return corner_library(known[place[0]], place[1], rows)


def merge_command(library, state):
    candidates = root() / "build" / "lib" / "candidate"
    candidate = " --candidate" if Path(library).resolve().is_relative_to(candidates) else ""
    return f"graze merge{candidate} {state.kit} {state.corner}"


def map_libraries(libraries, kits):
    """Map to each library in its own run folder; 1 if any failed, else 0.

    A library refused for lacking cells passes only while signoff/pending lists it, and a listed library
    that maps fails, so that its row is removed. A merged library that is missing fails, unless its corner has
    no installed cell, which is then named as not run.
    """
    folders = [run_folder(library) for library in libraries]
    shared = sorted({folder.name for folder in folders if folders.count(folder) > 1})
    if shared:
        raise MappingError(f"two libraries would share the run folder of {', '.join(shared)}: rename one")
    every_row = read(root() / "signoff" / "pending", kits)
    rows = {row.key: row for row in every_row}
    failed = not_run = 0
    for library, folder in zip(libraries, folders):
        key = pending_key(library)
        row = rows.get(key)

        # a corner with no installed cell has no merged library, and one with cells must have it
        state = corner_state(library, kits, every_row)
        if state is not None and not Path(library).exists():
            if state.installed:
                failed += 1
                print(f"graze: FAILED: {library} is missing, though {state.holds}: run "
                      f"`{merge_command(library, state)}`", flush=True)
            elif row:
                failed += 1
                print(f"graze: FAILED: {library}: signoff/pending line {row.line} lists {key}, but nothing is mapped "
                      f"under it: remove the row ({state.not_run()})", flush=True)
            else:
                not_run += 1
                print(f"graze: not run: {library}: {state.not_run()}", flush=True)
            continue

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
    print(f"graze: {len(libraries) - failed - not_run} of {len(libraries)} libraries map {TOP} with a proven "
          f"equivalence or stand in signoff/pending, {not_run} not run for want of an installed cell", flush=True)
    return 1 if failed else 0


def shown(path):
    try:
        return path.relative_to(root())
    except ValueError:
        return path
