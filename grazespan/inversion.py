# Temperature inversion

import functools
import math
import os
import re
from pathlib import Path

from . import libparse
from .arcs import input_edge
from .kit import Kit, KitError, read_thresholds, root
from .records import ReportError, failure_path, provenance, read_failure, read_json, recorded_run
from .table import interpolate

COLD = -40.0
HOT = 125.0
ROOM = 27.0
SPAN_K = HOT - COLD
EDGES = ("rise", "fall")
SENSES = ("positive_unate", "negative_unate")
FIGURE = "cell"
# design budget of the scaling studies of both kits, in CPU seconds; a report figure, not a gate
BUDGET_CPU_S = 600.0
TIME_UNITS = {"ps": 1e-12, "ns": 1e-9, "us": 1e-6}
CAP_UNITS = {"ff": 1e-15, "pf": 1e-12}


class ScalingError(ReportError):
    pass


def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def result_path(kit_name, cell_name):
    return root() / "build" / "scaling" / kit_name / f"{cell_name}.json"


def read_result(path):
    """A complete scaling result from its file, checked; a missing or garbled file fails."""
    path = Path(path)
    if not path.exists():
        raise ScalingError(f"{path} is missing: run `graze scale` for the cell first")
    data = read_json(path)
    check_result(data, path)
    if data["status"] != "complete":
        raise ScalingError(f"{path} holds a study with status {data['status']!r}, but a failed study leaves no "
                           "result file: run `graze scale` for the cell again")
    return data


def _same_cell(data, path, kit_name, cell_name):
    if (data["kit"], data["cell"]) != (kit_name, cell_name):
        raise ScalingError(f"{path} holds {data['kit']} {data['cell']}, not {kit_name} {cell_name}")
    return data


def load_result(kit_name, cell_name):
    path = result_path(kit_name, cell_name)
    if not path.exists():
        raise ScalingError(f"{path} is missing: run `graze scale {kit_name} {cell_name}` first")
    return _same_cell(read_result(path), path, kit_name, cell_name)


def load_failure(kit_name, cell_name):
    """The failure record of a cell's study, checked, or None."""
    target = result_path(kit_name, cell_name)
    record = read_failure(target)
    if record is None:
        return None
    source = failure_path(target)
    check_result(record, source)
    if record["status"] != "failed":
        raise ScalingError(f"{source}: a failure record with status {record['status']!r}")
    return _same_cell(record, source, kit_name, cell_name)


def load_study(kit_name, cell_name):
    """A cell's study: its result, else its failure record, else a record with status not_run."""
    path = result_path(kit_name, cell_name)
    failure = load_failure(kit_name, cell_name)
    if path.exists() and failure is not None:
        raise ScalingError(f"{path} and the failure record {failure_path(path)} both exist, so the study's outcome "
                           f"is unknown: run `graze scale {kit_name} {cell_name}` again")
    if path.exists():
        return load_result(kit_name, cell_name)
    if failure is not None:
        return failure
    return {"kit": kit_name, "cell": cell_name, "status": "not_run"}


def load_results(kit_name):
    """The study of every cell of the kit: a result, a failure record or not_run."""
    return [load_study(kit_name, cell_name) for cell_name in Kit(kit_name).cells]


@functools.cache
def _ramp_factors(project, pdk_root, kit_name):
    kit = Kit(kit_name)
    typical = next(name for name in kit.kit_corners() if kit.corner(name).process == "tt")
    thresholds = kit.thresholds(typical)
    return {edge: thresholds.derate / thresholds.slew_span(edge) for edge in EDGES}


def ramp_factors(kit_name, source="scaling result"):
    """Input ramp over input slew, by input edge, under the thresholds of the typical kit corner that the study
    ran with."""
    try:
        return _ramp_factors(root(), os.environ.get("PDK_ROOT"), kit_name)
    except (KitError, libparse.LibertyError, OSError) as error:
        raise ScalingError(f"{source}: the thresholds of kit {kit_name} cannot be read, so its delays cannot be "
                           f"checked: {error}") from None


def delay_floor(kit_name, sense, edge, source="scaling result"):
    """The least delay that a point of this output edge can have at an input slew: minus its whole input ramp."""
    factor = ramp_factors(kit_name, source)[input_edge(sense, edge)]
    return lambda input_slew: -input_slew * factor


def check_delay(delay, floor, where):
    if not is_number(delay):
        raise ScalingError(f"{where}: delay_s = {delay!r} is not a finite number")
    if delay < floor:
        raise ScalingError(f"{where}: delay_s = {delay!r} lies below minus the input ramp ({floor!r} s)")


def key_of(entry):
    return f"{entry['arc']}/{entry['sense']}/{entry['edge']}"


def _numbers(data, name, source):
    values = data.get(name)
    if not isinstance(values, list) or not values or not all(is_number(value) for value in values):
        raise ScalingError(f"{source}: {name} is not a list of numbers")
    if len(set(values)) != len(values):
        raise ScalingError(f"{source}: {name} repeats a value")
    return values


