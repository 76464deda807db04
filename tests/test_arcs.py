# Arc derivation tests

import pytest

from grazespan import arcs as arclib
from grazespan.kit import Kit
from grazespan.sweep import Cell, Grid

# (related, sense, number of side states, when) of every arc, from the kits' own functions
EXPECTED = {
    ("sky130", "sky130_fd_sc_hd__a21oi_2"): [
        ("A1", "negative_unate", 1, "A2&!B1"),
        ("A2", "negative_unate", 1, "A1&!B1"),
        ("B1", "negative_unate", 3, "(!A1&!A2) | (!A1&A2) | (A1&!A2)")],
    ("sky130", "sky130_fd_sc_hd__mux2_1"): [
        ("A0", "positive_unate", 2, "!S"),
        ("A1", "positive_unate", 2, "S"),
        ("S", "positive_unate", 1, "!A0&A1"),
        ("S", "negative_unate", 1, "A0&!A1")],
    ("sky130", "sky130_fd_sc_hd__nand2_1"): [
        ("A", "negative_unate", 1, "B"), ("B", "negative_unate", 1, "A")],
    ("sky130", "sky130_fd_sc_hd__clkbuf_4"): [("A", "positive_unate", 1, None)],
    ("sky130", "sky130_fd_sc_hd__inv_1"): [("A", "negative_unate", 1, None)],
    ("sg13g2", "sg13g2_buf_8"): [("A", "positive_unate", 1, None)],
    ("sg13g2", "sg13g2_inv_4"): [("A", "negative_unate", 1, None)],
    ("sg13g2", "sg13g2_nand3_1"): [
        ("A", "negative_unate", 1, "B&C"), ("B", "negative_unate", 1, "A&C"), ("C", "negative_unate", 1, "A&B")],
    ("sg13g2", "sg13g2_nand2_1"): [
        ("A", "negative_unate", 1, "B"), ("B", "negative_unate", 1, "A")],
}
TYPICAL = {"sky130": "tt_025C_1v80", "sg13g2": "typ_1p20V_25C"}


@pytest.mark.parametrize("kit,cell", sorted(EXPECTED))
def test_arcs_of_each_cell(kit, cell):
    print(f"arcs: {cell} from the function in the kit's Liberty")
    found = [(arc.related, arc.sense, len(arc.states), arc.when) for arc in Cell(Kit(kit), TYPICAL[kit], cell).arcs]
    assert found == EXPECTED[(kit, cell)]


def test_every_locked_cell_is_expected():
    for kit in TYPICAL:
        assert {cell for name, cell in EXPECTED if name == kit} == set(Kit(kit).cells)


def test_a21oi_b1_states_each_sensitise():
    arc = arclib.derive("(!A1&!B1) | (!A2&!B1)", "Y", ["A1", "A2", "B1"])[2]
    tree = arclib.parse_function("(!A1&!B1) | (!A2&!B1)")
    for state in arc.states:
        assert arclib.evaluate(tree, {**state, "B1": False}) != arclib.evaluate(tree, {**state, "B1": True})
    assert {"A1": True, "A2": True} not in arc.states


def test_mux_select_split_when_conditions_exclude_each_other():
    arcs = [arc for arc in arclib.derive("(A0&!S) | (A1&S)", "X", ["A0", "A1", "S"]) if arc.related == "S"]
    assert [arc.sense for arc in arcs] == ["positive_unate", "negative_unate"]
    assert arcs[0].states == [{"A0": False, "A1": True}] and arcs[1].states == [{"A0": True, "A1": False}]


@pytest.mark.parametrize("text", ["(A&B", "A&&B", "A B )", "A & # B", "", "A'' &", "!(A*B"])
def test_garbled_function_fails(text):
    with pytest.raises(arclib.FunctionError):
        arclib.derive(text, "Y", ["A", "B"])


def test_function_naming_a_missing_pin_fails():
    with pytest.raises(arclib.FunctionError, match="lacks"):
        arclib.derive("A&C", "Y", ["A", "B"])


def test_reduce_states_keeps_partial_sets():
    assert arclib.reduce_states([{"A1": False, "S": False}, {"A1": True, "S": False}]) == [{"S": False}]
    partial = [{"A1": False, "A2": False}, {"A1": False, "A2": True}, {"A1": True, "A2": False}]
    assert arclib.reduce_states(partial) == partial


class Stub:
    def __init__(self, arcs):
        self.arcs = arcs
        self.name = "stub"


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_slowest_state_where_two_states_cross(order):
    print(f"arcs: two side states that cross between the loads, states in order {order}")
    states = [{"A1": False}, {"A1": True}]
    states = [states[index] for index in order]
    arc = arclib.Arc("B1", "Y", "negative_unate", states)
    grid = Grid(Stub([arc]), None, None, None)
    slews, loads = [10e-12, 20e-12], [1e-15, 10e-15]

    # A1=0 is slower at the small load, A1=1 at the large one; A1=1 always has the larger slew
    delays = {False: {1e-15: 12e-12, 10e-15: 30e-12}, True: {1e-15: 10e-12, 10e-15: 34e-12}}
    for state_index, state in enumerate(states):
        for slew in slews:
            for load in loads:
                delay = delays[state["A1"]][load] + slew / 10
                grid.values[(0, state_index, "rise", slew, load)] = (delay, 3 * delay if state["A1"] else 2 * delay)
    table, transitions, chosen = grid.table(0, "fall", slews, loads)
    picked = [[states[index]["A1"] for index in row] for row in chosen]
    assert picked == [[False, True], [False, True]]
    assert table[0] == pytest.approx([13e-12, 35e-12], rel=1e-6, abs=0)
    assert transitions[1] == pytest.approx([3 * 12e-12, 3 * 36e-12], rel=1e-6, abs=0)
