# Temperature inversion

import math
from pathlib import Path

from .kit import root
from .records import ReportError, provenance, read_json, recorded_run

COLD = -40.0
HOT = 125.0
ROOM = 27.0
SPAN_K = HOT - COLD
EDGES = ("rise", "fall")
FIGURE = "cell"


class ScalingError(ReportError):
    pass


def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def result_path(kit_name, cell_name):
    return root() / "build" / "scaling" / kit_name / f"{cell_name}.json"


def read_result(path):
    """A scaling result from its file, checked; a missing or garbled file fails."""
    if not path.exists():
        raise ScalingError(f"{path} is missing: run `graze scale` for the cell first")
    data = read_json(path)
    check_result(data, path)
    return data


def load_result(kit_name, cell_name):
    path = result_path(kit_name, cell_name)
    if not path.exists():
        raise ScalingError(f"{path} is missing: run `graze scale {kit_name} {cell_name}` first")
    data = read_result(path)
    if (data["kit"], data["cell"]) != (kit_name, cell_name):
        raise ScalingError(f"{path} holds {data['kit']} {data['cell']}, not {kit_name} {cell_name}")
    return data


def load_results(kit_name):
    paths = sorted((root() / "build" / "scaling" / kit_name).glob("*.json"))
    if not paths:
        raise ScalingError(f"no scaling result of {kit_name} under build/scaling/{kit_name}")
    return [read_result(path) for path in paths]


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
    extrapolated = data.get("extrapolated_celsius")
    if not isinstance(extrapolated, list) or not all(is_number(temp) and temp in temperatures
                                                     for temp in extrapolated):
        raise ScalingError(f"{source}: extrapolated_celsius is not a list of the run's temperatures")
    reference = data.get("reference")
    if not isinstance(reference, dict) or not isinstance(reference.get("slew_rule"), str) \
            or not reference["slew_rule"].strip():
        raise ScalingError(f"{source}: the reference lacks its slew rule")

    # check arcs and edges
    arcs = data.get("arcs")
    if not isinstance(arcs, list) or not arcs:
        raise ScalingError(f"{source} has no arcs")
    seen = set()
    for entry in arcs:
        if not isinstance(entry, dict) or not all(isinstance(entry.get(name), str) and entry[name]
                                                  for name in ("arc", "sense", "edge")):
            raise ScalingError(f"{source}: an arc lacks its arc, sense or edge")
        key = key_of(entry)
        if entry["edge"] not in EDGES:
            raise ScalingError(f"{source}: {key} has edge {entry['edge']!r}")
        if key in seen:
            raise ScalingError(f"{source}: {key} appears twice")
        seen.add(key)
        _check_points(entry.get("points"), temperatures, supplies, f"{source}: {key}")
    return data


def _check_points(points, temperatures, supplies, where):
    if not isinstance(points, list):
        raise ScalingError(f"{where} has no list of points")
    index = {value: position for position, value in enumerate(supplies)}
    found = {temp: {} for temp in temperatures}
    for point in points:
        if not isinstance(point, dict) or point.get("temp") not in found or point.get("vdd") not in index:
            raise ScalingError(f"{where}: a point lies off the grid: {point!r}")
        at = f"{where} at {point['temp']:g} C, {point['vdd']:g} V"
        if point.get("status") == "switch":
            if not is_number(point.get("delay_s")) or not is_number(point.get("slew_s")):
                raise ScalingError(f"{at}: a switching point lacks a delay or slew")
        elif point.get("status") == "no_switch":
            if "delay_s" in point or "slew_s" in point:
                raise ScalingError(f"{at}: the point is no_switch yet has a delay or slew")
        else:
            raise ScalingError(f"{at}: status {point.get('status')!r} is neither switch nor no_switch")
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


def _delays(data):
    """{key: {(temp, vdd): delay or None}} for every arc and edge."""
    table = {}
    for entry in data["arcs"]:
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
    """The arc with the largest mean of rise and fall delay at the highest supply and 27 C; ties keep the first."""
    delays = _delays(data)
    top = data["supplies"][0]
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
            if delays[key].get((ROOM, top)) is None:
                raise ScalingError(f"{data['cell']}: {key} does not switch at {top:g} V and {ROOM:g} C")
        mean = sum(delays[key][ROOM, top] for key in keys) / len(keys)
        if best is None or mean > best["mean_delay_s"]:
            best = {"arc": arc, "sense": sense, "keys": keys, "mean_delay_s": mean}
    return best