def check_result(data, source="scaling result"):
    """Fail on anything the analysis cannot trust: missing fields, stray points or a no-switch point with a delay."""
    if not isinstance(data, dict):
        raise ScalingError(f"{source} does not hold a JSON object")
    for name in ("kit", "cell", "status"):
        if not isinstance(data.get(name), str) or not data[name]:
            raise ScalingError(f"{source} lacks {name}")

    # accept a failed run with its reason
    if data["status"] == "failed":
        if not isinstance(data.get("reason"), str) or not data["reason"].strip():
            raise ScalingError(f"{source}: the failed run gives no reason")
        for name in ("deck", "log"):
            if name not in data or not (data[name] is None or isinstance(data[name], str)):
                raise ScalingError(f"{source}: the failed run lacks {name}")
        return data
    if data["status"] != "complete":
        raise ScalingError(f"{source}: status {data['status']!r} is neither complete nor failed")
    recorded_run(source, data)

    # check the grid
    temperatures = _numbers(data, "temperatures", source)
    supplies = _numbers(data, "supplies", source)
    for temp in (COLD, ROOM, HOT):
        if temp not in temperatures:
            raise ScalingError(f"{source}: the temperatures lack {temp:g} C")
    if any(lower >= upper for upper, lower in zip(supplies, supplies[1:])):
        raise ScalingError(f"{source}: the supplies do not fall from the highest")
    if supplies[-1] <= 0:
        raise ScalingError(f"{source}: the lowest supply {supplies[-1]:g} V is not above 0 V")
    if temperatures != sorted(temperatures) or temperatures[0] < -273.15:
        raise ScalingError(f"{source}: the temperatures {temperatures} do not rise from above absolute zero")
    _check_supplies(data, supplies, source)
    extrapolated = data.get("extrapolated_celsius")
    if not isinstance(extrapolated, list) or not all(is_number(temp) and temp in temperatures
                                                     for temp in extrapolated):
        raise ScalingError(f"{source}: extrapolated_celsius is not a list of the run's temperatures")
    reference = data.get("reference")
    if not isinstance(reference, dict):
        raise ScalingError(f"{source} has no reference")
    for name in ("slew_rule", "fixed_rule"):
        if not isinstance(reference.get(name), str) or not reference[name].strip():
            raise ScalingError(f"{source}: the reference lacks its {name.replace('_', ' ')}")
    repeats = reference.get("repeats")
    if not isinstance(repeats, int) or isinstance(repeats, bool) or repeats < 0:
        raise ScalingError(f"{source}: the reference gives no count of repeats")

    # check arcs and edges of both grids
    keys = {}
    for name, settled in (("arcs", True), ("fixed", False)):
        entries = data.get(name)
        if not isinstance(entries, list) or not entries:
            raise ScalingError(f"{source} has no {'arcs' if settled else 'fixed-slew grid'}")
        seen = set()
        for entry in entries:
            if not isinstance(entry, dict) or not all(isinstance(entry.get(field), str) and entry[field]
                                                      for field in ("arc", "sense", "edge")):
                raise ScalingError(f"{source}: an arc of {name} lacks its arc, sense or edge")
            key = key_of(entry)
            if entry["edge"] not in EDGES:
                raise ScalingError(f"{source}: {key} has edge {entry['edge']!r}")
            if entry["sense"] not in SENSES:
                raise ScalingError(f"{source}: {key} has sense {entry['sense']!r}, neither of {', '.join(SENSES)}")
            if key in seen:
                raise ScalingError(f"{source}: {key} appears twice in {name}")
            seen.add(key)
            floor = delay_floor(data["kit"], entry["sense"], entry["edge"], source)
            _check_points(entry.get("points"), temperatures, supplies, f"{source}: {name} {key}", floor,
                          repeats if settled else None)
        keys[name] = seen
    if keys["arcs"] != keys["fixed"]:
        raise ScalingError(f"{source}: the fixed-slew grid holds {sorted(keys['fixed'])}, the settled grid "
                           f"{sorted(keys['arcs'])}")
    if not data["extended"] and data["highest_v"] > data["nominal_v"]:
        for key, delays in _delays(data).items():
            cold, hot = delays.get((COLD, data["nominal_v"])), delays.get((HOT, data["nominal_v"]))
            if cold is not None and hot is not None and hot < cold:
                raise ScalingError(f"{source}: {key} has a negative TC at the nominal supply, yet the grid stops "
                                   f"there instead of going on up to {data['highest_v']:g} V")
    _check_comparison(data.get("kit_comparison"), keys["arcs"], source)
    _check_cost(data.get("cost"), source)
    return data


def _check_supplies(data, supplies, source):
    for name in ("nominal_v", "highest_v"):
        if not is_number(data.get(name)):
            raise ScalingError(f"{source} lacks {name}")
    if not isinstance(data.get("extended"), bool):
        raise ScalingError(f"{source} does not say whether the grid was extended above nominal")
    if data["nominal_v"] not in supplies or data["highest_v"] < data["nominal_v"]:
        raise ScalingError(f"{source}: the nominal supply {data['nominal_v']:g} V is not on the grid or lies above "
                           f"the highest {data['highest_v']:g} V")
    top = data["highest_v"] if data["extended"] else data["nominal_v"]
    if supplies[0] != top:
        raise ScalingError(f"{source}: the grid starts at {supplies[0]:g} V, not at {top:g} V")


def _check_points(points, temperatures, supplies, where, floor, repeats=None):
    if not isinstance(points, list):
        raise ScalingError(f"{where} has no list of points")
    index = {value: position for position, value in enumerate(supplies)}
    found = {temp: {} for temp in temperatures}
    for point in points:
        if not isinstance(point, dict) or point.get("temp") not in found or point.get("vdd") not in index:
            raise ScalingError(f"{where}: a point lies off the grid: {point!r}")
        at = f"{where} at {point['temp']:g} C, {point['vdd']:g} V"
        if not is_number(point.get("input_slew_s")) or point["input_slew_s"] <= 0:
            raise ScalingError(f"{at}: input_slew_s = {point.get('input_slew_s')!r} is not a positive slew")
        if point.get("status") == "switch":
            if not is_number(point.get("delay_s")) or not is_number(point.get("slew_s")):
                raise ScalingError(f"{at}: a switching point lacks a delay or slew")
            check_delay(point["delay_s"], floor(point["input_slew_s"]), at)
            if point["slew_s"] <= 0:
                raise ScalingError(f"{at}: slew_s = {point['slew_s']!r} is not a positive slew")
        elif point.get("status") == "no_switch":
            if "delay_s" in point or "slew_s" in point:
                raise ScalingError(f"{at}: the point is no_switch yet has a delay or slew")
        else:
            raise ScalingError(f"{at}: status {point.get('status')!r} is neither switch nor no_switch")
        if repeats is not None:
            count = point.get("repeats")
            if not isinstance(count, int) or isinstance(count, bool) or not 0 <= count <= repeats:
                raise ScalingError(f"{at}: repeats {count!r} is not a count from 0 to {repeats}")
        if index[point["vdd"]] in found[point["temp"]]:
            raise ScalingError(f"{at}: the point appears twice")
        found[point["temp"]][index[point["vdd"]]] = point["status"]

    # Each temperature is a descent from the highest supply that stops at its first no-switch point.
    for temp, statuses in found.items():
        count = len(statuses)
        if sorted(statuses) != list(range(count)) or count == 0:
            raise ScalingError(f"{where} at {temp:g} C: the points are not an unbroken descent from "
                               f"{supplies[0]:g} V")
        if any(statuses[position] == "no_switch" for position in range(count - 1)):
            raise ScalingError(f"{where} at {temp:g} C: a supply below a no-switch point has a point")


