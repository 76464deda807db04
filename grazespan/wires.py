# Wire per-unit figures

import math
import re

from .kit import root
from .records import ReportError, read_json_digest, write_json
from .units import factor, is_number


def per_unit_capacitance(layer, value, unit):
    """Capacitance per um of a layer in farads, from a figure in the given unit."""
    try:
        scale = factor(unit, "F")
    except ValueError:
        raise ValueError(f"{layer}: unknown capacitance unit {unit!r}") from None
    return value * scale


def perunit_path(kit):
    return root() / "build" / "wires" / kit.name / "perunit.json"


class PerUnitError(ValueError):
    pass


def load_perunit(kit):
    """The kit's per-unit figures, held to their form, with the file's path and SHA-256 under "file"."""
    path = perunit_path(kit)
    if not path.exists():
        raise FileNotFoundError(f"{path} is missing: run `make wires` first")
    try:
        data, digest = read_json_digest(path)
    except ReportError as error:
        raise PerUnitError(str(error)) from None
    check_perunit(data, path)
    data["file"] = {"path": str(path), "sha256": digest}
    return data


def write_perunit(kit, data):
    """Write a kit's per-unit figures after holding them to their form, replacing the old file at once."""
    target = perunit_path(kit)
    check_perunit(data, target)

    # keep the written order of the keys, because every SPEF names the file's SHA-256
    return write_json(target, data, sort_keys=False, allow_nan=False)


# form of perunit.json

NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
# Magic gives R as sheet x L / W exactly, so a fitted R0 lands within round-off of zero on either
# side (-2.8e-14 ohm on met1 here). Anything further below zero is not a fit of that form.
R0_FLOOR_OHM = -1e-9
LAYER_FIGURES = {"width_um": "positive", "r_ohm_per_um": "positive", "c_f_per_um": "positive",
                 "r0_ohm": "end", "c0_f": "end", "tc1": "positive", "tc2": "finite", "reference_celsius": "celsius"}
NET_FIGURES = {"width_um": "positive", "length_um": "positive", "r_ohm": "positive", "c_f": "positive"}


def figure_fault(key, value, rule):
    """Why a figure breaks its rule, or None."""
    if not is_number(value):
        return "is not finite" if isinstance(value, float) else "is not a number"
    if rule == "positive" and value <= 0:
        return "is not above zero"
    if rule == "end" and value < (R0_FLOOR_OHM if key == "r0_ohm" else 0.0):
        return "lies below zero"
    if rule == "celsius" and not -100 < value < 200:
        return "is not a temperature in C between -100 and 200"
    return None


def record_fault(where, record, figures):
    """The first figure of a record that is missing or breaks its rule, as a message, or None."""
    for key, rule in figures.items():
        if key not in record:
            return f"{where}: no {key}"
        fault = figure_fault(key, record[key], rule)
        if fault:
            return f"{where}: {key} {record[key]!r} {fault}"
    return None


def check_perunit(data, path):
    """Fail on the first field of per-unit figures that the SPEF writer or the wire check cannot use.

    Every message names the file, the net or layer, the key and the value.
    """
    if not isinstance(data, dict):
        raise PerUnitError(f"{path} holds no per-unit record")
    for key in ("layers", "nets"):
        if not isinstance(data.get(key), list) or not data[key]:
            raise PerUnitError(f"{path}: {key} is missing or empty")

    # layers, named by their layer and width
    widths = {}
    for index, layer in enumerate(data["layers"]):
        name = layer.get("layer") if isinstance(layer, dict) else None
        if not isinstance(name, str) or not NAME.fullmatch(name):
            raise PerUnitError(f"{path}: layer record {index}: layer {name!r} is not a layer name")
        where = f"{path}: layer {name}"
        if figure_fault("width_um", layer.get("width_um"), "positive") is None:
            where += f" at {layer['width_um']:g} um"
        fault = record_fault(where, layer, LAYER_FIGURES)
        if fault:
            raise PerUnitError(fault)
        if any(math.isclose(width, layer["width_um"], rel_tol=1e-6) for width in widths.get(name, [])):
            raise PerUnitError(f"{where}: a second record at this width")
        widths.setdefault(name, []).append(layer["width_um"])

    # nets, each on exactly one of those layers and widths
    names = set()
    for index, net in enumerate(data["nets"]):
        name = net.get("name") if isinstance(net, dict) else None
        if not isinstance(name, str) or not NAME.fullmatch(name):
            raise PerUnitError(f"{path}: net record {index}: name {name!r} is not a net name")
        if name in names:
            raise PerUnitError(f"{path}: net {name}: a second record of this net")
        names.add(name)
        where = f"{path}: net {name}"
        fault = record_fault(where, net, NET_FIGURES)
        if fault:
            raise PerUnitError(fault)
        layer = net.get("layer")
        recorded = widths.get(layer, []) if isinstance(layer, str) else []
        matches = [width for width in recorded if math.isclose(width, net["width_um"], rel_tol=1e-6)]
        if len(matches) != 1:
            raise PerUnitError(f"{where}: layer {layer!r} at width_um {net['width_um']!r} matches "
                               f"{len(matches)} layer records")


