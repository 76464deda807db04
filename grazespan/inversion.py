# Temperature inversion

import math
import re
from pathlib import Path

from . import libparse
from .arcs import input_edge
from .kit import KitError, read_thresholds, root
from .records import ReportError, failure_path, listing, read_failure, read_json, recorded_run
from .table import interpolate
from .units import factor, is_number

COLD = -40.0
HOT = 125.0
ROOM = 27.0
SPAN_K = HOT - COLD
EDGES = ("rise", "fall")
SENSES = ("positive_unate", "negative_unate")
FIGURE = "cell"


class ScalingError(ReportError):
    pass


def result_path(kit, cell_name):
    return root() / "build" / "scaling" / kit.name / f"{cell_name}.json"


def read_result(path, kit):
    """A complete scaling result of the kit from its file, checked; a missing or garbled file fails."""
    path = Path(path)
    if not path.exists():
        raise ScalingError(f"{path} is missing: run `graze scale` for the cell first")
    data = read_json(path)
    check_result(data, kit, path)
    if data["status"] != "complete":
        raise ScalingError(f"{path} holds a study with status {data['status']!r}, but a failed study leaves no "
                           "result file: run `graze scale` for the cell again")
    return data


def _same_cell(data, path, kit, cell_name):
    if (data["kit"], data["cell"]) != (kit.name, cell_name):
        raise ScalingError(f"{path} holds {data['kit']} {data['cell']}, not {kit.name} {cell_name}")
    return data


def load_result(kit, cell_name):
    path = result_path(kit, cell_name)
    if not path.exists():
        raise ScalingError(f"{path} is missing: run `graze scale {kit.name} {cell_name}` first")
    return _same_cell(read_result(path, kit), path, kit, cell_name)


def load_failure(kit, cell_name):
    """The failure record of a cell's study, checked, or None."""
    target = result_path(kit, cell_name)
    record = read_failure(target)
    if record is None:
        return None
    source = failure_path(target)
    check_result(record, kit, source)
    if record["status"] != "failed":
        raise ScalingError(f"{source}: a failure record with status {record['status']!r}")
    return _same_cell(record, source, kit, cell_name)


def load_study(kit, cell_name):
    """A cell's study: its result, else its failure record, else a record with status not_run."""
    path = result_path(kit, cell_name)
    failure = load_failure(kit, cell_name)
    if path.exists() and failure is not None:
        raise ScalingError(f"{path} and the failure record {failure_path(path)} both exist, so the study's outcome "
                           f"is unknown: run `graze scale {kit.name} {cell_name}` again")
    if path.exists():
        return load_result(kit, cell_name)
    if failure is not None:
        return failure
    return {"kit": kit.name, "cell": cell_name, "status": "not_run"}


def load_results(kit):
    """The study of every cell of the kit: a result, a failure record or not_run."""
    return [load_study(kit, cell_name) for cell_name in kit.cells]


def ramp_factors(kit, source="scaling result"):
    """Input ramp over input slew, by input edge, under the thresholds of the typical kit corner that the study
    ran with."""
    try:
        thresholds = kit.thresholds(kit.typical_corner())
    except (KitError, libparse.LibertyError, OSError) as error:
        raise ScalingError(f"{source}: the thresholds of kit {kit.name} cannot be read, so its delays cannot be "
                           f"checked: {error}") from None
    return {edge: thresholds.derate / thresholds.slew_span(edge) for edge in EDGES}


def delay_floor(kit, sense, edge, source="scaling result"):
    """The least delay that a point of this output edge can have at an input slew: minus its whole input ramp."""
    factor = ramp_factors(kit, source)[input_edge(sense, edge)]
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


def check_result(data, kit, source="scaling result"):
    """Fail on anything the analysis cannot trust: missing fields, stray points or a no-switch point with a delay."""
    if not isinstance(data, dict):
        raise ScalingError(f"{source} does not hold a JSON object")
    for name in ("kit", "cell", "status"):
        if not isinstance(data.get(name), str) or not data[name]:
            raise ScalingError(f"{source} lacks {name}")
    if data["kit"] != kit.name:
        raise ScalingError(f"{source} holds a study of kit {data['kit']}, not {kit.name}")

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
            floor = delay_floor(kit, entry["sense"], entry["edge"], source)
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


def analyse(data, kit, source="scaling result"):
    """TC curves, brackets and lowest switching supplies of every arc and edge and of the cell figure.

    Each figure carries its fixed-slew counterpart under "fixed".
    """
    check_result(data, kit, source)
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
    typical = kit.typical_corner()
    nominal = kit.corner(typical).vdd
    process = kit.config["liberty_process"]["tt"]
    found = sorted((temp, label, path) for label, (proc, vdd, temp, path) in kit.shipped_corners().items()
                   if proc == process and math.isclose(vdd, nominal, abs_tol=1e-6))
    temperatures = sorted({temp for temp, _, _ in found})
    if len(temperatures) < 2:
        shipped = listing([f"{temp:g} C" for temp in temperatures], keep_order=True) or "no temperature"
        return {"status": "not_shipped",
                "reason": f"the kit ships {process} tables at {nominal:.2f} V at {shipped} only"}
    low = next(item for item in found if item[0] == temperatures[0])
    high = next(item for item in found if item[0] == temperatures[-1])
    return {"status": "compared", "vdd": nominal, "temperatures": [low[0], high[0]], "corners": [low[1], high[1]],
            "files": [low[2], high[2]]}


def _unit(text, base, name, path):
    match = re.fullmatch(r"\s*([0-9.eE+-]+)\s*([a-zA-Z]+)\s*", str(text or ""))
    try:
        return float(match.group(1)) * factor(match.group(2), base, any_case=True)
    except (AttributeError, ValueError):
        raise ScalingError(f"{path}: the Liberty header's {name} {text!r} is not a unit that can be read") from None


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
    time_unit = _unit(library.attrs.get("time_unit"), "s", "time_unit", path)
    loads = library.complex.get("capacitive_load_unit")
    if not loads or len(loads[0]) != 2:
        raise ScalingError(f"{path}: the Liberty header has no capacitive_load_unit")
    cap_unit = _unit(" ".join(loads[0]), "F", "capacitive_load_unit", path)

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
