# Played-back driver model

import math
import os
import shutil
import statistics
from dataclasses import dataclass
from pathlib import Path

from .fit import TWO_POINT_FANOUTS, fit_path
from .kit import KitError, root
from .ngspice import (END_SHARE, NgspiceError, measured_run, prepare_run, pwl, run_record, spice_number, template)
from .records import ReportError, provenance, read_json, recorded_run, write_json
from .sweep import run_folder
from .units import is_number

PLAYBACK_PERCENT = 1.0
# The worst of the 156 FO 4 and FO 16 residuals of the installed fits is 6.3%, and a factor of 2 gives 50% or more
TRANSISTOR_PERCENT = 20.0
FANOUTS = (1.0, 4.0, 16.0)

REFERENCE_TIME = 100e-12
STEP_TIME = 1e-12
MAX_STEP = 0.05e-12
SETTLE_CONSTANTS = 6
SETTLED_LEVEL = 0.99
MEASURES = ("t_step", "t_out", "v_end")
REQUIRED = ("arc", "sense", "edge", "cin_f", "rsw_ohm", "cout_f", "two_point_loads_f", "two_point_delays_s")
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"



class PlaybackError(ValueError):
    pass


@dataclass
class PlaybackPoint:
    ident: str
    arc: str
    sense: str
    edge: str
    fanout: float
    load: float
    rsw: float
    cout: float

    @property
    def fitted(self):
        return self.rsw * (self.cout + self.load)

    @property
    def resistance(self):
        return self.rsw / math.log(2)

    @property
    def midpoint(self):
        return REFERENCE_TIME + self.rsw * self.cout

    @property
    def stop(self):
        return self.midpoint + STEP_TIME / 2 + SETTLE_CONSTANTS * self.resistance * self.load

    def block(self):
        levels = [(0.0, 0.0), (self.midpoint - STEP_TIME / 2, 0.0), (self.midpoint + STEP_TIME / 2, 1.0), (1.0, 1.0)]
        return template("playback_point.sp").substitute(
            point=self.ident, label=f"{self.arc} {self.sense} {self.edge}, fanout {self.fanout:g}",
            pwl=pwl(levels), resistance=spice_number(self.resistance), load=spice_number(self.load),
            tstep=spice_number(MAX_STEP), tstop=spice_number(self.stop), t_end=spice_number(self.stop * END_SHARE))


def percent_error(value, reference):
    return 100 * (value - reference) / reference


def within(value, reference, percent):
    return abs(percent_error(value, reference)) <= percent


def worst(errors):
    """The error of largest magnitude; ties keep the first."""
    if not errors:
        raise PlaybackError("no error to choose from")
    return max(errors, key=abs)


def result_path(kit, corner, cell_name):
    return root() / "build" / "checks" / "playback" / kit.name / corner / f"{cell_name}.json"


def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(root())) if path.is_relative_to(root()) else str(path)


def read_record(path, kit, corner, cell_name):
    """Read a fit result, which must be a complete fit of this cell at this corner."""
    path = Path(path)
    if not path.exists():
        raise PlaybackError(f"{shown(path)} is missing: run `graze fit {kit.name} {corner} {cell_name}` first")
    try:
        record = read_json(path)
    except ReportError as error:
        raise PlaybackError(f"{shown(path)} holds no fit record: {error}") from None
    names = (record.get("kit"), record.get("corner"), record.get("cell"))
    if names != (kit.name, corner, cell_name):
        raise PlaybackError(f"{shown(path)} names {'/'.join(map(str, names))}, not {kit.name}/{corner}/{cell_name}")
    if record.get("status") != "complete":
        raise PlaybackError(f"{shown(path)} holds no complete fit (status {record.get('status')!r}: "
                            f"{record.get('reason', 'no reason given')})")
    return record


