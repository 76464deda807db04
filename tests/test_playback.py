# Played-back driver model tests

import copy
import json
import shutil
from pathlib import Path

import pytest

from grazespan import playback
from grazespan.cli import main
from grazespan.kit import Kit
from grazespan.ngspice import NgspiceError
from grazespan.playback import (PLAYBACK_PERCENT, TRANSISTOR_PERCENT, PlaybackError, PlaybackPoint, check_record,
                                playback_table, read_record, simulate, within, worst)

CASES = Path(__file__).parent / "cases"
INV_1 = ("sky130", "tt_025C_1v80", "sky130_fd_sc_hd__inv_1")
INV_4 = ("sg13g2", "typ_1p20V_25C", "sg13g2_inv_4")


def case(kit_name, corner, cell):
    # The two_point_delays_s of these copies were re-simulated with the fit's own FO 4 and FO 16 points, and
    # they give back its two_point_rsw_ohm exactly.
    return json.loads((CASES / f"fit_{cell}_{corner}.json").read_text())


def exact_fit(edge, rsw, cout, cin, two_point_errors=(0.0, 0.0)):
    loads = [4 * cin, 16 * cin]
    delays = [rsw * (cout + load) / (1 + error / 100) for load, error in zip(loads, two_point_errors)]
    return {"arc": "A-Y", "sense": "negative_unate", "edge": edge, "cin_f": cin, "rsw_ohm": rsw, "cout_f": cout,
            "two_point_loads_f": loads, "two_point_delays_s": delays}


def swapped(record):
    record = copy.deepcopy(record)
    rise, fall = record["fits"]
    rise["rsw_ohm"], fall["rsw_ohm"] = fall["rsw_ohm"], rise["rsw_ohm"]
    return record


def install(project, kit_name, corner, cell, record=None, text=None):
    """Place a stand-in Liberty file and a fit record in a copied project."""
    library = project / "lib" / kit_name / corner / f"{cell}.lib"
    library.parent.mkdir(parents=True, exist_ok=True)
    library.write_text(f"/* stand-in for {cell} */\n")
    target = project / "build" / "fit" / kit_name / corner / f"{cell}.json"
    if record is not None or text is not None:
        target.parent.mkdir(parents=True, exist_ok=True)
        target.write_text(text if text is not None else json.dumps(record))


def result(project, kit_name, corner, cell):
    return json.loads((project / "build" / "checks" / "playback" / kit_name / corner / f"{cell}.json").read_text())


# exact fits

def test_exact_fit_plays_back(tmp_path):
    record = {"fits": [exact_fit("fall", 552.0, 42.5e-15, 12.7e-15)]}
    data = check_record(record, tmp_path / "run", "sg13g2_inv_4 figures, exact fit")
    first = data["points"][0]
    print(f"exact fit at fanout {first['fanout']:g}: Eq. 2.4 {first['fitted_s'] * 1e12:.3f} ps, played back "
          f"{first['played_back_s'] * 1e12:.3f} ps ({first['error_pct']:+.4f}%)")
    assert first["fanout"] == 1.0
    assert first["fitted_s"] == pytest.approx(30.47e-12, rel=1e-3, abs=0)
    assert within(first["played_back_s"], first["fitted_s"], PLAYBACK_PERCENT)
    assert data["status"] == "pass"
    assert not (tmp_path / "run").exists()


def test_one_percent_bound():
    reference = 30.47e-12
    print(f"checking the {PLAYBACK_PERCENT:g}% bound at {reference * 1e12:.2f} ps from both sides")
    assert not within(reference * 1.0101, reference, PLAYBACK_PERCENT)
    assert within(reference * 1.0099, reference, PLAYBACK_PERCENT)
    assert not within(reference * 0.9899, reference, PLAYBACK_PERCENT)
    assert within(reference * 0.9901, reference, PLAYBACK_PERCENT)


def test_real_fits_pass(tmp_path):
    for names in (INV_1, INV_4):
        data = check_record(case(*names), tmp_path / names[2], f"{names[2]} at {names[1]}")
        print(f"{names[2]} at {names[1]}: {data['status']}, worst playback {data['worst_playback_pct']:+.4f}%, "
              f"worst transistor {data['worst_transistor_pct']:+.2f}%")
        assert data["status"] == "pass", data["failures"]
        assert abs(data["worst_transistor_pct"]) < TRANSISTOR_PERCENT / 2


