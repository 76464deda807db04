# Net reduction against the net's own ladder

import math
import os
import shutil
from dataclasses import dataclass
from pathlib import Path

from .checks.pending import cell_key, corner_key, parse, pending_path
from .fit import fit_path
from .kit import KitError, root
from .ngspice import (END_SHARE, NgspiceError, SETTLE_SHARE, measured_run, prepare_run, run_record, spice_number, template)
from .records import ReportError, read_json, write_json
from .spef import SECTIONS, SpefError, checked_perunit, layer_of, pick_nets, read_spef, sections, source_problems, \
    spef_paths
from .sweep import step
from .units import is_number
from .wires import resistance_at

SOURCES = ("ideal", "strongest", "weakest")
CONVERGENCE_SECTIONS = 400
CONVERGENCE_STEPS = 4
STEP_START = 1e-12
STEP_TIME = 1e-12
TIME_STEPS = 2000
# the window runs this many Elmore sums past the step, and doubles at most twice for an output still short of 98%
SETTLE_CONSTANTS = 10
DOUBLINGS = 2
MEASURES = ("t_in", *(f"{form}_{name}" for form in ("ladder", "pi")
                       for name in ("mid", "first", "second", "delay", "slew", "end")))
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
PAIRS = {"ideal": ("ladder_ideal", "pi_ideal"), "driven": ("ladder_driven", "pi_driven")}
# the driven pair's resistance while an ideal point is measured on the other pair
IDLE_DRIVE = 1e3


class ReductionError(ValueError):
    pass


def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(root())) if path.is_relative_to(root()) else str(path)


def result_path(kit, corner):
    return root() / "build" / "checks" / "wires" / kit.name / f"{corner}.json"


def run_folder(kit, corner, name):
    return root() / "build" / "runs" / "reduction" / kit.name / corner / name


# corners

def reduction_corners(kit):
    """The typical kit corner, then every corner at the kit's highest and at its lowest temperature."""
    temps = [corner.temp for corner in kit.corners.values()]
    hottest = [name for name, corner in kit.corners.items() if corner.temp == max(temps)]
    coldest = [name for name, corner in kit.corners.items() if corner.temp == min(temps)]
    return list(dict.fromkeys([kit.typical_corner(), *hottest, *coldest]))


def convergence_net(data):
    """The longest net of the first layer at its narrowest width, a long and resistive net."""
    first = data["layers"][0]["layer"]
    narrow = min(layer["width_um"] for layer in data["layers"] if layer["layer"] == first)
    nets = [net for net in data["nets"] if net["layer"] == first and math.isclose(net["width_um"], narrow,
                                                                                 rel_tol=1e-6)]
    if not nets:
        raise ReductionError(f"{data['kit']} has no net on {first} at {narrow:g} um")
    return max(nets, key=lambda net: net["length_um"])["name"]


# cells and their fits

def left_out(kit, corner, cell, rows=None):
    """Why a cell is not run at a corner, from its pending row, or None while lib/ holds it."""
    if (root() / "lib" / kit.name / corner / f"{cell}.lib").exists():
        return None
    if rows is None:
        path = pending_path()
        if not path.exists():
            raise FileNotFoundError(f"{path} is missing")
        rows = parse(path.read_text(), str(path))
    for key in (cell_key(kit.name, cell, corner), corner_key(kit.name, corner)):
        found = [row for row in rows if row.key == key]
        if found:
            return (f"{cell} is left out of lib/{kit.name}/{corner}/; signoff/pending line {found[0].line} lists "
                    f"{found[0].key}: {found[0].reason}")
    raise ReductionError(f"{cell} is not installed in lib/{kit.name}/{corner}/, and signoff/pending has no "
                         f"{cell_key(kit.name, cell, corner)} row for it")


