# SG13G2 wires from the technology LEF

import json
import re
from dataclasses import dataclass
from decimal import Decimal, InvalidOperation
from pathlib import Path

from .kit import Kit, KitError, expand, root
from . import wires

LEF = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
ITF_FOLDER = "$PDK_ROOT/ihp-sg13g2/libs.tech"
FITTED_LENGTHS = (10.0, 20.0, 50.0, 100.0, 200.0, 500.0, 1000.0)
UNSEEN_LENGTHS = (35.0, 350.0, 750.0)
REFERENCE_CELSIUS = 25.0
REFERENCE_SOURCE = ("the technology LEF states no temperature, so its figures are taken as nominal "
                    "at 25 C, the temperature of the kit's typical corner")
TC_SOURCE = "none: the kit gives no TC for SG13G2 metals"
END_SOURCE = "none: the LEF gives no end fringe, so r0 and c0 are 0"
NUMBER = re.compile(r"[+-]?(\d+(\.\d*)?|\.\d+)([eE][+-]?\d+)?")


class LefError(KitError):
    pass


@dataclass
class MetalLayer:
    name: str
    width_um: float
    rpersq_ohm: float
    cpersqdist_pf: float
    edge_pf: float
    line: int


def lef_path():
    return Path(expand(LEF))


def number(text, where):
    if not NUMBER.fullmatch(text):
        raise LefError(f"{where}: {text!r} is not a number")
    value = float(text)
    if value <= 0:
        raise LefError(f"{where}: {text} must be above zero")
    return value


def statements(path):
    """Top-level blocks of a LEF file, each as (kind, name, line, [(line, tokens)])."""
    blocks, current, pending, start = [], None, [], 0
    for number_of_line, raw in enumerate(Path(path).read_text().splitlines(), start=1):
        tokens = raw.split("#", 1)[0].replace(";", " ; ").split()
        if not tokens:
            continue

        # open and close the named blocks, which carry no semicolon
        if current is None:
            if tokens[0] in ("LAYER", "UNITS") and ";" not in tokens:
                name = tokens[1] if len(tokens) == 2 else tokens[0]
                current = (tokens[0], name, number_of_line, [])
            continue
        if tokens == ["END", current[1]] and not pending:
            blocks.append(current)
            current = None
            continue

        # gather one statement up to its semicolon
        for token in tokens:
            if not pending:
                start = number_of_line
            if token == ";":
                current[3].append((start, pending))
                pending = []
            else:
                pending.append(token)
    if current is not None:
        raise LefError(f"{path}, line {current[2]}: {current[0]} {current[1]} has no END {current[1]}")
    return blocks


def check_units(path, blocks):
    units = [block for block in blocks if block[0] == "UNITS"]
    if len(units) != 1:
        raise LefError(f"{path}: expected one UNITS section, found {len(units)}")
    seen = {}
    for line, tokens in units[0][3]:
        seen[tokens[0]] = (line, tokens)
    if "DATABASE" not in seen or seen["DATABASE"][1][1:2] != ["MICRONS"]:
        raise LefError(f"{path}: the UNITS section gives no DATABASE MICRONS")

    # keep the LEF default of pF and ohm, and refuse a file that scales them
    for keyword, unit in (("CAPACITANCE", "PICOFARADS"), ("RESISTANCE", "OHMS")):
        if keyword in seen:
            line, tokens = seen[keyword]
            if len(tokens) != 3 or tokens[1] != unit or not NUMBER.fullmatch(tokens[2]) or float(tokens[2]) != 1:
                raise LefError(f"{path}, line {line}: UNITS {' '.join(tokens)} scales the LEF's {unit}")


