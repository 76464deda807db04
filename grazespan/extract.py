# sky130 wire extraction

import math
import re
import shutil
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy

from . import tools
from .kit import KitError, expand, root
from .ngspice import run_record
from .wires import per_unit_capacitance, write_perunit as write_figures

FITTED_LENGTHS = (10.0, 20.0, 50.0, 100.0, 200.0, 500.0, 1000.0)
UNSEEN_LENGTHS = (35.0, 350.0, 750.0)
ROW_PITCH_UM = 20.0
# Magic's sheet resistances carry no temperature. The extracted R is taken to
# hold at the tref of the metal's resistor model in models_resistors.spice
# (30 C for met1 to met4), because that is the temperature at which the
# model's sheet resistance holds, and tc1 and tc2 are referred to it. Magic's
# met1 sheet (125 mohm/sq) is the model's (0.124 ohm/sq) to 0.8%.

RESISTOR_MODELS = "$PDK_ROOT/sky130A/libs.tech/combined/continuous/models_resistors.spice"


# Records a bare wire's .ext holds beside its nodes
PLAIN_RECORDS = {"timestamp", "version", "substrate", "equiv", "attr", "parameters"}


class ExtractError(ValueError):
    pass


def metal_number(layer):
    match = re.fullmatch(r"met([1-5])", layer)
    if not match:
        raise ExtractError(f"{layer!r} is not a sky130 metal (met1 to met5)")
    return match.group(1)


def number(text, what, path):
    try:
        return float(text)
    except ValueError:
        raise ExtractError(f"{path}: {what} {text!r} is not a number") from None


# .ext node records
#
# The `scale rscale cscale lscale` line sets the multipliers for what follows.
# A node's R field times rscale is its lumped resistance in milliohms, and its
# C field times cscale is its capacitance to substrate in attofarads. Coupling
# capacitance to other nodes goes into separate `cap` lines. After the node's
# position and type come one area and one perimeter per resistance class, in
# Magic's internal units (area in units squared), in the order of the
# `resistclasses` line, which gives each class's sheet resistance in
# milliohms per square. lscale should turn lengths into centimicrons, but the
# sky130 style sets lambda to 1E6 to make ext2spice write microns. It is not a
# physical length here and is not used.
#
# Magic computes a node's R from each class's area A and perimeter P as
# sheet x (P + s) / (P - s) with s = sqrt(P^2 - 16 A), which is exactly
# sheet x L / W for one rectangle, and then writes it rounded to whole
# multiples of rscale (1 ohm in sky130). That rounding leaves a 10 um met1
# net 0.8% off. The reader rebuilds the unrounded value from the same line
# and checks that it rounds to the written one.

@dataclass
class Node:
    name: str
    r_written_mohm: float
    c_af: float
    classes: list
    r_mohm: float = 0.0
    squares: dict = field(default_factory=dict)


@dataclass
class ExtFile:
    path: Path
    rscale: float
    cscale: float
    lscale: float
    resistclasses: list
    nodes: dict
    couplings: list
    ports: dict
    tech: str
    style: str

    def node(self, name):
        if name not in self.nodes:
            raise ExtractError(f"{self.path}: no node line for {name}")
        return self.nodes[name]

    def resistance_ohm(self, name):
        return self.node(name).r_mohm * 1e-3

    def capacitance_af(self, name):
        return self.node(name).c_af


def node_resistance(classes, sheets):
    """Unrounded node resistance in milliohms, and the squares of each class."""
    total = 0.0
    squares = {}
    for index, (area, perimeter) in enumerate(classes):
        if area > 0 and perimeter > 0:
            spread = perimeter * perimeter - 16.0 * area
            root_term = math.sqrt(spread) if spread > 0 else 0.0
            squares[index] = (perimeter + root_term) / (perimeter - root_term)
            total += squares[index] * sheets[index]
    return total, squares