def check_fit(fit, where):
    """Refuse a fit record that lacks a field or holds a value that cannot be played back."""
    if not isinstance(fit, dict):
        raise PlaybackError(f"{where} is not a record")
    missing = [key for key in REQUIRED if key not in fit]
    if missing:
        raise PlaybackError(f"{where} lacks {', '.join(missing)}")
    if not isinstance(fit["arc"], str) or not isinstance(fit["sense"], str):
        raise PlaybackError(f"{where}: the arc and sense must be names")
    if fit["edge"] not in ("rise", "fall"):
        raise PlaybackError(f"{where}: edge {fit['edge']!r} is neither rise nor fall")
    for key in ("cin_f", "rsw_ohm", "cout_f"):
        if not is_number(fit[key]):
            raise PlaybackError(f"{where}: {key} is not a number: {fit[key]!r}")
    if fit["rsw_ohm"] <= 0 or fit["cin_f"] <= 0:
        raise PlaybackError(f"{where}: Rsw and Cin must be positive")
    for key in ("two_point_loads_f", "two_point_delays_s"):
        values = fit[key]
        if not isinstance(values, list) or len(values) != 2 or not all(is_number(value) and value > 0
                                                                        for value in values):
            raise PlaybackError(f"{where}: {key} is not two positive numbers: {values!r}")

    # match the transistor loads with this run's FO 4 and FO 16
    for fanout, load in zip(TWO_POINT_FANOUTS, fit["two_point_loads_f"]):
        if abs(load - fanout * fit["cin_f"]) > 1e-6 * load:
            raise PlaybackError(f"{where}: the transistor load {load:.4e} F is not fanout {fanout:g} of Cin")

    # refuse a step before time zero, which a large negative Cout would give
    if REFERENCE_TIME + fit["rsw_ohm"] * fit["cout_f"] < STEP_TIME:
        raise PlaybackError(f"{where}: Rsw Cout of {fit['rsw_ohm'] * fit['cout_f']:.3e} s puts the step before "
                            "time zero")


def playback_points(record):
    fits = record.get("fits")
    if not isinstance(fits, list) or not fits:
        raise PlaybackError("the fit record holds no fits")
    points = []
    for index, fit in enumerate(fits):
        check_fit(fit, f"fit {index + 1}")
        for fanout in FANOUTS:
            points.append(PlaybackPoint(f"p{len(points)}", fit["arc"], fit["sense"], fit["edge"], fanout,
                                        fanout * fit["cin_f"], fit["rsw_ohm"], fit["cout_f"]))
    return points


def simulate(points, folder, title):
    """Run every point in one ngspice process and return each played-back delay (s) by ident."""
    blocks = "\n".join(point.block() for point in points)
    deck, log = prepare_run(folder, SPICEINIT, template("playback.sp").substitute(title=title, points=blocks))

    # run ngspice with its time-out
    measures = measured_run(deck, log, MEASURES)

    # read each delay, refusing a failed measure, a misplaced step or an unsettled output
    delays = {}
    for point in points:
        values = measures.get(point.ident)
        if values is None:
            raise NgspiceError(f"point {point.ident} printed nothing", deck, log)
        failed = [name for name in MEASURES if values.get(name) is None]
        if failed:
            raise NgspiceError(f"point {point.ident}: the measure {', '.join(failed)} failed", deck, log)
        if abs(values["t_step"] - point.midpoint) > MAX_STEP:
            raise NgspiceError(f"point {point.ident}: the step crosses 0.5 V at {values['t_step']:.6e} s, not at "
                               f"{point.midpoint:.6e} s", deck, log)
        if values["v_end"] < SETTLED_LEVEL:
            raise NgspiceError(f"point {point.ident}: the output ends at {values['v_end']:.4f} V, not settled",
                               deck, log)
        delays[point.ident] = values["t_out"] - REFERENCE_TIME
    if not os.environ.get("GRAZE_KEEP_RUNS"):
        shutil.rmtree(folder)
    return delays


