# ngspice decks, runs and measurements

import datetime
import functools
import os
import re
import shutil
from dataclasses import dataclass, field
from pathlib import Path
from string import Template

from . import __version__, tools
from .kit import root, subckt_ports

RAMP_START = 20e-12
SETTLE_SHARE = 0.02
TIME_STEPS = 400
# read end levels just inside the window: the last time point can fall short of tstop by rounding
END_SHARE = 0.999


class NgspiceError(RuntimeError):
    def __init__(self, message, deck=None, log=None):
        self.message = message
        self.deck = _relative(deck) if deck else None
        self.log = _relative(log) if log else None
        where = f" (deck {self.deck}, log {self.log})" if deck else f" (log {self.log})" if log else ""
        super().__init__(message + where)

    def record(self):
        """The fields that a result file holds for a failed run."""
        return {"status": "failed", "reason": self.message, "deck": self.deck, "log": self.log}


def _relative(path):
    path = Path(path).resolve()
    return str(path.relative_to(root())) if path.is_relative_to(root()) else str(path)


class Rerun(Exception):
    """A point whose output did not settle inside its window."""


@functools.cache
def ngspice_version():
    """The version line that ngspice prints, such as ngspice-45.

    The log of `ngspice -v`, one a process, is kept only when no version comes of it.
    """
    log = root() / "build" / "runs" / "ngspice-version" / f"{os.getpid()}.log"
    try:
        result = tools.run(["ngspice", "-v"], log)
    except tools.ToolError as error:
        raise NgspiceError(error.message, log=error.log) from None
    for line in result.stdout.splitlines():
        match = re.search(r"\b(ngspice-\S+)", line)
        if match:
            log.unlink(missing_ok=True)
            return match.group(1)
    raise NgspiceError("ngspice -v printed no version", log=log)


def run_record(command):
    """What made a result: the command, its date (UTC) and the tool versions."""
    return {"command": command, "date": datetime.datetime.now(datetime.timezone.utc).date().isoformat(),
            "graze_span": __version__, "ngspice": ngspice_version()}


def template(name):
    return Template((root() / "decks" / name).read_text())


def spice_number(value):
    return f"{value:.6e}"


@dataclass
class Point:
    """One transient run: every input's level or ramp, one switching pin, one load."""
    ident: str
    kind: str
    pin: str
    output: str
    input_edge: str
    slew: float
    load: float
    sense: str = "negative_unate"
    state: dict = field(default_factory=dict)
    settle: float = 1e-9
    doublings: int = 0

    def ramp(self, thresholds):
        span = thresholds.slew_span(self.input_edge)
        return self.slew * thresholds.derate / span

    def window(self, thresholds):
        return RAMP_START + self.ramp(thresholds) + self.settle * (2 ** self.doublings)


def pwl(levels):
    text = " ".join(f"{spice_number(time)} {spice_number(volts)}" for time, volts in levels)
    return f"[ {text} ]"


def input_levels(point, pin, vdd, thresholds):
    if pin == point.pin:
        start, end = (0.0, vdd) if point.input_edge == "rise" else (vdd, 0.0)
        ramp = point.ramp(thresholds)
        return [(0.0, start), (RAMP_START, start), (RAMP_START + ramp, end), (1.0, end)]
    level = vdd if point.state.get(pin, False) else 0.0
    return [(0.0, level), (1.0, level)]


def source_name(pin):
    return f"vin_{pin.lower()}"


def load_name(pin):
    return f"cload_{pin.lower()}"


