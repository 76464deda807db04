# Titles, comments and report words

import ast
import io
import re
import tokenize
from pathlib import Path

import pytest

PROJECT = Path(__file__).resolve().parents[1]
SOURCES = ["grazespan/**/*.py", "tests/*.py", "tests/cases/*.py", "tests/cases/*.sh", "tests/faults/*", "sta/*.tcl",
           "magic/*.tcl", "Makefile"]
DECKS = ["decks/*.sp"]
TITLE_WORDS = 8
# comments that send the reader to another document instead of saying what they mean
ELSEWHERE = re.compile(r"\b(architecture|the (plan|brief|issue|spec|specification)|design review|see the)\b", re.I)
# the reader in the third person, where reports say "you"
THIRD_PERSON = re.compile(r"\b(the reader|the user|users|one can|we|our|us)\b", re.I)
REPORTS = ["grazespan/report.py", "grazespan/inversion_report.py", "grazespan/bench.py", "grazespan/playback.py"]


def files(patterns):
    return sorted({path for pattern in patterns for path in PROJECT.glob(pattern)
                   if path.is_file() and "__pycache__" not in path.parts})


def opening(text):
    """The title line and the line after it, past a shebang."""
    lines = text.splitlines()
    if lines and lines[0].startswith("#!"):
        lines = lines[1:]
    return (lines + ["", ""])[:2]


def title_problem(text, comment="#"):
    """Why a file does not open with a title of a few words alone, or None; a patch's title is plain text."""
    title, following = opening(text)
    words = title[len(comment):].split() if title.startswith(comment) else []
    if not words:
        return f"opens with {title!r}, not a title"
    if len(words) > TITLE_WORDS:
        return f"opens with a title of {len(words)} words: {title!r}"
    if following.strip() and (not comment or following.lstrip().startswith(comment)):
        return f"continues its title with {following!r}"
    return None


def comments(path):
    """Every comment and docstring of a source file."""
    text = path.read_text()
    if path.suffix != ".py":
        return [line.strip() for line in text.splitlines() if line.lstrip().startswith("#")]
    found = [token.string for token in tokenize.generate_tokens(io.StringIO(text).readline)
             if token.type == tokenize.COMMENT]
    for node in ast.walk(ast.parse(text)):
        if isinstance(node, (ast.Module, ast.FunctionDef, ast.ClassDef)) and ast.get_docstring(node):
            found.append(ast.get_docstring(node))
    return found


def report_words(path):
    """The text of every string in a report generator, f-strings included."""
    return [node.value for node in ast.walk(ast.parse(path.read_text()))
            if isinstance(node, ast.Constant) and isinstance(node.value, str)]


@pytest.mark.parametrize("path", files(SOURCES), ids=lambda path: str(path.relative_to(PROJECT)))
def test_source_opens_with_its_title_only(path):
    problem = title_problem(path.read_text(), "" if path.suffix == ".patch" else "#")
    assert problem is None, f"{path.relative_to(PROJECT)} {problem}"


@pytest.mark.parametrize("path", files(DECKS), ids=lambda path: str(path.relative_to(PROJECT)))
def test_deck_opens_with_its_title(path):
    title = path.read_text().splitlines()[0]
    assert title.startswith("* ") and len(title.split()) > 1, f"{path.relative_to(PROJECT)} opens with {title!r}"


@pytest.mark.parametrize("text, problem", [
    ("# Kit stamps\n\nimport os\n", None),
    ("#!/bin/sh\n# Stand-in yosys\n\necho\n", None),
    ("# Kit stamps\n# which hash every file read\n", "continues its title"),
    ("import os\n", "not a title"),
    ("# Stand-in ngspice for Make tests that stops on a deck whose title holds a word\n", "words"),
])
def test_title_rule(text, problem):
    found = title_problem(text)
    assert (found is None) if problem is None else (problem in found)


@pytest.mark.parametrize("text, problem", [
    ("Deliberate test bug: deck temperature in kelvin\n\nFor signoff's fault run.\n--- a/x\n", None),
    ("Deliberate test bug: the renderer writes kelvin\nwhere ngspice expects celsius.\n", "continues its title"),
])
def test_patch_title_rule(text, problem):
    found = title_problem(text, "")
    assert (found is None) if problem is None else (problem in found)


def test_no_comment_sends_the_reader_elsewhere():
    found = [f"{path.relative_to(PROJECT)}: {text!r}" for path in files(SOURCES + DECKS) if path.suffix != ".patch"
             for text in comments(path) if ELSEWHERE.search(text)]
    print("\n".join(found))
    assert found == []


@pytest.mark.parametrize("text, sends", [("# budgets of the design (architecture, section Budgets)", True),
                                         ("# lowest supply of the grid, from the specification", True),
                                         ("# temperature coefficients from the kit's process specification", False),
                                         ("# read the flag that the kit file gives", False)])
def test_elsewhere_rule(text, sends):
    assert bool(ELSEWHERE.search(text)) is sends


@pytest.mark.parametrize("name", REPORTS)
def test_reports_address_the_reader_as_you(name):
    found = [text for text in report_words(PROJECT / name) if THIRD_PERSON.search(text)]
    assert found == []


def test_wire_report_tells_you_how_to_write_your_own_net():
    words = " ".join(report_words(PROJECT / "grazespan" / "report.py"))
    assert "You can write both forms of a straight net of your own" in words
