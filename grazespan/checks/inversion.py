# Inversion gate

import tomllib

from ..inversion import crossing, is_number
from ..kit import root

STEPS = 8


class GateError(ValueError):
    pass


def bound_mv(path=None):
    """The [inversion] bound of spec/accuracy.toml in millivolts; a missing or garbled entry fails."""
    path = path or root() / "spec" / "accuracy.toml"
    try:
        with open(path, "rb") as handle:
            spec = tomllib.load(handle)
    except FileNotFoundError:
        raise GateError(f"{path} is missing, so the inversion gate has no bound") from None
    except tomllib.TOMLDecodeError as error:
        raise GateError(f"{path} is not valid TOML: {error}") from None
    value = spec.get("inversion", {}).get("millivolts") if isinstance(spec.get("inversion"), dict) else None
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
        vdd = bracket["high_vdd"]
        record.update(interpolated_v=vdd, bisected_v=vdd, difference_mv=0.0, grid_interpolated_v=vdd,
                      grid_difference_mv=0.0, result="pass", reason="TC is exactly zero at a grid supply")
        return record

    high, high_tc = bracket["high_vdd"], bracket["high_tc_s_per_k"]
    low, low_tc = bracket["low_vdd"], bracket["low_tc_s_per_k"]
    interpolated = crossing(high, high_tc, low, low_tc)

    # bisect the bracket
    upper, upper_tc, lower = high, high_tc, low
    midpoint_tc = None
    try:
        for step in range(steps):
            middle = (upper + lower) / 2
            value = measure(tc_at, middle)
            record["steps"] = step + 1
            if step == 0:
                midpoint_tc = value
            if value == 0:
                upper = lower = middle
                break
            if (value > 0) == (upper_tc > 0):
                upper, upper_tc = middle, value
            else:
                lower = middle
    except GateError as error:
        record["reason"] = str(error)
        return record
    bisected = (upper + lower) / 2
    difference = (interpolated - bisected) * 1000
    record.update(bisected_v=bisected, grid_interpolated_v=interpolated, grid_difference_mv=difference,
                  interpolated_v=interpolated, difference_mv=difference)
    if abs(difference) <= bound:
        record["result"] = "pass"
        return record

    # The first bisection point is the bracket's midpoint, so its TC joins the grid without another run.
    middle = (high + low) / 2
    if midpoint_tc == 0:
        interpolated = middle
    elif (midpoint_tc > 0) == (high_tc > 0):
        interpolated = crossing(middle, midpoint_tc, low, low_tc)
    else:
        interpolated = crossing(high, high_tc, middle, midpoint_tc)
    difference = (interpolated - bisected) * 1000
    record.update(midpoint_added=True, midpoint_v=middle, midpoint_tc_s_per_k=midpoint_tc,
                  interpolated_v=interpolated, difference_mv=difference,
                  result="pass" if abs(difference) <= bound else "miss")
    return record


def pending_line(kit_name, cell_name, record):
    """The signoff/pending row of a cell figure that missed or failed its gate."""
    if record["result"] == "pass":
        raise ValueError(f"{cell_name} passed its inversion gate, so it has no pending row")
    key = f"{kit_name}:scaling:{cell_name}"
    if record["result"] == "fail":
        reason = " ".join(str(record.get("reason") or "no reason given").split())
        return f"{key}  inversion gate failed: {reason}"
    return (f"{key}  inversion supply interpolated {record['interpolated_v']:.4f} V against "
            f"{record['bisected_v']:.4f} V bisected, {abs(record['difference_mv']):.1f} mV off "
            f"(bound {record['bound_mv']:g} mV)")

