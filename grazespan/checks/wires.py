# Wire check

import math
import re

from .. import spef
from ..kit import KitError
from ..records import ReportError, read_failure, read_json
from ..reduction import (SOURCES, convergence_net, elmore, reduction_corners,
                         result_path, shown)
from ..spec import accuracy
from ..units import factor, is_number
from ..wires import figure_fault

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


# reduced nets against their own ladders

# A ladder much faster than the 1 ps step follows it delayed by exactly its Elmore sum, and ngspice prints a
# measure to seven figures, so a delay past the sum by at most one unit in its seventh figure is equal to it.
PRINTED_FIGURES = 7
# the ladder at 400 sections or a finer time step must agree with the run's within this share of the gate's bound
CONVERGENCE_SHARE = 0.1
POINT_FIGURES = {"rdrv_ohm": "zero", "cload_f": "positive", "ladder_r_ohm": "positive", "ladder_c_f": "positive",
                 "pi_r_ohm": "positive", "pi_c_f": "positive", "elmore_s": "positive", "ln2_elmore_s": "positive",
                 "ladder_delay_s": "positive", "ladder_slew_s": "positive", "pi_delay_s": "positive",
                 "pi_slew_s": "positive", "length_um": "positive"}


def net_bound(path=None):
    """The percentage and picoseconds of [unseen_nets]; a missing or garbled figure fails."""
    found = accuracy("unseen_nets", path)
    for key in ("percent", "ps"):
        if not is_number(found.get(key)) or found[key] <= 0:
            raise KitError(f"[unseen_nets] {key} of the accuracy limits is {found.get(key)!r}, not a number above zero")
    return found["percent"], found["ps"]


def allowed(reference, percent, ps):
    """The bound at a reference value: the percentage of it or the picoseconds, whichever is larger."""
    return max(percent / 100 * abs(reference), ps * 1e-12)


def printed_unit(value):
    """One unit in the last figure that ngspice prints of a measure."""
    return 10.0 ** (math.floor(math.log10(abs(value))) - PRINTED_FIGURES + 1)


def judge(point, fitted, percent, ps):
    """The pi form's and the Elmore sum's errors against the ladder, and whether the point is gated and passes."""
    row = dict(point, fitted=fitted, gated=not fitted and point["source"] != "ideal")
    shares = []
    for figure in ("delay", "slew"):
        ladder, pi = point[f"ladder_{figure}_s"], point[f"pi_{figure}_s"]
        bound = allowed(ladder, percent, ps)
        row[f"pi_{figure}_error_s"] = pi - ladder
        row[f"pi_{figure}_error_pct"] = 100 * (pi - ladder) / ladder
        row[f"{figure}_bound_s"] = bound
        shares.append(abs(pi - ladder) / bound)
    row["share"] = max(shares)
    row["within"] = row["share"] <= 1
    row["ln2_elmore_error_pct"] = 100 * (point["ln2_elmore_s"] - point["ladder_delay_s"]) / point["ladder_delay_s"]
    row["elmore_margin_pct"] = 100 * (point["elmore_s"] - point["ladder_delay_s"]) / point["ladder_delay_s"]
    row["elmore_holds"] = point["ladder_delay_s"] - point["elmore_s"] <= printed_unit(point["ladder_delay_s"])
    return row


def miss_lines(row, percent, ps):
    """A line for each gated figure outside its bound, and for an Elmore sum below the ladder's delay."""
    label = f"{row['kit']} {row['corner']} {row['net']} {row['source']} source"
    lines = []
    for figure in ("delay", "slew"):
        error = row[f"pi_{figure}_error_s"]
        if row["gated"] and abs(error) > row[f"{figure}_bound_s"]:
            lines.append(f"{label}: pi {figure} {row[f'pi_{figure}_s'] * 1e12:.3f} ps against the ladder's "
                         f"{row[f'ladder_{figure}_s'] * 1e12:.3f} ps, {row[f'pi_{figure}_error_pct']:+.2f}% "
                         f"({error * 1e12:+.3f} ps), outside {percent:g}% or {ps:g} ps")
    if not row["elmore_holds"]:
        lines.append(f"{label}: the Elmore sum {row['elmore_s'] * 1e12:.6g} ps lies below the ladder's 50% delay "
                     f"{row['ladder_delay_s'] * 1e12:.6g} ps")
    return lines


