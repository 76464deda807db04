# SPEF of the test nets

import math
import os
import re
from decimal import Decimal, InvalidOperation
from pathlib import Path

from . import __version__, libparse, tools
from .checks.pending import corner_library
from .kit import KitError, root
from .units import factor
from .wires import check_perunit, layer_at_width, layer_names, load_perunit, resistance_at

SECTIONS = 50
TOTAL_BOUND = 0.01
DRIVER_PINS = ("A", "X")
RECEIVER_PINS = ("A", "Y")
# the unit names that a SPEF header may give, and their base units
SPEF_UNITS = {"*C_UNIT": ("F", ("FF", "PF")), "*R_UNIT": ("ohm", ("OHM", "KOHM"))}
SOURCE_LINE = re.compile(r"// per-unit figures (.+) sha256 ([0-9a-f]{64})")


class SpefError(ValueError):
    pass


class CornerNotRun(KitError):
    """A corner with no installed cell, whose library reads are not run."""


# per-unit data

def layer_of(data, net):
    found = [layer for layer in data["layers"]
             if layer["layer"] == net["layer"] and math.isclose(layer["width_um"], net["width_um"], rel_tol=1e-6)]
    if len(found) != 1:
        raise SpefError(f"{data['kit']}: net {net['name']} matches {len(found)} layer records "
                        f"({net['layer']} at {net['width_um']} um)")
    return found[0]


def checked_perunit(kit, data=None):
    if data is None:
        data = load_perunit(kit)
    else:
        check_perunit(data, data.get("file", {}).get("path", f"the per-unit figures of {kit.name}"))
    if data.get("status") != "complete":
        raise SpefError(f"the per-unit figures of {kit.name} are not complete (status {data.get('status')!r})")
    if data.get("kit") != kit.name:
        raise SpefError(f"the per-unit figures name kit {data.get('kit')!r}, not {kit.name}")
    return data


def pick_nets(data, names=None):
    nets = {net["name"]: net for net in data["nets"]}
    if not names:
        return list(nets.values())
    unknown = [name for name in names if name not in nets]
    if unknown:
        raise SpefError(f"no net {', '.join(unknown)} in the per-unit figures of {data['kit']}")
    return [nets[name] for name in names]


def model_totals(data, net, celsius):
    """R and C of a net from the per-unit values, R at the given temperature."""
    layer = layer_of(data, net)
    length = net["length_um"]
    r = resistance_at(layer, layer["r_ohm_per_um"] * length + layer["r0_ohm"], celsius)
    c = layer["c_f_per_um"] * length + layer["c0_f"]
    return r, c


def reference_totals(data, net, celsius):
    """The net's own totals (extraction or tech file), R corrected to the given temperature."""
    layer = layer_of(data, net)
    return resistance_at(layer, net["r_ohm"], celsius), net["c_f"]


# sections

def sections(r_wire, r_end, c_wire, c_end, count):
    """Series resistors and node capacitors of a ladder with the end terms half at each end."""
    resistors = [r_wire / count] * count
    resistors[0] += r_end / 2
    resistors[-1] += r_end / 2
    capacitors = [0.0] * (count + 1)
    for index in range(count):
        capacitors[index] += c_wire / count / 2
        capacitors[index + 1] += c_wire / count / 2
    capacitors[0] += c_end / 2
    capacitors[-1] += c_end / 2
    if min(resistors) <= 0 or min(capacitors) < 0:
        raise SpefError(f"a ladder of {count} sections has a resistor or capacitor below zero "
                        f"(r {r_wire:g} + {r_end:g} ohm, c {c_wire:g} + {c_end:g} F)")
    return resistors, capacitors


def net_sections(layer, net, celsius, count):
    """The ladder of a net from its layer's per-unit record, R at the given temperature."""
    length = net["length_um"]
    scale = resistance_at(layer, 1.0, celsius)
    return sections(layer["r_ohm_per_um"] * length * scale, layer["r0_ohm"] * scale,
                    layer["c_f_per_um"] * length, layer["c0_f"], count)


# writing

def cells_of(kit):
    return kit.config["path_drivers"][0], kit.config["path_receiver"]