def _check_comparison(comparison, keys, source):
    if not isinstance(comparison, dict) or comparison.get("status") not in ("compared", "not_shipped"):
        raise ScalingError(f"{source}: the kit comparison is missing or has no status")
    if comparison["status"] == "not_shipped":
        if not isinstance(comparison.get("reason"), str) or not comparison["reason"].strip():
            raise ScalingError(f"{source}: the kit comparison gives no reason why the kit was not compared")
        return
    temperatures = comparison.get("temperatures")
    if not isinstance(temperatures, list) or len(temperatures) != 2 or not all(map(is_number, temperatures)) \
            or temperatures[0] >= temperatures[1] or not is_number(comparison.get("vdd")):
        raise ScalingError(f"{source}: the kit comparison lacks its supply or its two rising temperatures")
    rows = comparison.get("rows")
    if not isinstance(rows, list):
        raise ScalingError(f"{source}: the kit comparison has no rows")
    seen = set()
    for row in rows:
        if not isinstance(row, dict) or not all(isinstance(row.get(name), str) for name in ("arc", "sense", "edge")):
            raise ScalingError(f"{source}: a kit comparison row lacks its arc, sense or edge")
        key = key_of(row)
        project, kit = row.get("project_delay_s"), row.get("kit")
        if not (is_number(row.get("input_slew_s")) and is_number(row.get("load_f")) and isinstance(project, list)
                and len(project) == 2 and all(map(is_number, project)) and isinstance(kit, list) and len(kit) == 2
                and all(isinstance(item, dict) and is_number(item.get("delay_s"))
                        and is_number(item.get("kit_slew_index_s")) for item in kit)):
            raise ScalingError(f"{source}: the kit comparison row of {key} lacks a slew, load or delay")
        seen.add(key)
    if seen != keys:
        raise ScalingError(f"{source}: the kit comparison covers {sorted(seen)}, not every arc and edge")


def _check_cost(cost, source):
    if not isinstance(cost, dict) or not is_number(cost.get("total_cpu_s")) or cost["total_cpu_s"] < 0:
        raise ScalingError(f"{source} does not record its CPU time")
    for name, item in cost.items():
        if isinstance(item, dict) and not (is_number(item.get("ngspice_cpu_s")) and item["ngspice_cpu_s"] >= 0
                                           and isinstance(item.get("simulations"), int)
                                           and not isinstance(item["simulations"], bool) and item["simulations"] >= 0):
            raise ScalingError(f"{source}: the cost of {name} lacks its CPU time or simulation count")
        if not isinstance(item, dict) and not (is_number(item) and item >= 0):
            raise ScalingError(f"{source}: the cost {name} = {item!r} is not a CPU time")


def mean_tc(delays, keys):
    """TC (s/K) of the mean delay of the (arc, sense, edge) keys, from {temp: {key: delay}} at -40 C and 125 C."""
    means = {temp: sum(delays[temp][tuple(key)] for key in keys) / len(keys) for temp in (COLD, HOT)}
    return (means[HOT] - means[COLD]) / SPAN_K


def crossing(high_vdd, high_tc, low_vdd, low_tc):
    """The supply where TC, linear between the two supplies, is zero."""
    if high_tc == low_tc:
        raise ValueError(f"TC is {high_tc:g} at both {high_vdd:g} V and {low_vdd:g} V, so it has no zero")
    return high_vdd + high_tc * (low_vdd - high_vdd) / (high_tc - low_tc)


def find_brackets(curve):
    """Every sign change of TC along a curve of (supply, TC) in grid order, from the highest supply down.

    A TC of exactly zero is an inversion at that supply. Neither interval beside it is a bracket,
    because one of its ends has no sign, so the zero is counted once.
    """
    brackets = []
    for position, (vdd, tc) in enumerate(curve):
        if tc == 0:
            brackets.append({"high_vdd": vdd, "high_tc_s_per_k": 0.0, "low_vdd": vdd, "low_tc_s_per_k": 0.0,
                             "zero": True, "inversion_vdd": vdd})
            continue
        if position == 0:
            continue
        upper_vdd, upper_tc = curve[position - 1]
        if upper_tc != 0 and (upper_tc > 0) != (tc > 0):
            brackets.append({"high_vdd": upper_vdd, "high_tc_s_per_k": upper_tc, "low_vdd": vdd,
                             "low_tc_s_per_k": tc, "zero": False,
                             "inversion_vdd": crossing(upper_vdd, upper_tc, vdd, tc)})
    return brackets


def pattern_of(curve, brackets):
    """no_tc, one_sign, one_inversion or several_inversions, with the sign where it is kept."""
    if not curve:
        return "no_tc", None
    if not brackets:
        return "one_sign", "positive" if curve[0][1] > 0 else "negative"
    return ("one_inversion" if len(brackets) == 1 else "several_inversions"), None


def _delays(data, grid="arcs"):
    """{key: {(temp, vdd): delay or None}} for every arc and edge of the settled or fixed-slew grid."""
    table = {}
    for entry in data[grid]:
        table[key_of(entry)] = {(point["temp"], point["vdd"]): point.get("delay_s") for point in entry["points"]}
    return table


def figure_of(name, keys, delays, data):
    """TC curve, brackets and lowest switching supplies of the mean delay of one or more arcs and edges."""
    supplies, temperatures = data["supplies"], data["temperatures"]

    # average the keys where all switched
    mean = {}
    for temp in temperatures:
        for vdd in supplies:
            values = [delays[key].get((temp, vdd)) for key in keys]
            if all(value is not None for value in values):
                mean[temp, vdd] = sum(values) / len(values)

    # form TC where both ends switched
    curve = [(vdd, (mean[HOT, vdd] - mean[COLD, vdd]) / SPAN_K) for vdd in supplies
             if (HOT, vdd) in mean and (COLD, vdd) in mean]
    brackets = find_brackets(curve)
    pattern, sign = pattern_of(curve, brackets)
    lowest = {temp: min((vdd for vdd in supplies if (temp, vdd) in mean), default=None) for temp in temperatures}
    return {"name": name, "keys": list(keys), "curve": curve, "brackets": brackets, "pattern": pattern,
            "sign": sign, "lowest_switching_v": lowest,
            "delays_s": {temp: [(vdd, mean[temp, vdd]) for vdd in supplies if (temp, vdd) in mean]
                         for temp in temperatures}}