def resistance_at(layer_record, r_ohm, celsius):
    """Wire resistance at a temperature, from its value at the layer record's reference temperature.

    R(T) = R0 (1 + tc1 (T - Tref) + tc2 (T - Tref)^2), with tc1, tc2 and Tref (reference_celsius) from
    the same record, because each kit states its coefficients at its own reference temperature.
    """
    for key in ("tc1", "tc2", "reference_celsius"):
        if key not in layer_record:
            raise KeyError(f"{layer_record.get('layer', 'layer')} record has no {key}: "
                           f"run `graze wires-perunit` again")
    delta = celsius - layer_record["reference_celsius"]
    return r_ohm * (1 + layer_record["tc1"] * delta + layer_record["tc2"] * delta * delta)


# a straight net of any width and length

WIDTH_KEYS = ("r_ohm_per_um", "r0_ohm", "c_f_per_um", "c0_f")
SHARED_KEYS = ("tc1", "tc2", "reference_celsius")


def layer_names(data):
    return list(dict.fromkeys(record["layer"] for record in data["layers"]))


def layer_at_width(data, layer, width_um):
    """The per-unit record of a layer at any width, from the kit's records of that layer.

    A record at the width asked for is taken as it is. Between and beyond the recorded widths, R per um
    and R0 follow a / W + b and C per um and C0 follow a W + b through the two recorded widths. Both
    kits' figures have these forms exactly: Magic and the LEF give R as sheet resistance times L / W, and
    C as an area term times W plus an edge term, and each end's fringe over the width.
    """
    records = sorted((record for record in data["layers"] if record["layer"] == layer), key=lambda r: r["width_um"])
    if not records:
        raise ValueError(f"{data['kit']} has no layer {layer}; its layers are {', '.join(layer_names(data))}")
    for record in records:
        if abs(record["width_um"] / width_um - 1) <= 1e-9:
            return record
    if len(records) != 2:
        raise ValueError(f"{data['kit']} {layer}: {len(records)} per-unit records, expected two widths "
                         f"to take the figures to {width_um:g} um")
    narrow, wide = records
    for key in SHARED_KEYS:
        if narrow.get(key) != wide.get(key):
            raise ValueError(f"{data['kit']} {layer}: {key} differs between {narrow['width_um']:g} and "
                             f"{wide['width_um']:g} um ({narrow.get(key)!r}, {wide.get(key)!r})")

    def through(key, basis):
        low, high = basis(narrow["width_um"]), basis(wide["width_um"])
        slope = (wide[key] - narrow[key]) / (high - low)
        return narrow[key] + slope * (basis(width_um) - low)

    record = {key: value for key, value in narrow.items() if key in SHARED_KEYS or key == "layer"}
    record.update(width_um=width_um,
                  r_ohm_per_um=through("r_ohm_per_um", lambda width: 1 / width),
                  r0_ohm=through("r0_ohm", lambda width: 1 / width),
                  c_f_per_um=through("c_f_per_um", lambda width: width),
                  c0_f=through("c0_f", lambda width: width),
                  source=f"taken to {width_um:g} um through the {narrow['width_um']:g} and "
                         f"{wide['width_um']:g} um records of {layer}")
    return record
