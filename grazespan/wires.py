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


def resistance_at(layer_record, r_ohm, celsius, reference_celsius=25.0):
    """Wire resistance at a temperature, from its value at the reference temperature."""
    for key in ("tc1", "tc2"):
        if key not in layer_record:
            raise KeyError(f"{layer_record.get('layer', 'layer')} record has no {key}")
    delta = celsius - reference_celsius
    return r_ohm * (1 + layer_record["tc1"] * delta + layer_record["tc2"] * delta * delta)