def slowest_arc(data):
    """The arc with the largest mean of rise and fall delay at the nominal supply and 27 C; ties keep the first."""
    delays = _delays(data)
    nominal = data["nominal_v"]
    order = []
    for entry in data["arcs"]:
        if (entry["arc"], entry["sense"]) not in order:
            order.append((entry["arc"], entry["sense"]))
    best = None
    for arc, sense in order:
        keys = [f"{arc}/{sense}/{edge}" for edge in EDGES]
        for key in keys:
            if key not in delays:
                raise ScalingError(f"{data['cell']}: {arc} ({sense}) lacks the {key.rsplit('/', 1)[1]} edge")
            if delays[key].get((ROOM, nominal)) is None:
                raise ScalingError(f"{data['cell']}: {key} does not switch at {nominal:g} V and {ROOM:g} C")
        mean = sum(delays[key][ROOM, nominal] for key in keys) / len(keys)
        if best is None or mean > best["mean_delay_s"]:
            best = {"arc": arc, "sense": sense, "keys": keys, "mean_delay_s": mean}
    return best


def analyse(data, source="scaling result"):
    """TC curves, brackets and lowest switching supplies of every arc and edge and of the cell figure.

    Each figure carries its fixed-slew counterpart under "fixed".
    """
    check_result(data, source)
    base = {"kit": data["kit"], "cell": data["cell"], "status": data["status"], "run": data.get("run")}
    if data["status"] == "failed":
        return {**base, "reason": data["reason"], "deck": data["deck"], "log": data["log"], "figures": []}

    delays, fixed = _delays(data), _delays(data, "fixed")
    slowest = slowest_arc(data)
    figures = [figure_of(key_of(entry), [key_of(entry)], delays, data) for entry in data["arcs"]]
    cell = figure_of(FIGURE, slowest["keys"], delays, data)

    # The cell figure's lowest supplies are those where every arc and edge switched, not only the slowest.
    cell["lowest_switching_v"] = figure_of(FIGURE, list(delays), delays, data)["lowest_switching_v"]
    figures.append(cell)
    for figure in figures:
        figure["fixed"] = figure_of(figure["name"], figure["keys"], fixed, data)
    repeats = {key_of(entry): max(point["repeats"] for point in entry["points"]) for entry in data["arcs"]}
    return {**base, "slew_rule": data["reference"]["slew_rule"], "fixed_rule": data["reference"]["fixed_rule"],
            "supplies": list(data["supplies"]), "temperatures": list(data["temperatures"]),
            "extrapolated_celsius": list(data["extrapolated_celsius"]), "nominal_v": data["nominal_v"],
            "highest_v": data["highest_v"], "extended": data["extended"], "slowest": slowest, "figures": figures,
            "most_repeats": repeats, "kit_comparison": data["kit_comparison"], "cost": data["cost"]}


# kit tables

def kit_pair(kit):
    """The kit's shipped typical tables at the nominal supply at its lowest and highest temperature, if two exist."""
    typical = next(name for name in kit.kit_corners() if kit.corner(name).process == "tt")
    nominal = kit.corner(typical).vdd
    process = kit.config["liberty_process"]["tt"]
    found = sorted((temp, label, path) for label, (proc, vdd, temp, path) in kit.shipped_corners().items()
                   if proc == process and math.isclose(vdd, nominal, abs_tol=1e-6))
    temperatures = sorted({temp for temp, _, _ in found})
    if len(temperatures) < 2:
        shipped = _listing([f"{temp:g} C" for temp in temperatures]) or "no temperature"
        return {"status": "not_shipped",
                "reason": f"the kit ships {process} tables at {nominal:.2f} V at {shipped} only"}
    low = next(item for item in found if item[0] == temperatures[0])
    high = next(item for item in found if item[0] == temperatures[-1])
    return {"status": "compared", "vdd": nominal, "temperatures": [low[0], high[0]], "corners": [low[1], high[1]],
            "files": [low[2], high[2]]}


def _unit(text, units, name, path):
    match = re.fullmatch(r"\s*([0-9.eE+-]+)\s*([a-zA-Z]+)\s*", str(text or ""))
    if not match or match.group(2).lower() not in units:
        raise ScalingError(f"{path}: the Liberty header's {name} {text!r} is not a unit that can be read")
    return float(match.group(1)) * units[match.group(2).lower()]


