# Wire check

import math
import re

from .. import spef
from ..wires import figure_fault
from ..kit import KitError
from ..units import factor

# Bounds on per-unit figures against their hand figures, as fractions, far inside a factor of 2.
# Magic extracts sky130 wires with the same area, perimeter and sheet figures that the hand figure
# reads from the tech file, and the fitted slopes agree with it to 1e-6 on every layer and width once
# the end terms are fitted out. SG13G2's figures and its hand figures both come from the technology
# LEF and agree to 1e-15. Each bound leaves room for the rounding of the written arithmetic
# (0.1 aF in 76 aF for sky130, four figures for SG13G2), which stands in for a recorded hand C
# that disagrees with it.
HAND_BOUNDS = {
    "sky130": {"C": 0.005, "R": 0.005},
    "sg13g2": {"C": 0.001, "R": 0.001},
}

# stated results of hand arithmetic are rounded, to four figures at worst
ARITHMETIC_BOUND = 0.005
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
UNSIGNED = r"(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
ARITHMETIC = re.compile(rf"^\s*(?P<expression>[-+x*/.\deE\s]+?)\s*(?:(?P<left>[afp]F)/um\s*)?="
                        rf"\s*(?P<result>{NUMBER})\s*(?P<right>[afp]F)/um\s*$")


def worked_sum(expression, text):
    """Evaluate a sum of products such as "17.5 x 0.14 + 2 x 37.76", without parentheses."""
    tokens = re.findall(rf"{UNSIGNED}|[x*/+-]|\S", expression.replace("x", " x "))
    numbers, operators = tokens[0::2], tokens[1::2]
    if not numbers or len(numbers) != len(operators) + 1:
        raise ValueError(f"unreadable hand arithmetic {text!r}")
    try:
        values = [float(number) for number in numbers]
    except ValueError:
        raise ValueError(f"unreadable hand arithmetic {text!r}") from None
    if any(operator not in "x*/+-" for operator in operators):
        raise ValueError(f"unreadable hand arithmetic {text!r}")

    # multiply and divide first, then add up the terms
    terms, sign = [], 1.0
    product = values[0]
    for operator, value in zip(operators, values[1:]):
        if operator in "x*":
            product *= value
        elif operator == "/":
            if value == 0:
                raise ValueError(f"hand arithmetic {text!r} divides by zero")
            product /= value
        else:
            terms.append(sign * product)
            sign, product = (1.0 if operator == "+" else -1.0), value
    return sum(terms) + sign * product


def arithmetic_value(text):
    """The C per um in farads that a hand arithmetic line states, after checking its sum."""
    match = ARITHMETIC.match(text or "")
    if match is None:
        raise ValueError(f"unreadable hand arithmetic {text!r}")
    worked = worked_sum(match.group("expression"), text)
    right = factor(match.group("right"), "F")
    left = factor(match.group("left"), "F") if match.group("left") else right
    stated = float(match.group("result")) * right
    if not math.isclose(worked * left, stated, rel_tol=ARITHMETIC_BOUND):
        raise ValueError(f"hand arithmetic {text!r} works out to {worked * left / right:.5g} "
                         f"{match.group('right')}/um, not the stated result")
    return stated


def ratio_line(kit, layer, quantity, value, hand, bound):
    ratio = value / hand if hand > 0 else math.inf
    unit, scale = {"C": ("fF/um", 1e15), "C0": ("fF", 1e15)}.get(quantity, ("ohm/um", 1.0))
    text = (f"{kit.name} {layer['layer']} {layer['width_um']:g} um: per-unit {quantity} {value * scale:.5g} {unit}, "
            f"hand {hand * scale:.5g} {unit}, ratio {ratio:.4f}")
    return text, abs(ratio - 1.0) <= bound


def hand_problems(kit, data):
    """Every layer and width's per-unit C and R against its hand figure."""
    bounds = HAND_BOUNDS[kit.name]
    source = data.get("file", {}).get("path", f"the per-unit figures of {kit.name}")
    problems = []
    for layer in data["layers"]:
        hand = layer.get("hand")
        if not isinstance(hand, dict):
            problems.append(f"{kit.name} {layer['layer']} {layer['width_um']:g} um: no hand figure")
            continue

        # report a hand figure that is missing or not a number above zero
        faults = []
        for key in ["r_ohm_per_um", "c_f_per_um"] + (["c0_f"] if "c0_f" in hand else []):
            if key not in hand:
                faults.append(f"no hand {key}")
            elif fault := figure_fault(key, hand[key], "positive"):
                faults.append(f"hand {key} {hand[key]!r} {fault}")
        if faults:
            problems.append(f"{source}: layer {layer['layer']} at {layer['width_um']:g} um: {faults[0]}")
            continue

        # Hold the recorded hand C to its written arithmetic, because the recorded figure may have passed
        # through the same unit conversion as the per-unit figure and would then share its error.
        try:
            worked = {"C": arithmetic_value(hand.get("arithmetic")), "R": hand["r_ohm_per_um"]}
        except ValueError as error:
            problems.append(f"{kit.name} {layer['layer']} {layer['width_um']:g} um: {error}")
            continue
        if math.isclose(worked["C"], hand["c_f_per_um"], rel_tol=ARITHMETIC_BOUND):
            worked["C"] = hand["c_f_per_um"]
        else:
            problems.append(f"{kit.name} {layer['layer']} {layer['width_um']:g} um: recorded hand C "
                            f"{hand['c_f_per_um'] * 1e15:.5g} fF/um differs from its arithmetic {hand['arithmetic']!r}")

        # compare the figures with their bounds, and the end term where the hand figure works it out
        quantities = [("C", "c_f_per_um", "C"), ("R", "r_ohm_per_um", "R")]
        if "c0_f" in hand:
            worked["C0"] = hand["c0_f"]
            quantities.append(("C0", "c0_f", "C"))
        for quantity, key, bound in quantities:
            text, good = ratio_line(kit, layer, quantity, layer[key], worked[quantity], bounds[bound])
            print(f"graze: {text} ({'pass' if good else 'FAILED'}, bound {bounds[bound] * 100:g}%)", flush=True)
            if not good:
                problems.append(f"{text}, outside {bounds[bound] * 100:g}%")
    return problems


def check(kit, names=None):
    """Run the three wire checks on a kit's nets; returns every problem line."""
    if kit.name not in HAND_BOUNDS:
        raise KitError(f"the wire check has no hand-figure bounds for kit {kit.name}")
    data = spef.checked_perunit(kit)
    nets = [net["name"] for net in spef.pick_nets(data, names)]

    print(f"graze: {kit.name}: per-unit figures of {len(data['layers'])} layers and widths against hand figures",
          flush=True)
    problems = hand_problems(kit, data)

    print(f"graze: {kit.name}: SPEF totals of {len(nets)} nets at {len(kit.corners)} corners, each SPEF held to "
          "the per-unit file it was written from", flush=True)
    problems += spef.check_totals(kit, nets, data)

    print(f"graze: {kit.name}: OpenSTA reads of {len(nets)} nets at {len(kit.corners)} corners", flush=True)
    for corner_name in kit.corners:
        try:
            problems += [f"{kit.name} {corner_name}: {line}"
                         for line in spef.read_corner(kit, corner_name, nets, data)]
        except KitError as error:
            problems.append(f"{kit.name} {corner_name}: {error}")
    return problems
