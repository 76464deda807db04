# Supply and temperature scaling

import os
import resource
import selectors
import subprocess
import time
from pathlib import Path

from . import arcs as arclib
from . import tools
from .checks.inversion import GateError, gate, recheck
from .checks.pending import read
from .fit import fit_path, load_fit
from .inversion import (COLD, EDGES, HOT, ScalingError, analyse, kit_pair, kit_table_delay, load_study,
                        mean_tc, result_path)
from .kit import KitError, root
from .ngspice import (ARC_MEASURES, NgspiceError, Point, check_log, parse_measures, point_output_edge, prepare_run,
                      run_record)
from .records import ReportError, clear_failure, write_failure, write_json
from .sweep import Cell, load_probe, settle_rule, slowest
from .units import is_number

TEMPERATURES = (-55.0, -40.0, 27.0, 125.0, 150.0)
STEP_VOLTS = 0.05
# lowest supply of each kit's grid
LOWEST_VOLTS = {"sky130": 0.60, "sg13g2": 0.45}
FANOUT = 4.0
# a window may grow to eight times its first size, by doubling
GROWTHS = (1, 2, 4, 8)
# the output must end beyond 10% and 90% of the rail to count as switched
SWITCH_SHARE = 0.10
WINDOW_MARGIN = 4.0
# a settled input slew changes by less than this share on its last repeat
SLEW_SHARE = 0.01
REPEATS = 4
SLEW_RULE = ("The input slew of each point is the cell's own output slew at the same supply and temperature, as in a "
             "chain of such cells. Each input edge comes from the output edge that drives it, so on an inverting arc "
             "the rise-output point takes the fall output slew and the fall-output point the rise output slew. Both "
             "edges of an arc are simulated and their input slews set from the output slews until every input slew "
             f"changes by less than {SLEW_SHARE:.0%}, with at most {REPEATS} repeats after the first run. The "
             "bisection settles its own points the same way.")
FIXED_RULE = ("Every point of the fixed-slew grid is driven at its arc and edge's reference slew (the slew of the "
              "switching-resistance fit at the typical kit corner), whatever the supply and temperature.")


class Session:
    """One ngspice process fed through a pipe, so the device models load once for a whole cell."""

    def __init__(self, folder, spiceinit, frame):
        # drop the frame's quit, because this process takes its commands from the pipe
        deck_text = frame.replace("\nquit\n", "\n")
        self.deck, self.log = prepare_run(folder, spiceinit, deck_text)
        self.commands = Path(folder) / "commands.sp"
        self.commands.write_text("")
        self.count = 0
        self.limit = tools.timeout_of("ngspice")
        try:
            program = tools.executable("ngspice", self.log)
        except tools.ToolError as error:
            raise NgspiceError(error.message, self.deck, self.log) from None
        self.handle = open(self.log, "w")
        self.process = subprocess.Popen([program, "-p"], cwd=folder, stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT, start_new_session=True)
        self.selector = selectors.DefaultSelector()
        self.selector.register(self.process.stdout, selectors.EVENT_READ)
        self.pending = b""
        self.send(f"source {self.deck.name}")

    def readline(self, deadline):
        """One line of ngspice's output, or None at its end; past the deadline the process is stopped."""
        while b"\n" not in self.pending:
            left = deadline - time.monotonic()
            if left <= 0 or not self.selector.select(left):
                tools.stop(self.process)
                self.handle.write(self.pending.decode(errors="replace"))
                self.handle.write(f"\ngraze: ngspice stopped after no answer within its time-out of {self.limit:g} s\n")
                self.handle.flush()
                raise NgspiceError(f"ngspice gave no answer within its time-out of {self.limit:g} s", self.commands,
                                   self.log)
            chunk = os.read(self.process.stdout.fileno(), 65536)
            if not chunk:
                if self.pending:
                    line, self.pending = self.pending, b""
                    return line.decode(errors="replace")
                return None
            self.pending += chunk
        line, self.pending = self.pending.split(b"\n", 1)
        return line.decode(errors="replace") + "\n"

    def send(self, text):
        """Send commands and return the lines that ngspice printed for them, prompts left out."""
        self.count += 1
        marker = f"@@done {self.count}"
        with open(self.commands, "a") as handle:
            handle.write(text + "\n")
        try:
            self.process.stdin.write(f"{text}\necho {marker}\n".encode())
            self.process.stdin.flush()
        except BrokenPipeError:
            raise NgspiceError("ngspice ended before it took its commands", self.commands, self.log) from None
        deadline = time.monotonic() + self.limit
        lines = []
        while True:
            line = self.readline(deadline)
            if line is None:
                break
            self.handle.write(line)
            if line.strip() == marker:
                self.handle.flush()
                process = subprocess.CompletedProcess(self.process.args, 0, "\n".join(lines), "")
                check_log(process, self.commands, self.log)
                return lines
            if not line.startswith("ngspice ") or " -> " not in line:
                lines.append(line.rstrip("\n"))
        self.handle.flush()
        raise NgspiceError("ngspice ended before it answered", self.commands, self.log)

    def cpu_seconds(self):
        """User and system CPU of the ngspice process so far, from /proc."""
        fields = Path(f"/proc/{self.process.pid}/stat").read_text().rsplit(")", 1)[1].split()
        return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")

    def close(self):
        try:
            self.process.stdin.write(b"quit\n")
            self.process.stdin.flush()
            self.process.stdin.close()
        except (BrokenPipeError, OSError):
            pass
        try:
            self.process.wait(timeout=60)
        except subprocess.TimeoutExpired:
            tools.stop(self.process)
            self.process.wait()
        self.selector.close()
        self.handle.close()


