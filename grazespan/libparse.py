# Liberty reader

import re


class LibertyError(ValueError):
    pass


class Group:
    def __init__(self, kind, args):
        self.kind = kind
        self.args = args
        self.attrs = {}
        self.complex = {}
        self.groups = []
        self.offset = 0
        # every attribute in written order, a repeated one included, as (name, value or arguments,
        # offset of the name, offsets of the values) into the parsed text
        self.entries = []

    def find(self, kind, name=None):
        for group in self.groups:
            if group.kind == kind and (name is None or (group.args and group.args[0] == name)):
                return group
        return None

    def all(self, kind):
        return [group for group in self.groups if group.kind == kind]


_TOKEN = re.compile(r'''
    (?P<space>\s+|\\\n)
  | (?P<comment>/\*.*?\*/|//[^\n]*)
  | (?P<string>"(?:[^"\\]|\\.|\\\n)*")
  | (?P<punct>[(){}:;,])
  | (?P<word>[^\s(){}:;,"]+)
''', re.S | re.X)


def _where(text, offset, source, line):
    """The "SOURCE, line N" of an offset into text whose first line is line `line` of source."""
    number = line + text.count("\n", 0, offset)
    return f"{source}, line {number}" if source is not None else f"line {number}"


def _tokens(text, source=None, line=1):
    """Yield (kind, value, offset) of each token of the text."""
    position = 0
    while position < len(text):
        match = _TOKEN.match(text, position)
        if not match:
            raise LibertyError(f"{_where(text, position, source, line)}: unreadable Liberty text at offset "
                               f"{position}: {text[position:position + 40]!r}")
        start, position = position, match.end()
        kind = match.lastgroup
        if kind in ("space", "comment"):
            continue
        value = match.group(kind)
        if kind == "string":
            value = value[1:-1].replace("\\\n", "")
        yield kind, value, start


def parse(text, source=None, line=1):
    """Parse Liberty text into a tree of groups; the root holds the top groups.

    Errors start with "SOURCE, line N: ", N counted from `line`, the line of source where the text starts.
    """
    tokens = list(_tokens(text, source, line))
    root = Group("root", [])
    stack = [root]
    starts = [0]
    index = 0

    def fail(message, at=None):
        """Raise a LibertyError at token `at` (the current one by default; past the last, the end of text)."""
        at = index if at is None else at
        offset = tokens[at][2] if at < len(tokens) else len(text)
        raise LibertyError(f"{_where(text, offset, source, line)}: {message}")

    def expect(punct):
        nonlocal index
        if index >= len(tokens) or tokens[index][1] != punct or tokens[index][0] != "punct":
            found = tokens[index][1] if index < len(tokens) else "end of text"
            fail(f"expected {punct!r}, found {found!r}")
        index += 1

    while index < len(tokens):
        kind, value, _ = tokens[index]
        if kind == "punct" and value == "}":
            if len(stack) == 1:
                fail("unbalanced '}'")
            stack.pop()
            starts.pop()
            index += 1
            if index < len(tokens) and tokens[index][1] == ";":
                index += 1
            continue
        if kind not in ("word", "string"):
            fail(f"unexpected {value!r}")
        name = value
        index += 1
        if index >= len(tokens):
            fail(f"{name}: text ends early", index - 1)
        punct = tokens[index][1]

        # simple attribute
        if punct == ":":
            index += 1
            if index >= len(tokens) or tokens[index][0] not in ("word", "string"):
                fail(f"{name}: attribute has no value")
            stack[-1].attrs[name] = tokens[index][1]
            stack[-1].entries.append((name, tokens[index][1], tokens[index - 2][2], [tokens[index][2]]))
            index += 1
            if index < len(tokens) and tokens[index][1] == ";":
                index += 1
            continue

        # group or complex attribute
        if punct == "(":
            start = index - 1
            index += 1
            args, places = [], []
            while index < len(tokens) and tokens[index][1] != ")":
                if tokens[index][1] != ",":
                    args.append(tokens[index][1])
                    places.append(tokens[index][2])
                index += 1
            expect(")")
            if index < len(tokens) and tokens[index][1] == "{":
                index += 1
                group = Group(name, args)
                group.offset = tokens[start][2]
                stack[-1].groups.append(group)
                stack.append(group)
                starts.append(start)
            else:
                if index < len(tokens) and tokens[index][1] == ";":
                    index += 1
                stack[-1].complex.setdefault(name, []).append(args)
                stack[-1].entries.append((name, args, tokens[start][2], places))
            continue
        fail(f"{name}: expected ':' or '(' after it, found {punct!r}")

    if len(stack) != 1:
        fail(f"group {stack[-1].kind} is not closed", starts[-1])
    return root