def test_case_delays_give_the_fit_slope():
    for names in (INV_1, INV_4):
        for fit in case(*names)["fits"]:
            (c1, c2), (d1, d2) = fit["two_point_loads_f"], fit["two_point_delays_s"]
            print(f"{names[2]} {fit['edge']}: two-point Rsw {(d2 - d1) / (c2 - c1):.1f} ohm, "
                  f"recorded {fit['two_point_rsw_ohm']:.1f} ohm")
            assert (d2 - d1) / (c2 - c1) == pytest.approx(fit["two_point_rsw_ohm"], rel=1e-9)


# swapped edges

def test_swapped_edges_fail(tmp_path):
    record = case(*INV_1)
    rise, fall = record["fits"]
    assert (rise["rsw_ohm"], fall["rsw_ohm"]) == (pytest.approx(7427, abs=1), pytest.approx(3239, abs=1))
    figures = [pytest.approx(value, abs=0.01e-15) for value in (9.26e-15, 7.81e-15, 2.42e-15)]
    assert [rise["cout_f"], fall["cout_f"], rise["cin_f"]] == figures
    data = check_record(swapped(record), tmp_path / "run", "sky130_fd_sc_hd__inv_1 with swapped Rsw")
    for row in data["transistor"]:
        print(f"swapped {row['edge']} at fanout {row['fanout']:g}: {row['error_pct']:+.1f}% from the transistor delay")
    assert data["status"] == "fail"
    assert all(row["pass"] for row in data["points"])
    assert not any(row["pass"] for row in data["transistor"])
    assert min(abs(row["error_pct"]) for row in data["transistor"]) > 50


# second opinion

@pytest.mark.parametrize("label, rsw, cout, load, by_hand", [
    # 552 ohm x (42.5 fF + 12.7 fF) = 552 ohm x 55.2 fF = 30.4704 ps
    ("sg13g2_inv_4 fall, fanout 1", 552.0, 42.5e-15, 12.7e-15, 30.4704e-12),
    # 7427 ohm x (9.26 fF + 2.42 fF) = 7427 ohm x 11.68 fF = 86.74736 ps
    ("sky130_fd_sc_hd__inv_1 rise, fanout 1", 7427.0, 9.26e-15, 2.42e-15, 86.74736e-12),
])
def test_second_opinion(tmp_path, label, rsw, cout, load, by_hand):
    assert rsw * (cout + load) == pytest.approx(by_hand, rel=1e-9, abs=0)
    point = PlaybackPoint("p0", "A-Y", "negative_unate", "rise", 1.0, load, rsw, cout)
    played = simulate([point], tmp_path / "run", label)["p0"]
    print(f"{label}: by hand {by_hand * 1e12:.3f} ps, played back {played * 1e12:.3f} ps")
    assert within(played, by_hand, PLAYBACK_PERCENT)


# worst pick

def test_worst_in_both_orders():
    for errors, expected in (([0.4, -0.9], -0.9), ([-0.9, 0.4], -0.9), ([0.9, -0.4], 0.9), ([-0.4, 0.9], 0.9)):
        print(f"worst of {errors}: {worst(errors)}")
        assert worst(errors) == expected


def test_worst_transistor_error_in_both_orders(tmp_path):
    fits = [exact_fit("rise", 700.0, 40e-15, 12e-15, (5.0, 5.0)),
            exact_fit("fall", 550.0, 42e-15, 12e-15, (-10.0, -2.0))]
    for order in (fits, fits[::-1]):
        data = check_record({"fits": order}, tmp_path / "run", "worst pick")
        print(f"fits {[fit['edge'] for fit in order]}: worst transistor error {data['worst_transistor_pct']:+.2f}%")
        assert data["worst_transistor_pct"] == pytest.approx(-10.0, abs=0.1)


# refused records