class Scaler:
    """The cell's reference arcs on the supply and temperature grid."""

    def __init__(self, kit, cell_name):
        self.kit = kit
        self.cell_name = cell_name
        self.typical = kit.typical_corner()
        self.nominal = kit.corner(self.typical).vdd
        self.highest = max(kit.corner(name).vdd for name in kit.kit_corners())

        # reference slew of every arc and edge, and a fanout 4 load of the cell's largest input
        self.slews, largest = reference_of(load_fit(kit, self.typical, cell_name),
                                           fit_path(kit, self.typical, cell_name))
        self.load = FANOUT * largest
        self.cell = Cell(kit, self.typical, cell_name)
        self.bench = self.cell.bench(self.typical)
        self.thresholds = self.bench.thresholds
        self.settle = settle_rule(load_probe(kit, cell_name))
        self.supplies = grid_supplies(self.nominal, LOWEST_VOLTS[kit.name])
        self.above = supplies_above(self.nominal, self.highest)
        self.session = None
        self.runs = 0
        self.transients = 0
        self.bisection = []

    def arcs(self):
        """(arc label, arc) of every arc."""
        return [(f"{arc.related}-{arc.output}", arc) for arc in self.cell.arcs]

    def keys(self):
        return [(label, arc.sense, edge) for label, arc in self.arcs() for edge in EDGES]

    def start(self, folder):
        frame = self.bench.frame([], f"{self.cell_name} supply and temperature scaling")
        self.session = Session(folder, self.kit.spiceinit(), frame)

    def simulate(self, point, vdd, temp):
        """Delay and slew of one point, growing its window up to eight times; None where it does not switch."""
        target = vdd if point_output_edge(point) == "rise" else 0.0
        base = point.settle
        for growth in GROWTHS:
            point.settle = base * growth
            self.transients += 1
            lines = self.session.send(self.bench.block(point, vdd=vdd, temp=temp))
            values = parse_measures("\n".join(lines), set(ARC_MEASURES)).get(point.ident)
            if values is None:
                raise NgspiceError(f"point {point.ident} printed nothing", self.session.commands, self.session.log)
            stop = point.window(self.thresholds)
            crossed = all(values.get(name) is not None and values[name] <= stop for name in ARC_MEASURES[:4])
            if values.get("v_end") is None:
                raise NgspiceError(f"point {point.ident}: the end level was not measured", self.session.commands,
                                   self.session.log)
            if crossed and abs(values["v_end"] - target) <= SWITCH_SHARE * vdd:
                if not values["t_first"] <= values["t_mid"] <= values["t_second"]:
                    raise NgspiceError(f"point {point.ident}: output crossings are out of order",
                                       self.session.commands, self.session.log)
                delay = values["t_mid"] - values["t_in"]
                slew = (values["t_second"] - values["t_first"]) / self.thresholds.derate
                return delay, slew, growth
        return None

    def window(self, last, input_slew):
        """Settling time after the ramp: the probe's rule, or a margin on the last delay and slew of the arc."""
        if last is None:
            return self.settle(self.load, input_slew)
        delay, slew = last
        return max(self.settle(self.load, input_slew), WINDOW_MARGIN * (abs(delay) + slew) + 0.5 * input_slew)

    def edge_point(self, arc, edge, vdd, temp, input_slew, last):
        """The slowest side state of one arc and output edge; None where a state does not switch."""
        candidates = []
        for state in arc.states:
            self.runs += 1
            point = Point(f"s{self.runs}", "arc", arc.related, arc.output, arclib.input_edge(arc.sense, edge),
                          input_slew, self.load, arc.sense, dict(state), self.window(last, input_slew))
            found = self.simulate(point, vdd, temp)
            if found is None:
                return None
            candidates.append(found)
        return slowest(candidates)

    def settle_arc(self, label, arc, vdd, temp, start, last):
        """Both edges of an arc, each driven by the output slew of the edge before it, repeated until settled.

        Returns ({edge: (delay, slew, growth)} or None where an edge does not switch, the repeats, and the
        input slews of the last run.
        """
        slews = dict(start)
        last = dict(last)
        for repeat in range(REPEATS + 1):
            found = {}
            for edge in EDGES:
                found[edge] = self.edge_point(arc, edge, vdd, temp, slews[edge], last.get(edge))
                if found[edge] is None:
                    return None, repeat, slews
            following = {edge: found[arclib.input_edge(arc.sense, edge)][1] for edge in EDGES}
            changes = {edge: abs(following[edge] - slews[edge]) / slews[edge] for edge in EDGES}
            if all(change < SLEW_SHARE for change in changes.values()):
                return found, repeat, slews
            if repeat == REPEATS:
                moved = ", ".join(f"{edge} {slews[edge] * 1e12:.2f} ps to {following[edge] * 1e12:.2f} ps"
                                  for edge in EDGES)
                raise NgspiceError(f"{label} ({arc.sense}) at {vdd:.4f} V and {temp:g} C has not settled after "
                                   f"{REPEATS} repeats: its input slews still move ({moved})",
                                   self.session.commands if self.session else None,
                                   self.session.log if self.session else None)
            slews = following
            last = {edge: found[edge][:2] for edge in EDGES}

    def fixed_arc(self, label, arc, vdd, temp, last):
        """Both edges of an arc at their reference slews."""
        found = {}
        for edge in EDGES:
            found[edge] = self.edge_point(arc, edge, vdd, temp, self.slews[label, arc.sense, edge], last.get(edge))
            if found[edge] is None:
                return None
        return found

    def start_slews(self, label, arc, history):
        """Where a settled run starts: the driving edge's reference slew, else extrapolated from the supplies before."""
        if not history:
            return {edge: self.slews[label, arc.sense, arclib.input_edge(arc.sense, edge)] for edge in EDGES}
        if len(history) == 1:
            return dict(history[-1])
        return {edge: history[-1][edge] ** 2 / history[-2][edge] for edge in EDGES}

    def walk(self, supplies, settled, seeds=None, upward=False):
        """Every arc and edge along the supplies in the order given, at every temperature.

        Going down, a temperature stops at its first point that does not switch. Going up from nominal,
        every point must switch. seeds gives each temperature's history of settled slews and last points.
        """
        points = {key: [] for key in self.keys()}
        for temp in TEMPERATURES:
            seed_history, seed_last = (seeds or {}).get(temp, ({}, {}))
            history = {pair: list(slews) for pair, slews in seed_history.items()}
            last = dict(seed_last)
            for vdd in supplies:
                print(f"graze: scale {self.kit.name} {self.cell_name}: {'settled' if settled else 'fixed-slew'} "
                      f"grid, {temp:g} C, {vdd:.2f} V", flush=True)
                stopped = False
                for label, arc in self.arcs():
                    previous = {edge: last.get((label, arc.sense, edge)) for edge in EDGES}
                    previous = {edge: value for edge, value in previous.items() if value is not None}
                    if settled:
                        start = self.start_slews(label, arc, history.get((label, arc.sense), []))
                        found, repeats, slews = self.settle_arc(label, arc, vdd, temp, start, previous)
                    else:
                        found = self.fixed_arc(label, arc, vdd, temp, previous)
                        slews = {edge: self.slews[label, arc.sense, edge] for edge in EDGES}
                    for edge in EDGES:
                        record = {"temp": temp, "vdd": vdd, "input_slew_s": slews[edge]}
                        if settled:
                            record["repeats"] = repeats
                        if found is None:
                            record["status"] = "no_switch"
                        else:
                            delay, slew, growth = found[edge]
                            record.update(status="switch", delay_s=delay, slew_s=slew, growth=growth)
                            last[label, arc.sense, edge] = (delay, slew)
                        points[label, arc.sense, edge].append(record)
                    if found is None:
                        if upward:
                            raise NgspiceError(f"{label} ({arc.sense}) does not switch at {vdd:.2f} V and {temp:g} C, "
                                               "above the nominal supply", self.session.commands, self.session.log)
                        stopped = True
                    elif settled:
                        history.setdefault((label, arc.sense), []).append(slews)

                # stop the descent at this temperature once a point does not switch
                if stopped:
                    break
        return points

    def seeds(self, grid):
        """Each temperature's settled slews and last points at the two highest supplies, for a walk upward."""
        seeds = {}
        for temp in TEMPERATURES:
            history, last = {}, {}
            for label, arc in self.arcs():
                for vdd in reversed(self.supplies[:2]):
                    found = {edge: point_at(grid[label, arc.sense, edge], temp, vdd) for edge in EDGES}
                    if all(point is not None and point["status"] == "switch" for point in found.values()):
                        history.setdefault((label, arc.sense), []).append(
                            {edge: found[edge]["input_slew_s"] for edge in EDGES})
                        for edge in EDGES:
                            last[label, arc.sense, edge] = (found[edge]["delay_s"], found[edge]["slew_s"])
            seeds[temp] = (history, last)
        return seeds

    def negative_at_nominal(self, grid):
        """The arc and edge keys whose TC is negative at the nominal supply."""
        negative = []
        for key, points in grid.items():
            cold, hot = point_at(points, COLD, self.nominal), point_at(points, HOT, self.nominal)
            if cold and hot and cold["status"] == hot["status"] == "switch" and hot["delay_s"] < cold["delay_s"]:
                negative.append(key)
        return negative

    def run_grid(self):
        """The settled grid from nominal down, continued above nominal where an arc is inverted at nominal."""
        grid = self.walk(self.supplies, True)
        negative = self.negative_at_nominal(grid)
        if negative and self.above:
            named = ", ".join("/".join(key) for key in negative)
            print(f"graze: scale {self.kit.name} {self.cell_name}: TC is negative at {self.nominal:.2f} V for "
                  f"{named}, so the grid continues up to {self.highest:.2f} V", flush=True)
            upper = self.walk(self.above, True, self.seeds(grid), upward=True)
            for key in grid:
                grid[key] = upper[key] + grid[key]
        return grid, bool(negative and self.above)

    def tc_at(self, vdd, keys, grid):
        """TC (s/K) at an off-grid supply: the mean delay of the given keys at 125 C less -40 C, settled there."""
        arcs = []
        for label, sense, _ in keys:
            arc = next(arc for name, arc in self.arcs() if name == label and arc.sense == sense)
            if (label, arc) not in arcs:
                arcs.append((label, arc))
        delays = {}
        for temp in (COLD, HOT):
            found = delays[temp] = {}
            for label, arc in arcs:
                start, last = {}, {}
                for edge in EDGES:
                    upper, lower = neighbours(grid[label, arc.sense, edge], temp, vdd)
                    start[edge] = slew_between(upper, lower, vdd)
                    last[edge] = (upper["delay_s"], upper["slew_s"])
                result, repeats, slews = self.settle_arc(label, arc, vdd, temp, start, last)
                if result is None:
                    raise NgspiceError(f"{label} ({arc.sense}) does not switch at {vdd:.4f} V and {temp:g} C in the "
                                       "bisection", self.session.commands, self.session.log)
                self.bisection.append({"arc": label, "sense": arc.sense, "vdd": vdd, "temp": temp,
                                       "repeats": repeats, "input_slews_s": dict(slews),
                                       "delays_s": {edge: result[edge][0] for edge in EDGES}})
                for edge in EDGES:
                    found[label, arc.sense, edge] = result[edge][0]
        return mean_tc(delays, keys)

    def kit_points(self, pair):
        """Delay of every arc and edge at its reference slew and the load, at the kit's two typical temperatures."""
        delays = {}
        for temp in pair["temperatures"]:
            print(f"graze: scale {self.kit.name} {self.cell_name}: kit comparison at {temp:g} C, "
                  f"{pair['vdd']:.2f} V", flush=True)
            for label, arc in self.arcs():
                found = self.fixed_arc(label, arc, pair["vdd"], temp, {})
                if found is None:
                    raise NgspiceError(f"{label} ({arc.sense}) does not switch at {pair['vdd']:.2f} V and {temp:g} C",
                                       self.session.commands, self.session.log)
                for edge in EDGES:
                    delays.setdefault((label, arc.sense, edge), []).append(found[edge][0])
        return delays