def kit_table_delay(path, cell, label, sense, edge, slew_s, load_f, thresholds):
    """The kit's cell_rise or cell_fall of one arc at a slew and load, interpolated as OpenSTA does.

    slew_s is the project's input slew under its own thresholds, and is turned into the kit's slew index
    through the slew thresholds and derate of both, for the straight ramp that the project drives.
    """
    related, output = label.split("-")
    try:
        header = libparse.header_text(path)
        kit_thresholds = read_thresholds(header, path)
        library = libparse.parse(header, source=path).find("library")
        text, line = libparse.cell_span(path, cell)
        group = libparse.parse(text, source=path, line=line).find("cell")
    except (OSError, KitError, libparse.LibertyError) as error:
        raise ScalingError(f"{path}: {error}") from None
    time_unit = _unit(library.attrs.get("time_unit"), TIME_UNITS, "time_unit", path)
    loads = library.complex.get("capacitive_load_unit")
    if not loads or len(loads[0]) != 2:
        raise ScalingError(f"{path}: the Liberty header has no capacitive_load_unit")
    cap_unit = _unit(" ".join(loads[0]), CAP_UNITS, "capacitive_load_unit", path)

    # find the arc's one timing group and its delay table
    pin = group.find("pin", output)
    timings = [timing for timing in (pin.all("timing") if pin else []) if timing.attrs.get("related_pin") == related
               and timing.attrs.get("timing_sense") == sense]
    if len(timings) != 1:
        raise ScalingError(f"{path}: {cell} has {len(timings)} timing groups of {related} to {output} ({sense}), "
                           "not one")
    name = "cell_rise" if edge == "rise" else "cell_fall"
    table = timings[0].find(name)
    if table is None:
        raise ScalingError(f"{path}: {cell} {related} to {output} ({sense}) has no {name} table")
    template = library.find("lu_table_template", table.args[0] if table.args else None)
    if template is None:
        raise ScalingError(f"{path}: the {name} table of {cell} {label} names no template of the library")
    variables = (template.attrs.get("variable_1"), template.attrs.get("variable_2"))
    try:
        index_1 = libparse.numbers((table.complex.get("index_1") or template.complex["index_1"])[0][0])
        index_2 = libparse.numbers((table.complex.get("index_2") or template.complex["index_2"])[0][0])
        values = [libparse.numbers(row) for row in table.complex["values"][0]]
    except (KeyError, IndexError, libparse.LibertyError) as error:
        raise ScalingError(f"{path}: the {name} table of {cell} {label} cannot be read: {error}") from None

    # turn the project's slew into the kit's index
    in_edge = input_edge(sense, edge)
    ramp = slew_s * thresholds.derate / thresholds.slew_span(in_edge)
    index = ramp * kit_thresholds.slew_span(in_edge) / kit_thresholds.derate
    slew, load = index / time_unit, load_f / cap_unit
    if variables == ("input_net_transition", "total_output_net_capacitance"):
        value = interpolate(index_1, index_2, values, slew, load)
    elif variables == ("total_output_net_capacitance", "input_net_transition"):
        value = interpolate(index_1, index_2, values, load, slew)
    else:
        raise ScalingError(f"{path}: the {name} table of {cell} {label} has variables {variables}, not the input "
                           "transition and the output load")
    return {"file": str(path), "kit_slew_index_s": index, "delay_s": value * time_unit}


def change_per_100k(delays, temperatures):
    """Delay change between two temperatures, in percent of the lower one's delay per 100 K."""
    return 100 * (delays[1] - delays[0]) / delays[0] * 100 / (temperatures[1] - temperatures[0])


def _volts(value):
    return f"{value:.3f} V"


def _tc(value):
    return f"{value * 1e12:+.3g} ps/K"


def _listing(values):
    values = list(values)
    if not values:
        return ""
    return values[0] if len(values) == 1 else ", ".join(values[:-1]) + " and " + values[-1]


def _rechecked(results):
    """The gate records of every complete result, recomputed; any problem with a stored gate fails the report."""
    from .checks.inversion import GateError, recheck
    records, problems = {}, []
    for result in results:
        if result.get("status") != "complete":
            continue
        try:
            found, lines = recheck(result)
        except GateError as error:
            raise ReportError(str(error)) from None
        records[result["kit"], result["cell"]] = found
        problems += [f"{result['kit']} {result['cell']}: {line}" for line in lines]
    if problems:
        raise ReportError("the stored inversion gates cannot be reported:\n" + "\n".join(problems))
    return records


def _gate_for(records, name, bracket):
    found = [record for record in records if record["figure"] == name
             and record["bracket"]["high_vdd"] == bracket["high_vdd"]
             and record["bracket"]["low_vdd"] == bracket["low_vdd"]]
    if len(found) != 1:
        raise ReportError(f"{name} has {len(found)} gate records for the bracket at {bracket['low_vdd']:g} V")
    return found[0]


def _gate_cells(record):
    """Bisected supply, difference and result of one recomputed gate, for the table."""
    added = ", midpoint added" if record.get("midpoint_added") else ""
    difference = record["difference_mv"]
    verdict = "pass" if record["result"] == "pass" else f"miss, {abs(difference):.1f} mV off"
    return _volts(record["bisected_v"]), f"{round(difference, 1) + 0.0:+.1f}", verdict + added


def _inversion(figure, result):
    """The inversion supply column of a figure: its crossings, or what its one sign means."""
    brackets = figure["brackets"]
    if figure["pattern"] == "no_tc":
        return f"none, no supply switched at both {COLD:g} C and {HOT:g} C"
    if figure["pattern"] == "one_sign":
        top, bottom = _volts(figure["curve"][0][0]), _volts(figure["curve"][-1][0])
        if figure["sign"] == "positive":
            return f"no inversion on the grid, TC is positive from {top} to {bottom}"
        limit = "the kit's highest supply" if math.isclose(figure["curve"][0][0], result["highest_v"],
                                                            abs_tol=1e-6) else "the top of the grid"
        return (f"inverted at every supply of the grid, TC is negative from {top} to {bottom}, so the inversion "
                f"supply lies above {top} ({limit})")
    text = " and ".join(_volts(bracket["inversion_vdd"]) for bracket in brackets)
    if len(brackets) > 1:
        text += f" (TC changes sign {len(brackets)} times)"
    return text


def _fixed_inversion(figure):
    """The fixed-slew column, kept short."""
    if figure["pattern"] == "no_tc":
        return "none"
    if figure["pattern"] == "one_sign":
        return "none on the grid" if figure["sign"] == "positive" else "inverted over the grid"
    return " and ".join(_volts(bracket["inversion_vdd"]) for bracket in figure["brackets"])


def _shift(figure):
    """Settled less fixed-slew inversion supply in mV, where each has exactly one."""
    settled, fixed = figure["brackets"], figure["fixed"]["brackets"]
    if len(settled) != 1 or len(fixed) != 1:
        return ""
    return f"{(settled[0]['inversion_vdd'] - fixed[0]['inversion_vdd']) * 1000 + 0.0:+.1f}"


def _row(cell, arc, edge, figure, records, temperatures, result, repeats):
    spans, bisected, differences, verdicts = [], [], [], []
    for bracket in figure["brackets"]:
        if bracket["zero"]:
            spans.append(f"TC is exactly 0 at {_volts(bracket['high_vdd'])}")
        else:
            spans.append(f"{_volts(bracket['high_vdd'])} ({_tc(bracket['high_tc_s_per_k'])}) to "
                         f"{_volts(bracket['low_vdd'])} ({_tc(bracket['low_tc_s_per_k'])})")
        cells = _gate_cells(_gate_for(records, figure["name"], bracket))
        bisected.append(cells[0])
        differences.append(cells[1])
        verdicts.append(cells[2])
    if not figure["brackets"]:
        verdicts = ["no bracket to bisect"]
    lowest = [_volts(figure["lowest_switching_v"][temp]) if figure["lowest_switching_v"][temp] is not None
              else "none" for temp in temperatures]
    columns = [cell, arc, edge, _inversion(figure, result), "<br>".join(spans), "<br>".join(bisected),
               "<br>".join(differences), "<br>".join(verdicts), _fixed_inversion(figure["fixed"]), _shift(figure),
               str(repeats), *lowest]
    return "| " + " | ".join(columns) + " |"