def driver_pin(net_name):
    return f"drv_{net_name}:{DRIVER_PINS[1]}"


def receiver_pin(net_name):
    return f"rcv_{net_name}:{RECEIVER_PINS[0]}"


def spef_text(net_name, driver, receiver, resistors, capacitors, source=None):
    nodes = [driver_pin(net_name)] + [f"{net_name}:{index}" for index in range(1, len(resistors))]
    nodes.append(receiver_pin(net_name))
    lines = [
        '*SPEF "IEEE 1481-1998"', f'*DESIGN "{net_name}"', '*DATE ""', '*VENDOR "graze-span"',
        '*PROGRAM "graze spef"', f'*VERSION "{__version__}"', '*DESIGN_FLOW "PIN_CAP NONE"']
    if source:
        lines.append(source_line(source))
    lines += [
        "*DIVIDER /", "*DELIMITER :", "*BUS_DELIMITER [ ]",
        "*T_UNIT 1 PS", "*C_UNIT 1 FF", "*R_UNIT 1 OHM", "*L_UNIT 1 HENRY", "",
        f"*D_NET {net_name} {sum(capacitors) * 1e15:.9g}", "", "*CONN",
        f"*I {nodes[0]} O *D {driver}", f"*I {nodes[-1]} I *D {receiver}", "", "*CAP"]
    lines += [f"{index} {node} {value * 1e15:.9g}" for index, (node, value) in enumerate(zip(nodes, capacitors), 1)]
    lines += ["", "*RES"]
    lines += [f"{index} {nodes[index - 1]} {nodes[index]} {value:.9g}" for index, value in enumerate(resistors, 1)]
    lines += ["*END", ""]
    return "\n".join(lines)


def shown_path(source):
    path = Path(source["path"])
    return path.relative_to(root()) if path.is_relative_to(root()) else path


def source_line(source):
    return f"// per-unit figures {shown_path(source)} sha256 {source['sha256']}"


def spef_folder(kit, corner_name):
    return root() / "build" / "spef" / kit.name / corner_name


def spef_paths(kit, corner_name, net_name):
    folder = spef_folder(kit, corner_name)
    return folder / f"{net_name}.spef", folder / f"{net_name}.pi.spef"


def write_net(kit, data, net, corner_name, layer=None):
    """Both SPEF forms of a net at a corner, from its layer's record in the data or the record given."""
    celsius = kit.corner(corner_name).temp
    driver, receiver = cells_of(kit)
    layer = layer_of(data, net) if layer is None else layer
    if "file" not in data:
        raise SpefError(f"{data['kit']}: per-unit figures that name no file cannot be written as SPEF, because "
                        f"the wire check holds every SPEF to the file it was written from")
    written = []
    for path, count in zip(spef_paths(kit, corner_name, net["name"]), (SECTIONS, 2)):
        resistors, capacitors = net_sections(layer, net, celsius, count)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(spef_text(net["name"], driver, receiver, resistors, capacitors, data["file"]))
        written.append(path)
    return written


def write_kit(kit, names=None, corners=None, data=None):
    """Write both SPEF forms of the nets at every corner; returns the number of files a corner."""
    data = checked_perunit(kit, data)
    nets = pick_nets(data, names)
    counts = {}
    for corner_name in corners or kit.corners:
        counts[corner_name] = sum(len(write_net(kit, data, net, corner_name)) for net in nets)
        print(f"graze: wrote {counts[corner_name]} SPEF files of {len(nets)} nets in "
              f"{spef_folder(kit, corner_name).relative_to(root())}/", flush=True)
    return counts


# any straight net

def decimal_of(text, what):
    """A finite decimal from the command line, or a one-line error naming the argument."""
    try:
        value = Decimal(str(text).strip())
    except InvalidOperation:
        raise SpefError(f"{what} {text!r} is not a number") from None
    if not value.is_finite() or not math.isfinite(float(value)):
        raise SpefError(f"{what} {text!r} is not a finite number")
    return value


def plain(value):
    """A decimal written without exponent or trailing zeros, with p for the point, for a net name."""
    text = format(value.normalize(), "f")
    return text.replace(".", "p")


