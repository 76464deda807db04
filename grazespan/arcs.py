# Arcs from Liberty functions

import itertools
import re
from dataclasses import dataclass, field


class FunctionError(ValueError):
    pass


_TOKEN = re.compile(r"\s*(?:(?P<name>[A-Za-z_][A-Za-z0-9_\[\]]*)|(?P<const>[01])|(?P<op>[!'&*|+^()]))")


def parse_function(text):
    """Parse a Liberty function into a nested tuple tree."""
    tokens = []
    position = 0
    text = text.strip()
    while position < len(text):
        match = _TOKEN.match(text, position)
        if not match or match.end() == position:
            raise FunctionError(f"unreadable function {text!r} at {text[position:]!r}")
        position = match.end()
        kind = match.lastgroup
        tokens.append((kind, match.group(kind)))
        if position < len(text) and text[position:].strip() == "":
            break
    if not tokens:
        raise FunctionError("empty function")
    index = 0

    def peek():
        return tokens[index] if index < len(tokens) else (None, None)

    def take():
        nonlocal index
        if index >= len(tokens):
            raise FunctionError(f"function {text!r} ends early")
        index += 1
        return tokens[index - 1]

    # Liberty precedence: ' and ! bind tightest, then ^, then & (or space), then |
    def parse_or():
        node = parse_and()
        while peek()[1] in ("|", "+"):
            take()
            node = ("or", node, parse_and())
        return node

    def parse_and():
        node = parse_xor()
        while True:
            kind, value = peek()
            if value in ("&", "*"):
                take()
                node = ("and", node, parse_xor())
            elif kind in ("name", "const") or value in ("(", "!"):
                node = ("and", node, parse_xor())
            else:
                return node

    def parse_xor():
        node = parse_unary()
        while peek()[1] == "^":
            take()
            node = ("xor", node, parse_unary())
        return node

    def parse_unary():
        kind, value = peek()
        if value == "!":
            take()
            node = ("not", parse_unary())
        elif value == "(":
            take()
            node = parse_or()
            if take()[1] != ")":
                raise FunctionError(f"unbalanced parentheses in {text!r}")
        elif kind == "name":
            take()
            node = ("pin", value)
        elif kind == "const":
            take()
            node = ("const", value == "1")
        else:
            raise FunctionError(f"unexpected {value!r} in {text!r}")
        while peek()[1] == "'":
            take()
            node = ("not", node)
        return node

    tree = parse_or()
    if index != len(tokens):
        raise FunctionError(f"unexpected {tokens[index][1]!r} in {text!r}")
    return tree


def evaluate(tree, values):
    kind = tree[0]
    if kind == "pin":
        if tree[1] not in values:
            raise FunctionError(f"pin {tree[1]} has no value")
        return values[tree[1]]
    if kind == "const":
        return tree[1]
    if kind == "not":
        return not evaluate(tree[1], values)
    left, right = evaluate(tree[1], values), evaluate(tree[2], values)
    if kind == "and":
        return left and right
    if kind == "or":
        return left or right
    return left != right


def pins_of(tree):
    if tree[0] == "pin":
        return {tree[1]}
    if tree[0] == "const":
        return set()
    return set().union(*(pins_of(child) for child in tree[1:]))


@dataclass
class Arc:
    related: str
    output: str
    sense: str
    states: list = field(default_factory=list)

    @property
    def when(self):
        """The Liberty condition that allows exactly this arc's side states, or None."""
        states = reduce_states(self.states)
        if not states or not states[0]:
            return None
        terms = ["&".join(pin if value else f"!{pin}" for pin, value in sorted(state.items())) for state in states]
        return terms[0] if len(terms) == 1 else " | ".join(f"({term})" for term in terms)


def reduce_states(states):
    """Drop each side pin that the states allow at both levels alike (A0 of mux2 S=0 gives !S)."""
    states = [dict(state) for state in states]
    for pin in sorted({pin for state in states for pin in state}):
        keys = {tuple(sorted(state.items())) for state in states}
        flipped = {tuple(sorted({**state, pin: not state[pin]}.items())) for state in states}
        if keys == flipped:
            reduced = []
            for state in states:
                rest = {name: value for name, value in state.items() if name != pin}
                if rest not in reduced:
                    reduced.append(rest)
            states = reduced
    return states


def derive(function_text, output, inputs):
    """Derive the timing arcs of one output from its function and the cell's input pins."""
    tree = parse_function(function_text)
    unknown = pins_of(tree) - set(inputs)
    if unknown:
        raise FunctionError(f"function {function_text!r} names pins the cell lacks: {sorted(unknown)}")
    arcs = []
    for pin in inputs:
        others = [name for name in inputs if name != pin and name in pins_of(tree)]
        if pin not in pins_of(tree):
            continue
        positive, negative = [], []
        for bits in itertools.product((False, True), repeat=len(others)):
            state = dict(zip(others, bits))
            low = evaluate(tree, {**state, pin: False})
            high = evaluate(tree, {**state, pin: True})
            if low == high:
                continue
            (positive if high else negative).append(state)
        if positive and negative:
            arcs.append(Arc(pin, output, "positive_unate", positive))
            arcs.append(Arc(pin, output, "negative_unate", negative))
        elif positive:
            arcs.append(Arc(pin, output, "positive_unate", positive))
        elif negative:
            arcs.append(Arc(pin, output, "negative_unate", negative))
    return arcs


def output_edge(sense, input_edge):
    if sense == "positive_unate":
        return input_edge
    return "fall" if input_edge == "rise" else "rise"


def input_edge(sense, out_edge):
    return output_edge(sense, out_edge)