class Bench:
    """The frame of one cell at one corner, and the point blocks run in it."""

    def __init__(self, kit, corner_name, cell, inputs, outputs, netlist=None, thresholds=None):
        self.kit = kit
        self.corner = kit.corner(corner_name)
        self.corner_name = corner_name
        self.cell = cell
        self.inputs = inputs
        self.outputs = outputs
        self.thresholds = thresholds or kit.thresholds(corner_name)
        self.netlist = Path(netlist) if netlist else kit.netlist(cell)

    @functools.cached_property
    def ports(self):
        return subckt_ports(self.netlist.read_text(), self.cell)

    def supply_ports(self):
        return [port for port in self.ports if port not in self.inputs and port not in self.outputs]

    def frame(self, blocks, title):
        vdd = self.corner.vdd
        ports = self.ports
        supplies, sources = [], []
        for port in ports:
            level = self.kit.supply_value(port, vdd)
            if port in self.inputs:
                sources.append(f"{source_name(port)} {port.lower()} 0 pwl(0 0 1 0)")
            elif port in self.outputs:
                continue
            elif level is not None:
                supplies.append(f"vsupply_{port.lower()} {port.lower()} 0 {level}")
            else:
                raise NgspiceError(f"{self.cell}: port {port} is neither a signal nor a supply of kit {self.kit.name}")
        loads = [f"{load_name(pin)} {pin.lower()} 0 1e-15" for pin in self.outputs]
        return template("cell.sp").substitute(
            title=title,
            models="\n".join(self.kit.model_lines(self.corner_name)),
            temp=f"{self.corner.temp:g}",
            netlist=str(self.netlist),
            instance="xdut " + " ".join(port.lower() for port in ports) + f" {self.cell}",
            supplies="\n".join(supplies),
            sources="\n".join(sources),
            loads="\n".join(loads),
            abstol=spice_number(vdd * 1e-9),
            points="\n".join(blocks))

    def alters(self, point, vdd=None, temp=None):
        """The alter lines of a point; a temperature or supply given is set ahead of the inputs."""
        lines = [] if temp is None else [f"option temp={temp:g}"]
        if vdd is not None:
            lines += [f"alter vsupply_{port.lower()} dc = {spice_number(self.kit.supply_value(port, vdd))}"
                      for port in self.supply_ports()]
        level = self.corner.vdd if vdd is None else vdd
        lines += [f"alter @{source_name(pin)}[pwl] = {pwl(input_levels(point, pin, level, self.thresholds))}"
                  for pin in self.inputs]
        lines.append(f"alter {load_name(point.output)} = {spice_number(point.load)}")
        return "\n".join(lines)

    def block(self, point, max_step=None, vdd=None, temp=None):
        """The commands of one point, at the corner's supply and temperature or at those given."""
        level = self.corner.vdd if vdd is None else vdd
        thresholds = self.thresholds
        stop = point.window(thresholds)
        step = stop / TIME_STEPS if max_step is None else max_step
        alters = self.alters(point, vdd, temp)
        if point.kind == "pincap":
            return template("pincap_point.sp").substitute(
                point=point.ident, alters=alters, tstep=spice_number(step),
                tstop=spice_number(stop), t_end=spice_number(stop * END_SHARE), source=source_name(point.pin),
                input=point.pin.lower(), output=point.output.lower())
        out_edge = point_output_edge(point)
        in_pct = thresholds.input_rise if point.input_edge == "rise" else thresholds.input_fall
        mid_pct = thresholds.output_rise if out_edge == "rise" else thresholds.output_fall
        if out_edge == "rise":
            first, second = thresholds.lower_rise, thresholds.upper_rise
        else:
            first, second = thresholds.upper_fall, thresholds.lower_fall
        return template("arc_point.sp").substitute(
            point=point.ident, alters=alters, tstep=spice_number(step),
            tstop=spice_number(stop), t_end=spice_number(stop * END_SHARE), input=point.pin.lower(),
            output=point.output.lower(), v_in=spice_number(level * in_pct / 100), input_edge=point.input_edge,
            v_mid=spice_number(level * mid_pct / 100), output_edge=out_edge,
            v_first=spice_number(level * first / 100), v_second=spice_number(level * second / 100))


def point_output_edge(point):
    if point.sense == "positive_unate":
        return point.input_edge
    return "fall" if point.input_edge == "rise" else "rise"


LOG_ERRORS = ("Timestep too small", "simulation(s) aborted", "Error: ", "ERROR", "could not find a valid modelname",
              "Unknown model type", "no such vector", "Fatal", "singular matrix")
ARC_MEASURES = ("t_in", "t_mid", "t_first", "t_second", "v_end")
PINCAP_MEASURES = ("q_in", "v_in_end", "v_end")
# a measure line, with the interval of an integral or the two crossings of a trig and targ measure after it
_MEASURE = re.compile(r"^(\w+)\s+=\s+(\S+)(?:\s+(?:from=\s*\S+\s+to|targ=\s*\S+\s+trig)=\s*\S+)?\s*$")
_FAILED = re.compile(r"^\s*meas\s+\w+\s+(\w+)\s.*failed!\s*$")


def parse_measures(text, expected):
    """Read the measure lines of each point; a garbled line or a missing measure fails."""
    points = {}
    current = None
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("@@ point "):
            current = line.split(maxsplit=2)[2].strip()
            if current in points:
                raise NgspiceError(f"point {current} is printed twice (line {number})")
            points[current] = {}
            continue
        if current is None:
            continue
        failed = _FAILED.match(line)
        if failed:
            points[current][failed.group(1)] = None
            continue
        stripped = line.strip()
        name = stripped.split("=")[0].strip() if "=" in stripped else stripped.split(" ")[0]
        if name not in expected:
            continue
        match = _MEASURE.match(stripped)
        if not match:
            raise NgspiceError(f"unparsed measure line {number}: {line!r}")
        try:
            points[current][match.group(1)] = float(match.group(2))
        except ValueError:
            raise NgspiceError(f"unparsed measure value on line {number}: {line!r}") from None
    for ident, values in points.items():
        missing = [name for name in expected if name not in values]
        if missing:
            raise NgspiceError(f"point {ident} lacks the measures {', '.join(missing)}")
    return points