def custom_net(data, layer_name, width_text, length_text):
    """The net and its layer record for a straight net of any width and length on a layer.

    A width equal to one of the layer's recorded widths gives the name of the fixed nets,
    LAYER_wMULTIPLE_LENGTHum, so a fixed net gets its own name and content. Any other width gives
    LAYER_wWIDTHum_LENGTHum with p for the decimal point, which no fixed net can carry.
    """
    names = layer_names(data)
    if layer_name not in names:
        raise SpefError(f"{data['kit']} has no layer {layer_name!r}; its layers are {', '.join(names)}")
    width = decimal_of(width_text, "width")
    length = decimal_of(length_text, "length")
    records = sorted((record for record in data["layers"] if record["layer"] == layer_name),
                     key=lambda record: record["width_um"])
    minimum = records[0]["width_um"]
    if float(width) < minimum * (1 - 1e-9):
        raise SpefError(f"width {width_text} um is below {layer_name}'s minimum width of {minimum:g} um")
    if length <= 0:
        raise SpefError(f"length {length_text} um is not above zero")

    layer = layer_at_width(data, layer_name, float(width))
    multiples = [index for index, record in enumerate(records, 1) if record is layer]
    if multiples:
        name = f"{layer_name}_w{multiples[0]}_{plain(length)}um"
    else:
        name = f"{layer_name}_w{plain(width)}um_{plain(length)}um"
    net = {"name": name, "layer": layer_name, "width_um": layer["width_um"], "length_um": float(length)}
    return net, layer


def write_custom(kit, layer_name, width_text, length_text, data=None):
    """Both SPEF forms of one straight net at every corner of the kit; returns the net and its rows."""
    data = checked_perunit(kit, data)
    net, layer = custom_net(data, layer_name, width_text, length_text)
    rows = []
    for corner_name, corner in kit.corners.items():
        paths = write_net(kit, data, net, corner_name, layer)
        r_ohm = resistance_at(layer, layer["r_ohm_per_um"] * net["length_um"] + layer["r0_ohm"], corner.temp)
        c_f = layer["c_f_per_um"] * net["length_um"] + layer["c0_f"]
        rows.append((corner_name, corner.temp, r_ohm, c_f, paths))
    return net, layer, rows


# reading

def _number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise SpefError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value) or value < 0:
        raise SpefError(f"{where}: {text} is not a finite value of zero or more")
    return value


def _unit(words, where):
    base, names = SPEF_UNITS[words[0].upper()]
    if len(words) != 3 or words[2].upper() not in names:
        raise SpefError(f"{where}: unreadable unit line {' '.join(words)!r}")
    return _number(words[1], where) * factor(words[2], base, any_case=True)


def read_spef(path):
    """Read the nets of a SPEF: series R from driver to receiver, total C, Elmore delay, and the chain's
    resistors and node capacitors from the driver on, in SI units.

    Fails on a missing header unit or section, a broken or branched resistor chain, a node without
    capacitance, a total that disagrees with its own sections, or any unreadable line.
    """
    path = Path(path)
    if not path.exists():
        raise SpefError(f"{path} is missing")
    units, nets, net, section = {}, {}, None, None
    for number, raw in enumerate(path.read_text().splitlines(), start=1):
        where = f"{path}, line {number}"
        words = raw.split("//", 1)[0].split()
        if not words:
            continue
        keyword = words[0].upper()

        # header
        if net is None and keyword in SPEF_UNITS:
            units[keyword] = _unit(words, where)
            continue
        if net is None and keyword != "*D_NET":
            if not keyword.startswith("*"):
                raise SpefError(f"{where}: unexpected line {raw.strip()!r} in the header")
            continue

        # net sections
        if keyword == "*D_NET":
            if net is not None:
                raise SpefError(f"{where}: *D_NET {net['name']} has no *END")
            if len(words) != 3 or set(units) != {"*C_UNIT", "*R_UNIT"}:
                raise SpefError(f"{where}: *D_NET needs a name, a total and the C and R units above it")
            net = {"name": words[1], "declared": _number(words[2], where) * units["*C_UNIT"], "line": number,
                   "ports": [], "caps": {}, "res": [], "sections": set()}
            section = None
        elif keyword in ("*CONN", "*CAP", "*RES"):
            if keyword in net["sections"]:
                raise SpefError(f"{where}: {keyword} appears twice in net {net['name']}")
            net["sections"].add(keyword)
            section = keyword
        elif keyword == "*END":
            nets[net["name"]] = _finish(net, path)
            net, section = None, None
        elif section == "*CONN" and keyword in ("*I", "*P"):
            if len(words) < 3 or words[2].upper() not in ("I", "O", "B"):
                raise SpefError(f"{where}: unreadable connection {raw.strip()!r}")
            net["ports"].append((words[1], words[2].upper()))
        elif section == "*CAP" and len(words) == 3:
            if words[1] in net["caps"]:
                raise SpefError(f"{where}: node {words[1]} has a second capacitor")
            net["caps"][words[1]] = _number(words[2], where) * units["*C_UNIT"]
        elif section == "*RES" and len(words) == 4:
            net["res"].append((words[1], words[2], _number(words[3], where) * units["*R_UNIT"]))
        else:
            raise SpefError(f"{where}: unreadable line {raw.strip()!r}")
    if net is not None:
        raise SpefError(f"{path}: *D_NET {net['name']} has no *END")
    if not nets:
        raise SpefError(f"{path} holds no *D_NET")
    return nets