def check_record(record, folder, title):
    """Play back every arc and edge of a fit record and compare it with the fit and the transistor delays."""
    points = playback_points(record)
    delays = simulate(points, folder, title)

    # compare with the fitted Eq. 2.4
    rows = []
    for point in points:
        played = delays[point.ident]
        error = percent_error(played, point.fitted)
        rows.append({"arc": point.arc, "sense": point.sense, "edge": point.edge, "fanout": point.fanout,
                     "load_f": point.load, "fitted_s": point.fitted, "played_back_s": played, "error_pct": error,
                     "pass": abs(error) <= PLAYBACK_PERCENT})

    # compare with the transistor-level delays at FO 4 and FO 16
    transistor = []
    for index, fit in enumerate(record["fits"]):
        played_rows = rows[index * len(FANOUTS):(index + 1) * len(FANOUTS)]
        for fanout, delay in zip(TWO_POINT_FANOUTS, fit["two_point_delays_s"]):
            row = next(row for row in played_rows if row["fanout"] == fanout)
            error = percent_error(row["played_back_s"], delay)
            transistor.append({"arc": fit["arc"], "sense": fit["sense"], "edge": fit["edge"], "fanout": fanout,
                               "load_f": row["load_f"], "played_back_s": row["played_back_s"],
                               "transistor_s": delay, "error_pct": error, "pass": abs(error) <= TRANSISTOR_PERCENT})

    # judge
    failures = [f"{row['arc']} {row['sense']} {row['edge']} fanout {row['fanout']:g}: played back "
                f"{row['error_pct']:+.2f}% from Rsw (Cout + C), bound {PLAYBACK_PERCENT:g}%"
                for row in rows if not row["pass"]]
    failures += [f"{row['arc']} {row['sense']} {row['edge']} fanout {row['fanout']:g}: played back "
                 f"{row['error_pct']:+.1f}% from the transistor delay, bound {TRANSISTOR_PERCENT:g}%"
                 for row in transistor if not row["pass"]]
    return {"status": "fail" if failures else "pass", "failures": failures, "points": rows,
            "transistor": transistor, "worst_playback_pct": worst([row["error_pct"] for row in rows]),
            "worst_transistor_pct": worst([row["error_pct"] for row in transistor])}


def recorded(command):
    try:
        return run_record(command)
    except NgspiceError as error:
        return {"command": command, "ngspice": None, "reason": error.message}


def play_back(kit, corner, cell_name):
    """Play back the fit of one installed cell at one corner and write its result."""
    kit.corner(corner)
    if cell_name not in kit.cells:
        raise KitError(f"{cell_name} is not a cell of kit {kit.name}")
    command = f"graze playback {kit.name} {corner} {cell_name}"
    data = {"kit": kit.name, "corner": corner, "cell": cell_name,
            "bounds": {"playback_pct": PLAYBACK_PERCENT, "transistor_pct": TRANSISTOR_PERCENT},
            "settings": {"reference_time_s": REFERENCE_TIME, "step_s": STEP_TIME, "max_step_s": MAX_STEP}}
    try:
        library = root() / "lib" / kit.name / corner / f"{cell_name}.lib"
        if not library.exists():
            raise PlaybackError(f"{cell_name} is not installed at {corner} ({shown(library)} is missing)")
        path = fit_path(kit, corner, cell_name)
        record = read_record(path, kit, corner, cell_name)
        try:
            count = len(playback_points(record))
        except PlaybackError as error:
            raise PlaybackError(f"{shown(path)}, {error}") from None
        print(f"graze: playback {kit.name} {corner} {cell_name}: simulating {count} points", flush=True)
        data.update(check_record(record, run_folder(kit, corner, cell_name, "playback"),
                                 f"{cell_name} played-back driver model at {corner}"))
    except PlaybackError as error:
        data.update({"status": "failed", "reason": str(error)})
    except NgspiceError as error:
        data.update(error.record())
    data["run"] = recorded(command)
    target = result_path(kit, corner, cell_name)
    write_json(target, data)

    # report
    prefix = f"graze: playback {kit.name} {corner} {cell_name}"
    if data["status"] == "failed":
        where = f" (deck {data['deck']}, log {data['log']})" if data.get("log") else ""
        print(f"{prefix}: FAILED, {data['reason']}{where}", flush=True)
    else:
        for row in data["points"]:
            print(f"{prefix}: {row['arc']} {row['edge']} fanout {row['fanout']:g} played back "
                  f"{row['played_back_s'] * 1e12:.3f} ps, Eq. 2.4 {row['fitted_s'] * 1e12:.3f} ps "
                  f"({row['error_pct']:+.3f}%)", flush=True)
        for row in data["transistor"]:
            print(f"{prefix}: {row['arc']} {row['edge']} fanout {row['fanout']:g} transistor "
                  f"{row['transistor_s'] * 1e12:.3f} ps ({row['error_pct']:+.2f}%)", flush=True)
        for line in data["failures"]:
            print(f"{prefix}: miss, {line}", flush=True)
        print(f"{prefix}: {data['status'].upper()}, worst playback error {data['worst_playback_pct']:+.3f}% "
              f"(bound {PLAYBACK_PERCENT:g}%), worst transistor error {data['worst_transistor_pct']:+.2f}% "
              f"(bound {TRANSISTOR_PERCENT:g}%)", flush=True)
    print(f"graze: wrote {shown(target)}", flush=True)
    return data