def point_fault(point):
    """Why a stored point cannot be judged, or None."""
    if not isinstance(point, dict):
        return "is not a record"
    for key in ("net", "source"):
        if not isinstance(point.get(key), str):
            return f"has no {key} name"
    for key, rule in POINT_FIGURES.items():
        value = point.get(key)
        if not is_number(value) or value < 0 or (rule == "positive" and value == 0):
            return f"{key} {value!r} is not a number {'of zero or more' if rule == 'zero' else 'above zero'}"

    # hold the stored Elmore sum to its inputs
    worked = elmore(point["rdrv_ohm"], point["ladder_r_ohm"], point["ladder_c_f"], point["cload_f"])
    if not math.isclose(worked, point["elmore_s"], rel_tol=1e-9) or \
            not math.isclose(math.log(2) * worked, point["ln2_elmore_s"], rel_tol=1e-9):
        return (f"the Elmore sum {point['elmore_s']!r} s or ln 2 times it does not follow from its R, C and load "
                f"({worked:.6e} s)")
    return None


def read_reduction(kit, corner, data):
    """A corner's reduction record, which must name this kit and corner and the current per-unit file."""
    path = result_path(kit, corner)
    if not path.exists():
        failure = read_failure(path)
        why = f" (it failed: {failure.get('reason')})" if failure else ""
        raise ReportError(f"{shown(path)} is missing{why}: run `graze reduce {kit.name} {corner}`")
    record = read_json(path)
    if (record.get("kit"), record.get("corner")) != (kit.name, corner):
        raise ReportError(f"{shown(path)} names {record.get('kit')!r} at {record.get('corner')!r}")
    if record.get("status") == "not_run":
        if not isinstance(record.get("reason"), str):
            raise ReportError(f"{shown(path)} is not run and gives no reason")
        return record
    if record.get("status") != "complete":
        raise ReportError(f"{shown(path)}: status {record.get('status')!r} is neither complete nor not_run")
    if (record.get("perunit") or {}).get("sha256") != data["file"]["sha256"]:
        raise ReportError(f"{shown(path)} was made from other per-unit figures than {shown(data['file']['path'])}: "
                          f"run `graze reduce {kit.name} {corner}` again")
    if not isinstance(record.get("points"), list) or not isinstance(record.get("sources"), list):
        raise ReportError(f"{shown(path)} holds no points or no sources")
    for index, point in enumerate(record["points"]):
        fault = point_fault(point)
        if fault:
            raise ReportError(f"{shown(path)}, point {index + 1}: {fault}")
    return record


def judged_corner(kit, corner, record, nets, source_names, percent, ps):
    """Every expected point of a corner judged, and a fault line for each point or source that is missing."""
    where = f"{kit.name} {corner}"
    running, faults = [], []
    for name in source_names:
        entries = [entry for entry in record["sources"] if isinstance(entry, dict) and entry.get("name") == name]
        if not entries:
            faults.append(f"{where}: the record holds no {name} source")
        elif entries[0].get("status") == "not_run":
            print(f"graze: {where}: {name} source not run, {entries[0].get('reason')}", flush=True)
        else:
            running.append(name)

    # one point for every net and running source, and no second one
    found = {}
    for point in record["points"]:
        key = (point["net"], point["source"])
        if key in found:
            faults.append(f"{where}: a second point of {key[0]} with the {key[1]} source")
        found[key] = point
    rows = []
    for net in nets:
        for name in running:
            if (net["name"], name) not in found:
                faults.append(f"{where}: no point of {net['name']} with the {name} source: run "
                              f"`graze reduce {kit.name} {corner}` again")
                continue
            row = judge(found[(net["name"], name)], bool(net.get("fitted")), percent, ps)
            row.update(kit=kit.name, corner=corner, extrapolated=record.get("extrapolated"))
            rows.append(row)
    return rows, faults