def _finish(net, path):
    where = f"{path}, net {net['name']} (line {net['line']})"
    missing = [name for name in ("*CONN", "*CAP", "*RES") if name not in net["sections"]]
    if missing:
        raise SpefError(f"{where}: no {', '.join(missing)} section")
    drivers = [node for node, direction in net["ports"] if direction == "O"]
    receivers = [node for node, direction in net["ports"] if direction == "I"]
    if len(drivers) != 1 or len(receivers) != 1 or len(net["ports"]) != 2:
        raise SpefError(f"{where}: expected one driver and one receiver, found {net['ports']}")

    # walk the resistor chain from the driver to the receiver
    links = {}
    for first, second, value in net["res"]:
        links.setdefault(first, []).append((second, value))
        links.setdefault(second, []).append((first, value))
    branched = [node for node, ends in links.items() if len(ends) > 2]
    if branched:
        raise SpefError(f"{where}: the resistor chain branches at {branched[0]}")
    chain, steps, previous = [drivers[0]], [], None
    while chain[-1] != receivers[0]:
        ahead = [(node, value) for node, value in links.get(chain[-1], []) if node != previous]
        if not ahead:
            raise SpefError(f"{where}: the resistor chain stops at {chain[-1]}, short of {receivers[0]}")
        previous = chain[-1]
        chain.append(ahead[0][0])
        steps.append(ahead[0][1])
        if len(chain) > len(net["res"]) + 1:
            raise SpefError(f"{where}: the resistor chain loops")
    if len(steps) != len(net["res"]):
        raise SpefError(f"{where}: {len(net['res']) - len(steps)} resistors lie off the chain")

    # every node of the chain carries exactly its own capacitor
    bare = [node for node in chain if node not in net["caps"]]
    stray = [node for node in net["caps"] if node not in chain]
    if bare or stray:
        raise SpefError(f"{where}: nodes without capacitance {bare[:3]}, capacitors off the chain {stray[:3]}")
    total_c = sum(net["caps"].values())
    if not math.isclose(total_c, net["declared"], rel_tol=1e-6, abs_tol=1e-21):
        raise SpefError(f"{where}: the capacitors sum to {total_c * 1e15:.6g} fF, "
                        f"the *D_NET line gives {net['declared'] * 1e15:.6g} fF")

    # Elmore delay at the receiver: each resistor times the capacitance beyond it
    downstream = [net["caps"][node] for node in chain]
    elmore = sum(value * sum(downstream[index + 1:]) for index, value in enumerate(steps))
    return {"name": net["name"], "driver": drivers[0], "receiver": receivers[0], "r_ohm": sum(steps),
            "c_f": total_c, "elmore_s": elmore, "sections": len(steps), "resistors": steps,
            "capacitors": downstream}


# total check