def analyse(data, source="scaling result"):
    """TC curves, brackets and lowest switching supplies of every arc and edge and of the cell figure."""
    check_result(data, source)
    base = {"kit": data["kit"], "cell": data["cell"], "status": data["status"], "run": data.get("run")}
    if data["status"] == "failed":
        return {**base, "reason": data["reason"], "deck": data["deck"], "log": data["log"], "figures": []}

    delays = _delays(data)
    slowest = slowest_arc(data)
    figures = [figure_of(key_of(entry), [key_of(entry)], delays, data) for entry in data["arcs"]]
    cell = figure_of(FIGURE, slowest["keys"], delays, data)

    # The cell figure's lowest supplies are those where every arc and edge switched, not only the slowest.
    cell["lowest_switching_v"] = figure_of(FIGURE, list(delays), delays, data)["lowest_switching_v"]
    figures.append(cell)
    return {**base, "slew_rule": data["reference"]["slew_rule"], "supplies": list(data["supplies"]),
            "temperatures": list(data["temperatures"]), "extrapolated_celsius": list(data["extrapolated_celsius"]),
            "slowest": slowest, "figures": figures}


def _volts(value):
    return f"{value:.3f} V"


def _tc(value):
    return f"{value * 1e12:+.3g} ps/K"


def _listing(values):
    values = list(values)
    if not values:
        return ""
    return values[0] if len(values) == 1 else ", ".join(values[:-1]) + " and " + values[-1]


def _gate_records(result, gates):
    """Gate records of one cell: from the gates given, else from the result file."""
    key = (result["kit"], result["cell"])
    records = gates.get(key) if gates and key in gates else result.get("gates", [])
    if not isinstance(records, list):
        raise ReportError(f"the gates of {key[0]} {key[1]} are not a list of records")
    for record in records:
        bracket = record.get("bracket") if isinstance(record, dict) else None
        if not isinstance(bracket, dict) or not isinstance(record.get("figure"), str) \
                or record.get("result") not in ("pass", "miss", "fail") \
                or not all(is_number(bracket.get(name)) for name in ("high_vdd", "low_vdd")):
            raise ReportError(f"a gate record of {key[0]} {key[1]} lacks its figure, bracket or result: {record!r}")
        if record["result"] != "fail" and not all(is_number(record.get(name)) for name in ("bisected_v",
                                                                                           "difference_mv")):
            raise ReportError(f"a gate record of {key[0]} {key[1]} gives {record['result']} without its bisected "
                              f"supply and difference: {record!r}")
    return records


def _gate_for(records, name, bracket):
    found = [record for record in records if record["figure"] == name
             and math.isclose(record["bracket"]["high_vdd"], bracket["high_vdd"], abs_tol=1e-6)
             and math.isclose(record["bracket"]["low_vdd"], bracket["low_vdd"], abs_tol=1e-6)]
    if len(found) > 1:
        raise ReportError(f"{name} has {len(found)} gate records for the bracket at {bracket['low_vdd']:g} V")
    return found[0] if found else None


def _gate_cells(record):
    """Bisected supply, difference and result of one gate record, for the table."""
    if record is None:
        return "not run", "", "not run"
    if record["result"] == "fail":
        return "", "", f"fail: {str(record.get('reason') or 'no reason given').replace('|', '/')}"
    added = ", midpoint added" if record.get("midpoint_added") else ""
    difference = record["difference_mv"]
    verdict = "pass" if record["result"] == "pass" else f"miss, {abs(difference):.1f} mV off"
    return _volts(record["bisected_v"]), f"{round(difference, 1) + 0.0:+.1f}", verdict + added


