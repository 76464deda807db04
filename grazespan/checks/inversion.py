# Inversion gate

import math

from ..inversion import COLD, EDGES, HOT, ScalingError, analyse, check_delay, crossing, delay_floor, mean_tc
from ..kit import KitError
from ..spec import accuracy_path, limits
from ..units import is_number

STEPS = 8


class GateError(ValueError):
    pass


def bound_mv(path=None):
    """The [inversion] bound of spec/accuracy.toml in millivolts; a missing or garbled entry fails."""
    path = path or accuracy_path()
    try:
        section = limits(path).get("inversion")
    except KitError as error:
        raise GateError(f"{error}, so the inversion gate has no bound") from None
    value = section.get("millivolts") if isinstance(section, dict) else None
    if not is_number(value) or value <= 0:
        raise GateError(f"{path} has no positive [inversion] millivolts")
    return float(value)


def measure(tc_at, vdd):
    """TC from the caller's simulation at one supply; an exception or a non-number fails the gate."""
    try:
        value = tc_at(vdd)
    except Exception as error:
        raise GateError(f"TC at {vdd:.4f} V could not be simulated: {type(error).__name__}: {error}") from error
    if not is_number(value):
        raise GateError(f"TC at {vdd:.4f} V is not a number: {value!r}")
    return float(value)


def _check_bracket(bracket):
    names = ("high_vdd", "high_tc_s_per_k", "low_vdd", "low_tc_s_per_k")
    if not isinstance(bracket, dict) or not all(is_number(bracket.get(name)) for name in names):
        raise ValueError(f"a bracket needs {', '.join(names)}: {bracket!r}")
    if bracket.get("zero"):
        return
    if bracket["high_vdd"] <= bracket["low_vdd"]:
        raise ValueError(f"the bracket's high supply {bracket['high_vdd']:g} V is not above {bracket['low_vdd']:g} V")
    if bracket["high_tc_s_per_k"] * bracket["low_tc_s_per_k"] >= 0:
        raise ValueError("TC does not change sign across the bracket")


def gate(bracket, tc_at, steps=STEPS, spec_path=None):
    """Bisect a bracket with tc_at and compare the interpolated inversion supply with the bisected one.

    Returns a record with result pass, miss or fail. Where the grid interpolation misses, the bracket's
    midpoint joins the grid and the supply is interpolated again between its new neighbours.
    """
    if not isinstance(steps, int) or steps < 1:
        raise ValueError(f"the bisection needs at least one step, not {steps!r}")
    _check_bracket(bracket)
    bound = bound_mv(spec_path)
    record = {"bracket": dict(bracket), "bound_mv": bound, "interpolated_v": None, "bisected_v": None,
              "difference_mv": None, "steps": 0, "result": "fail", "midpoint_added": False, "midpoint_v": None,
              "midpoint_tc_s_per_k": None, "grid_interpolated_v": None, "grid_difference_mv": None, "reason": None}

    # pass a zero on the grid
    if bracket.get("zero"):
        record.update(zero_fields(bracket))
        return record

    # bisect the bracket, counting the supplies simulated
    taken = []

    def tc_of(vdd):
        value = measure(tc_at, vdd)
        taken.append(vdd)
        return value

    try:
        bisected, midpoint_tc, _ = bisect(bracket, tc_of, steps)
    except GateError as error:
        record.update(steps=len(taken), reason=str(error))
        return record
    record.update(steps=len(taken), **judge(bracket, bisected, midpoint_tc, bound))
    return record


def zero_fields(bracket):
    """The gate of a TC that is exactly zero at a grid supply: that supply, with nothing to bisect."""
    vdd = bracket["high_vdd"]
    return {"interpolated_v": vdd, "bisected_v": vdd, "difference_mv": 0.0, "grid_interpolated_v": vdd,
            "grid_difference_mv": 0.0, "midpoint_added": False, "midpoint_v": None, "midpoint_tc_s_per_k": None,
            "steps": 0, "result": "pass", "reason": "TC is exactly zero at a grid supply"}


def bisect(bracket, tc_of, steps):
    """Halve the bracket with tc_of until steps are done or TC is exactly zero.

    Returns the bisected supply, the TC at the bracket's midpoint and the number of steps taken.
    """
    upper, upper_tc, lower = bracket["high_vdd"], bracket["high_tc_s_per_k"], bracket["low_vdd"]
    midpoint_tc = None
    for step in range(steps):
        middle = (upper + lower) / 2
        value = tc_of(middle)
        if step == 0:
            midpoint_tc = value
        if value == 0:
            return middle, midpoint_tc, step + 1
        if (value > 0) == (upper_tc > 0):
            upper, upper_tc = middle, value
        else:
            lower = middle
    return (upper + lower) / 2, midpoint_tc, steps