def reference_of(fit, path):
    """Reference slew of every arc and edge, and the largest Cin, from a complete fit."""
    if fit.get("status") != "complete":
        raise ScalingError(f"{path}: status = {fit.get('status')!r}, so the cell has no reference slew "
                           f"({fit.get('reason') or 'no reason given'})")
    entries = fit.get("fits")
    if not isinstance(entries, list) or not entries:
        raise ScalingError(f"{path}: fits = {entries!r} is not a list of arcs and edges")
    slews, inputs = {}, []
    for entry in entries:
        if not isinstance(entry, dict) or not all(isinstance(entry.get(name), str)
                                                  for name in ("arc", "sense", "edge")):
            raise ScalingError(f"{path}: a fit lacks its arc, sense or edge: {entry!r}")
        where = f"{path}: {entry['arc']} ({entry['sense']}) {entry['edge']}"
        for name in ("reference_slew_s", "cin_f"):
            if not is_number(entry.get(name)) or entry[name] <= 0:
                raise ScalingError(f"{where}: {name} = {entry.get(name)!r} is not a positive number")
        slews[entry["arc"], entry["sense"], entry["edge"]] = entry["reference_slew_s"]
        inputs.append(entry["cin_f"])
    return slews, max(inputs)


def python_cpu():
    """User and system CPU of this process since it started, imports included."""
    usage = resource.getrusage(resource.RUSAGE_SELF)
    return usage.ru_utime + usage.ru_stime