def _row(cell, arc, edge, figure, records, temperatures):
    brackets = figure["brackets"]
    if figure["pattern"] == "no_tc":
        inversion = f"none, no supply switched at both {COLD:g} C and {HOT:g} C"
    elif figure["pattern"] == "one_sign":
        inversion = (f"none, TC is {figure['sign']} from {_volts(figure['curve'][0][0])} "
                     f"to {_volts(figure['curve'][-1][0])}")
    else:
        inversion = " and ".join(_volts(bracket["inversion_vdd"]) for bracket in brackets)
        if len(brackets) > 1:
            inversion += f" (TC changes sign {len(brackets)} times)"

    # list each bracket on its own line
    spans, bisected, differences, verdicts = [], [], [], []
    for bracket in brackets:
        if bracket["zero"]:
            spans.append(f"TC is exactly 0 at {_volts(bracket['high_vdd'])}")
        else:
            spans.append(f"{_volts(bracket['high_vdd'])} ({_tc(bracket['high_tc_s_per_k'])}) to "
                         f"{_volts(bracket['low_vdd'])} ({_tc(bracket['low_tc_s_per_k'])})")
        cells = _gate_cells(_gate_for(records, figure["name"], bracket))
        bisected.append(cells[0])
        differences.append(cells[1])
        verdicts.append(cells[2])
    if not brackets:
        verdicts = ["no inversion to bisect"]
    lowest = [_volts(figure["lowest_switching_v"][temp]) if figure["lowest_switching_v"][temp] is not None
              else "none" for temp in temperatures]
    columns = [cell, arc, edge, inversion, "<br>".join(spans), "<br>".join(bisected), "<br>".join(differences),
               "<br>".join(verdicts), *lowest]
    return "| " + " | ".join(columns) + " |"


def _same(results, name, kit_name):
    values = {tuple(result[name]) for result in results}
    if len(values) != 1:
        raise ReportError(f"the {kit_name} results differ in {name}: rerun `graze scale` on every cell")
    return list(values.pop())


def write_report(kit_names, results, gates=None, path=None):
    """reports/inversion.md: the inversion supply and gate of every arc, edge and cell figure, a table per kit.

    gates maps (kit, cell) to gate records, each with its figure name and bracket. A cell that is not
    in gates takes the records in its own result file, and a bracket without a record reads "not run".
    """
    from .checks.inversion import STEPS, bound_mv

    path = Path(path) if path else root() / "reports" / "inversion.md"
    analysed = [analyse(result, f"{result.get('kit')} {result.get('cell')}") for result in results]
    unknown = sorted({result["kit"] for result in analysed} - set(kit_names))
    if unknown:
        raise ReportError(f"results of {', '.join(unknown)} were given, but the report covers {', '.join(kit_names)}")
    complete = [result for result in analysed if result["status"] == "complete"]
    rules = {}
    for result in complete:
        rules.setdefault(result["slew_rule"], []).append(result["cell"])
    extrapolated = sorted({temp for result in complete for temp in result["extrapolated_celsius"]})

    # state the rules
    steps = _listing(sorted({f"{(result['supplies'][0] - result['supplies'][1]) * 1000:.0f}" for result in complete
                             if len(result["supplies"]) > 1})) or "equal"
    lines = [
        "# Temperature inversion",
        "",
        f"This guide gives the supply below which each cell gets faster as it gets hotter, and the gate that "
        f"checks that supply. The results come from `graze scale KIT CELL`, which simulates every arc and edge "
        f"of a cell at its reference slew and a fanout 4 load, on a grid of supplies from the nominal supply down "
        f"in {steps} mV steps, at each temperature of the run. At every temperature the descent stops at the first "
        f"supply where the output does not reach 10% and 90% of the rail, and that supply is recorded as no switch.",
        "",
        f"The temperature coefficient at a supply V is TC(V) = (d({HOT:g} C, V) - d({COLD:g} C, V)) / {SPAN_K:g} K, "
        f"where d is the propagation delay. It is formed only where the arc switched at both temperatures, and the "
        f"tables give it in ps/K. The inversion supply is where TC changes sign. It is found by linear "
        f"interpolation between the two neighbouring grid supplies that bracket the change. A TC of exactly zero "
        f"at a grid supply is an inversion at that supply, and neither interval beside it counts as a second "
        f"bracket. Where a row says that TC keeps one sign, the cell has no inversion inside the grid, and where "
        f"TC changes sign more than once, every bracket is given on its own line.",
        "",
        f"Each cell also has one figure, the mean of the rise and fall delay of its slowest arc, which is the arc "
        f"with the largest mean of rise and fall delay at the highest supply and {ROOM:g} C. Use the figure when "
        f"you need one inversion supply per cell. In its row the lowest supplies are those at which every arc and "
        f"edge of the cell switched.",
        "",
        f"Every bracket is bisected in ngspice for at most {STEPS} steps. The interpolated supply passes when it "
        f"lies within {bound_mv():g} mV of the bisected one (spec/accuracy.toml). Where it misses, the "
        f"bracket's midpoint is added to the grid and the supply is interpolated again between the new "
        f"neighbours. A cell figure that still misses is listed in signoff/pending as KIT:scaling:CELL with its "
        f"measured error, so check that list before you rely on the cell's inversion supply.",
        "",
    ]
    if len(rules) == 1:
        lines += [f"The input slew at each point follows the rule recorded in the results. {next(iter(rules))}", ""]
    elif rules:
        lines += ["The results record more than one input slew rule:", ""]
        lines += [f"- {rule} (used for {_listing(cells)})" for rule, cells in rules.items()]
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
            supplies = _same(done, "supplies", kit_name)
            temperatures = _same(done, "temperatures", kit_name)
            flagged = _same(done, "extrapolated_celsius", kit_name)
            step_mv = (supplies[0] - supplies[1]) * 1000 if len(supplies) > 1 else 0.0
            lines += [f"The grid runs from {_volts(supplies[0])} down to {_volts(supplies[-1])} in {step_mv:.0f} mV "
                      f"steps, and a lowest supply of {_volts(supplies[-1])} means the output switched over the whole "
                      f"grid.", ""]
        else:
            temperatures = sorted({temp for result in complete for temp in result["temperatures"]}) \
                or [COLD, ROOM, HOT]
            flagged = extrapolated
        runs = [recorded_run(f"{kit_name} {result['cell']}", result) for result in mine
                if result["status"] == "complete" or result["run"] is not None]
        lines += [f"The {kit_name} results were made {provenance(runs)}." if runs
                  else f"The failed {kit_name} runs hold no run record.", ""]
        failed = [result for result in mine if result["status"] == "failed"]
        if failed:
            lines += [f"The scaling run failed for {_listing([result['cell'] for result in failed])}, so "
                      f"{'it has' if len(failed) == 1 else 'they have'} no inversion figure. The table gives the "
                      f"reason and the log.", ""]
        heads = [f"{temp:g} C (extrapolated)" if temp in flagged else f"{temp:g} C" for temp in temperatures]
        lines += ["| cell | arc | edge | inversion supply | bracket | bisected supply | difference (mV) | gate | "
                  + " | ".join(heads) + " |",
                  "|" + "---|" * (8 + len(heads))]
        for result in sorted(mine, key=lambda item: item["cell"]):
            if result["status"] == "failed":
                where = f" (log {result['log']})" if result["log"] else ""
                reason = result["reason"].replace("|", "/").replace("\n", " ")
                lines.append("| " + " | ".join([result["cell"], f"scaling run failed: {reason}{where}"]
                                               + [""] * (6 + len(heads))) + " |")
                continue
            records = _gate_records(result_of(results, result), gates)
            for figure in result["figures"]:
                if figure["name"] == FIGURE:
                    slowest = result["slowest"]
                    arc, edge = f"{slowest['arc']} ({slowest['sense']}, slowest)", "mean of rise and fall"
                else:
                    label, sense, edge = figure["name"].split("/")
                    arc = f"{label} ({sense})"
                lines.append(_row(result["cell"], arc, edge, figure, records, temperatures))
        lines += [""]

    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))
    return path


