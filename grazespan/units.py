# Numbers and units

import math

# SI prefixes of every unit that the project reads or writes: farads (F), seconds (s) and ohms (ohm)
PREFIXES = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3}
BASES = ("F", "s", "ohm")


def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def factor(unit, base, any_case=False):
    """The SI factor of a unit of farads, seconds or ohms, such as fF or ns; an unknown unit fails naming it.

    any_case matches the unit whatever its case, as SPEF (FF, KOHM) and Liberty (pf) write them.
    """
    if base not in BASES:
        raise ValueError(f"{base!r} is not a base unit of {', '.join(BASES)}")
    for prefix, value in PREFIXES.items():
        name = prefix + base
        if unit == name or (any_case and isinstance(unit, str) and unit.lower() == name.lower()):
            return value
    raise ValueError(f"{unit!r} is not a unit of {base}")