def read_ext(path):
    path = Path(path)
    if not path.exists():
        raise ExtractError(f"{path} is missing")
    scale = None
    sheets = None
    nodes = {}
    couplings = []
    ports = {}
    names = {}

    # Read the records Magic wrote
    for line_number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        where = f"line {line_number}"
        keyword = words[0]
        if keyword == "scale":
            if len(words) != 4:
                raise ExtractError(f"{path}: {where}: scale line needs three values: {line}")
            scale = [number(text, f"{where} scale", path) for text in words[1:]]
            if min(scale) <= 0:
                raise ExtractError(f"{path}: {where}: scale values must be positive: {line}")
        elif keyword == "resistclasses":
            sheets = [number(text, f"{where} sheet resistance", path) for text in words[1:]]
        elif keyword == "node":
            if scale is None:
                raise ExtractError(f"{path}: {where}: node line before the scale line")
            if sheets is None:
                raise ExtractError(f"{path}: {where}: no resistclasses line before the first node, "
                                   f"so the file holds no resistance")
            expected = 7 + 2 * len(sheets)
            if len(words) != expected:
                raise ExtractError(f"{path}: {where}: node line has {len(words)} fields, "
                                   f"expected {expected} for {len(sheets)} resistance classes")
            name = words[1].strip('"')
            r_field = number(words[2], f"{where} node resistance", path)
            c_field = number(words[3], f"{where} node capacitance", path)
            values = [number(text, f"{where} area or perimeter", path) for text in words[7:]]
            classes = list(zip(values[0::2], values[1::2]))
            nodes[name] = Node(name, r_field * scale[0], c_field * scale[1], classes)
        elif keyword in ("tech", "style"):
            if len(words) != 2:
                raise ExtractError(f"{path}: {where}: {keyword} line needs one value: {line}")
            names[keyword] = words[1]
        elif keyword == "port":
            if len(words) != 8:
                raise ExtractError(f"{path}: {where}: port line needs seven fields: {line}")
            ports[words[1].strip('"')] = ports.get(words[1].strip('"'), 0) + 1
        elif keyword == "cap":
            if scale is None:
                raise ExtractError(f"{path}: {where}: cap line before the scale line")
            if len(words) != 4:
                raise ExtractError(f"{path}: {where}: cap line needs two nodes and a value: {line}")
            couplings.append((words[1].strip('"'), words[2].strip('"'),
                              number(words[3], f"{where} coupling", path) * scale[1]))
        elif keyword not in PLAIN_RECORDS:
            raise ExtractError(f"{path}: {where}: {keyword} records are not expected from a bare wire: {line}")

    # Refuse a file that cannot give R and C
    if scale is None:
        raise ExtractError(f"{path}: no scale line")
    if sheets is None:
        raise ExtractError(f"{path}: no resistclasses line, so it holds no resistance")
    if not nodes:
        raise ExtractError(f"{path}: no node lines")
    for keyword in ("tech", "style"):
        if keyword not in names:
            raise ExtractError(f"{path}: no {keyword} line")

    # Rebuild each node's unrounded R
    for node in nodes.values():
        node.r_mohm, node.squares = node_resistance(node.classes, sheets)
        if node.squares and node.r_written_mohm == 0:
            raise ExtractError(f"{path}: node {node.name} has area but no resistance")
        # Magic sums in single precision, so allow 0.1% beyond its half-step rounding.
        allowed = scale[0] / 2 + 1e-3 * node.r_mohm
        if abs(node.r_written_mohm - node.r_mohm) > allowed:
            raise ExtractError(f"{path}: node {node.name} resistance {node.r_written_mohm:g} mohm "
                               f"does not match its area and perimeter ({node.r_mohm:.1f} mohm)")

    return ExtFile(path, scale[0], scale[1], scale[2], sheets, nodes, couplings, ports, names["tech"], names["style"])


def fit_line(lengths, values):
    """Least-squares value = slope x length + intercept, with the worst residual in %."""
    lengths = numpy.asarray(lengths, dtype=float)
    values = numpy.asarray(values, dtype=float)
    if len(lengths) != len(values):
        raise ExtractError(f"fit: {len(lengths)} lengths but {len(values)} values")
    if len(set(lengths.tolist())) < 3:
        raise ExtractError(f"fit: needs at least three different lengths, got {sorted(set(lengths.tolist()))}")
    matrix = numpy.column_stack([lengths, numpy.ones_like(lengths)])
    (slope, intercept), *_ = numpy.linalg.lstsq(matrix, values, rcond=None)
    if numpy.any(values == 0):
        raise ExtractError("fit: a zero value has no relative residual")
    residual = numpy.abs(matrix @ numpy.array([slope, intercept]) - values) / numpy.abs(values)
    return float(slope), float(intercept), float(residual.max() * 100)