def result_of(results, analysed):
    return next(result for result in results
                if (result["kit"], result["cell"]) == (analysed["kit"], analysed["cell"]))


def write_plot(kit_name, results, gates=None, path=None):
    """A PNG of each cell's slowest arc: delay against supply per temperature, and TC with its inversions."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    path = Path(path) if path else root() / "reports" / f"{kit_name}_inversion.png"
    analysed = [analyse(result, f"{result.get('kit')} {result.get('cell')}") for result in results
                if result.get("kit") == kit_name]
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
                  label="TC")
        records = _gate_records(result_of(results, result), gates)
        for bracket in curve["brackets"]:
            axis.plot(bracket["inversion_vdd"], 0.0, "x", color="red", markersize=9)
            record = _gate_for(records, FIGURE, bracket)
            if record is not None and record["bisected_v"] is not None:
                axis.plot(record["bisected_v"], 0.0, "o", color="black", markerfacecolor="none", markersize=9)
            axis.annotate(f"{bracket['inversion_vdd']:.3f} V", (bracket["inversion_vdd"], 0.0), fontsize=7,
                          textcoords="offset points", xytext=(4, 6))
        # Use a symmetric log scale, because TC at the lowest supplies can be a thousand times that near the inversion.
        sizes = [abs(tc) * 1e12 for _, tc in curve["curve"] if tc != 0]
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