def grid_supplies(nominal, lowest):
    count = int(round((nominal - lowest) / STEP_VOLTS))
    return [round(nominal - step * STEP_VOLTS, 4) for step in range(count + 1)]


def supplies_above(nominal, highest):
    """Supplies above nominal in grid steps, ending exactly at the highest, in rising order."""
    found = []
    step = 1
    while nominal + step * STEP_VOLTS < highest - 1e-6:
        found.append(round(nominal + step * STEP_VOLTS, 4))
        step += 1
    if highest > nominal + 1e-6:
        found.append(round(highest, 4))
    return found


def point_at(points, temp, vdd):
    return next((point for point in points if point["temp"] == temp and abs(point["vdd"] - vdd) < 1e-9), None)


def neighbours(points, temp, vdd):
    """The switching grid points at this temperature just above and just below the supply."""
    switching = [point for point in points if point["temp"] == temp and point["status"] == "switch"]
    above = [point for point in switching if point["vdd"] >= vdd]
    below = [point for point in switching if point["vdd"] <= vdd]
    if not above or not below:
        raise NgspiceError(f"no switching grid points at {temp:g} C on both sides of {vdd:.4f} V")
    return min(above, key=lambda point: point["vdd"]), max(below, key=lambda point: point["vdd"])


def slew_between(upper, lower, vdd):
    """A start value for the bisection's settling, linear in the supply between two settled grid points."""
    if upper["vdd"] == lower["vdd"]:
        return upper["input_slew_s"]
    share = (upper["vdd"] - vdd) / (upper["vdd"] - lower["vdd"])
    return upper["input_slew_s"] + share * (lower["input_slew_s"] - upper["input_slew_s"])