def read_layer(path, block):
    kind, name, line, body = block
    found = {}
    for where_line, tokens in body:
        key = tokens[0]
        if key == "RESISTANCE" and len(tokens) > 1 and tokens[1] == "RPERSQ":
            key = "RPERSQ"
        elif key == "CAPACITANCE" and len(tokens) > 1 and tokens[1] == "CPERSQDIST":
            key = "CPERSQDIST"
        if key in ("TYPE", "WIDTH", "RPERSQ", "CPERSQDIST", "EDGECAPACITANCE"):
            if key in found:
                raise LefError(f"{path}, line {where_line}: {name} gives {key} twice")
            found[key] = (where_line, tokens)

    missing = [key for key in ("TYPE", "WIDTH", "RPERSQ", "CPERSQDIST", "EDGECAPACITANCE") if key not in found]
    if missing:
        raise LefError(f"{path}, line {line}: LAYER {name} has no {', '.join(missing)}")
    if found["TYPE"][1][1:] != ["ROUTING"]:
        raise LefError(f"{path}, line {found['TYPE'][0]}: LAYER {name} is not a routing layer")

    # take the value as the last token of its statement, which must hold exactly one
    values = {}
    for key, length in (("WIDTH", 2), ("RPERSQ", 3), ("CPERSQDIST", 3), ("EDGECAPACITANCE", 2)):
        where_line, tokens = found[key]
        where = f"{path}, line {where_line}: {name} {key}"
        if len(tokens) != length:
            raise LefError(f"{where}: expected one number, found {' '.join(tokens[length - 1:]) or 'none'}")
        values[key] = number(tokens[-1], where)
    return MetalLayer(name, values["WIDTH"], values["RPERSQ"], values["CPERSQDIST"], values["EDGECAPACITANCE"], line)


def read_metals(path, names):
    """The routing layers of a technology LEF, by name, in the order asked."""
    path = Path(path)
    if not path.exists():
        raise LefError(f"technology LEF {path} is missing (PDK_ROOT={expand('$PDK_ROOT')})")
    blocks = statements(path)
    check_units(path, blocks)
    layers = {}
    for block in blocks:
        if block[0] == "LAYER" and block[1] in names:
            if block[1] in layers:
                raise LefError(f"{path}, line {block[2]}: LAYER {block[1]} is defined twice")
            layers[block[1]] = read_layer(path, block)
    absent = [name for name in names if name not in layers]
    if absent:
        raise LefError(f"{path}: no LAYER {', '.join(absent)}")
    return [layers[name] for name in names]


def per_unit(layer, width_um):
    """R in ohm/um and C in F/um of a wire of the layer at the given width."""
    r = layer.rpersq_ohm / width_um
    c = wires.per_unit_capacitance(layer.name, layer.cpersqdist_pf * width_um + 2 * layer.edge_pf, "pF")
    return r, c


# hand figures

def hand_figure(path, name, width_factor, source=None):
    """R and C per um worked from the LEF text alone, with the arithmetic written out.

    This path shares nothing with read_metals and converts pF itself rather than through
    wires.per_unit_capacitance, because a figure from the same code cannot catch that code's error.
    """
    text = Path(path).read_text()
    block = re.search(rf"^\s*LAYER\s+{re.escape(name)}\s*$(.*?)^\s*END\s+{re.escape(name)}\s*$", text, re.M | re.S)
    if block is None:
        raise LefError(f"{path}: hand figure: no LAYER {name} block")
    figures, written = {}, {}
    for key, pattern in (("width", r"^\s*WIDTH\s+(\S+)\s*;"), ("rpersq", r"\bRPERSQ\s+(\S+)\s*;"),
                         ("cpersqdist", r"\bCPERSQDIST\s+(\S+)\s*;"), ("edge", r"^\s*EDGECAPACITANCE\s+(\S+)\s*;")):
        matches = re.findall(pattern, block.group(1), re.M)
        if len(matches) != 1:
            raise LefError(f"{path}: hand figure: {name} has {len(matches)} {key} statements")
        try:
            figures[key] = Decimal(matches[0])
            written[key] = matches[0]
        except InvalidOperation:
            raise LefError(f"{path}: hand figure: {name} {key} {matches[0]!r} is not a number") from None

    # work in exact decimals so the written arithmetic is the arithmetic done
    width = figures["width"] * width_factor
    r = figures["rpersq"] / width
    c_pf = figures["cpersqdist"] * width + 2 * figures["edge"]
    c_ff = c_pf * 1000
    return {"r_ohm_per_um": float(r), "c_f_per_um": float(c_pf * Decimal("1e-12")),
            "arithmetic": f"{written['cpersqdist']} x {width} + 2 x {written['edge']} pF/um = {c_ff:.4g} fF/um",
            "r_arithmetic": f"{written['rpersq']} / {width} = {r:.4g} ohm/um",
            "source": str(source or path)}


# ITF sheet resistance