def judge(bracket, bisected, midpoint_tc, bound):
    """The interpolated supply against the bisected one, with the bracket's midpoint added where the grid misses."""
    high, high_tc = bracket["high_vdd"], bracket["high_tc_s_per_k"]
    low, low_tc = bracket["low_vdd"], bracket["low_tc_s_per_k"]
    interpolated = crossing(high, high_tc, low, low_tc)
    difference = (interpolated - bisected) * 1000
    fields = {"bisected_v": bisected, "grid_interpolated_v": interpolated, "grid_difference_mv": difference,
              "interpolated_v": interpolated, "difference_mv": difference, "midpoint_added": False,
              "midpoint_v": None, "midpoint_tc_s_per_k": None}
    if abs(difference) <= bound:
        return {**fields, "result": "pass"}

    # The first bisection point is the bracket's midpoint, so its TC joins the grid without another run.
    middle = (high + low) / 2
    if midpoint_tc == 0:
        interpolated = middle
    elif (midpoint_tc > 0) == (high_tc > 0):
        interpolated = crossing(middle, midpoint_tc, low, low_tc)
    else:
        interpolated = crossing(high, high_tc, middle, midpoint_tc)
    difference = (interpolated - bisected) * 1000
    return {**fields, "midpoint_added": True, "midpoint_v": middle, "midpoint_tc_s_per_k": midpoint_tc,
            "interpolated_v": interpolated, "difference_mv": difference,
            "result": "pass" if abs(difference) <= bound else "miss"}


def pending_line(kit, cell_name, record):
    """The signoff/pending row of a cell figure that missed or failed its gate."""
    if record["result"] == "pass":
        raise ValueError(f"{cell_name} passed its inversion gate, so it has no pending row")
    key = f"{kit.name}:scaling:{cell_name}"
    if record["result"] == "fail":
        reason = " ".join(str(record.get("reason") or "no reason given").split())
        return f"{key}  inversion gate failed: {reason}"
    return (f"{key}  inversion supply interpolated {record['interpolated_v']:.4f} V against "
            f"{record['bisected_v']:.4f} V bisected, {abs(record['difference_mv']):.1f} mV off "
            f"(bound {record['bound_mv']:g} mV)")


# recomputing stored gates

# A stored figure must equal its recomputation, which runs the same arithmetic on the same numbers, so
# these tolerances only absorb rounding: a nanovolt on supplies, a microvolt on differences and one part
# in 1e9 of a TC.
AGREE_V = 1e-9
AGREE_MV = 1e-6
AGREE_TC = 1e-9
STORED = ("steps", "result", "bisected_v", "interpolated_v", "difference_mv", "grid_interpolated_v",
          "grid_difference_mv", "midpoint_added", "midpoint_v", "midpoint_tc_s_per_k")


class RecordError(ValueError):
    pass


def recheck(data, kit, spec_path=None):
    """Every inversion gate of a complete result, recomputed from its record, the grid and today's bound.

    Returns the recomputed records, one a bracket of the grid's TC curves, and the problems found: a missing,
    stray or doubled record, a missing field, an impossible value, a failed bisection, or a stored figure that
    its recomputation contradicts.
    """
    analysed = analyse(data, kit)
    bound = bound_mv(spec_path)
    brackets = {(figure["name"], bracket["high_vdd"], bracket["low_vdd"]): (figure, bracket)
                for figure in analysed["figures"] for bracket in figure["brackets"]}
    stored = data.get("gates")
    if not isinstance(stored, list):
        return [], [f"the result holds no list of gate records (gates = {stored!r})"]

    # recompute each record
    seen, records, problems = set(), {}, []
    for position, record in enumerate(stored, 1):
        try:
            key = _bracket_key(record, position, brackets, data)
            if key in seen:
                raise RecordError(f"{_where(record, position)}: a second record for the same bracket")
            seen.add(key)
            figure, bracket = brackets[key]
            records[key] = _recompute(record, _where(record, position), figure, bracket, data, kit, bound)
        except RecordError as error:
            problems.append(str(error))

    # every bracket needs its record
    for key, (figure, bracket) in brackets.items():
        if key not in seen:
            problems.append(f"no gate record for {figure['name']} between {bracket['low_vdd']:g} V and "
                            f"{bracket['high_vdd']:g} V, a bracket of the grid's TC curve")
    return [records[key] for key in brackets if key in records], problems


