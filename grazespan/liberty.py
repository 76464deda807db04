# Liberty writer and merge

import os
from pathlib import Path

from . import __version__, libparse
from .kit import THRESHOLD_KEYS, recorded_thresholds, root, thresholds_from
from .units import factor

# the header's time_unit (1ns) and capacitive_load_unit (1 pf), as whole multipliers from seconds and farads
TIME_SCALE = round(1 / factor("ns", "s"))
CAP_SCALE = round(1 / factor("pF", "F"))
TEMPLATE_MARK = "  lu_table_template"


def number(value):
    return f"{value:.6g}"


def index_text(values, scale):
    return ", ".join(number(value * scale) for value in values)


def lib_path(kit, corner, cell, top="build"):
    base = root() / ("build/lib" if top == "build" else "lib")
    return base / kit.name / corner / f"{cell}.lib"


def header(kit, corner_name, library_name, command, thresholds):
    corner = kit.corner(corner_name)
    lines = [
        f"/* {library_name}: written by `{command}`, graze-span {__version__}, from its own ngspice runs */",
        f'library ("{library_name}") {{',
    ]
    note = kit.extrapolation_note(corner_name)
    if note:
        lines.append(f"  {note}")
    lines += [
        "  delay_model : table_lookup;",
        '  time_unit : "1ns";',
        '  voltage_unit : "1V";',
        '  current_unit : "1mA";',
        '  pulling_resistance_unit : "1kohm";',
        "  capacitive_load_unit (1, pf);",
    ]
    for key in THRESHOLD_KEYS:
        lines.append(f"  {key} : {number(thresholds.attributes[key])};")
    lines += [
        "  nom_process : 1;",
        f"  nom_temperature : {number(corner.temp)};",
        f"  nom_voltage : {number(corner.vdd)};",
        f'  operating_conditions ("{corner_name}") {{',
        "    process : 1;",
        f"    temperature : {number(corner.temp)};",
        f"    voltage : {number(corner.vdd)};",
        "  }",
        f'  default_operating_conditions : "{corner_name}";',
    ]
    for pin in kit.config["power_pins"] + kit.config["ground_pins"]:
        lines.append(f'  voltage_map ("{pin}", {number(kit.supply_value(pin, corner.vdd))});')
    return lines


def check_extrapolation_flag(path, kit, corner_name):
    """Fail unless the file's header flags a model extrapolation exactly where its corner needs one."""
    text = libparse.header_text(path)
    note = kit.extrapolation_note(corner_name)
    flagged = "model extrapolation" in text
    if note and note not in text:
        raise ValueError(f"{path}: {corner_name} lies outside the models' qualified range, but the header "
                         "lacks the model-extrapolation comment")
    if not note and flagged:
        raise ValueError(f"{path}: {corner_name} lies inside the models' qualified range, but the header "
                         "flags a model extrapolation")
    return bool(note)


def table_lines(name, template, slews, loads, values, indent):
    pad = " " * indent
    rows = ", \\\n".join(f'{pad}  "{", ".join(number(value * TIME_SCALE) for value in row)}"' for row in values)
    return [
        f'{pad}{name} ("{template}") {{',
        f'{pad}  index_1 ("{index_text(slews, TIME_SCALE)}");',
        f'{pad}  index_2 ("{index_text(loads, CAP_SCALE)}");',
        f"{pad}  values ( \\",
        rows + " \\",
        f"{pad}  );",
        f"{pad}}}",
    ]


def cell_lines(kit, sweep, view):
    """Template and cell group of one characterised cell."""
    cell = sweep["cell"]
    template = f"{cell}_delay"
    slews, loads = sweep["slews"], sweep["loads"]
    lines = [
        f'  lu_table_template ("{template}") {{',
        "    variable_1 : input_net_transition;",
        "    variable_2 : total_output_net_capacitance;",
        f'    index_1 ("{index_text(slews, TIME_SCALE)}");',
        f'    index_2 ("{index_text(loads, CAP_SCALE)}");',
        "  }",
        f'  cell ("{cell}") {{',
        f"    area : {view.area};",
    ]
    if view.footprint:
        lines.append(f'    cell_footprint : "{view.footprint}";')
    power = [name for name, kind in view.pg_pins if kind == "primary_power"]
    ground = [name for name, kind in view.pg_pins if kind == "primary_ground"]
    for name, kind in view.pg_pins:
        lines += [f'    pg_pin ("{name}") {{', f"      pg_type : {kind};", f'      voltage_name : "{name}";', "    }"]
    related = []
    if power and ground:
        related = [f'      related_power_pin : "{power[0]}";', f'      related_ground_pin : "{ground[0]}";']
    for pin in view.pins:
        if pin.direction != "input":
            continue
        capacitance = sweep["capacitance"].get(pin.name)
        if capacitance is None:
            raise ValueError(f"{cell}: input {pin.name} has no measured capacitance")
        mean = (capacitance["rise"] + capacitance["fall"]) / 2
        lines += [f'    pin ("{pin.name}") {{', "      direction : input;",
                  f"      capacitance : {number(mean * CAP_SCALE)};",
                  f"      rise_capacitance : {number(capacitance['rise'] * CAP_SCALE)};",
                  f"      fall_capacitance : {number(capacitance['fall'] * CAP_SCALE)};"] + related + ["    }"]
    for pin in view.pins:
        if pin.direction != "output":
            continue
        lines += [f'    pin ("{pin.name}") {{', "      direction : output;", f'      function : "{pin.function}";']
        lines += related
        for arc in sweep["arcs"]:
            if arc["output"] != pin.name:
                continue
            lines += ["      timing () {", f'        related_pin : "{arc["related"]}";',
                      f"        timing_sense : {arc['sense']};", "        timing_type : combinational;"]
            if arc["when"]:
                lines += [f'        when : "{arc["when"]}";', f'        sdf_cond : "{arc["when"]}";']
            for name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                lines += table_lines(name, template, slews, loads, arc["tables"][name], 8)
            lines.append("      }")
        lines.append("    }")
    lines.append("  }")
    return lines