def arc_values(measures, point, thresholds, vdd):
    """Delay and slew of one arc point, in seconds; Rerun when the output has not settled."""
    stop = point.window(thresholds)
    out_edge = point_output_edge(point)
    target = vdd if out_edge == "rise" else 0.0
    for name in ("t_in", "t_mid", "t_first", "t_second"):
        value = measures.get(name)
        if value is None or value > stop:
            raise Rerun(f"point {point.ident}: {name} has no crossing inside the {stop:.3e} s window")
    if abs(measures["v_end"] - target) > SETTLE_SHARE * vdd:
        raise Rerun(f"point {point.ident}: output ends at {measures['v_end']:.4f} V, not settled")
    if not measures["t_first"] <= measures["t_mid"] <= measures["t_second"]:
        raise NgspiceError(f"point {point.ident}: output crossings are out of order")
    delay = measures["t_mid"] - measures["t_in"]
    slew = (measures["t_second"] - measures["t_first"]) / thresholds.derate
    return delay, slew


def pincap_value(measures, point, vdd):
    """Pin capacitance (F) from the charge drawn over the swing; Rerun when not settled."""
    if measures.get("q_in") is None:
        raise NgspiceError(f"point {point.ident}: the charge was not measured")
    target = vdd if point.input_edge == "rise" else 0.0
    if abs(measures["v_in_end"] - target) > SETTLE_SHARE * vdd:
        raise NgspiceError(f"point {point.ident}: input ends at {measures['v_in_end']:.4f} V")
    charge = -measures["q_in"] if point.input_edge == "rise" else measures["q_in"]
    if charge <= 0:
        raise NgspiceError(f"point {point.ident}: charge {measures['q_in']:.3e} C has the wrong sign")
    return charge / vdd


def prepare_run(folder, spiceinit, deck_text):
    """Empty a run folder and write its .spiceinit and deck; return the deck and log paths."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(spiceinit)
    deck = folder / "deck.sp"
    deck.write_text(deck_text)
    return deck, folder / "deck.log"


def run(bench, points, folder, title, max_step=None):
    """Run the points in one ngspice process, re-running unsettled points with doubled windows."""
    folder = Path(folder)
    results = {}
    pending = list(points)
    for attempt in range(3):
        if not pending:
            break
        if attempt:
            print(f"graze: {title}: re-running {len(pending)} unsettled points with doubled windows", flush=True)

        # write the run folder and its deck
        deck, log = prepare_run(folder, bench.kit.spiceinit(),
                               bench.frame([bench.block(point, max_step) for point in pending], title))

        # run ngspice and read its measures
        expected = {"arc": ARC_MEASURES, "pincap": PINCAP_MEASURES}
        kinds = {point.kind for point in pending}
        measures = measured_run(deck, log, set().union(*(expected[kind] for kind in kinds)))

        # convert each point, or queue it again with a doubled window
        retry = []
        for point in pending:
            if point.ident not in measures:
                raise NgspiceError(f"point {point.ident} printed nothing", deck, log)
            values = measures[point.ident]
            missing = [name for name in expected[point.kind] if name not in values]
            if missing:
                raise NgspiceError(f"point {point.ident} lacks {', '.join(missing)}", deck, log)
            try:
                if point.kind == "arc":
                    results[point.ident] = arc_values(values, point, bench.thresholds, bench.corner.vdd)
                else:
                    results[point.ident] = pincap_value(values, point, bench.corner.vdd)
            except Rerun as reason:
                if attempt == 2:
                    raise NgspiceError(f"{reason} after two doublings", deck, log) from None
                point.doublings += 1
                retry.append(point)
            except NgspiceError as error:
                raise NgspiceError(str(error), deck, log) from None
        pending = retry
    if not os.environ.get("GRAZE_KEEP_RUNS"):
        shutil.rmtree(folder)
    return results


def measured_run(deck, log, names):
    """Run one deck and read the named measures of each point; an error line or a garbled measure fails."""
    process = run_ngspice(deck, log)
    check_log(process, deck, log)
    try:
        return parse_measures(process.stdout, set(names))
    except NgspiceError as error:
        raise NgspiceError(error.message, deck, log) from None


def run_ngspice(deck, log):
    """Run one deck in batch mode in its folder, with ngspice's time-out; the log holds stdout, then stderr.

    A missing ngspice or a time-out fails the run as an NgspiceError that names the deck and the log.
    """
    deck = Path(deck)
    try:
        return tools.run(["ngspice", "-b", deck.name], log, cwd=deck.parent)
    except tools.ToolError as error:
        raise NgspiceError(error.message, deck, log) from None


def check_log(process, deck, log):
    """Fail on the first error line of the log, or on a non-zero exit status."""
    text = process.stdout + process.stderr
    for line in text.splitlines():
        if "Error: measure" in line:
            continue
        if any(pattern in line for pattern in LOG_ERRORS):
            raise NgspiceError(f"ngspice: {line.strip()}", deck, log)
    if process.returncode != 0:
        raise NgspiceError(f"ngspice exited with {process.returncode}", deck, log)