def _where(record, position):
    bracket = record.get("bracket") if isinstance(record, dict) else None
    if isinstance(bracket, dict) and is_number(bracket.get("low_vdd")) and is_number(bracket.get("high_vdd")):
        return (f"gate record {position} ({record.get('figure')}, {bracket['low_vdd']:g} V to "
                f"{bracket['high_vdd']:g} V)")
    return f"gate record {position}"


def _bracket_key(record, position, brackets, data):
    where = _where(record, position)
    bracket = record.get("bracket") if isinstance(record, dict) else None
    if not isinstance(record, dict) or not isinstance(record.get("figure"), str) or not isinstance(bracket, dict) \
            or not all(is_number(bracket.get(name)) for name in ("high_vdd", "low_vdd")):
        raise RecordError(f"{where} lacks its figure or its bracket's supplies: {record!r}")
    top, bottom = data["supplies"][0], data["supplies"][-1]
    for name in ("high_vdd", "low_vdd"):
        if not bottom <= bracket[name] <= top:
            raise RecordError(f"{where}: {name} = {bracket[name]!r} lies outside the grid, {bottom:g} V to {top:g} V")
    for key in brackets:
        if key[0] == record["figure"] and math.isclose(key[1], bracket["high_vdd"], rel_tol=0, abs_tol=AGREE_V) \
                and math.isclose(key[2], bracket["low_vdd"], rel_tol=0, abs_tol=AGREE_V):
            return key
    raise RecordError(f"{where}: the grid's TC curve of {record['figure']} has no such bracket")


def _agrees(stored, computed, name):
    if computed is None or isinstance(computed, (bool, str)):
        return stored is computed or (isinstance(stored, str) and stored == computed)
    if isinstance(computed, int):
        return isinstance(stored, int) and not isinstance(stored, bool) and stored == computed
    if not is_number(stored):
        return False
    if name.endswith("_mv"):
        return math.isclose(stored, computed, rel_tol=0, abs_tol=AGREE_MV)
    if name.endswith("_v"):
        return math.isclose(stored, computed, rel_tol=0, abs_tol=AGREE_V)
    return math.isclose(stored, computed, rel_tol=AGREE_TC, abs_tol=0)


def _recompute(record, where, figure, bracket, data, kit, bound):
    """One record's gate, recomputed; a record that contradicts its recomputation fails."""

    # hold the bracket to the grid
    for name in ("high_tc_s_per_k", "low_tc_s_per_k"):
        if not _agrees(record["bracket"].get(name), bracket[name], name):
            raise RecordError(f"{where}: the bracket's {name} = {record['bracket'].get(name)!r} disagrees with "
                              f"{bracket[name]!r} from the grid")
    if bool(record["bracket"].get("zero")) != bracket["zero"]:
        raise RecordError(f"{where}: the bracket's zero = {record['bracket'].get('zero')!r} disagrees with the grid")

    # refuse a failed bisection, a missing field and an impossible value
    result = record.get("result")
    if result == "fail":
        reason = record.get("reason")
        if not isinstance(reason, str) or not reason.strip():
            raise RecordError(f"{where}: the bisection failed and gives no reason")
        raise RecordError(f"{where}: the bisection failed: {' '.join(reason.split())}")
    if result not in ("pass", "miss"):
        raise RecordError(f"{where}: result = {result!r} is none of pass, miss and fail")
    missing = [name for name in (*STORED, "points") if name not in record]
    if missing:
        raise RecordError(f"{where}: the record lacks {', '.join(missing)}")
    low, high = bracket["low_vdd"], bracket["high_vdd"]
    for name in ("bisected_v", "interpolated_v", "grid_interpolated_v"):
        value = record[name]
        if not is_number(value):
            raise RecordError(f"{where}: {name} = {value!r} is not a number")
        if not low - AGREE_V <= value <= high + AGREE_V:
            raise RecordError(f"{where}: {name} = {value!r} V lies outside its bracket, {low:g} V to {high:g} V")
    for name in ("difference_mv", "grid_difference_mv"):
        if not is_number(record[name]):
            raise RecordError(f"{where}: {name} = {record[name]!r} is not a number")
    steps = record["steps"]
    if not isinstance(steps, int) or isinstance(steps, bool) or not 0 <= steps <= STEPS:
        raise RecordError(f"{where}: steps = {steps!r} is not a count from 0 to {STEPS}")
    if not isinstance(record["points"], list):
        raise RecordError(f"{where}: points = {record['points']!r} is not a list")

    # replay the bisection from its points and judge it under today's bound
    if bracket["zero"]:
        if record["points"]:
            raise RecordError(f"{where}: TC is exactly zero at a grid supply, yet the record holds bisection points")
        fields = zero_fields(bracket)
    else:
        tc_of, left = replay(record["points"], where, figure, bracket, data, kit)
        bisected, midpoint_tc, taken = bisect(bracket, tc_of, STEPS)
        if left():
            raise RecordError(f"{where}: {left()} recorded bisection supplies lie beyond the bisection's end")
        fields = {"steps": taken, "reason": None, **judge(bracket, bisected, midpoint_tc, bound)}

    # compare what was stored
    disagree = [f"{name} = {record[name]!r} stored, {fields[name]!r} recomputed" for name in STORED
                if not _agrees(record[name], fields[name], name)]
    if disagree:
        raise RecordError(f"{where}: the stored gate disagrees with its recomputation from the record's points and "
                          f"the bound of {bound:g} mV: {'; '.join(disagree)}")
    return {"figure": figure["name"], "bracket": dict(bracket), "bound_mv": bound, **fields}