def itf_path():
    folder = Path(expand(ITF_FOLDER))
    found = sorted(folder.rglob("*.itf")) if folder.exists() else []
    typical = [path for path in found if "typ" in path.name]
    return (typical or found or [None])[0]


def read_itf_sheets(path, names):
    """RPSQ of each named CONDUCTOR of an ITF file, in ohm per square."""
    sheets = {}
    for line_number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        match = re.match(r"\s*CONDUCTOR\s+(\S+)\s*\{(.*)\}\s*$", line)
        if match is None or match.group(1) not in names:
            continue
        fields = re.findall(r"RPSQ\s*=\s*(\S+)", match.group(2))
        if len(fields) != 1:
            raise LefError(f"{path}, line {line_number}: CONDUCTOR {match.group(1)} has {len(fields)} RPSQ fields")
        sheets[match.group(1)] = number(fields[0], f"{path}, line {line_number}: {match.group(1)} RPSQ")
    absent = [name for name in names if name not in sheets]
    if absent:
        raise LefError(f"{path}: no CONDUCTOR {', '.join(absent)} with RPSQ")
    return sheets


# perunit.json

def net_name(layer, multiple, length):
    return f"{layer}_w{multiple}_{length:g}um"


def perunit_from_lef(kit_name):
    kit = Kit(kit_name)
    if kit.name != "sg13g2":
        raise KitError(f"kit {kit.name} has no technology LEF reader here: the LEF path serves sg13g2 only")
    names = list(kit.config["metal_layers"])
    lef = lef_path()
    metals = read_metals(lef, names)
    itf = itf_path()
    sheets = read_itf_sheets(itf, names) if itf else {}
    itf_note = str(itf) if itf else f"no ITF file under {expand(ITF_FOLDER)}"

    layers, nets = [], []
    for metal in metals:
        for multiple in (1, 2):
            width = metal.width_um * multiple
            r, c = per_unit(metal, width)
            layers.append({
                "layer": metal.name, "width_um": round(width, 6), "r_ohm_per_um": r, "c_f_per_um": c,
                "r0_ohm": 0.0, "c0_f": 0.0, "end_source": END_SOURCE,
                "tc1": 0.0, "tc2": 0.0, "tc_source": TC_SOURCE, "fit_residual_pct": None, "source": str(lef),
                "rpersq_ohm": metal.rpersq_ohm, "itf_rpsq_ohm": sheets.get(metal.name), "itf_source": itf_note,
                "hand": hand_figure(lef, metal.name, multiple)})
            for length in FITTED_LENGTHS + UNSEEN_LENGTHS:
                nets.append({"name": net_name(metal.name, multiple, length), "layer": metal.name,
                             "width_um": round(width, 6), "length_um": length,
                             "fitted": length in FITTED_LENGTHS, "r_ohm": r * length, "c_f": c * length})

    from .ngspice import run_record
    sources = [str(lef)] + ([str(itf)] if itf else [])
    return {"kit": kit.name, "status": "complete", "run": run_record(f"graze wires-perunit {kit.name}"),
            "sources": sources, "reference_celsius": REFERENCE_CELSIUS, "reference_source": REFERENCE_SOURCE,
            "layers": layers, "nets": nets}


def write_perunit_lef(kit_name):
    data = perunit_from_lef(kit_name)
    target = wires.perunit_path(kit_name)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(json.dumps(data, indent=2) + "\n")
    return target, data


def print_table(data):
    print(f"graze: per-unit figures of {data['kit']} from {data['sources'][0]}", flush=True)
    if len(data["sources"]) < 2:
        print(f"graze: {data['layers'][0]['itf_source']}, so no ITF sheet resistance is shown", flush=True)
    for layer in data["layers"]:
        itf = layer["itf_rpsq_ohm"]
        print(f"graze: {layer['layer']} {layer['width_um']:.2f} um: {layer['r_ohm_per_um']:.4g} ohm/um, "
              f"{layer['c_f_per_um'] * 1e15:.4g} fF/um (hand {layer['hand']['arithmetic']}), "
              f"RPERSQ {layer['rpersq_ohm']:g}, ITF RPSQ {itf if itf is not None else 'none'} ohm/sq", flush=True)
    print(f"graze: r0 = c0 = 0 ({END_SOURCE}); tc1 = tc2 = 0 ({TC_SOURCE}); "
          f"reference {data['reference_celsius']:g} C ({data['reference_source']})", flush=True)