def convergence_lines(kit, corner, record, percent, ps):
    """The ladder at 400 sections and at a fourfold finer time step against the run's, at one point.

    Returns the comparison lines and the fault lines.
    """
    found = record.get("convergence")
    where = f"{kit.name} {corner}"
    if not isinstance(found, dict) or not all(isinstance(found.get(key), dict)
                                              for key in ("coarse", "sections", "time_steps")):
        return [], [f"{where}: the record holds no convergence point: run `graze reduce {kit.name} {corner}` again"]
    lines, faults = [], []
    coarse = found["coarse"]
    for key in ("sections", "time_steps"):
        fine = found[key]
        for figure in ("delay", "slew"):
            values = (fine.get(f"{figure}_s"), coarse.get(f"{figure}_s"))
            if not all(is_number(value) and value > 0 for value in values):
                faults.append(f"{where}: the convergence {figure} is garbled {values!r}")
                continue
            bound = CONVERGENCE_SHARE * allowed(values[0], percent, ps)
            line = (f"{found.get('net')} {found.get('source')} source: {figure} {values[1] * 1e12:.4f} ps with "
                    f"{coarse.get('sections')} sections and {coarse.get('time_steps')} time steps, "
                    f"{values[0] * 1e12:.4f} ps with {fine.get('sections')} and {fine.get('time_steps')}, "
                    f"{100 * (values[1] - values[0]) / values[0]:+.4f}%")
            lines.append(line)
            if abs(values[1] - values[0]) > bound:
                faults.append(f"{where}: {line}, outside a tenth of the gate ({bound * 1e12:.3f} ps)")
    return lines, faults


def reduction_rows(kit, corners=None, names=None, source_names=None, limits_path=None):
    """Every judged point of the kit's reduction records, the convergence lines, and every fault line.

    A fault is a missing, stale or garbled record, a missing point or source, or a convergence point outside its
    bound; a gated miss or an Elmore sum below the ladder is a judged row, which miss_lines words.
    """
    percent, ps = net_bound(limits_path)
    data = spef.checked_perunit(kit)
    nets = spef.pick_nets(data, names)
    corners = corners or reduction_corners(kit)
    for corner in corners:
        kit.corner(corner)
    source_names = list(dict.fromkeys(source_names or SOURCES))
    rows, converged, faults = [], [], []
    for corner in corners:
        try:
            record = read_reduction(kit, corner, data)
        except ReportError as error:
            faults.append(f"{kit.name} {corner}: {error}")
            continue
        if record["status"] == "not_run":
            print(f"graze: {kit.name} {corner}: reduction not run, {record['reason']}", flush=True)
            continue
        found, missing = judged_corner(kit, corner, record, nets, source_names, percent, ps)
        rows += found
        faults += missing
        if corner == kit.typical_corner() and convergence_net(data) in {net["name"] for net in nets} \
                and "strongest" in source_names:
            lines, broken = convergence_lines(kit, corner, record, percent, ps)
            converged += [f"{corner}: {line}" for line in lines]
            faults += broken
        misses = sum(1 for row in found if miss_lines(row, percent, ps))
        print(f"graze: {kit.name} {corner}: {len(found)} points judged, {sum(row['gated'] for row in found)} of them "
              f"gated, {misses} missed, {len(missing)} missing", flush=True)
    return rows, converged, faults


def worst(rows):
    """The row of greatest share of its bound; ties keep the first."""
    return max(rows, key=lambda row: row["share"]) if rows else None


def least_margin(rows):
    """The row whose Elmore sum lies least above the ladder's delay; ties keep the first."""
    return min(rows, key=lambda row: row["elmore_margin_pct"]) if rows else None


def describe(row):
    return (f"{row['net']} {row['source']} source at {row['corner']}: pi delay {row['pi_delay_error_pct']:+.3f}% "
            f"({row['pi_delay_error_s'] * 1e12:+.3f} ps), slew {row['pi_slew_error_pct']:+.3f}% "
            f"({row['pi_slew_error_s'] * 1e12:+.3f} ps), {row['share']:.2f} of its bound")


def reduction_problems(kit, corners=None, names=None, source_names=None):
    """Judge the kit's reduction records and print the worst figures; returns every problem line."""
    percent, ps = net_bound()
    rows, converged, faults = reduction_rows(kit, corners, names, source_names)
    for line in converged:
        print(f"graze: {kit.name} {line}", flush=True)
    for label, picked in (("worst gated point", worst([row for row in rows if row["gated"]])),
                          ("worst ideal-source point", worst([row for row in rows if row["source"] == "ideal"]))):
        if picked:
            print(f"graze: {kit.name}: {label} {describe(picked)}", flush=True)
    tight = least_margin(rows)
    if tight:
        print(f"graze: {kit.name}: least Elmore margin {tight['elmore_margin_pct']:+.5f}% on {tight['net']} "
              f"{tight['source']} source at {tight['corner']}", flush=True)
    return faults + [line for row in rows for line in miss_lines(row, percent, ps)]