def replay(points, where, figure, bracket, data, kit):
    """tc_of for bisect, from a record's bisection points in the order they were simulated, and a count of
    the supplies that the bisection has not asked for."""
    keys = [tuple(key.split("/")) for key in figure["keys"]]
    arcs = list(dict.fromkeys((label, sense) for label, sense, _ in keys))
    floors = {}
    try:
        for label, sense in arcs:
            for edge in EDGES:
                floors[label, sense, edge] = delay_floor(kit, sense, edge, where)
    except ScalingError as error:
        raise RecordError(str(error)) from None
    repeats = data["reference"]["repeats"]

    # check each point and group the points by supply
    steps = []
    for position, point in enumerate(points, 1):
        at = f"{where}: bisection point {position}"
        if not isinstance(point, dict):
            raise RecordError(f"{at} is not a table: {point!r}")
        label, sense, vdd, temp = (point.get(name) for name in ("arc", "sense", "vdd", "temp"))
        if (label, sense) not in arcs:
            raise RecordError(f"{at}: arc {label} ({sense}) is not an arc of {figure['name']}")
        if not is_number(vdd) or not bracket["low_vdd"] < vdd < bracket["high_vdd"]:
            raise RecordError(f"{at}: vdd = {vdd!r} lies outside the bracket, {bracket['low_vdd']:g} V to "
                              f"{bracket['high_vdd']:g} V")
        if temp not in (COLD, HOT) or temp not in data["temperatures"]:
            raise RecordError(f"{at}: temp = {temp!r} is not a temperature of the bisection ({COLD:g} C or "
                              f"{HOT:g} C) in the run")
        count = point.get("repeats")
        if not isinstance(count, int) or isinstance(count, bool) or not 0 <= count <= repeats:
            raise RecordError(f"{at}: repeats = {count!r} is not a count from 0 to {repeats}")
        slews, delays = point.get("input_slews_s"), point.get("delays_s")
        for edge in EDGES:
            slew = slews.get(edge) if isinstance(slews, dict) else None
            if not is_number(slew) or slew <= 0:
                raise RecordError(f"{at}: input_slews_s {edge} = {slew!r} is not a positive slew")
            try:
                check_delay(delays.get(edge) if isinstance(delays, dict) else None,
                            floors[label, sense, edge](slew), f"{at}, {edge}")
            except ScalingError as error:
                raise RecordError(str(error)) from None
        if not steps or steps[-1][0] != vdd:
            if any(step[0] == vdd for step in steps):
                raise RecordError(f"{at}: the supply {vdd!r} V returns after another")
            steps.append((vdd, {COLD: {}, HOT: {}}))
        found = steps[-1][1][temp]
        if (label, sense, EDGES[0]) in found:
            raise RecordError(f"{at}: {label} ({sense}) appears twice at {vdd!r} V and {temp:g} C")
        for edge in EDGES:
            found[label, sense, edge] = delays[edge]
    for vdd, found in steps:
        for temp in (COLD, HOT):
            lacking = ["/".join(key) for key in keys if key not in found[temp]]
            if lacking:
                raise RecordError(f"{where}: the bisection at {vdd!r} V lacks {', '.join(lacking)} at {temp:g} C")

    queue = list(steps)

    def tc_of(vdd):
        if not queue:
            raise RecordError(f"{where}: the record holds {len(steps)} bisection supplies, but the bisection needs "
                              f"the TC at {vdd!r} V next")
        recorded, found = queue.pop(0)
        if not math.isclose(recorded, vdd, rel_tol=0, abs_tol=AGREE_V):
            raise RecordError(f"{where}: the record's bisection supply {recorded!r} V is not the midpoint {vdd!r} V "
                              "that its TC values lead to")
        return mean_tc(found, keys)

    return tc_of, lambda: len(queue)