def _same(results, name, kit_name):
    values = {tuple(result[name]) if isinstance(result[name], list) else result[name] for result in results}
    if len(values) != 1:
        raise ReportError(f"the {kit_name} results differ in {name}: rerun `graze scale` on every cell")
    value = values.pop()
    return list(value) if isinstance(value, tuple) else value


def _comparison_lines(kit_name, done):
    """The kit comparison of one kit: a table where the kit ships two typical temperatures, else why not."""
    compared = [result for result in done if result["kit_comparison"]["status"] == "compared"]
    if not compared:
        reasons = sorted({result["kit_comparison"]["reason"] for result in done})
        return [f"The {kit_name} cells are not compared with the kit's tables, because {_listing(reasons)}.", ""]
    pairs = {(tuple(result["kit_comparison"]["temperatures"]), result["kit_comparison"]["vdd"])
             for result in compared}
    if len(pairs) != 1 or len(compared) != len(done):
        raise ReportError(f"the {kit_name} results differ in their kit comparison: rerun `graze scale` on every cell")
    (low, high), vdd = pairs.pop()
    lines = [f"### Delay change from {low:g} C to {high:g} C against the kit", "",
             f"The kit ships typical tables at {low:g} C and {high:g} C at {vdd:.2f} V. Each row sets the delay "
             f"change of ngspice between those temperatures beside the kit's, for every arc and edge at its "
             f"reference slew and the cell's fanout 4 load. The kit's value is its cell_rise or cell_fall "
             f"table interpolated as OpenSTA does, at the slew index that the kit's own slew thresholds and derate "
             f"give for the same ramp. A change is given in percent of the {low:g} C delay per 100 K. This is a "
             f"comparison with the kit, not a gate.", "",
             f"| cell | arc | edge | input slew (ps) | load (fF) | ngspice {low:g} C (ps) | ngspice {high:g} C (ps) "
             f"| ngspice change (%/100 K) | kit {low:g} C (ps) | kit {high:g} C (ps) | kit change (%/100 K) | "
             f"difference (%/100 K) |", "|" + "---|" * 12]
    agree, widest = 0, None
    for result in sorted(compared, key=lambda item: item["cell"]):
        for row in result["kit_comparison"]["rows"]:
            project = row["project_delay_s"]
            kit = [item["delay_s"] for item in row["kit"]]
            ours, theirs = change_per_100k(project, (low, high)), change_per_100k(kit, (low, high))
            agree += (ours > 0) == (theirs > 0)
            if widest is None or abs(ours - theirs) > abs(widest[0]):
                widest = (ours - theirs, f"{result['cell']} {row['arc']} ({row['sense']}) {row['edge']}")
            lines.append("| " + " | ".join([
                result["cell"], f"{row['arc']} ({row['sense']})", row["edge"], f"{row['input_slew_s'] * 1e12:.1f}",
                f"{row['load_f'] * 1e15:.2f}", f"{project[0] * 1e12:.2f}", f"{project[1] * 1e12:.2f}",
                f"{ours:+.2f}", f"{kit[0] * 1e12:.2f}", f"{kit[1] * 1e12:.2f}", f"{theirs:+.2f}",
                f"{ours - theirs:+.2f}"]) + " |")
    count = sum(len(result["kit_comparison"]["rows"]) for result in compared)
    if widest is not None:
        lines += ["", f"ngspice and the kit agree in the sign of the change on {agree} of {count} rows, and their "
                      f"changes differ by at most {abs(widest[0]):.2f}% per 100 K ({widest[1]})."]
    return lines + [""]


def _cost_lines(analysed):
    done = [result for result in analysed if result["status"] == "complete"]
    if not done:
        return []
    stages = ("model_load", "settled_grid", "fixed_grid", "kit_points", "bisection")
    lines = ["## CPU time", "",
             "Each study runs in one ngspice process. The table gives the ngspice CPU time of each stage (user "
             "plus system, read from the operating system), the CPU time of the Python process that drives it "
             "(from its start, imports included) and the number of transient runs. The fixed-slew grid is the "
             "cost of the second inversion column.", "",
             "| cell | transient runs | model load (s) | settled grid (s) | fixed-slew grid (s) | kit points (s) | "
             "bisection (s) | Python (s) | total (s) |", "|" + "---|" * 9]
    total = 0.0
    for result in sorted(done, key=lambda item: (item["kit"], item["cell"])):
        cost = result["cost"]
        runs = sum(cost[name]["simulations"] for name in stages if name in cost)
        cells = [f"{cost[name]['ngspice_cpu_s']:.1f}" if name in cost else "none" for name in stages]
        lines.append("| " + " | ".join([result["cell"], str(runs), *cells, f"{cost.get('python_cpu_s', 0.0):.1f}",
                                        f"{cost['total_cpu_s']:.1f}"]) + " |")
        total += cost["total_cpu_s"]
    kits = _listing(sorted({result["kit"] for result in done}))
    verdict = "within" if total <= BUDGET_CPU_S else "over"
    lines += ["", f"The studies of {kits} took {total / 60:.1f} CPU minutes in all, {verdict} the design's budget of "
                  f"{BUDGET_CPU_S / 60:g} CPU minutes for the scaling grids of both kits.", ""]
    return lines


def _step_mv(result):
    """The grid step below the nominal supply."""
    supplies = result["supplies"]
    return (result["nominal_v"] - supplies[supplies.index(result["nominal_v"]) + 1]) * 1000


