# Report tests

import datetime
import json
import os
import re
import shutil
import subprocess
import time
from pathlib import Path

import pytest

from grazespan.kit import Kit
from grazespan.report import write_drivers, write_kit_report

SOURCE = Path(__file__).resolve().parents[1]
KIT = "sky130"
CORNER = "tt_025C_1v80"
CELLS = ("sky130_fd_sc_hd__clkbuf_4", "sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nand2_1")

# Set the signoff report late in the UTC day, so a clock east of UTC sees the next date.
SIGNOFF_TIME = datetime.datetime(2002, 3, 4, 23, 30, tzinfo=datetime.timezone.utc)
SIGNOFF_DATE = "2002-03-04"
SIGNOFF_LOCAL_DATE = "2002-03-05"

WORST = {"arc": f"{KIT}/{CORNER}/{CELLS[0]}/A-X/positive_unate/rise", "table": "cell_rise", "slew": 8.987e-10,
         "load": 1.983e-15, "error_pct": -2.58, "error_ps": -7.05, "ratio": 0.52}
FIT = {"arc": "A-X", "sense": "positive_unate", "edge": "rise", "reference_slew_s": 4.34e-11, "cin_f": 2.31e-15,
       "rsw_ohm": 1866.0, "cout_f": 5.596e-14, "rsw_width_ohm_um": 7463.0, "two_point_rsw_ohm": 2005.0,
       "redge_ohm": 1500.0, "cpar_f": 6e-14, "two_point_redge_ohm": 1510.0,
       "errors_pct": [6.1, -2.0, 0.5]}


def record(date="2001-02-03", graze_span="0.0.7", ngspice="ngspice-41"):
    return {"command": "graze test", "date": date, "graze_span": graze_span, "ngspice": ngspice}


def write(path, data):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(data if isinstance(data, str) else json.dumps(data, indent=1))
    return path


def playback_path(project, cell):
    return project / "build" / "checks" / "playback" / KIT / CORNER / f"{cell}.json"


def unseen_path(project, cell):
    return project / "build" / "checks" / "unseen" / KIT / CORNER / f"{cell}.json"


def fit_path(project, cell):
    return project / "build" / "fit" / KIT / CORNER / f"{cell}.json"


def add_cell(project, cell, unseen_run=None, fit_run=None):
    """Install one cell with its unseen-point and fit results; a run of None leaves the record out."""
    write(project / "lib" / KIT / CORNER / f"{cell}.lib", "")
    unseen = {"kit": KIT, "corner": CORNER, "cell": cell, "status": "pass", "worst": dict(WORST), "rows": []}
    fit = {"kit": KIT, "corner": CORNER, "cell": cell, "fits": [dict(FIT)]}
    if unseen_run is not None:
        unseen["run"] = unseen_run
    if fit_run is not None:
        fit["run"] = fit_run
    write(unseen_path(project, cell), unseen)
    write(fit_path(project, cell), fit)
    point = {"arc": "A-X", "sense": "positive_unate", "edge": "rise", "fanout": 1.0, "load_f": 2.31e-15,
             "fitted_s": 1.1e-10, "played_back_s": 1.1e-10, "error_pct": 0.0, "pass": True}
    write(playback_path(project, cell), {"status": "pass", "points": [point], "transistor": [],
                                         "run": fit_run or record()})


def signoff_path(project):
    return project / "build" / "signoff" / KIT / "report.json"


@pytest.fixture
def project(tmp_path, monkeypatch):
    print(f"building a fake project in {tmp_path}")
    for pattern in ("kits/*.toml", "signoff/*.limits.toml", "spec/accuracy.toml"):
        for source in SOURCE.glob(pattern):
            target = tmp_path / source.relative_to(SOURCE)
            target.parent.mkdir(parents=True, exist_ok=True)
            shutil.copy(source, target)
    monkeypatch.setenv("GRAZE_ROOT", str(tmp_path))

    # write the signoff report and date it
    report = {"version": "1.6c", "name": KIT, "verdict": "OPEN",
              "figures": {f"kit_median_error_{CORNER}_extracted_pct": 6.83}}
    path = write(signoff_path(tmp_path), report)
    os.utime(path, (SIGNOFF_TIME.timestamp(), SIGNOFF_TIME.timestamp()))
    return tmp_path


@pytest.fixture
def eastern_clock():
    # Run the local clock nine hours ahead of UTC, so a local date taken from a file differs from the UTC one.
    saved = os.environ.get("TZ")
    os.environ["TZ"] = "JST-9"
    time.tzset()
    yield
    if saved is None:
        os.environ.pop("TZ")
    else:
        os.environ["TZ"] = saved
    time.tzset()


def todays_dates():
    return {datetime.date.today().isoformat(), datetime.datetime.now(datetime.timezone.utc).date().isoformat()}