def numbers(text):
    """Split a Liberty number list such as "0.1, 0.2" into floats."""
    values = []
    for item in re.split(r"[,\s]+", text.strip()):
        if not item:
            continue
        try:
            values.append(float(item))
        except ValueError:
            raise LibertyError(f"not a number in a Liberty list: {item!r}") from None
    return values


def braces(text, source=None):
    """Yield each brace outside strings and comments, with its line number."""
    line, counted = 1, 0
    for kind, value, offset in _tokens(text, source):
        if kind == "punct" and value in "{}":
            line += text.count("\n", counted, offset)
            counted = offset
            yield value, line


# numbers and tables

NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")

# simple attributes whose Liberty value is a float or an integer
NUMERIC = frozenset({
    "nom_process", "nom_temperature", "nom_voltage", "slew_derate_from_library",
    "input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
    "default_cell_leakage_power", "default_fanout_load", "default_inout_pin_cap", "default_input_pin_cap",
    "default_output_pin_cap", "default_leakage_power_density", "default_max_capacitance", "default_max_fanout",
    "default_max_transition", "default_wire_load_area", "default_wire_load_capacitance",
    "default_wire_load_resistance",
    "process", "temperature", "voltage",
    "area", "cell_leakage_power", "capacitance", "rise_capacitance", "fall_capacitance",
    "max_capacitance", "min_capacitance", "max_transition", "min_transition", "max_fanout", "min_fanout",
    "fanout_load", "intrinsic_rise", "intrinsic_fall", "rise_resistance", "fall_resistance",
})
# complex attributes with a number at these argument positions
NUMERIC_ARGUMENTS = {"capacitive_load_unit": (0,), "voltage_map": (1,)}
INDEX = re.compile(r"index_([1-3])")


def number_list(text):
    """The numbers of a Liberty list such as "0.1, 0.2", or None if any item is not a number."""
    items = [item for item in re.split(r"[,\s]+", text.strip()) if item]
    if not all(NUMBER.fullmatch(item) for item in items):
        return None
    return [float(item) for item in items]


