# SG13G2 wires from the technology LEF

import re
from dataclasses import dataclass
from decimal import Decimal, InvalidOperation
from pathlib import Path

from . import wires
from .kit import KitError, expand
from .units import is_number

LEF = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
ITF_FOLDER = "$PDK_ROOT/ihp-sg13g2/libs.tech"
FITTED_LENGTHS = (10.0, 20.0, 50.0, 100.0, 200.0, 500.0, 1000.0)
UNSEEN_LENGTHS = (35.0, 350.0, 750.0)
END_SOURCE = ("the LEF's EDGECAPACITANCE along each end's width: c0 = 2 x EDGECAPACITANCE x W, "
              "half at each end; r0 is 0")
NUMBER = re.compile(r"[+-]?(\d+(\.\d*)?|\.\d+)([eE][+-]?\d+)?")
TC_KEYS = {"document", "title", "revision", "section", "reference_celsius", "reference_section", "reference_page",
           "condition", "condition_section", "condition_page"}
LAYER_TC_KEYS = {"parameter", "tc1_ppm_per_k", "page"}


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


def end_capacitance(layer, width_um):
    """C0 in F: EDGECAPACITANCE along the width of each of the wire's two ends."""
    return wires.per_unit_capacitance(layer.name, 2 * layer.edge_pf * width_um, "pF")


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
    c0_pf = 2 * figures["edge"] * width
    return {"r_ohm_per_um": float(r), "c_f_per_um": float(c_pf * Decimal("1e-12")),
            "arithmetic": f"{written['cpersqdist']} x {width} + 2 x {written['edge']} pF/um = {c_ff:.4g} fF/um",
            "r_arithmetic": f"{written['rpersq']} / {width} = {r:.4g} ohm/um",
            "c0_f": float(c0_pf * Decimal("1e-12")),
            "c0_arithmetic": f"2 x {written['edge']} x {width} pF = {c0_pf * 1000:.4g} fF",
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


# temperature coefficients from the kit's process specification

def metal_tc(kit):
    """tc1, tc2 and the reference temperature of each metal, from the kit's [metal_tc] record.

    The figures sit in kits/KIT.toml with the document's title, section and page, because the
    document is a PDF; document_problems holds each of them to the installed document's text.
    """
    where = f"kits/{kit.name}.toml"
    record = kit.config.get("metal_tc")
    if not isinstance(record, dict):
        raise KitError(f"{where} has no [metal_tc] record of the metals' temperature coefficients")
    names = list(kit.config["metal_layers"])
    unknown = sorted(set(record) - TC_KEYS - set(names))
    missing = sorted(TC_KEYS - set(record)) + [name for name in names if name not in record]
    if unknown or missing:
        raise KitError(f"{where} [metal_tc]: unknown keys {unknown}, missing keys {missing}")
    reference = record["reference_celsius"]
    if not is_number(reference) or not -100 < reference < 200:
        raise KitError(f"{where} [metal_tc]: reference_celsius {reference!r} is not a temperature in C")
    document = f"{record['title']} {record['revision']}"
    result = {}
    for name in names:
        layer = record[name]
        if not isinstance(layer, dict) or set(layer) != LAYER_TC_KEYS:
            raise KitError(f"{where} [metal_tc.{name}] needs exactly {', '.join(sorted(LAYER_TC_KEYS))}")
        ppm = layer["tc1_ppm_per_k"]
        if not is_number(ppm) or not 0 < ppm < 10000:
            raise KitError(f"{where} [metal_tc.{name}]: tc1_ppm_per_k {ppm!r} is not a coefficient in ppm/K")
        result[name] = {
            "tc1": ppm / 1e6, "tc2": 0.0, "reference_celsius": float(reference), "tc_page": layer["page"],
            "tc_source": (f"{document}, Section {record['section']}, page {layer['page']}: {layer['parameter']} "
                          f"{ppm:g} ppm/K; the document gives no second-order coefficient for the metals"),
            "reference_source": (f"{document}, Section {record['reference_section']}, page "
                                 f"{record['reference_page']}: measured at T0 = {reference:g} C; the LEF states "
                                 f"no temperature, so its RPERSQ is taken to hold at T0"),
        }
    return result


def tc_document(kit):
    return Path(expand(kit.config["metal_tc"]["document"]))


def _packed(text):
    return re.sub(r"\s+", "", text)


def document_problems(kit, path=None):
    """Hold every figure of the kit's [metal_tc] record to the document's text; returns (problems, evidence).

    Each coefficient must stand on its recorded page (by the page's own "Page N of M" footer) in the
    row of its layer's sheet resistance, with its parameter name, ppm/K, the recorded value and the
    measurement condition, inside the recorded section (by the document's outline). The reference
    temperature and the condition's formula are held the same way. A missing or unreadable document
    raises PdfError.
    """
    from . import pdftext
    record = kit.config["metal_tc"]
    metal_tc(kit)
    path = Path(path) if path is not None else tc_document(kit)
    pages, outline = pdftext.read(path)
    problems, evidence = [], []
    document = f"{record['title']} {record['revision']}"

    # place every outline heading in the text, so any place can be given its section
    offsets, total = [], 0
    for page in pages:
        offsets.append(total)
        total += len(page.packed)
    headings = []
    for title, number in outline:
        found = pages[number - 1].packed.find(_packed(title)) if title and number else -1
        if found < 0:
            problems.append(f"{path}: outline heading {title!r} is not on its page {number}")
        else:
            headings.append((offsets[number - 1] + found, title))
    headings.sort()

    def section_at(number, offset):
        place = offsets[number - 1] + offset
        before = [title for start, title in headings if start <= place]
        return before[-1] if before else None

    def on_page(number, pattern, what, section):
        """The match of a pattern on a recorded page, whose header, footer and section must agree."""
        if not isinstance(number, int) or not 1 <= number <= len(pages):
            problems.append(f"{what}: page {number!r} is not a page of {path} ({len(pages)} pages)")
            return None
        text = pages[number - 1].packed
        if _packed(document) not in text:
            problems.append(f"{what}: page {number} of {path} does not carry the header {document!r}")
        if f"Page{number}of{len(pages)}" not in text:
            problems.append(f"{what}: page {number} of {path} is not printed as Page {number} of {len(pages)}")
        matches = list(re.finditer(pattern, text))
        if len(matches) != 1:
            problems.append(f"{what}: {len(matches)} matches on page {number} of {path}, expected one")
            return None
        found = section_at(number, matches[0].start())
        if _packed(found or "") != _packed(section):
            problems.append(f"{what}: on page {number} it stands in section {found!r}, not {section!r}")
        return matches[0]

    # each layer's first-order coefficient, in its layer's row
    condition = re.escape(record["condition"].split()[0])
    for name in kit.config["metal_layers"]:
        layer = record[name]
        what = f"{name} {layer['parameter']}"
        name_pattern = "".join(re.escape(character) for character in layer["parameter"])
        pattern = (rf"{re.escape(name)}SheetResistance(?:TemperatureCoefficient)?{name_pattern}ppm/K"
                   rf"(\d+(?:\.\d+)?){condition}")
        match = on_page(layer["page"], pattern, what, record["section"])
        if match is None:
            continue
        value = float(match.group(1))
        if value != layer["tc1_ppm_per_k"]:
            problems.append(f"{what}: the document gives {value:g} ppm/K, kits/{kit.name}.toml {layer['tc1_ppm_per_k']}")
        evidence.append(f"{what} = {value:g} ppm/K, {document}, Section {record['section']}, page {layer['page']}")
        everywhere = sum(page.packed.count(layer["parameter"]) for page in pages)
        if everywhere != 1:
            problems.append(f"{what}: the parameter name stands {everywhere} times in {path}, expected once")

    # no second-order coefficient for the metals anywhere
    second = [page.number for page in pages if re.search(r"TC2RS(MET|TM)", page.packed)]
    if second:
        problems.append(f"{path} gives a second-order metal coefficient on pages {second}, which graze leaves at 0")

    # the temperature the figures are measured at
    match = on_page(record["reference_page"], r"T0=(\d+(?:\.\d+)?)°C\((\d+)K\)", "reference temperature",
                    record["reference_section"])
    if match is not None:
        if float(match.group(1)) != record["reference_celsius"]:
            problems.append(f"reference temperature: the document gives {match.group(1)} C, "
                            f"kits/{kit.name}.toml {record['reference_celsius']}")
        evidence.append(f"T0 = {match.group(1)} C ({match.group(2)} K), {document}, Section "
                        f"{record['reference_section']}, page {record['reference_page']}")

    # the condition that defines the coefficients
    formula = re.escape("R(T)=R(T0)*[1+TC1*(T-T0)+TC2*(T")
    match = on_page(record["condition_page"], re.escape(_packed(record["condition"])) + r".*?" + formula,
                    "measurement condition", record["condition_section"])
    if match is not None:
        evidence.append(f"{record['condition']}: R(T) = R(T0) [1 + TC1 (T - T0) + TC2 (T - T0)^2], "
                        f"page {record['condition_page']}")
    return problems, evidence


# perunit.json

def net_name(layer, multiple, length):
    return f"{layer}_w{multiple}_{length:g}um"


def perunit_from_lef(kit):
    if kit.name != "sg13g2":
        raise KitError(f"kit {kit.name} has no technology LEF reader here: the LEF path serves sg13g2 only")
    names = list(kit.config["metal_layers"])
    tcs = metal_tc(kit)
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
            c0 = end_capacitance(metal, width)
            layers.append({
                "layer": metal.name, "width_um": round(width, 6), "r_ohm_per_um": r, "c_f_per_um": c,
                "r0_ohm": 0.0, "c0_f": c0, "end_source": END_SOURCE, **tcs[metal.name],
                "fit_residual_pct": None, "source": str(lef),
                "rpersq_ohm": metal.rpersq_ohm, "itf_rpsq_ohm": sheets.get(metal.name), "itf_source": itf_note,
                "hand": hand_figure(lef, metal.name, multiple)})
            for length in FITTED_LENGTHS + UNSEEN_LENGTHS:
                nets.append({"name": net_name(metal.name, multiple, length), "layer": metal.name,
                             "width_um": round(width, 6), "length_um": length,
                             "fitted": length in FITTED_LENGTHS, "r_ohm": r * length, "c_f": c * length + c0})

    from .ngspice import run_record
    sources = [str(lef)] + ([str(itf)] if itf else [])
    record = kit.config["metal_tc"]
    return {"kit": kit.name, "status": "complete", "run": run_record(f"graze wires-perunit {kit.name}"),
            "sources": sources,
            "tc_document": {key: record[key] for key in ("document", "title", "revision", "section")},
            "layers": layers, "nets": nets}


def write_perunit_lef(kit):
    data = perunit_from_lef(kit)
    return wires.write_perunit(kit, data), data


def print_table(data):
    print(f"graze: per-unit figures of {data['kit']} from {data['sources'][0]}", flush=True)
    if len(data["sources"]) < 2:
        print(f"graze: {data['layers'][0]['itf_source']}, so no ITF sheet resistance is shown", flush=True)
    for layer in data["layers"]:
        itf = layer["itf_rpsq_ohm"]
        print(f"graze: {layer['layer']} {layer['width_um']:.2f} um: {layer['r_ohm_per_um']:.4g} ohm/um, "
              f"{layer['c_f_per_um'] * 1e15:.4g} fF/um (hand {layer['hand']['arithmetic']}), "
              f"RPERSQ {layer['rpersq_ohm']:g}, ITF RPSQ {itf if itf is not None else 'none'} ohm/sq", flush=True)
    first = data["layers"][0]
    print(f"graze: c0 is {END_SOURCE}", flush=True)
    for layer in {layer["layer"]: layer for layer in data["layers"]}.values():
        print(f"graze: {layer['layer']}: tc1 {layer['tc1'] * 1e6:g} ppm/K, tc2 {layer['tc2']:g}, referred to "
              f"{layer['reference_celsius']:g} C ({layer['tc_source']})", flush=True)
    print(f"graze: reference: {first['reference_source']}", flush=True)