# Magic tech file figures

def tech_sections(text):
    """Top-level sections of a Magic tech file, name to list of lines."""
    sections = {}
    current = None
    for line in text.splitlines():
        stripped = line.split("#", 1)[0].strip()
        if not stripped:
            continue
        if current is None:
            current = stripped.split()[0]
            sections.setdefault(current, [])
        elif stripped == "end":
            current = None
        else:
            sections[current].append(stripped)
    return sections


def variant_lines(lines, variant):
    """Lines that apply to one variant of the first style in a section."""
    chosen = []
    active = True
    styles = 0
    for line in lines:
        words = line.split()
        if words[0] == "style":
            styles += 1
            if styles > 1:
                break
            continue
        if words[0] == "variants":
            names = "".join(words[1:]).split(",")
            active = names == ["*"] or f"({variant})" in names
            continue
        if active:
            chosen.append(words)
    return chosen


def read_tech(path, layers):
    """Minimum width, sheet resistance and capacitance to substrate of each metal."""
    path = Path(path)
    if not path.exists():
        raise ExtractError(f"tech file {path} is missing")
    sections = tech_sections(path.read_text())
    for name in ("cifoutput", "drc", "extract"):
        if name not in sections:
            raise ExtractError(f"{path}: no {name} section")

    # Find the size of one unit in the first output style
    cif_scale = None
    for words in (line.split() for line in sections["cifoutput"]):
        if words[0] == "scalefactor":
            if words[-1] != "nanometers":
                raise ExtractError(f"{path}: cifoutput scalefactor is not in nanometers: {' '.join(words)}")
            cif_scale = number(words[1], "cifoutput scalefactor", path)
            break
    if cif_scale is None:
        raise ExtractError(f"{path}: cifoutput has no scalefactor")

    # Read minimum widths from the full DRC variant
    drc = variant_lines(sections["drc"], "full")
    drc_scale = [number(words[1], "drc scalefactor", path) for words in drc if words[0] == "scalefactor"]
    if len(drc_scale) != 1:
        raise ExtractError(f"{path}: drc style needs one scalefactor line, found {len(drc_scale)}")

    # Take the nominal extraction variant
    extract = variant_lines(sections["extract"], "")
    if ["units", "microns"] not in extract:
        raise ExtractError(f"{path}: extract style does not state `units microns`")

    figures = {}
    for layer in layers:
        metal = metal_number(layer)
        rule = f"(met{metal}.1)\""
        widths = [words for words in drc if words[0] == "width" and words[-1] == rule]
        if len(widths) != 1:
            raise ExtractError(f"{path}: expected one width rule met{metal}.1, found {len(widths)}")
        width_um = number(widths[0][2], f"met{metal}.1 width", path) / drc_scale[0] * cif_scale / 1000

        def value(keyword, target):
            found = [words for words in extract if words[0] == keyword and words[1] == target[0]
                     and words[2] == target[1] and len(words) in (4, 5)]
            if len(found) != 1:
                raise ExtractError(f"{path}: expected one `{keyword} {' '.join(target)}` line, found {len(found)}")
            return number(found[0][3], f"{keyword} of {layer}", path)

        sheet = [words for words in extract if words[0] == "resist" and words[1] == f"(allm{metal})/metal{metal}"]
        if len(sheet) != 1:
            raise ExtractError(f"{path}: expected one `resist (allm{metal})/metal{metal}` line, found {len(sheet)}")
        figures[layer] = {
            "width_um": round(width_um, 6),
            "sheet_mohm": number(sheet[0][2], f"sheet resistance of {layer}", path),
            "area_af_um2": value("defaultareacap", (f"allm{metal}", f"metal{metal}")),
            "perimeter_af_um": value("defaultperimeter", (f"allm{metal}", f"metal{metal}")),
        }
    return figures


def hand_figures(layer, width_um, figures, source):
    """Per-unit R and C of one width by hand from the tech file figures."""
    area = figures["area_af_um2"]
    perimeter = figures["perimeter_af_um"]
    c_af = area * width_um + 2 * perimeter
    return {
        "r_ohm_per_um": figures["sheet_mohm"] * 1e-3 / width_um,
        "c_f_per_um": per_unit_capacitance(layer, c_af, "aF"),
        "arithmetic": f"{area:g} x {width_um:g} + 2 x {perimeter:g} = {c_af:.1f} aF/um",
        "source": str(source),
    }