def fits_of(kit, corner, cell):
    """The fits of a complete fit record; a missing, garbled or incomplete record fails naming its file."""
    path = fit_path(kit, corner, cell)
    if not path.exists():
        raise ReductionError(f"{shown(path)} is missing: run `graze fit {kit.name} {corner} {cell}` (or `make lib`) "
                             "first")
    try:
        record = read_json(path)
    except ReportError as error:
        raise ReductionError(str(error)) from None
    names = (record.get("kit"), record.get("corner"), record.get("cell"))
    if names != (kit.name, corner, cell):
        raise ReductionError(f"{shown(path)} names {'/'.join(map(str, names))}, not {kit.name}/{corner}/{cell}")
    if record.get("status") != "complete":
        raise ReductionError(f"{shown(path)} holds no complete fit (status {record.get('status')!r})")
    fits = record.get("fits")
    if not isinstance(fits, list) or not fits:
        raise ReductionError(f"{shown(path)} holds no fits")
    for index, fit in enumerate(fits, 1):
        where = f"{shown(path)}, fit {index}"
        if not isinstance(fit, dict) or fit.get("edge") not in ("rise", "fall") or not isinstance(fit.get("arc"), str):
            raise ReductionError(f"{where} has no arc or no rise or fall edge")
        for key in ("rsw_ohm", "cin_f"):
            if not is_number(fit.get(key)) or fit[key] <= 0:
                raise ReductionError(f"{where}: {key} {fit.get(key)!r} is not a number above zero")
    return fits, path


def least_rsw(fits):
    """The fit of least Rsw over every arc and edge; ties keep the first."""
    return min(fits, key=lambda fit: fit["rsw_ohm"])


def greatest_rise_rsw(fits):
    """The pull-up fit of greatest Rsw over the arcs; ties keep the first."""
    rises = [fit for fit in fits if fit["edge"] == "rise"]
    if not rises:
        raise ReductionError("the fit holds no pull-up (rise) edge")
    return max(rises, key=lambda fit: fit["rsw_ohm"])


def greatest_cin(fits):
    """The largest input capacitance over the arcs; ties keep the first."""
    return max(fits, key=lambda fit: fit["cin_f"])["cin_f"]


RULES = {"strongest": (0, least_rsw, "least Rsw over every arc and edge"),
         "weakest": (1, greatest_rise_rsw, "greatest pull-up Rsw over its arcs")}


def source(kit, corner, name, rows=None):
    """A source of the reduction at a corner: its resistance, cell and rule, or why it is not run."""
    if name == "ideal":
        return {"name": name, "resistance_ohm": 0.0, "cell": None, "rule": "an ideal step, 0 ohm"}
    if name not in RULES:
        raise ReductionError(f"no source {name!r}; the sources are {', '.join(SOURCES)}")
    index, pick, rule = RULES[name]
    cell = kit.config["path_drivers"][index]
    reason = left_out(kit, corner, cell, rows)
    if reason:
        return {"name": name, "cell": cell, "status": "not_run", "reason": reason}
    fits, path = fits_of(kit, corner, cell)
    try:
        fit = pick(fits)
    except ReductionError as error:
        raise ReductionError(f"{shown(path)}: {error}") from None
    return {"name": name, "resistance_ohm": fit["rsw_ohm"], "cell": cell, "arc": fit["arc"], "edge": fit["edge"],
            "rule": rule, "fit": shown(path)}


# the two forms of a net

def ladder(layer, net, celsius, count=SECTIONS):
    """The net's own ladder from its nominal record (extraction or LEF), R at the temperature by the layer's TC.

    Of the layer's record only the end terms and the temperature coefficients are read, never the per-unit
    R and C that the pi form is written from, so a damaged per-unit table shows as a difference between the two.
    The end terms go half to each end, as in the SPEF.
    """
    r_total = resistance_at(layer, net["r_ohm"], celsius)
    r_end = resistance_at(layer, layer["r0_ohm"], celsius)
    try:
        resistors, capacitors = sections(r_total - r_end, r_end, net["c_f"] - layer["c0_f"], layer["c0_f"], count)
    except SpefError as error:
        raise ReductionError(f"net {net['name']}: {error}") from None
    return resistors, capacitors


def pi_form(kit, data, corner, net):
    """The pi form of a net as its corner's pi SPEF holds it, which must come from the current per-unit file."""
    path = spef_paths(kit, corner, net["name"])[1]
    problems = source_problems(path, data)
    if problems:
        raise ReductionError(f"{shown(path)}: {problems[0]}")
    try:
        found = read_spef(path)
    except SpefError as error:
        raise ReductionError(str(error)) from None
    if net["name"] not in found:
        raise ReductionError(f"{shown(path)} holds no net {net['name']}")
    if found[net["name"]]["sections"] != 2:
        raise ReductionError(f"{shown(path)} holds {found[net['name']]['sections']} sections, not a pi form")
    return found[net["name"]]["resistors"], found[net["name"]]["capacitors"]