@pytest.mark.parametrize("label, change", [
    ("no transistor delays", lambda fit: fit.pop("two_point_delays_s")),
    ("no Rsw", lambda fit: fit.pop("rsw_ohm")),
    ("Rsw as text", lambda fit: fit.update(rsw_ohm="7427")),
    ("Cout not finite", lambda fit: fit.update(cout_f=float("nan"))),
    ("one transistor delay", lambda fit: fit.update(two_point_delays_s=fit["two_point_delays_s"][:1])),
    ("negative transistor delay", lambda fit: fit.update(two_point_delays_s=[-1e-11, 1e-10])),
    ("loads not FO 4 and FO 16", lambda fit: fit.update(two_point_loads_f=fit["two_point_loads_f"][::-1])),
    ("unknown edge", lambda fit: fit.update(edge="up")),
    ("negative Rsw", lambda fit: fit.update(rsw_ohm=-7427.0)),
])
def test_garbled_fit_fails(tmp_path, label, change):
    record = case(*INV_1)
    change(record["fits"][0])
    with pytest.raises(PlaybackError) as caught:
        check_record(record, tmp_path / "run", label)
    print(f"{label}: refused, {caught.value}")
    assert not (tmp_path / "run").exists()


def test_empty_fit_list_fails(tmp_path):
    with pytest.raises(PlaybackError, match="no fits"):
        check_record({"fits": []}, tmp_path / "run", "no fits")
    print("an empty fit list is refused")


def test_record_files_are_checked(tmp_path):
    kit_name, corner, cell = INV_1
    garbled = (CASES / "fit_garbled.json").read_text()
    cases = [("missing", None, "is missing"), ("garbled", garbled, "is not valid JSON"),
             ("another cell", json.dumps({**case(*INV_1), "cell": "sky130_fd_sc_hd__nand2_1"}), "names"),
             ("failed fit", json.dumps({**case(*INV_1), "status": "failed", "reason": "lmfit did not converge"}),
              "no complete fit")]
    for label, text, message in cases:
        path = tmp_path / f"{label}.json"
        if text is not None:
            path.write_text(text)
        with pytest.raises(PlaybackError, match=message) as caught:
            read_record(path, Kit(kit_name), corner, cell)
        print(f"{label} record: refused, {caught.value}")


def test_missing_fit_fails_the_command(project, monkeypatch):
    monkeypatch.setenv("GRAZE_ROOT", str(project))
    install(project, *INV_1)
    assert main(["playback", *INV_1]) == 1
    data = result(project, *INV_1)
    print(f"no fit record: {data['status']}, {data['reason']}")
    assert data["status"] == "failed" and "is missing" in data["reason"]
    assert "points" not in data and "transistor" not in data


def test_garbled_fit_fails_the_command(project, monkeypatch):
    monkeypatch.setenv("GRAZE_ROOT", str(project))
    install(project, *INV_1, text=(CASES / "fit_garbled.json").read_text())
    assert main(["playback", *INV_1]) == 1
    data = result(project, *INV_1)
    print(f"garbled fit record: {data['status']}, {data['reason']}")
    assert data["status"] == "failed" and "is not valid JSON" in data["reason"]
    assert "points" not in data


def test_uninstalled_cell_fails(project, monkeypatch):
    monkeypatch.setenv("GRAZE_ROOT", str(project))
    target = project / "build" / "fit" / INV_1[0] / INV_1[1] / f"{INV_1[2]}.json"
    target.parent.mkdir(parents=True)
    target.write_text(json.dumps(case(*INV_1)))
    assert main(["playback", *INV_1]) == 1
    data = result(project, *INV_1)
    print(f"fit without an installed Liberty file: {data['status']}, {data['reason']}")
    assert "not installed" in data["reason"]


def test_unknown_kit_fails(project, monkeypatch, capsys):
    monkeypatch.setenv("GRAZE_ROOT", str(project))
    assert main(["playback", "nokit", "tt_025C_1v80", "sky130_fd_sc_hd__inv_1"]) == 1
    assert main(["playback", "sky130", "nocorner", "sky130_fd_sc_hd__inv_1"]) == 1
    error = capsys.readouterr().err
    print(f"unknown kit and corner: {error.strip()}")
    assert "nokit" in error and "nocorner" in error


# failed runs