def entries(grid):
    """The result file's list of arcs and edges, each with its points by temperature and falling supply."""
    return [{"arc": label, "sense": sense, "edge": edge,
             "points": sorted(points, key=lambda point: (point["temp"], -point["vdd"]))}
            for (label, sense, edge), points in grid.items()]


def scale(kit, cell_name):
    """Run the grid of one cell and its inversion gates, and write the result.

    A study that fails writes no result, only its failure record under build/failed, so that the next
    make runs it again.
    """
    command = f"graze scale {kit.name} {cell_name}"
    target = result_path(kit, cell_name)
    data = {"kit": kit.name, "cell": cell_name, "run": None}
    scaler = None
    folder = root() / "build" / "runs" / kit.name / "scaling" / cell_name
    cost = {}
    failure = None
    try:
        data["run"] = run_record(command)
        scaler = Scaler(kit, cell_name)

        # read the kit's tables first, so a missing one fails before any simulation
        pair = kit_pair(kit)
        kit_rows = []
        if pair["status"] == "compared":
            for label, arc in scaler.arcs():
                for edge in EDGES:
                    slew = scaler.slews[label, arc.sense, edge]
                    kit_rows.append({"arc": label, "sense": arc.sense, "edge": edge, "input_slew_s": slew,
                                     "load_f": scaler.load, "kit": [kit_table_delay(
                                         path, cell_name, label, arc.sense, edge, slew, scaler.load,
                                         scaler.thresholds) for path in pair["files"]]})

        scaler.start(folder)

        # run each stage and note its ngspice CPU and transient count
        def stage(name, work):
            cpu, runs = scaler.session.cpu_seconds(), scaler.transients
            value = work()
            cost[name] = {"ngspice_cpu_s": scaler.session.cpu_seconds() - cpu,
                          "simulations": scaler.transients - runs}
            cost["total_cpu_s"] = scaler.session.cpu_seconds() + python_cpu()
            return value

        cost.update(model_load={"ngspice_cpu_s": scaler.session.cpu_seconds(), "simulations": 0}, total_cpu_s=0.0)
        grid, extended = stage("settled_grid", scaler.run_grid)
        supplies = sorted({point["vdd"] for points in grid.values() for point in points}, reverse=True)
        fixed = stage("fixed_grid", lambda: scaler.walk(supplies, False))
        if pair["status"] == "compared":
            project = stage("kit_points", lambda: scaler.kit_points(pair))
            for row in kit_rows:
                row["project_delay_s"] = project[row["arc"], row["sense"], row["edge"]]
        low, high = kit.qualified()
        data.update({
            "status": "complete",
            "extrapolated_celsius": [temp for temp in TEMPERATURES if not low <= temp <= high],
            "reference": {"slew_rule": SLEW_RULE, "fixed_rule": FIXED_RULE, "load_f": scaler.load,
                          "settle_share": SLEW_SHARE, "repeats": REPEATS,
                          "slews_s": {"/".join(key): value for key, value in scaler.slews.items()}},
            "temperatures": list(TEMPERATURES), "supplies": supplies, "nominal_v": scaler.nominal,
            "highest_v": scaler.highest, "extended": extended,
            "arcs": entries(grid), "fixed": entries(fixed),
            "kit_comparison": {**pair, "rows": kit_rows} if pair["status"] == "compared" else pair,
            "cost": cost})

        # bisect every bracket of every arc, edge and the cell figure
        def bisect_all():
            gates = []
            for figure in analyse(data, kit)["figures"]:
                keys = [tuple(key.split("/")) for key in figure["keys"]]
                for bracket in figure["brackets"]:
                    print(f"graze: scale {kit.name} {cell_name}: bisecting {figure['name']} between "
                          f"{bracket['low_vdd']:.2f} V and {bracket['high_vdd']:.2f} V", flush=True)
                    scaler.bisection = []
                    record = gate(bracket, lambda vdd: scaler.tc_at(vdd, keys, grid))
                    gates.append({"figure": figure["name"], **record, "points": scaler.bisection})
            return gates

        data["gates"] = stage("bisection", bisect_all)

        # A bisection point that could not be simulated fails the study, because its gate has no figure.
        failed = [record for record in data["gates"] if record["result"] == "fail"]
        if failed:
            raise ScalingError("; ".join(
                f"the bisection of {record['figure']} between {record['bracket']['low_vdd']:g} V and "
                f"{record['bracket']['high_vdd']:g} V failed: {record['reason']}" for record in failed))
    except (NgspiceError, ScalingError, KitError, ReportError, GateError, tools.ToolError) as error:
        failure = error
    except Exception as error:
        # record an unexpected error as well, so that no older result stands for this run, then raise it
        record_failure(target, data, error, scaler)
        raise
    finally:
        if scaler and scaler.session:
            if scaler.session.process.poll() is None:
                python = python_cpu()
                cost.update(python_cpu_s=python, total_cpu_s=scaler.session.cpu_seconds() + python)
            scaler.session.close()
    if failure is not None:
        return record_failure(target, data, failure, scaler)
    write_json(target, data)
    clear_failure(target)
    print(f"graze: wrote {target.relative_to(root())}", flush=True)
    return data