def elmore(rdrv, r_wire, c_wire, cload):
    """Rdrv (Cw + Cload) + Rw (Cw/2 + Cload), with the wire's totals."""
    return rdrv * (c_wire + cload) + r_wire * (c_wire / 2 + cload)


def chain_elmore(rdrv, resistors, capacitors, cload):
    """The Elmore delay at the far end of a resistor chain with a capacitor at every node."""
    caps = list(capacitors[:-1]) + [capacitors[-1] + cload]
    beyond = [sum(caps[index + 1:]) for index in range(len(resistors))]
    return rdrv * sum(caps) + sum(value * downstream for value, downstream in zip(resistors, beyond))


# points and the deck

def exact(value):
    """An element value to the last digit of a double, because a value rounded to seven figures moves a ladder
    that follows its step by its Elmore sum off that sum by up to a few parts in ten million."""
    return repr(float(value))


@dataclass
class Point:
    ident: str
    net: dict
    source: dict
    cload: float
    ladder: tuple
    pi: tuple
    steps: int = TIME_STEPS
    doublings: int = 0

    @property
    def pair(self):
        return PAIRS["ideal" if self.source["resistance_ohm"] == 0 else "driven"]

    @property
    def window_elmore(self):
        rdrv = self.source["resistance_ohm"]
        return max(chain_elmore(rdrv, *self.ladder, self.cload), chain_elmore(rdrv, *self.pi, self.cload))

    @property
    def stop(self):
        return STEP_START + STEP_TIME + SETTLE_CONSTANTS * self.window_elmore * 2 ** self.doublings

    def alters(self):
        """Both pairs take this point's net, so that the pair not measured, which shares the time step, holds
        no values of an earlier point and every result depends on its own point alone."""
        resistance = self.source["resistance_ohm"] or IDLE_DRIVE
        lines = [f"alter rdrive_{name} = {exact(resistance)}" for name in PAIRS["driven"]]
        for pair in PAIRS.values():
            for name, (resistors, capacitors) in zip(pair, (self.ladder, self.pi)):
                lines += [f"alter r{name}_{index} = {exact(value)}" for index, value in enumerate(resistors, 1)]
                lines += [f"alter c{name}_{index} = {exact(value)}" for index, value in enumerate(capacitors)]
                lines.append(f"alter cload_{name} = {exact(self.cload)}")
        return "\n".join(lines)

    def block(self, thresholds):
        ladder_name, pi_name = self.pair
        return template("wire_point.sp").substitute(
            point=self.ident, label=f"{self.net['name']}, {self.source['name']} source", alters=self.alters(),
            tstep=spice_number((self.stop - STEP_START) / self.steps), tstop=spice_number(self.stop),
            t_end=spice_number(self.stop * END_SHARE), v_in=spice_number(thresholds.input_rise / 100),
            v_mid=spice_number(thresholds.output_rise / 100), v_first=spice_number(thresholds.lower_rise / 100),
            v_second=spice_number(thresholds.upper_rise / 100),
            ladder=f"{ladder_name}_{len(self.ladder[0])}", pi=f"{pi_name}_{len(self.pi[0])}")


def circuit(name, first, count):
    """A chain of count resistors with a capacitor at every node and the load at its far end."""
    nodes = [first] + [f"{name}_{index}" for index in range(1, count + 1)]
    lines = [f"r{name}_{index} {nodes[index - 1]} {nodes[index]} 1" for index in range(1, count + 1)]
    lines += [f"c{name}_{index} {node} 0 1e-15" for index, node in enumerate(nodes)]
    lines.append(f"cload_{name} {nodes[-1]} 0 1e-15")
    return lines


def frame(title, count, blocks):
    lines = []
    for kind, (ladder_name, pi_name) in PAIRS.items():
        if kind == "ideal":
            lines += circuit(ladder_name, "step", count) + circuit(pi_name, "step", 2)
        else:
            lines += [f"rdrive_{name} step {name}_0 {IDLE_DRIVE:g}" for name in (ladder_name, pi_name)]
            lines += circuit(ladder_name, f"{ladder_name}_0", count) + circuit(pi_name, f"{pi_name}_0", 2)
    corners = [(0.0, 0.0), (STEP_START, 0.0), (STEP_START + STEP_TIME, 1.0), (1.0, 1.0)]
    levels = " ".join(f"{spice_number(time)} {volts:g}" for time, volts in corners)
    return template("wire.sp").substitute(title=title, step=f"pwl({levels})", circuits="\n".join(lines),
                                          points="\n".join(blocks))


