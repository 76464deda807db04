# Pending list tests

import pytest

from grazespan.checks import install
from grazespan.checks.pending import BLOCK_END, BLOCK_START, PendingError, check_file, parse, validate
from grazespan.kit import Kit, kit_names, root

GOOD = """\
# not built yet
sky130:liberty:sky130_fd_sc_hd__a21oi_2/tt_025C_1v80/present  not characterised yet
sky130:liberty:ss_100C_1v60/present  kit median 15.8% against 10%
sg13g2:liberty:*/typ_1p08V_m55C/present  mission corner not characterised yet
graze:part:playback  not built yet
"""


def every_kit():
    return [Kit(name) for name in kit_names()]


def with_pending(project, text):
    (project / "signoff" / "pending").write_text(text)
    return project / "signoff" / "pending"


def test_good_rows_pass():
    rows = validate(parse(GOOD), every_kit())
    assert [row.line for row in rows] == [2, 3, 4, 5]


def test_committed_pending_passes():
    print("reading the committed signoff/pending")
    check_file(root() / "signoff" / "pending", every_kit())


@pytest.mark.parametrize("key, word", [
    ("sky130:liberty:sky130_fd_sc_hd__inv_1/ff_n40C_1v96/present", "ff_n40C_1v96"),
    ("sky130:liberty:sky130_fd_sc_hd__inv_2/ff_n40C_1v95/present", "sky130_fd_sc_hd__inv_2"),
    ("sky130:liberty:sg13g2_inv_4/typ_1p20V_25C/present", "sg13g2_inv_4"),
    ("nokit:liberty:tt_025C_1v80/present", "nokit"),
    ("sky130:libery:tt_025C_1v80/present", "libery"),
    ("sky130:liberty:*/tt_025C_1v81/present", "tt_025C_1v81"),
    ("graze:parts:playback", "parts"),
])
def test_unknown_name_fails_with_line(key, word):
    text = GOOD + f"{key}  a reason\n"
    with pytest.raises(PendingError, match=rf"line 6\b.*{word}"):
        validate(parse(text), every_kit())


def test_typo_stops_install(project, monkeypatch):
    typo = "sky130:liberty:sky130_fd_sc_hd__inv_1/ff_n40C_1v96/present  left out, kit median 24.8%\n"
    with_pending(project, GOOD + typo)
    monkeypatch.setenv("GRAZE_ROOT", str(project))
    print("installing with a pending key that names no corner")
    with pytest.raises(PendingError, match="line 6"):
        install.install(Kit("sky130"), "ff_n40C_1v95", "sky130_fd_sc_hd__inv_1", every_kit())
    assert not (project / "lib").exists()


def test_gates_fail_on_typo(project):
    path = with_pending(project, GOOD + "sky130:liberty:tt_025C_1v8/present  not built\n")
    with pytest.raises(PendingError, match="line 6"):
        check_file(path, every_kit())


def test_garbled_block_row_fails_and_keeps_file(project, monkeypatch):
    text = GOOD + "\n" + "\n".join([
        BLOCK_START,
        "sky130:liberty:sky130_fd_sc_hd__inv_1/ff_n40C_1v95/present",
        BLOCK_END]) + "\n"
    path = with_pending(project, text)
    monkeypatch.setenv("GRAZE_ROOT", str(project))
    print("rewriting the left-out block over a garbled row")
    with pytest.raises(PendingError, match="line 8"):
        install.write_pending([], every_kit())
    assert path.read_text() == text


def test_unclosed_block_fails():
    with pytest.raises(PendingError, match="not closed"):
        parse(GOOD + BLOCK_START + "\n")
    with pytest.raises(PendingError, match="line 6"):
        parse(GOOD + BLOCK_END + "\n")


def test_scaling_rows_name_a_kit_and_its_cell():
    print("pending: KIT:scaling:CELL rows")
    rows = validate(parse("sky130:scaling:sky130_fd_sc_hd__inv_1  misses by 25 mV\n"), every_kit())
    assert rows[0].parts == ("sky130", "scaling", "sky130_fd_sc_hd__inv_1")
    for text in ("sky130:scaling:sg13g2_inv_4  another kit's cell\n", "sky130:scaling  no cell\n",
                 "nokit:scaling:sky130_fd_sc_hd__inv_1  no kit\n"):
        with pytest.raises(PendingError):
            validate(parse(text), every_kit())