def total_problems(path, net_name, r_ohm, c_f, bound=TOTAL_BOUND):
    """Compare a SPEF's totals with reference totals; every miss or unreadable file is a problem line."""
    try:
        nets = read_spef(path)
    except SpefError as error:
        return [str(error)]
    if net_name not in nets:
        return [f"{path}: no *D_NET {net_name}"]
    found = nets[net_name]
    problems = []
    for label, value, reference, scale, unit in (("R", found["r_ohm"], r_ohm, 1.0, "ohm"),
                                                 ("C", found["c_f"], c_f, 1e15, "fF")):
        error = value / reference - 1.0 if reference > 0 else math.inf
        if abs(error) > bound:
            problems.append(f"{path.name}: total {label} {value * scale:.5g} {unit} against the reference "
                            f"{reference * scale:.5g} {unit}, {error * 100:+.2f}% (bound {bound * 100:g}%)")
    return problems


def source_problems(path, data):
    """A problem line unless the SPEF names the per-unit file of the data and its SHA-256 as they stand."""
    path = Path(path)
    if not path.exists():
        return [f"{path} is missing"]
    header = []
    for raw in path.read_text().splitlines():
        if raw.split()[:1] == ["*D_NET"]:
            break
        header.append(raw.strip())
    found = [SOURCE_LINE.fullmatch(line) for line in header if line.startswith("// per-unit figures")]
    rerun = f"run `graze spef {data['kit']}` again"
    if len(found) != 1 or None in found:
        return [f"{path.name} names no per-unit figures it was written from, or more than one: {rerun}"]
    if "file" not in data:
        return [f"{path.name}: the per-unit figures it is checked against name no file"]
    if found[0].group(0) != source_line(data["file"]):
        return [f"{path.name} was written from {found[0].group(1)} with sha256 {found[0].group(2)[:12]}, but "
                f"{shown_path(data['file'])} now has sha256 {data['file']['sha256'][:12]}: {rerun}"]
    return []


def check_totals(kit, names=None, data=None):
    """Hold both SPEF forms of every net at every corner to the per-unit file and to the net's own totals."""
    data = checked_perunit(kit, data)
    problems = []
    for corner_name in kit.corners:
        celsius = kit.corner(corner_name).temp
        for net in pick_nets(data, names):
            r_ohm, c_f = reference_totals(data, net, celsius)
            for path in spef_paths(kit, corner_name, net["name"]):
                lines = source_problems(path, data) or total_problems(path, net["name"], r_ohm, c_f)
                problems += [f"{kit.name} {corner_name} {net['name']}: {line}" for line in lines]
        print(f"graze: {kit.name} {corner_name} ({celsius:g} C): SPEF totals of {len(pick_nets(data, names))} nets "
              "checked", flush=True)
    return problems


# OpenSTA read

def lacking(path, cells):
    """The cells that a library does not hold."""
    missing = []
    for cell in cells:
        try:
            libparse.cell_span(path, cell)
        except libparse.LibertyError:
            missing.append(cell)
    return missing


def merged_library(kit, corner_name):
    """A corner's merged library, which must exist while the corner has an installed cell."""
    state = corner_library(kit, corner_name)
    if not state.installed:
        raise CornerNotRun(state.not_run())
    path = root() / "build" / "lib" / kit.name / f"{corner_name}.lib"
    if not path.exists():
        raise KitError(f"build/lib/{kit.name}/{corner_name}.lib is missing, though {state.holds}: run "
                       f"`graze merge {kit.name} {corner_name}` first")
    return path


def linked_library(kit, corner_name):
    """The library that a read at the corner links, and why it is not the corner's own where it is not.

    A read checks names, units and parasitics, so a corner whose library lacks the driver or the receiver
    links the typical corner's. A corner with no installed cell at all is not run.
    """
    cells = cells_of(kit)
    own = merged_library(kit, corner_name)
    missing = lacking(own, cells)
    if not missing:
        return own, ""

    # fall back to the typical corner's library
    typical = kit.typical_corner()
    why = f"build/lib/{kit.name}/{corner_name}.lib lacks {' and '.join(missing)}"
    if typical == corner_name:
        raise KitError(f"{why}, and it is the typical corner's library")
    try:
        path = merged_library(kit, typical)
    except CornerNotRun as reason:
        raise KitError(f"{why}, and the typical corner {typical} has {reason}") from None
    still = lacking(path, cells)
    if still:
        raise KitError(f"{why}, and so does the typical build/lib/{kit.name}/{typical}.lib "
                       f"({' and '.join(still)})")
    return path, f"the typical corner's library, because {why}"