def figures(values, point, thresholds):
    """Delay and slew of both forms, or None while the window is too short for either.

    Delay and slew come from trig and targ measures, which ngspice prints to seven figures of the interval
    itself rather than of the two crossing times, so a 25 fs delay keeps its last digits.
    """
    found = {}
    for form in ("ladder", "pi"):
        names = [f"{form}_{name}" for name in ("mid", "first", "second", "delay", "slew", "end")]
        if values.get("t_in") is None or any(values.get(name) is None for name in names):
            return None
        middle, first, second, delay, slew, end = (values[name] for name in names)
        if max(middle, second) > point.stop or end < 1 - SETTLE_SHARE:
            return None
        if not first <= middle <= second or delay <= 0 or slew <= 0:
            raise ReductionError(f"point {point.ident}: the {form} crossings are out of order")
        found[f"{form}_delay_s"] = delay
        found[f"{form}_slew_s"] = slew / thresholds.derate
    return found


def simulate(points, folder, title, thresholds, count=SECTIONS):
    """Run every point in one ngspice process, each unsettled point again with a doubled window."""
    results, pending = {}, list(points)
    for attempt in range(DOUBLINGS + 1):
        if not pending:
            break
        if attempt:
            print(f"graze: {title}: re-running {len(pending)} unsettled points with doubled windows", flush=True)
        deck, log = prepare_run(folder, SPICEINIT, frame(title, count, [point.block(thresholds)
                                                                          for point in pending]))

        # run ngspice and read its measures
        measures = measured_run(deck, log, MEASURES)

        # keep each settled point, and queue the others with a doubled window
        retry = []
        for point in pending:
            values = measures.get(point.ident)
            if values is None:
                raise NgspiceError(f"point {point.ident} printed nothing", deck, log)
            try:
                found = figures(values, point, thresholds)
            except ReductionError as error:
                raise NgspiceError(str(error), deck, log) from None
            if found is None:
                if attempt == DOUBLINGS:
                    raise NgspiceError(f"point {point.ident} ({point.net['name']}, {point.source['name']} source) "
                                       f"has not settled after {DOUBLINGS} doublings of its window", deck, log)
                point.doublings += 1
                retry.append(point)
                continue
            results[point.ident] = found
        pending = retry
    if not os.environ.get("GRAZE_KEEP_RUNS"):
        shutil.rmtree(folder)
    return results


# one kit and corner

def receiver_load(kit, corner, rows=None):
    """The receiver's input capacitance at the corner and its fit, or the reason it is not run."""
    cell = kit.config["path_receiver"]
    reason = left_out(kit, corner, cell, rows)
    if reason:
        return {"cell": cell, "status": "not_run", "reason": reason}
    fits, path = fits_of(kit, corner, cell)
    return {"cell": cell, "cin_f": greatest_cin(fits), "rule": "greatest Cin over its arcs", "fit": shown(path)}


def row(point, found):
    r_wire, c_wire = sum(point.ladder[0]), sum(point.ladder[1])
    rdrv = point.source["resistance_ohm"]
    sum_s = elmore(rdrv, r_wire, c_wire, point.cload)
    return {"net": point.net["name"], "layer": point.net["layer"], "width_um": point.net["width_um"],
            "length_um": point.net["length_um"], "fitted": point.net.get("fitted"), "source": point.source["name"],
            "rdrv_ohm": rdrv, "cload_f": point.cload, "ladder_r_ohm": r_wire, "ladder_c_f": c_wire,
            "pi_r_ohm": sum(point.pi[0]), "pi_c_f": sum(point.pi[1]), "elmore_s": sum_s,
            "ln2_elmore_s": math.log(2) * sum_s, **found}


def converge(kit, corner, data, net, driver, cload, pi, points, title, thresholds):
    """The ladder of one net and source at 400 sections, and at 50 sections with a fourfold finer time step."""
    celsius = kit.corner(corner).temp
    coarse = next(entry for entry in points if entry["net"] == net["name"] and entry["source"] == driver["name"])
    found = {"net": net["name"], "source": driver["name"],
             "coarse": {"sections": SECTIONS, "time_steps": TIME_STEPS, "delay_s": coarse["ladder_delay_s"],
                        "slew_s": coarse["ladder_slew_s"]}}
    layer = layer_of(data, net)
    for key, count, steps in (("sections", CONVERGENCE_SECTIONS, TIME_STEPS),
                              ("time_steps", SECTIONS, TIME_STEPS * CONVERGENCE_STEPS)):
        point = Point("c0", net, driver, cload, ladder(layer, net, celsius, count), pi, steps)
        result = simulate([point], run_folder(kit, corner, f"ladder{count}_steps{steps}"),
                          f"{title}, {count} sections and {steps} time steps", thresholds, count)["c0"]
        found[key] = {"sections": count, "time_steps": steps, "delay_s": result["ladder_delay_s"],
                      "slew_s": result["ladder_slew_s"]}
    return found