def test_missing_ngspice_fails(tmp_path, monkeypatch):
    empty = tmp_path / "bin"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    point = PlaybackPoint("p0", "A-Y", "negative_unate", "fall", 1.0, 12.7e-15, 552.0, 42.5e-15)
    with pytest.raises(NgspiceError, match="not on the path") as caught:
        simulate([point], tmp_path / "run", "no ngspice")
    print(f"no ngspice: {caught.value}")
    assert (tmp_path / "run" / "deck.sp").exists()


def test_missing_ngspice_fails_the_command(project, monkeypatch):
    monkeypatch.setenv("GRAZE_ROOT", str(project))
    install(project, *INV_1, record=case(*INV_1))
    empty = project / "bin"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    assert main(["playback", *INV_1]) == 1
    data = result(project, *INV_1)
    print(f"no ngspice: {data['status']}, {data['reason']}, deck {data['deck']}")
    assert data["status"] == "failed" and "not on the path" in data["reason"]
    assert (project / data["deck"]).exists() and (project / data["log"]).exists()
    assert "points" not in data


def test_failed_measure_keeps_deck(tmp_path, monkeypatch):
    # end the window at a tenth of the RC constant, before the output reaches 0.5 V
    monkeypatch.setattr(playback, "SETTLE_CONSTANTS", 0.1)
    point = PlaybackPoint("p0", "A-Y", "negative_unate", "fall", 1.0, 12.7e-15, 552.0, 42.5e-15)
    with pytest.raises(NgspiceError, match="t_out") as caught:
        simulate([point], tmp_path / "run", "short window")
    print(f"short window: {caught.value}")
    assert caught.value.deck and caught.value.log
    assert (tmp_path / "run" / "deck.sp").exists() and (tmp_path / "run" / "deck.log").exists()


# command and table

def test_command_passes_and_fails(project, monkeypatch, capsys):
    monkeypatch.setenv("GRAZE_ROOT", str(project))
    install(project, *INV_1, record=case(*INV_1))
    assert main(["playback", *INV_1]) == 0
    data = result(project, *INV_1)
    print(f"graze playback {' '.join(INV_1)}: {data['status']}, {len(data['points'])} points, "
          f"{len(data['transistor'])} transistor comparisons")
    assert data["status"] == "pass" and len(data["points"]) == 6 and len(data["transistor"]) == 4
    assert data["run"]["command"] == "graze playback " + " ".join(INV_1)

    # swap the edges and play back again
    install(project, *INV_1, record=swapped(case(*INV_1)))
    assert main(["playback", *INV_1]) == 1
    data = result(project, *INV_1)
    output = capsys.readouterr().out
    print(f"swapped: {data['status']}, {len(data['failures'])} misses")
    assert data["status"] == "fail" and len(data["failures"]) == 4
    assert "FAIL" in output and "miss" in output


def test_table(project, monkeypatch):
    monkeypatch.setenv("GRAZE_ROOT", str(project))
    install(project, *INV_1, record=case(*INV_1))
    assert main(["playback", *INV_1]) == 0
    lines = playback_table([Kit("sky130")])
    rows = [line for line in lines if line.startswith("| sky130 ")]
    print(f"table of {len(rows)} rows")
    assert len(rows) == 6
    assert sum(1 for row in rows if row.count("%") == 2) == 4
    assert all(row.endswith("| pass |") for row in rows)

    # refuse a table with an installed cell that was not played back
    install(project, "sky130", "tt_025C_1v80", "sky130_fd_sc_hd__nand2_1")
    with pytest.raises(FileNotFoundError, match="graze playback"):
        playback_table([Kit("sky130")])
    print("an installed cell without a playback is refused")


def test_table_shows_failed_runs(project, monkeypatch):
    monkeypatch.setenv("GRAZE_ROOT", str(project))
    install(project, *INV_1)
    assert main(["playback", *INV_1]) == 1
    rows = [line for line in playback_table([Kit("sky130")]) if line.startswith("| sky130 ")]
    print(f"failed run in the table: {rows}")
    assert len(rows) == 1 and "failed:" in rows[0]


def test_table_refuses_no_installed_cell(project, monkeypatch):
    monkeypatch.setenv("GRAZE_ROOT", str(project))
    shutil.rmtree(project / "lib", ignore_errors=True)
    with pytest.raises(PlaybackError, match="no cell"):
        playback_table([Kit("sky130")])
    print("a table without installed cells is refused")