def liberty_for(kit, corner_name):
    return linked_library(kit, corner_name)[0]


def netlist_text(kit, net_names):
    driver, receiver = cells_of(kit)
    outputs = [f"y_{name}" for name in net_names]
    lines = [f"module wires (a, {', '.join(outputs)});", "  input a;", f"  output {', '.join(outputs)};",
             f"  wire {', '.join(net_names)};"]
    for name, output in zip(net_names, outputs):
        lines.append(f"  {driver} drv_{name} (.{DRIVER_PINS[0]}(a), .{DRIVER_PINS[1]}({name}));")
        lines.append(f"  {receiver} rcv_{name} (.{RECEIVER_PINS[0]}({name}), .{RECEIVER_PINS[1]}({output}));")
    return "\n".join(lines + ["endmodule", ""])


def read_problems(log_text, net_names, files):
    problems = [f"OpenSTA: {line.strip()}" for line in log_text.splitlines()
                if re.match(r"\s*(error|warning)\b", line, re.I)]
    if f"read_spef: done {files} files" not in log_text:
        problems.append(f"OpenSTA did not finish reading the {files} SPEF files")
    unannotated = set(re.findall(r"^\s+drv_(\S+)/", log_text, re.M))
    problems += [f"OpenSTA left net {name} unannotated" for name in net_names if name in unannotated]
    return problems


def read_corner(kit, corner_name, names=None, data=None):
    """Read every SPEF of the nets at one corner in one OpenSTA process; returns problem lines.

    A corner with no installed cell is named as not run, with the pending row that stands for it.
    """
    data = checked_perunit(kit, data)
    try:
        return read_nets(kit, corner_name, [net["name"] for net in pick_nets(data, names)])
    except CornerNotRun as reason:
        print(f"graze: {kit.name} {corner_name}: OpenSTA read not run: {reason}", flush=True)
        return []


def read_nets(kit, corner_name, net_names):
    """Read both SPEF forms of the named nets at one corner in one OpenSTA process; returns problem lines."""
    liberty, fallback = linked_library(kit, corner_name)
    folder = spef_folder(kit, corner_name)
    folder.mkdir(parents=True, exist_ok=True)

    # list the files, failing on any that is missing
    rows, problems = [], []
    for name in net_names:
        for form, path in zip(("ladder", "pi"), spef_paths(kit, corner_name, name)):
            if not path.exists():
                problems.append(f"{path.relative_to(root())} is missing: run `graze spef {kit.name}` first")
            rows.append(f"{form} {path}")
    if problems:
        return problems
    netlist = folder / "wires.v"
    netlist.write_text(netlist_text(kit, net_names))
    listing = folder / "spef_files.txt"
    listing.write_text("\n".join(rows) + "\n")

    # run OpenSTA with the script's inputs in its environment
    log = folder / "read_spef.log"
    script = root() / "sta" / "read_spef.tcl"
    if not script.exists():
        return [f"{script} is missing"]
    environment = dict(os.environ, GRAZE_LIBERTY=str(liberty), GRAZE_NETLIST=str(netlist),
                       GRAZE_TOP="wires", GRAZE_SPEF_LIST=str(listing))
    try:
        result = tools.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], log, env=environment)
    except tools.ToolError as error:
        return [str(error)]
    problems = read_problems(result.stdout + result.stderr, net_names, len(rows))
    if result.returncode != 0:
        problems.append(f"sta exited with {result.returncode}")
    linked = f"{liberty.relative_to(root())}" + (f" ({fallback})" if fallback else "")
    print(f"graze: {kit.name} {corner_name}: OpenSTA read {len(rows)} SPEF files against {linked}, "
          f"{len(problems)} problems, log {log.relative_to(root())}", flush=True)
    return problems