# Temperature coefficients of the metal resistors

def metal_tcs(path, layers):
    """tc1, tc2 and tref of each metal's resistor model; a missing or garbled one fails naming the file."""
    path = Path(path)
    if not path.exists():
        raise ExtractError(f"resistor models {path} are missing")
    text = path.read_text()
    params = {}
    for match in re.finditer(r"^\.param\s+(\w+)\s*=\s*(\S+)", text, re.MULTILINE):
        params[match.group(1)] = match.group(2)
    result = {}
    for layer in layers:
        model = f"sky130_fd_pr__res_generic_m{metal_number(layer)}"
        lines = re.findall(rf"^\.model\s+{model}\s+r\s+(.*)$", text, re.MULTILINE)
        if len(lines) != 1:
            raise ExtractError(f"{path}: expected one .model {model}, found {len(lines)}")
        coefficients = {}
        for key in ("tc1", "tc2"):
            found = re.search(rf"\b{key}\s*=\s*\{{(\w+)\}}", lines[0])
            if not found:
                raise ExtractError(f"{path}: .model {model} has no {key} = {{name}}")
            if found.group(1) not in params:
                raise ExtractError(f"{path}: .param {found.group(1)} of {model} is missing")
            coefficients[key] = number(params[found.group(1)], f"{key} of {model}", path)

        # the model states its own reference temperature as a number
        found = re.findall(r"\btref\s*=\s*(\S+)", lines[0])
        if len(found) != 1:
            raise ExtractError(f"{path}: .model {model} gives {len(found)} tref values, expected one")
        tref = number(found[0], f"tref of {model}", path)
        if not -100 < tref < 200:
            raise ExtractError(f"{path}: tref {found[0]} of {model} is not a temperature in C")
        coefficients["tref"] = tref
        result[layer] = coefficients
    return result


# Drawing and extraction

def net_name(layer, multiple, length_um):
    metal_number(layer)
    return f"{layer}_w{multiple}_{length_um:g}um"


def plan_nets(figures):
    """Every test net with its Magic layer and its row, far enough apart not to couple."""
    nets = []
    row = 0.0
    for layer, figure in figures.items():
        for multiple in (1, 2):
            width = round(figure["width_um"] * multiple, 6)
            for length in sorted(FITTED_LENGTHS + UNSEEN_LENGTHS):
                nets.append({"name": net_name(layer, multiple, length), "layer": layer, "width_um": width,
                             "length_um": length, "fitted": length in FITTED_LENGTHS,
                             "magic_layer": f"m{metal_number(layer)}", "row_um": row})
                row += ROW_PITCH_UM
    return nets


def run_magic(folder, nets, magicrc, script):
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    lines = [f"{net['name']} {net['magic_layer']} {net['width_um']:g} {net['length_um']:g} {net['row_um']:g}"
             for net in nets]
    (folder / "nets.txt").write_text("\n".join(lines) + "\n")
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc), str(script)]
    log = folder / "magic.log"
    print(f"graze: extracting {len(nets)} test wires in Magic: {' '.join(command)} in {folder}", flush=True)
    started = time.monotonic()
    try:
        result = tools.run(command, log, cwd=folder)
    except tools.ToolError as error:
        raise ExtractError(str(error)) from None
    if result.returncode != 0:
        raise ExtractError(f"magic exited with {result.returncode}, see {log}")
    ext = folder / "wires.ext"
    if not ext.exists():
        raise ExtractError(f"magic wrote no {ext}, see {log}")
    print(f"graze: extracted {len(nets)} test wires into {ext.name}, done in {time.monotonic() - started:.0f} s",
          flush=True)
    return ext


