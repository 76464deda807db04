# Stage width tests

import glob
from pathlib import Path

import pytest

from grazespan.arcs import Arc
from grazespan.fit import FitError, arc_width, stage_width
from grazespan.kit import Kit, expand, root, subckt_text
from grazespan.sweep import Cell

CASES = Path(__file__).parent / "cases"
MAGIC_RAILS = (("VPWR", "VPB"), ("VGND", "VNB"))
IHP_RAILS = (("VDD",), ("VSS",))


def width(case, output, edge, related, sense, state, rails=MAGIC_RAILS):
    text = (CASES / case).read_text()
    found = stage_width(text, output, edge, related, sense, state, *rails)
    print(f"{case}: {related}-{output} {edge} with {state}: {found:.4f} um")
    return found


# nand3_stage.spice, Y = !(A & B & C)
NAND3 = [
    # rise from A: only the A PMOS switches, B and C PMOS are off, 1 um
    ("A", {"B": True, "C": True}, "rise", 1.0),
    # fall from A: three 2 um NMOS in series, 1/(1/2 + 1/2 + 1/2) = 0.667 um
    ("A", {"B": True, "C": True}, "fall", 2 / 3),
    # rise from C: 1 um
    ("C", {"A": True, "B": True}, "rise", 1.0),
    # fall from C: the same stack, 0.667 um
    ("C", {"A": True, "B": True}, "fall", 2 / 3),
]


@pytest.mark.parametrize("related, state, edge, expected", NAND3)
def test_nand3(related, state, edge, expected):
    found = width("nand3_stage.spice", "Y", edge, related, "negative_unate", state)
    assert found == pytest.approx(expected, rel=1e-9)


# a21oi_stage.spice, Y = !((A1 & A2) | B1)
# PMOS: A1 3 um (ng=2) parallel A2 1.5 um, in series with B1 1 um x m=2 = 2 um
# NMOS: A1 2 um in series with A2 4 um (ng=2), parallel B1 0.5 um x m=2 = 1 um
A21OI = [
    # rise from A1, A2=1 B1=0: A1 3 um in series with B1 2 um, 1/(1/3 + 1/2) = 1.2 um
    ("A1", {"A2": True, "B1": False}, "rise", 1.2),
    # rise from A2, A1=1 B1=0: 1/(1/1.5 + 1/2) = 0.857 um
    ("A2", {"A1": True, "B1": False}, "rise", 1 / (1 / 1.5 + 1 / 2)),
    # rise from B1, A1=0 A2=0: (3 + 1.5) in series with 2, 1/(1/4.5 + 1/2) = 1.385 um
    ("B1", {"A1": False, "A2": False}, "rise", 1 / (1 / 4.5 + 1 / 2)),
    # rise from B1, A1=0 A2=1: A2 is off, 1/(1/3 + 1/2) = 1.2 um
    ("B1", {"A1": False, "A2": True}, "rise", 1.2),
    # rise from B1, A1=1 A2=0: A1 is off, 0.857 um
    ("B1", {"A1": True, "A2": False}, "rise", 1 / (1 / 1.5 + 1 / 2)),
    # fall from A1, A2=1 B1=0: 1/(1/2 + 1/4) = 1.333 um, the B1 NMOS on Y is off and not counted
    ("A1", {"A2": True, "B1": False}, "fall", 4 / 3),
    # fall from A2: the same stack, 1.333 um
    ("A2", {"A1": True, "B1": False}, "fall", 4 / 3),
    # fall from B1, A1=0 A2=1: B1 alone, 1 um
    ("B1", {"A1": False, "A2": True}, "fall", 1.0),
    # fall from B1, A1=1 A2=0: the A2 NMOS is off, so the on A1 NMOS leads nowhere, 1 um
    ("B1", {"A1": True, "A2": False}, "fall", 1.0),
]


@pytest.mark.parametrize("related, state, edge, expected", A21OI)
def test_a21oi(related, state, edge, expected):
    found = width("a21oi_stage.spice", "Y", edge, related, "negative_unate", state, IHP_RAILS)
    assert found == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("reverse", [False, True], ids=["1.385-1.2-0.857", "0.857-1.2-1.385"])
def test_arc_takes_weakest_state(reverse):
    # B1 rise: 1.385, 1.2 and 0.857 um by state, so the arc gives 0.857 um in either order
    states = [{"A1": False, "A2": False}, {"A1": False, "A2": True}, {"A1": True, "A2": False}]
    arc = Arc("B1", "Y", "negative_unate", states[::-1] if reverse else states)
    found = arc_width((CASES / "a21oi_stage.spice").read_text(), arc, "rise", *IHP_RAILS)
    print(f"a21oi_stage.spice: B1-Y rise over {arc.states}: {found:.4f} um")
    assert found == pytest.approx(1 / (1 / 1.5 + 1 / 2), rel=1e-9)


@pytest.mark.parametrize("edge, expected", [("rise", 3.0), ("fall", 2.0)])
def test_buffer_output_stage(edge, expected):
    # the output stage alone: PMOS 3 um, NMOS 1 um + 1 um; the 0.5/0.42 um first stage does not count
    found = width("buffer_stage.spice", "X", edge, "A", "positive_unate", {})
    assert found == pytest.approx(expected, rel=1e-9)


