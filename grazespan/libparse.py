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
            index += 1
            if index < len(tokens) and tokens[index][1] == ";":
                index += 1
            continue

        # group or complex attribute
        if punct == "(":
            start = index - 1
            index += 1
            args = []
            while index < len(tokens) and tokens[index][1] != ")":
                if tokens[index][1] != ",":
                    args.append(tokens[index][1])
                index += 1
            expect(")")
            if index < len(tokens) and tokens[index][1] == "{":
                index += 1
                group = Group(name, args)
                stack[-1].groups.append(group)
                stack.append(group)
                starts.append(start)
            else:
                if index < len(tokens) and tokens[index][1] == ";":
                    index += 1
                stack[-1].complex.setdefault(name, []).append(args)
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