def record_failure(target, data, error, scaler):
    """Write why a study failed under build/failed and remove its result."""
    if isinstance(error, NgspiceError):
        fields = error.record()
    else:
        reason = str(error) if isinstance(error, (KitError, ReportError, ValueError)) \
            else f"{type(error).__name__}: {error}"
        log = Path(scaler.session.log).resolve() if scaler and scaler.session and scaler.session.log else None
        if log is not None and log.is_relative_to(root()):
            log = log.relative_to(root())
        fields = {"status": "failed", "reason": reason, "deck": None, "log": str(log) if log else None}
    record = {"kit": data["kit"], "cell": data["cell"], "run": data.get("run"), **fields}
    path = write_failure(target, record)
    where = f" (log {record['log']})" if record["log"] else ""
    print(f"graze: scale {data['kit']} {data['cell']} failed: {record['reason']}{where}", flush=True)
    print(f"graze: wrote {path.relative_to(root())}, and no result", flush=True)
    return record


def scaling_problems(kit, cell_name, kits):
    """Why a cell's scaling study fails, each line headed FAILED or NOT RUN.

    The study fails when it failed to run, when its result is garbled, when a stored gate disagrees with
    its recomputation, or when a recomputed gate misses and signoff/pending does not list the cell. A
    listed cell whose gates all pass fails too, because its row must go.
    """
    key = f"{kit.name}:scaling:{cell_name}"
    try:
        data = load_study(kit, cell_name)
        if data["status"] == "not_run":
            return [f"NOT RUN {key}: neither {result_path(kit, cell_name).relative_to(root())} nor a failure "
                    f"record exists: run `graze scale {kit.name} {cell_name}`"]
        if data["status"] == "failed":
            where = ", ".join(f"{name} {data[name]}" for name in ("deck", "log") if data.get(name))
            return [f"FAILED {key}: the study failed: {data['reason']}" + (f" ({where})" if where else "")]
        records, problems = recheck(data, kit)
    except (ReportError, GateError) as error:
        return [f"FAILED {key}: {error}"]
    if problems:
        return [f"FAILED {key}: {problem}" for problem in problems]

    # hold the recomputed misses to signoff/pending
    listed = key in {row.key for row in read(root() / "signoff" / "pending", kits)}
    missed = [record for record in records if record["result"] != "pass"]
    if missed and listed:
        for record in missed:
            print(f"graze: listed in signoff/pending ({key}): {record['figure']} missed by "
                  f"{abs(record['difference_mv']):.1f} mV", flush=True)
        return []
    if listed:
        return [f"FAILED {key}: every inversion gate passes, so its signoff/pending row must go"]
    return [f"FAILED {key}: the inversion supply of {record['figure']} is {record['difference_mv']:+.1f} mV off the "
            f"bisected {record['bisected_v']:.4f} V, beyond the bound of {record['bound_mv']:g} mV"
            for record in missed]