def write_perunit(kit):
    if kit.name != "sky130":
        raise KitError(f"wire extraction with Magic is for sky130 only, not {kit.name}")
    magicrc = Path(expand(kit.config["magic_rc"]))
    tech = Path(expand(kit.config["magic_tech"]))
    models = Path(expand(RESISTOR_MODELS))
    script = root() / "magic" / "wires.tcl"
    for path in (magicrc, tech, models, script):
        if not path.exists():
            raise ExtractError(f"{path} is missing")

    # Read the kit's own figures
    layers = list(kit.config["metal_layers"])
    figures = read_tech(tech, layers)
    tcs = metal_tcs(models, layers)
    for layer in layers:
        print(f"graze: {layer} minimum width {figures[layer]['width_um']:g} um, "
              f"sheet {figures[layer]['sheet_mohm']:g} mohm/sq, "
              f"tc1 {tcs[layer]['tc1']:g}, tc2 {tcs[layer]['tc2']:g}, tref {tcs[layer]['tref']:g} C", flush=True)

    # Draw and extract every net
    nets = plan_nets(figures)
    folder = root() / "build" / "runs" / "wires" / kit.name / "extract"
    ext = read_ext(run_magic(folder, nets, magicrc, script))
    if (ext.tech, ext.style) != ("sky130A", "ngspice()"):
        raise ExtractError(f"{ext.path}: extracted with tech {ext.tech} style {ext.style}, expected sky130A ngspice()")
    names = {net["name"] for net in nets}
    coupled = [item for item in ext.couplings if item[0] in names or item[1] in names]
    if coupled:
        raise ExtractError(f"{ext.path}: test nets couple to other nodes: {coupled[:3]}")

    # Check each net's squares against its drawing
    for net in nets:
        node = ext.node(net["name"])
        if ext.ports.get(net["name"], 0) != 2:
            raise ExtractError(f"{ext.path}: {net['name']} has {ext.ports.get(net['name'], 0)} port labels, expected 2")
        if len(node.squares) != 1:
            raise ExtractError(f"{ext.path}: {net['name']} spans {len(node.squares)} resistance classes, expected 1")
        drawn = net["length_um"] / net["width_um"]
        squares = next(iter(node.squares.values()))
        if abs(squares / drawn - 1) > 1e-6:
            raise ExtractError(f"{ext.path}: {net['name']} has {squares:.4f} squares, drawn {drawn:.4f}")
        net["r_ohm"] = ext.resistance_ohm(net["name"])
        net["c_f"] = ext.capacitance_af(net["name"]) * 1e-18

    # Fit each layer and width over the fitted lengths
    records = []
    for layer in layers:
        for multiple in (1, 2):
            group = [net for net in nets if net["layer"] == layer and net["name"].startswith(f"{layer}_w{multiple}_")]
            fitted = [net for net in group if net["fitted"]]
            lengths = [net["length_um"] for net in fitted]
            r_slope, r0, r_residual = fit_line(lengths, [net["r_ohm"] for net in fitted])
            c_slope_af, c0_af, c_residual = fit_line(lengths, [net["c_f"] * 1e18 for net in fitted])
            width = group[0]["width_um"]
            hand = hand_figures(layer, width, figures[layer], tech)
            record = {
                "layer": layer, "width_um": width,
                "r_ohm_per_um": r_slope, "c_f_per_um": per_unit_capacitance(layer, c_slope_af, "aF"),
                "r0_ohm": r0, "c0_f": c0_af * 1e-18,
                "tc1": tcs[layer]["tc1"], "tc2": tcs[layer]["tc2"], "reference_celsius": tcs[layer]["tref"],
                "reference_source": (f"tref of .model sky130_fd_pr__res_generic_m{metal_number(layer)} in "
                                     f"{models}, where the model's sheet resistance holds; Magic's sheet "
                                     f"resistances state no temperature"),
                # Keep the worse of the R and C fits in the one residual field
                "fit_residual_pct": max(r_residual, c_residual),
                "source": str(ext.path), "hand": hand,
            }
            records.append(record)
            print(f"graze: {layer} w{multiple} {width:g} um: r {r_slope:.5g} ohm/um "
                  f"(hand {hand['r_ohm_per_um']:.5g}, residual {r_residual:.3g}%), "
                  f"c {c_slope_af:.5g} aF/um (hand {hand['arithmetic']}, residual {c_residual:.3g}%)", flush=True)

    data = {
        "kit": kit.name, "status": "complete", "run": run_record(f"graze wires-perunit {kit.name}"),
        "sources": [str(path) for path in (ext.path, tech, models, magicrc, script)],
        "layers": records,
        "nets": [{key: net[key] for key in ("name", "layer", "width_um", "length_um", "fitted", "r_ohm", "c_f")}
                 for net in nets],
    }
    target = write_figures(kit, data)
    print(f"graze: wrote {target.relative_to(root())}", flush=True)
    return data