def command_text(kit, corner, names, source_names):
    words = ["graze", "reduce", kit.name, corner]
    if names:
        words += ["--nets", *names]
    if source_names:
        words += ["--sources", *source_names]
    return " ".join(words)


def reduce_corner(kit, corner, names=None, source_names=None):
    """Run every net and source of one kit and corner against its ladder, and write the record."""
    celsius = kit.corner(corner).temp
    command = command_text(kit, corner, names, source_names)
    target = result_path(kit, corner)
    with step(target, command, kit=kit.name, corner=corner):
        data = checked_perunit(kit)
        nets = pick_nets(data, names)
        record = {"kit": kit.name, "corner": corner, "temperature_c": celsius,
                  "extrapolated": kit.extrapolated(corner), "perunit": data["file"],
                  "nets": [net["name"] for net in nets]}

        # the receiver first, without which no source runs
        receiver = receiver_load(kit, corner)
        record["receiver"] = receiver
        if receiver.get("status") == "not_run":
            record.update(status="not_run", reason=receiver["reason"], run=run_record(command))
            write_json(target, record)
            print(f"graze: reduce {kit.name} {corner}: not run, {receiver['reason']}", flush=True)
            return record

        # sources, with those left out named
        sources = [source(kit, corner, name) for name in dict.fromkeys(source_names or SOURCES)]
        record["sources"] = sources
        for entry in sources:
            if entry.get("status") == "not_run":
                print(f"graze: reduce {kit.name} {corner}: {entry['name']} source not run, {entry['reason']}",
                      flush=True)
        running = [entry for entry in sources if entry.get("status") != "not_run"]

        # one point a net and source
        thresholds = kit.thresholds(corner)
        points, forms = [], {}
        for net in nets:
            layer = layer_of(data, net)
            forms[net["name"]] = (ladder(layer, net, celsius), pi_form(kit, data, corner, net))
            for entry in running:
                points.append(Point(f"w{len(points)}", net, entry, receiver["cin_f"], *forms[net["name"]]))
        print(f"graze: reduce {kit.name} {corner}: simulating {len(points)} points ({len(nets)} nets, "
              f"{len(running)} sources) against their {SECTIONS}-section ladders", flush=True)
        title = f"{kit.name} net reduction at {corner}"
        results = simulate(points, run_folder(kit, corner, f"ladder{SECTIONS}"), title, thresholds)
        record["points"] = [row(point, results[point.ident]) for point in points]

        # one point again at 400 sections and at a fourfold finer time step, at the typical corner
        record["convergence"] = None
        chosen = convergence_net(data)
        strongest = [entry for entry in running if entry["name"] == "strongest"]
        if corner == kit.typical_corner() and chosen in forms and strongest:
            record["convergence"] = converge(kit, corner, data, next(net for net in nets if net["name"] == chosen),
                                             strongest[0], receiver["cin_f"], forms[chosen][1], record["points"],
                                             title, thresholds)

        record.update(status="complete", thresholds=thresholds.record(),
                      settings={"sections": SECTIONS, "step_start_s": STEP_START, "step_time_s": STEP_TIME,
                                "time_steps": TIME_STEPS, "settle_constants": SETTLE_CONSTANTS},
                      run=run_record(command))
        write_json(target, record)
    print(f"graze: wrote {shown(target)}", flush=True)
    return record


def reduce_kit(kit, corners=None, names=None, source_names=None):
    """Reduce at each corner, the reduction corners by default; returns the corners that failed."""
    corners = corners or reduction_corners(kit)
    for corner in corners:
        kit.corner(corner)
    failed = []
    for corner in corners:
        try:
            reduce_corner(kit, corner, names, source_names)
        except (ReductionError, NgspiceError, SpefError, KitError, OSError, ValueError, KeyError) as error:
            print(f"graze: reduce {kit.name} {corner}: FAILED, {error}", flush=True)
            failed.append(corner)
    return failed