def test_no_pullup_fails():
    # nand3 without the A PMOS: Y has no path up when A falls with B=C=1
    with pytest.raises(FitError, match="Y has no conducting pull-up path to VPWR/VPB with B=1 C=1 A=0"):
        width("nand3_no_pullup.spice", "Y", "rise", "A", "negative_unate", {"B": True, "C": True})


def test_no_pullup_fall_fails():
    # the fall from A starts from A=0, where Y floats for want of the A PMOS
    with pytest.raises(FitError, match="Y is not high before A switches with B=1 C=1 A=1"):
        width("nand3_no_pullup.spice", "Y", "fall", "A", "negative_unate", {"B": True, "C": True})


def test_state_that_does_not_sensitise_fails():
    # A1=A2=1 holds Y low whatever B1 does
    with pytest.raises(FitError, match="does not sensitise"):
        width("a21oi_stage.spice", "Y", "rise", "B1", "negative_unate", {"A1": True, "A2": True}, IHP_RAILS)


def test_missing_side_pin_fails():
    with pytest.raises(FitError, match="gates without a level with B=1 A=0: c"):
        width("nand3_stage.spice", "Y", "rise", "A", "negative_unate", {"B": True})


def test_missing_output_fails():
    with pytest.raises(FitError, match="no device has a channel on output Z"):
        width("nand3_stage.spice", "Z", "rise", "A", "negative_unate", {"B": True, "C": True})


@pytest.mark.parametrize("case, message", [
    ("nand3_garbled_nodes.spice", "has 4 words for drain, gate, source, bulk and model: 'X4 net_a B VNB"),
    ("nand3_garbled_width.spice", "netlist device unreadable"),
    ("nand3_zero_m.spice", "m that is not a positive number: 'X0 Y A"),
])
def test_garbled_device_fails(case, message):
    with pytest.raises(FitError, match=message):
        width(case, "Y", "fall", "A", "negative_unate", {"B": True, "C": True})


# installed cells, widths by related pin as (rise, fall) in um, worked from the netlists
INSTALLED = {
    "sky130_fd_sc_hd__inv_1": {"A": (1.0, 0.65)},
    "sky130_fd_sc_hd__clkbuf_4": {"A": (4 * 1.0, 4 * 0.42)},
    # series 0.65 um NMOS pair
    "sky130_fd_sc_hd__nand2_1": {"A": (1.0, 0.325), "B": (1.0, 0.325)},
    # output inverter X10 and X11 behind the a_76_199 stage
    "sky130_fd_sc_hd__mux2_1": {"A0": (1.0, 0.65), "A1": (1.0, 0.65), "S": (1.0, 0.65)},
    # two A1/A2 fingers of 1 um each in series with two B1 fingers, two 0.65 um A1-A2 stacks;
    # B1 rise is 1.333 um with A1=A2=0 and 1 um with one of them high, so the arc takes 1 um
    "sky130_fd_sc_hd__a21oi_2": {"A1": (1.0, 0.65), "A2": (1.0, 0.65), "B1": (1.0, 1.3)},
    "sg13g2_inv_4": {"A": (4.48, 2.96)},
    "sg13g2_buf_8": {"A": (8.96, 5.92)},
    "sg13g2_nand2_1": {"A": (1.12, 0.37), "B": (1.12, 0.37)},
    "sg13g2_nand3_1": {"A": (1.12, 0.74 / 3), "B": (1.12, 0.74 / 3), "C": (1.12, 0.74 / 3)},
}
LIBRARIES = sorted(glob.glob(str(root() / "lib" / "*" / "*" / "*.lib")))


def test_lib_holds_cells():
    print(f"{len(LIBRARIES)} libraries under {root() / 'lib'}")
    assert LIBRARIES


def cell_text(kit, cell):
    if kit.config["netlist"] == "extract":
        path = root() / kit.config["extracted"].format(cell=cell)
        assert path.exists(), f"{path} is missing"
        return path.read_text()
    return subckt_text(expand(kit.config["netlist"]), cell)


@pytest.mark.parametrize("library", LIBRARIES, ids=[str(Path(path).relative_to(root() / "lib"))
                                                     for path in LIBRARIES])
def test_installed_cell(library):
    kit_name, corner, cell_name = Path(library).parts[-3], Path(library).parts[-2], Path(library).stem
    assert cell_name in INSTALLED, f"{cell_name} has no worked width"
    kit = Kit(kit_name)
    text = cell_text(kit, cell_name)
    for arc in Cell(kit, corner, cell_name).arcs:
        for position, edge in enumerate(("rise", "fall")):
            found = arc_width(text, arc, edge, kit.config["power_pins"], kit.config["ground_pins"])
            print(f"{kit_name} {corner} {cell_name} {arc.related}-{arc.output} {arc.sense} {edge}: {found:.4f} um")
            assert found == pytest.approx(INSTALLED[cell_name][arc.related][position], rel=1e-9)