def write_report(kit_names, results, path=None):
    """reports/inversion.md: the inversion supply and gate of every arc, edge and cell figure, a table per kit.

    results are studies as load_study gives them. Each gate is recomputed from its record in the result,
    and a missing, impossible or contradicted record fails the report.
    """
    from .checks.inversion import STEPS, bound_mv

    path = Path(path) if path else root() / "reports" / "inversion.md"
    analysed = [result if result.get("status") == "not_run" else analyse(result, f"{result.get('kit')} "
                                                                                  f"{result.get('cell')}")
                for result in results]
    gates = _rechecked(results)
    unknown = sorted({result["kit"] for result in analysed} - set(kit_names))
    if unknown:
        raise ReportError(f"results of {', '.join(unknown)} were given, but the report covers {', '.join(kit_names)}")
    complete = [result for result in analysed if result["status"] == "complete"]
    rules = {}
    for result in complete:
        rules.setdefault((result["slew_rule"], result["fixed_rule"]), []).append(result["cell"])
    extrapolated = sorted({temp for result in complete for temp in result["extrapolated_celsius"]})

    # state the rules
    steps = _listing(sorted({f"{_step_mv(result):.0f}" for result in complete
                             if result["supplies"][-1] < result["nominal_v"]})) or "equal"
    lines = [
        "# Temperature inversion",
        "",
        f"This guide gives the supply below which each cell gets faster as it gets hotter, and the gate that "
        f"checks that supply. The results come from `graze scale KIT CELL`, which simulates every arc and edge "
        f"of a cell into a fanout 4 load of its largest input, on a grid of supplies from the nominal supply down "
        f"in {steps} mV steps, at each temperature of the run. At every temperature the descent stops at the first "
        f"supply where the output does not reach 10% and 90% of the rail, and that supply is recorded as no switch.",
        "",
        f"The temperature coefficient at a supply V is TC(V) = (d({HOT:g} C, V) - d({COLD:g} C, V)) / {SPAN_K:g} K, "
        f"where d is the propagation delay. It is formed only where the arc switched at both temperatures, and the "
        f"tables give it in ps/K. The inversion supply is where TC changes sign. It is found by linear "
        f"interpolation between the two neighbouring grid supplies that bracket the change. A TC of exactly zero "
        f"at a grid supply is an inversion at that supply, and neither interval beside it counts as a second "
        f"bracket. Where TC changes sign more than once, every bracket is given on its own line.",
        "",
        "Where any arc of a cell has a negative TC at the nominal supply, its grid continues above nominal up to "
        "the kit's highest supply (the highest supply of its kit corners), so that the inversion is bracketed or "
        "shown to lie above that supply. A row whose TC is negative over the whole grid is inverted at every "
        "supply of the grid, and its inversion supply lies above the top of the grid. A row whose TC is positive "
        "over the whole grid has no inversion on the grid.",
        "",
        f"Each cell also has one figure, the mean of the rise and fall delay of its slowest arc, which is the arc "
        f"with the largest mean of rise and fall delay at the nominal supply and {ROOM:g} C. Use the figure when "
        f"you need one inversion supply per cell. In its row the lowest supplies are those at which every arc and "
        f"edge of the cell switched.",
        "",
        f"Every bracket is bisected in ngspice for at most {STEPS} steps, with the input slews settled at each "
        f"supply that the bisection tries. The interpolated supply passes when it lies within {bound_mv():g} mV of "
        f"the bisected one (spec/accuracy.toml). Where it misses, the bracket's midpoint is added to the grid and "
        f"the supply is interpolated again between the new neighbours. A cell figure that still misses is listed "
        f"in signoff/pending as KIT:scaling:CELL with its measured error, so check that list before you rely on "
        f"the cell's inversion supply. The bisected supply, the difference and the verdict in the tables are "
        f"recomputed from the bisection points that each result records, against the bound that "
        f"spec/accuracy.toml gives when the report is written.",
        "",
    ]
    if len(rules) == 1:
        slew_rule, fixed_rule = next(iter(rules))
        lines += [f"The input slews follow the rule recorded in the results. {slew_rule} The most repeats column "
                  f"gives the largest number of repeats that any point of the row needed.", "",
                  f"The column with the reference slew fixed comes from a second grid, run in the same process, "
                  f"that shows how much the slew rule moves the inversion supply. {fixed_rule} The shift column "
                  f"is the settled inversion supply less the fixed-slew one. That grid is not gated.", ""]
    elif rules:
        lines += ["The results record more than one input slew rule:", ""]
        lines += [f"- {slew_rule} {fixed_rule} (used for {_listing(cells)})"
                  for (slew_rule, fixed_rule), cells in rules.items()]
        lines += [""]
    if extrapolated:
        named = _listing([f"{temp:g} C" for temp in extrapolated])
        lines += [f"The device models are not qualified at {named}, so every figure at those temperatures is a "
                  f"model extrapolation, and their columns are marked as such.", ""]

    # write a table per kit
    for kit_name in kit_names:
        mine = [result for result in analysed if result["kit"] == kit_name]
        if not mine:
            raise ReportError(f"no scaling result of {kit_name} was given")
        lines += [f"## {kit_name}", ""]
        done = [result for result in mine if result["status"] == "complete"]
        if done:
            nominal = _same(done, "nominal_v", kit_name)
            lowest = min(result["supplies"][-1] for result in done)
            temperatures = _same(done, "temperatures", kit_name)
            flagged = _same(done, "extrapolated_celsius", kit_name)
            lines += [f"The grid runs from {_volts(nominal)} down to {_volts(lowest)}, and a lowest supply of "
                      f"{_volts(lowest)} means the output switched over the whole grid."]
            extended = sorted(result["cell"] for result in done if result["extended"])
            if extended:
                highest = _same([result for result in done if result["extended"]], "highest_v", kit_name)
                lines[-1] += (f" It continues above nominal up to {_volts(highest)} for {_listing(extended)}, "
                              f"because an arc of {'that cell' if len(extended) == 1 else 'each'} has a negative "
                              f"TC at {_volts(nominal)}.")
            lines += [""]
        else:
            temperatures = sorted({temp for result in complete for temp in result["temperatures"]}) \
                or [COLD, ROOM, HOT]
            flagged = extrapolated
        runs = [recorded_run(f"{kit_name} {result['cell']}", result) for result in mine
                if result["status"] == "complete" or result.get("run") is not None]
        failed = [result for result in mine if result["status"] == "failed"]
        idle = [result for result in mine if result["status"] == "not_run"]
        if runs:
            lines += [f"The {kit_name} results were made {provenance(runs)}.", ""]
        elif failed:
            lines += [f"The failed {kit_name} runs hold no run record.", ""]
        if failed:
            lines += [f"The scaling run failed for {_listing([result['cell'] for result in failed])}, so "
                      f"{'it has' if len(failed) == 1 else 'they have'} no inversion figure. The table gives the "
                      f"reason and the log.", ""]
        if idle:
            lines += [f"The scaling study of {_listing([result['cell'] for result in idle])} has not been run, so "
                      f"{'it has' if len(idle) == 1 else 'they have'} no inversion figure.", ""]
        heads = [f"{temp:g} C (extrapolated)" if temp in flagged else f"{temp:g} C" for temp in temperatures]
        lines += ["| cell | arc | edge | inversion supply | bracket | bisected supply | difference (mV) | gate | "
                  "inversion supply, reference slew fixed | shift (mV) | most repeats | " + " | ".join(heads) + " |",
                  "|" + "---|" * (11 + len(heads))]
        for result in sorted(mine, key=lambda item: item["cell"]):
            if result["status"] == "failed":
                where = f" (log {result['log']})" if result["log"] else ""
                reason = result["reason"].replace("|", "/").replace("\n", " ")
                lines.append("| " + " | ".join([result["cell"], f"scaling run failed: {reason}{where}"]
                                               + [""] * (9 + len(heads))) + " |")
                continue
            if result["status"] == "not_run":
                command = f"graze scale {kit_name} {result['cell']}"
                lines.append("| " + " | ".join([result["cell"], f"not run: run `{command}`"]
                                               + [""] * (9 + len(heads))) + " |")
                continue
            records = gates[result["kit"], result["cell"]]
            for figure in result["figures"]:
                if figure["name"] == FIGURE:
                    slowest = result["slowest"]
                    arc, edge = f"{slowest['arc']} ({slowest['sense']}, slowest)", "mean of rise and fall"
                    repeats = max(result["most_repeats"][key] for key in figure["keys"])
                else:
                    label, sense, edge = figure["name"].split("/")
                    arc = f"{label} ({sense})"
                    repeats = result["most_repeats"][figure["name"]]
                lines.append(_row(result["cell"], arc, edge, figure, records, temperatures, result, repeats))
        lines += [""]
        if done:
            lines += _comparison_lines(kit_name, done)
    lines += _cost_lines(analysed)

    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines).rstrip("\n") + "\n")
    return path