def check_values(tree, text, source=None, line=1):
    """Hold every number and table of a parsed text to its Liberty form; raises LibertyError naming the line.

    The attributes in NUMERIC and the number arguments of NUMERIC_ARGUMENTS must be numbers. Every
    index_N must be one list of increasing numbers, and the values of a table must match its indexes
    (taken from its template where the table gives none): one row of len(index_1) numbers for a 1-D
    table, len(index_1) rows of len(index_2) for a 2-D table, len(index_1) x len(index_2) rows of
    len(index_3) for a 3-D table, and one number for a scalar table.
    """
    def fail(offset, message):
        raise LibertyError(f"{_where(text, offset, source, line)}: {message}")

    def indexes(group):
        found = {}
        for name, value, offset, places in group.entries:
            match = INDEX.fullmatch(name)
            if match is None or not isinstance(value, list):
                continue
            if int(match.group(1)) in found:
                fail(offset, f"{group.kind} gives {name} twice")
            values = number_list(value[0]) if len(value) == 1 else None
            if not values:
                fail(offset, f"{name} {value!r} is not one list of numbers")
            if any(later <= earlier for earlier, later in zip(values, values[1:])):
                fail(offset, f"{name} {value[0]!r} does not increase")
            found[int(match.group(1))] = values
        return found

    def check_table(group, templates):
        entries = [entry for entry in group.entries if entry[0] == "values"]
        if len(entries) != 1:
            fail(entries[1][2], f"{group.kind} gives values twice")
        _, rows, offset, places = entries[0]
        template = group.args[0] if group.args else None
        own = indexes(group)
        if template == "scalar":
            shape = []
        else:
            if template not in templates:
                fail(group.offset, f"{group.kind} names template {template!r}, which is not defined above it")
            variables, defaults = templates[template]
            shape = []
            for dimension in range(1, variables + 1):
                points = own.get(dimension, defaults.get(dimension))
                if points is None:
                    fail(group.offset, f"{group.kind} has no index_{dimension}, nor has its template {template}")
                shape.append(len(points))

        # count the rows and the numbers in each row
        expected_rows = 1
        for size in shape[:-1]:
            expected_rows *= size
        width = shape[-1] if shape else 1
        if len(rows) != expected_rows:
            fail(offset, f"{group.kind} values has {len(rows)} rows, its indexes need {expected_rows}")
        for row, place in zip(rows, places):
            values = number_list(row)
            if values is None:
                fail(place, f"{group.kind} values row {row!r} is not a list of numbers")
            if len(values) != width:
                fail(place, f"{group.kind} values row has {len(values)} numbers, its indexes need {width}")

    def walk(group, templates):
        templates = dict(templates)
        for child in group.groups:
            if child.kind.endswith("_template") and child.args:
                variables = sum(1 for name, value, _, _ in child.entries
                                if re.fullmatch(r"variable_[1-3]", name) and isinstance(value, str))
                templates[child.args[0]] = (variables, indexes(child))
        for name, value, offset, places in group.entries:
            if isinstance(value, str) and name in NUMERIC and not NUMBER.fullmatch(value):
                fail(places[0], f"{name} {value!r} is not a number")
            for position in NUMERIC_ARGUMENTS.get(name, ()) if isinstance(value, list) else ():
                if position >= len(value) or not NUMBER.fullmatch(value[position]):
                    fail(offset, f"{name} {tuple(value)} has no number at argument {position + 1}")
        if "values" in group.complex:
            check_table(group, templates)
        else:
            indexes(group)
        for child in group.groups:
            walk(child, templates)

    walk(tree, {})


def header_text(path):
    """Return the library text before its first cell group."""
    with open(path, encoding="utf-8", errors="replace") as handle:
        chunks = []
        for line in handle:
            if re.match(r"\s*cell\s*\(", line):
                break
            chunks.append(line)
    return "".join(chunks) + "\n}\n"


def cell_span(path, cell):
    """Return the text of one cell group, found by brace matching, and the line of the file where it starts."""
    with open(path, encoding="utf-8", errors="replace") as handle:
        text = handle.read()
    match = re.search(r'cell\s*\(\s*"?%s"?\s*\)\s*\{' % re.escape(cell), text)
    if not match:
        raise LibertyError(f"cell {cell} is not in {path}")
    line = 1 + text.count("\n", 0, match.start())
    depth = 0
    for position in range(match.end() - 1, len(text)):
        char = text[position]
        if char == "{":
            depth += 1
        elif char == "}":
            depth -= 1
            if depth == 0:
                return text[match.start():position + 1], line
    raise LibertyError(f"{path}, line {line}: cell {cell} is not closed")


def cell_text(path, cell):
    """Return the text of one cell group, found by brace matching."""
    return cell_span(path, cell)[0]


def read_library(path):
    """Parse a whole (small) Liberty file and return its library group."""
    with open(path, "rb") as handle:
        data = handle.read()
    try:
        text = data.decode("utf-8")
    except UnicodeDecodeError as error:
        line = 1 + data.count(b"\n", 0, error.start)
        raise LibertyError(f"{path}, line {line}: not UTF-8: {error.reason}") from None

    # normalise line ends as text mode would
    text = text.replace("\r\n", "\n").replace("\r", "\n")
    root = parse(text, source=path)
    library = root.find("library")
    if library is None:
        raise LibertyError(f"{path} has no library group")
    return library
