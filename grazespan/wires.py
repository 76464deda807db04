# Wire per-unit figures

import json

from .kit import root

UNITS = {"aF": 1e-18, "fF": 1e-15, "pF": 1e-12, "F": 1.0}


def per_unit_capacitance(layer, value, unit):
    """Capacitance per um of a layer in farads, from a figure in the given unit."""
    if unit not in UNITS:
        raise ValueError(f"{layer}: unknown capacitance unit {unit!r}")
    return value * UNITS[unit]


def perunit_path(kit_name):
    return root() / "build" / "wires" / kit_name / "perunit.json"


def load_perunit(kit_name):
    path = perunit_path(kit_name)
    if not path.exists():
        raise FileNotFoundError(f"{path} is missing: run `make wires` first")
    return json.loads(path.read_text())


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