def write_plot(kit_name, results, path=None):
    """A PNG of each cell's slowest arc: delay against supply per temperature, and TC with its inversions."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    path = Path(path) if path else root() / "reports" / f"{kit_name}_inversion.png"
    analysed = [analyse(result, f"{result.get('kit')} {result.get('cell')}") for result in results
                if result.get("kit") == kit_name and result.get("status") != "not_run"]
    gates = _rechecked([result for result in results if result.get("kit") == kit_name])
    cells = sorted((result for result in analysed if result["status"] == "complete"), key=lambda item: item["cell"])
    if not cells:
        raise ReportError(f"no complete scaling result of {kit_name} to plot")

    figure, axes = pyplot.subplots(len(cells), 2, figsize=(9, 2.6 * len(cells)), squeeze=False)
    for row, result in enumerate(cells):
        curve = next(item for item in result["figures"] if item["name"] == FIGURE)
        slowest = result["slowest"]
        title = f"{result['cell']} {slowest['arc']}, mean of rise and fall"

        # plot delay, dashed where extrapolated
        axis = axes[row][0]
        for temp in result["temperatures"]:
            points = curve["delays_s"][temp]
            style = "--" if temp in result["extrapolated_celsius"] else "-"
            axis.plot([vdd for vdd, _ in points], [delay * 1e12 for _, delay in points], style, marker=".",
                      label=f"{temp:g} C")
        axis.set_yscale("log")
        axis.set_xlabel("supply (V)", fontsize=8)
        axis.set_ylabel("delay at FO 4 (ps)", fontsize=8)
        axis.set_title(title, fontsize=8)
        axis.legend(fontsize=7)

        # plot TC and mark its inversions
        axis = axes[row][1]
        axis.axhline(0.0, color="grey", linewidth=0.8)
        axis.plot([vdd for vdd, _ in curve["curve"]], [tc * 1e12 for _, tc in curve["curve"]], "-", marker=".",
                  label="settled slew")
        fixed = curve["fixed"]["curve"]
        axis.plot([vdd for vdd, _ in fixed], [tc * 1e12 for _, tc in fixed], ":", color="grey",
                  label="reference slew fixed")
        axis.legend(fontsize=7)
        records = gates[result["kit"], result["cell"]]
        for bracket in curve["brackets"]:
            axis.plot(bracket["inversion_vdd"], 0.0, "x", color="red", markersize=9)
            record = _gate_for(records, FIGURE, bracket)
            if record["bisected_v"] is not None:
                axis.plot(record["bisected_v"], 0.0, "o", color="black", markerfacecolor="none", markersize=9)
            axis.annotate(f"{bracket['inversion_vdd']:.3f} V", (bracket["inversion_vdd"], 0.0), fontsize=7,
                          textcoords="offset points", xytext=(4, 6))
        # Use a symmetric log scale, because TC at the lowest supplies can be a thousand times that near the inversion.
        sizes = [abs(tc) * 1e12 for _, tc in curve["curve"] + fixed if tc != 0]
        if sizes:
            axis.set_yscale("symlog", linthresh=max(min(sizes), max(sizes) * 1e-6))
        axis.set_xlabel("supply (V)", fontsize=8)
        axis.set_ylabel(f"TC {HOT:g} C to {COLD:g} C (ps/K, symlog)", fontsize=8)
        if not curve["brackets"]:
            axis.text(0.5, 0.85, "TC keeps one sign", transform=axis.transAxes, ha="center", fontsize=8)
        axis.set_title("TC: x interpolated, o bisected", fontsize=8)
        for each in axes[row]:
            each.tick_params(labelsize=7)
    figure.suptitle(f"{kit_name}: delay and TC against supply (dashed: model extrapolation)", fontsize=9)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=80)
    pyplot.close(figure)
    return path