def write_cell(kit, corner, cell, sweep, path=None):
    if sweep["status"] != "complete":
        raise ValueError(f"{cell} at {corner} is not complete: {sweep['reason']}")
    view = kit.cell_view(cell, corner)
    command = f"graze liberty {kit.name} {corner} {cell}"
    thresholds = recorded_thresholds(sweep)
    text = "\n".join(header(kit, corner, f"grazespan_{cell}_{corner}", command, thresholds)
                     + cell_lines(kit, sweep, view) + ["}"]) + "\n"
    path = Path(path) if path else lib_path(kit, corner, cell)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_suffix(".lib.tmp")
    temporary.write_text(text)
    os.replace(temporary, path)
    return path


def check_layout(text, source):
    """Fail at the line of a group whose closing brace is not indented as its opening line.

    The writer indents every closing brace as the line that opened its group, so a group left open in a
    cell library is named at its own line. The parser alone would notice it only at the library's end,
    or never where a stray brace further on balances the count.
    """
    lines = text.splitlines()
    open_lines = []
    for brace, number in libparse.braces(text, source):
        indent = len(lines[number - 1]) - len(lines[number - 1].lstrip())
        if brace == "{":
            open_lines.append((number, indent))
            continue
        if not open_lines:
            raise libparse.LibertyError(f"{source}, line {number}: a closing brace without a group")
        opened, opened_indent = open_lines.pop()
        if indent != opened_indent:
            raise libparse.LibertyError(f"{source}, line {opened}: {lines[opened - 1].strip()!r} is not closed "
                                        f"where its indentation ends (the brace of line {number})")
    if open_lines:
        opened = open_lines[-1][0]
        raise libparse.LibertyError(f"{source}, line {opened}: {lines[opened - 1].strip()!r} is not closed")


def merge(kit, corner, sources, target):
    """Join per-cell libraries of one corner into one library with a single header."""
    sources = sorted(Path(source) for source in sources)
    if not sources:
        raise ValueError(f"no installed cell library for {kit.name} {corner}")
    bodies = []
    thresholds = None
    owners = {}
    for source in sources:
        text = source.read_text()
        check_layout(text, source)
        tree = libparse.parse(text, source=source)
        libparse.check_values(tree, text, source=source)
        library = tree.find("library")
        start = text.find(TEMPLATE_MARK)
        end = text.rstrip().rfind("}")
        if library is None or start < 0 or end < start or not library.all("cell"):
            raise ValueError(f"{source} is not a graze-span cell library")

        # refuse a cell that two sources define
        for cell in library.all("cell"):
            name = cell.args[0] if cell.args else ""
            if name in owners:
                raise ValueError(f"{source}: cell {name} is also defined in {owners[name]}")
            owners[name] = source

        # take the thresholds of the first file, and hold every other header to them
        if thresholds is None:
            thresholds = thresholds_from(library.attrs, str(source))
        head = text[:start].splitlines()[2:]
        expected = header(kit, corner, "x", "x", thresholds)[2:]
        if head != expected:
            line, found, wanted = next(((number, got, want) for number, (got, want)
                                        in enumerate(zip(head + [""] * len(expected), expected + [""] * len(head)), 3)
                                        if got != want))
            raise ValueError(f"{source}, line {line}: the header reads {found.strip()!r} where the merged header "
                             f"(kit {kit.name} at {corner}, thresholds of {sources[0].name}) reads {wanted.strip()!r}")
        bodies.append(text[start:end].rstrip("\n"))
    command = f"graze merge {kit.name} {corner}"
    text = "\n".join(header(kit, corner, f"grazespan_{kit.name}_{corner}", command, thresholds)) + "\n"
    text += "\n".join(bodies) + "\n}\n"
    check_layout(text, target)
    libparse.check_values(libparse.parse(text, source=target), text, source=target)
    target = Path(target)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text)
    return target


def read_tables(path):
    """The delay and slew tables of a cell library, keyed by (related, output, sense, when, table)."""
    library = libparse.read_library(path)
    tables = {}
    for cell in library.all("cell"):
        for pin in cell.all("pin"):
            for timing in pin.all("timing"):
                key_base = (cell.args[0], timing.attrs["related_pin"], pin.args[0],
                            timing.attrs.get("timing_sense"), timing.attrs.get("when"))
                for name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                    group = timing.find(name)
                    if group is None:
                        continue
                    index_1 = libparse.numbers(group.complex["index_1"][0][0])
                    index_2 = libparse.numbers(group.complex["index_2"][0][0])
                    rows = [libparse.numbers(row) for row in group.complex["values"][0]]
                    tables[key_base + (name,)] = (
                        [value / TIME_SCALE for value in index_1], [value / CAP_SCALE for value in index_2],
                        [[value / TIME_SCALE for value in row] for row in rows])
    return tables