def playback_table(kits):
    """Markdown lines for reports/drivers.md: every played-back point of every installed cell at the kit corners."""
    rows, runs, errors = [], [], []
    for kit in kits:
        for corner in kit.kit_corners():
            for cell in sorted(path.stem for path in (root() / "lib" / kit.name / corner).glob("*.lib")):
                path = result_path(kit, corner, cell)
                if not path.exists():
                    raise FileNotFoundError(f"{shown(path)} is missing: run `graze playback {kit.name} {corner} "
                                            f"{cell}`")
                try:
                    data = read_json(path)
                    runs.append(recorded_run(path, data))
                    status = data["status"]
                except (ReportError, KeyError) as error:
                    raise PlaybackError(f"{shown(path)} is garbled: {error}") from None
                name = f"| {kit.name} | {corner} | {cell} "
                if status not in ("pass", "fail"):
                    rows.append(name + "| | | | | | | | | | | failed: " + str(data.get("reason")) + " |")
                    continue

                # join each point with its transistor comparison
                for point in data["points"]:
                    match = [row for row in data["transistor"] if (row["arc"], row["sense"], row["edge"],
                             row["fanout"]) == (point["arc"], point["sense"], point["edge"], point["fanout"])]
                    transistor = f"| {match[0]['transistor_s'] * 1e12:.2f} | {match[0]['error_pct']:+.1f}% " \
                        if match else "| | "
                    passed = point["pass"] and all(row["pass"] for row in match)
                    errors += [row["error_pct"] for row in match]
                    rows.append(name + f"| {point['arc']} | {point['sense']} | {point['edge']} | {point['fanout']:g} "
                                f"| {point['load_f'] * 1e15:.2f} | {point['fitted_s'] * 1e12:.2f} "
                                f"| {point['played_back_s'] * 1e12:.2f} | {point['error_pct']:+.3f}% "
                                + transistor + f"| {'pass' if passed else 'fail'} |")
    if not rows:
        raise PlaybackError(f"no cell of {', '.join(kit.name for kit in kits)} is installed, so there is no playback "
                            "to report")

    spread = (f" Over the {len(errors)} transistor comparisons the worst error is {worst(errors):+.1f}% and the "
              f"median magnitude is {statistics.median(abs(error) for error in errors):.1f}%." if errors else "")
    return [
        "## Played-back driver model",
        "",
        "Every fitted arc and edge of the kit corners is played back in ngspice at fanout 1, 4 and 16 of its own Cin. The driver is a "
        "1 ps step through a resistor of Rsw/ln 2 into the load, and the step is centred Rsw Cout after the "
        f"input's 50% crossing. The played-back delay must lie within {PLAYBACK_PERCENT:g}% of Rsw (Cout + C). "
        "At fanout 4 and 16 it is also compared with the transistor-level delay of the fit, and it must lie "
        f"within {TRANSISTOR_PERCENT:g}% of it, which catches a swapped edge or a factor of 2.{spread}",
        "",
        f"The playbacks were run by `graze playback` {provenance(runs)}.",
        "",
        "| kit | corner | cell | arc | sense | edge | fanout | load (fF) | Eq. 2.4 (ps) | played back (ps) "
        "| playback error | transistor (ps) | model error | result |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|",
        *rows,
    ]