def kit_report(project):
    print(f"writing reports/{KIT}.md")
    return write_kit_report(Kit(KIT)).read_text()


def drivers_report(project):
    print("writing reports/drivers.md")
    return write_drivers([Kit(KIT)]).read_text()


def test_kit_report_names_its_runs(project, eastern_clock):
    add_cell(project, CELLS[0], record(), record(date="1999-09-09"))
    text = kit_report(project)
    print(text)

    # check the unseen-point run
    assert "2001-02-03" in text
    assert "graze-span 0.0.7" in text
    assert "ngspice-41" in text
    assert "1999-09-09" not in text

    # check the signoff run
    assert "signoff 1.6c" in text and "OPEN" in text
    assert SIGNOFF_DATE in text and "report.json" in text
    assert SIGNOFF_LOCAL_DATE not in text

    for date in todays_dates():
        assert date not in text
    assert f"| {CORNER} | no | {CELLS[0]} | -2.58% (-7.05 ps) |" in text


def test_drivers_names_fit_runs(project):
    add_cell(project, CELLS[0], record(date="1999-09-09"), record())
    text = drivers_report(project)
    print(text)
    assert "2001-02-03" in text
    assert "graze-span 0.0.7" in text
    assert "ngspice-41" in text
    assert "1999-09-09" not in text
    for date in todays_dates():
        assert date not in text
    assert f"| {KIT} | {CORNER} | {CELLS[0]} | A-X | positive_unate | rise |" in text


@pytest.mark.parametrize("writer", [kit_report, drivers_report])
def test_several_dates_give_first_and_last(project, writer):
    for cell, date in zip(CELLS, ("2001-06-07", "2001-02-03", "2001-04-05")):
        add_cell(project, cell, record(date=date), record(date=date))
    text = writer(project)
    print(text)
    assert "2001-02-03" in text and "2001-06-07" in text
    assert text.index("2001-02-03") < text.index("2001-06-07")
    assert "2001-04-05" not in text


@pytest.mark.parametrize("writer", [kit_report, drivers_report])
def test_every_version_is_named(project, writer):
    add_cell(project, CELLS[0], record(ngspice="ngspice-44"), record(ngspice="ngspice-44"))
    add_cell(project, CELLS[1], record(ngspice="ngspice-45", graze_span="0.0.8"),
             record(ngspice="ngspice-45", graze_span="0.0.8"))
    text = writer(project)
    print(text)
    assert "ngspice-44" in text and "ngspice-45" in text
    assert "0.0.7" in text and "0.0.8" in text


@pytest.mark.parametrize("writer, result", [(kit_report, unseen_path), (drivers_report, fit_path)])
@pytest.mark.parametrize("missing", ["run", "date", "graze_span", "ngspice"])
def test_missing_record_fails(project, writer, result, missing):
    add_cell(project, CELLS[0], record(), record())
    add_cell(project, CELLS[1], record(), record())
    path = result(project, CELLS[1])
    data = json.loads(path.read_text())
    if missing == "run":
        del data["run"]
    else:
        del data["run"][missing]
    write(path, data)
    with pytest.raises(ValueError, match=re.escape(str(path))) as error:
        writer(project)
    print(f"refused: {error.value}")
    assert missing in str(error.value)


@pytest.mark.parametrize("writer, result", [(kit_report, unseen_path), (drivers_report, fit_path)])
@pytest.mark.parametrize("garble", ["json", "date", "version"])
def test_garbled_record_fails(project, writer, result, garble):
    add_cell(project, CELLS[0], record(), record())
    path = result(project, CELLS[0])
    if garble == "json":
        write(path, '{"worst": {"ratio": 0.5')
    elif garble == "date":
        add_cell(project, CELLS[0], record(date="3 Feb 2001"), record(date="3 Feb 2001"))
    else:
        add_cell(project, CELLS[0], record(ngspice=""), record(ngspice=""))
    with pytest.raises(ValueError, match=re.escape(str(path))) as error:
        writer(project)
    print(f"refused: {error.value}")


def test_garbled_signoff_report_fails(project):
    add_cell(project, CELLS[0], record(), record())
    path = write(signoff_path(project), '{"version": "1.6c", ')
    with pytest.raises(ValueError, match=re.escape(str(path))) as error:
        kit_report(project)
    print(f"refused: {error.value}")


def test_runs_no_tool(project, monkeypatch):
    def refuse(command, *args, **options):
        raise AssertionError(f"the report ran {command}")

    add_cell(project, CELLS[0], record(), record())
    monkeypatch.setattr(subprocess, "run", refuse)
    monkeypatch.setattr(subprocess, "Popen", refuse)
    kit_report(project)
    drivers_report(project)
