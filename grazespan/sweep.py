# Driver sweeps

import contextlib
import datetime
import math
import time

from . import arcs as arclib
from . import records
from .kit import root
from .ngspice import Bench, NgspiceError, Point, run, run_record
from .records import read_json, write_json

SLEW_RANGE = (5e-12, 1.5e-9)
LOAD_START = 0.5e-15
INDEX_POINTS = 8
SPLIT_PERCENT = 4.0
SPLIT_SECONDS = 1.5e-12
SPLIT_ROUNDS = 3
PROBE_SLEW = 100e-12
PROBE_LOADS = (10e-15, 50e-15)
RECEIVER_SETTLE = 2e-9
TABLES = {"rise": ("cell_rise", "rise_transition"), "fall": ("cell_fall", "fall_transition")}


def geometric(start, stop, count):
    ratio = (stop / start) ** (1.0 / (count - 1))
    return [start * ratio ** step for step in range(count)]


def tidy(value):
    """Round an index value to four significant digits, so Liberty and JSON agree."""
    return float(f"{value:.4g}")


def slowest(candidates):
    """The largest delay with its state, and the largest transition of any state; ties keep the first.

    Each table takes its own worst, because two side states can switch within a picosecond of each other
    yet differ in output slew by 10% (mux2_1 A0 with A1 low or high), so the slew of the slower state
    would jump where their delays cross and no grid could follow it.
    """
    if not candidates:
        raise ValueError("no side state to choose from")
    best = candidates[0]
    for candidate in candidates[1:]:
        if candidate[0] > best[0]:
            best = candidate
    return best[0], max(candidate[1] for candidate in candidates), best[2]


def sweep_path(kit, corner, cell):
    return root() / "build" / "sweeps" / kit.name / corner / f"{cell}.json"


def probe_path(kit, cell):
    return root() / "build" / "sweeps" / kit.name / "probe" / f"{cell}.json"


def run_folder(kit, corner, cell, step):
    return root() / "build" / "runs" / kit.name / corner / cell / step


def failure_fields(error):
    """What a failure record holds of an error: its reason, and the deck and log of a failed tool run."""
    if isinstance(error, NgspiceError):
        return error.record()
    reason = str(error) or type(error).__name__
    return {"status": "failed", "reason": reason, "deck": None, "log": getattr(error, "log", None)}


@contextlib.contextmanager
def step(target, command, **names):
    """Run one make-driven step that writes target.

    A step that fails leaves no target and writes its failure record instead, so make sees it fail and the
    next make runs it again; a step that ends normally clears any earlier record.
    """
    try:
        yield
    except Exception as error:
        records.write_failure(target, {**names, "command": command, **failure_fields(error),
                                       "date": datetime.datetime.now(datetime.timezone.utc).date().isoformat()})
        raise
    records.clear_failure(target)


class Cell:
    """A cell's pins and arcs, as the kit's Liberty functions give them."""

    def __init__(self, kit, corner, name):
        self.kit = kit
        self.name = name
        view = kit.cell_view(name, corner)
        self.view = view
        self.inputs = [pin.name for pin in view.pins if pin.direction == "input"]
        self.outputs = [pin.name for pin in view.pins if pin.direction == "output"]
        self.arcs = []
        for pin in view.pins:
            if pin.direction == "output":
                if not pin.function:
                    raise NgspiceError(f"{name}: output {pin.name} has no function")
                self.arcs += arclib.derive(pin.function, pin.name, self.inputs)
        if not self.arcs:
            raise NgspiceError(f"{name}: no timing arc found")

    def bench(self, corner, thresholds=None):
        return Bench(self.kit, corner, self.name, self.inputs, self.outputs, thresholds=thresholds)

    def points(self, slews, loads, settle, prefix, edges=("rise", "fall")):
        """Points for every arc, sensitising state, input edge, slew and load."""
        found = []
        for arc_index, arc in enumerate(self.arcs):
            for state_index, state in enumerate(arc.states):
                for edge in edges:
                    for slew in slews:
                        for load in loads:
                            ident = f"{prefix}{len(found)}"
                            found.append(Point(ident, "arc", arc.related, arc.output, edge, slew, load,
                                               arc.sense, dict(state), settle(load, slew)))
        return found


def probe(kit, cell_name):
    """Find the largest useful load at the slow corner and write it; a failed probe leaves its record."""
    command = f"graze probe {kit.name} {cell_name}"
    target = probe_path(kit, cell_name)
    with step(target, command, kit=kit.name, cell=cell_name):
        slow = next(name for name, corner in kit.corners.items() if corner.process == "ss")
        base = {"kit": kit.name, "cell": cell_name, "corner": slow, "run": run_record(command)}
        print(f"graze: probing {cell_name} at {slow} for its largest useful load", flush=True)
        started = time.monotonic()
        data = {**base, **_probe(Cell(kit, slow, cell_name), slow)}
        write_json(target, data)
        print(f"graze: probed {cell_name}: largest load {data['largest_load'] * 1e15:.4g} fF, done in "
              f"{time.monotonic() - started:.0f} s", flush=True)
    return data


def _probe(cell, slow):
    kit, cell_name = cell.kit, cell.name
    bench = cell.bench(slow)
    arc = cell.arcs[0]

    def measure(loads):
        points = []
        for load in loads:
            for edge in ("rise", "fall"):
                ident = f"p{len(points)}"
                points.append(Point(ident, "arc", arc.related, arc.output, edge, PROBE_SLEW, load, arc.sense,
                                    dict(arc.states[0]), 10e-9))
        results = run(bench, points, run_folder(kit, "probe", cell_name, "probe"), f"{cell_name} load probe")
        return points, results

    points, results = measure(PROBE_LOADS)
    terms = {}
    for edge in ("rise", "fall"):
        pairs = [(point.load, results[point.ident]) for point in points if point.input_edge == edge]
        (c1, (d1, s1)), (c2, (d2, s2)) = pairs
        slope = (s2 - s1) / (c2 - c1)
        terms[edge] = {"slew_slope": slope, "slew_at_zero": s1 - slope * c1,
                       "delay_slope": (d2 - d1) / (c2 - c1), "delay_at_zero": d1 - (d2 - d1) / (c2 - c1) * c1}
    largest = min((SLEW_RANGE[1] - terms[edge]["slew_at_zero"]) / terms[edge]["slew_slope"] for edge in terms)

    # confirm with one more pair of runs and a secant step
    points, results = measure([largest])
    reached = max(results[point.ident][1] for point in points)
    worst = max(terms[edge]["slew_slope"] for edge in terms)
    useful = largest + (SLEW_RANGE[1] - reached) / worst
    found = {"status": "complete", "useful_load": tidy(useful), "largest_load": tidy(useful), "terms": terms}

    # reach the largest test net and its receiver on a path driver
    if cell_name in kit.config["path_drivers"]:
        receiver = kit.config["path_receiver"]
        folder = run_folder(kit, "probe", cell_name, "receiver")
        path_load = kit.config["path_net_farads"] + receiver_capacitance(kit, receiver, folder)
        found["path_load"] = tidy(path_load)
        found["largest_load"] = tidy(max(useful, path_load))
    return found


def receiver_capacitance(kit, cell_name, folder):
    """The largest pin capacitance of a receiver cell, over its pins, both edges and every corner.

    The slow corner alone is not enough: sg13g2_inv_4 reads 11.9 fF there and 13.5 fF at fast_1p32V_m40C.
    """
    largest = 0.0
    for corner in kit.corners:
        cell = Cell(kit, corner, cell_name)
        capacitance = pin_capacitance(cell, corner, cell.bench(corner), LOAD_START,
                                      lambda load, slew: RECEIVER_SETTLE, folder / corner)
        largest = max(largest, *(value for pin in capacitance.values() for value in pin.values()))
    return largest


def settle_rule(probe_data):
    """Window after the ramp: generous against the slow corner's delay and edge."""
    terms = probe_data["terms"]

    def settle(load, slew):
        delay = max(terms[edge]["delay_at_zero"] + terms[edge]["delay_slope"] * load for edge in terms)
        edge = max(terms[edge]["slew_at_zero"] + terms[edge]["slew_slope"] * load for edge in terms)
        return max(0.3e-9, 2.0 * abs(delay) + 4.0 * edge + 0.5 * slew)
    return settle


def load_probe(kit, cell_name):
    """The load probe of a cell; a missing, failed or garbled one fails naming its file."""
    path = probe_path(kit, cell_name)
    if not path.exists():
        failure = records.read_failure(path)
        if failure:
            raise NgspiceError(f"the load probe of {cell_name} failed: {failure.get('reason')}",
                               failure.get("deck"), failure.get("log"))
        raise NgspiceError(f"{path} is missing: run `graze probe {kit.name} {cell_name}` first")
    data = read_json(path)
    if data.get("status") != "complete":
        raise NgspiceError(f"{path} holds no complete probe (status {data.get('status')!r}): "
                           f"run `graze probe {kit.name} {cell_name}` again")
    return data


def indexes(probe_data):
    slews = [tidy(value) for value in geometric(SLEW_RANGE[0], SLEW_RANGE[1], INDEX_POINTS)]
    loads = [tidy(value) for value in geometric(LOAD_START, probe_data["largest_load"], INDEX_POINTS)]
    return slews, loads


def pin_capacitance(cell, corner, bench, smallest_load, settle, folder):
    """Charge over swing on both input edges, in the first sensitising state of each pin."""
    points = []
    for arc in cell.arcs:
        if any(point.pin == arc.related for point in points):
            continue
        for edge in ("rise", "fall"):
            points.append(Point(f"c{len(points)}", "pincap", arc.related, arc.output, edge, 50e-12,
                                smallest_load, arc.sense, dict(arc.states[0]), settle(smallest_load, 50e-12)))
    results = run(bench, points, folder, f"{cell.name} pin capacitance at {corner}")
    capacitance = {}
    for point in points:
        capacitance.setdefault(point.pin, {})[point.input_edge] = results[point.ident]
    return capacitance


class Grid:
    """Simulated values keyed by arc, state, input edge, slew and load."""

    def __init__(self, cell, bench, settle, folder):
        self.cell = cell
        self.bench = bench
        self.settle = settle
        self.folder = folder
        self.values = {}
        self.runs = 0

    def simulate(self, slews, loads):
        wanted = []
        keys = {}
        seen = set()
        for point in self.cell.points(slews, loads, self.settle, f"r{self.runs}_"):
            arc_index, state_index = self.locate(point)
            key = (arc_index, state_index, point.input_edge, point.slew, point.load)
            if key in self.values or key in seen:
                continue
            keys[point.ident] = key
            seen.add(key)
            wanted.append(point)
        if not wanted:
            return
        results = run(self.bench, wanted, self.folder / f"run{self.runs}", f"{self.cell.name} sweep {self.runs}")
        self.runs += 1
        for ident, key in keys.items():
            self.values[key] = results[ident]

    def locate(self, point):
        for arc_index, arc in enumerate(self.cell.arcs):
            if arc.related == point.pin and arc.output == point.output and arc.sense == point.sense:
                return arc_index, arc.states.index(point.state)
        raise KeyError(point.ident)

    def table(self, arc_index, out_edge, slews, loads):
        """Delay and slew tables of one output edge, each point from its slowest side state."""
        arc = self.cell.arcs[arc_index]
        in_edge = arclib.input_edge(arc.sense, out_edge)
        delays, transitions, chosen = [], [], []
        for slew in slews:
            delay_row, slew_row, state_row = [], [], []
            for load in loads:
                candidates = [(*self.values[(arc_index, state_index, in_edge, slew, load)], state_index)
                              for state_index in range(len(arc.states))]
                delay, transition, state_index = slowest(candidates)
                delay_row.append(delay)
                slew_row.append(transition)
                state_row.append(state_index)
            delays.append(delay_row)
            transitions.append(slew_row)
            chosen.append(state_row)
        return delays, transitions, chosen


def midpoints(axis):
    return [tidy((axis[i] + axis[i + 1]) / 2) for i in range(len(axis) - 1)]


def centre_misses(grid, slews, loads):
    """Grid cells whose bilinear centre misses the simulated centre, with the worst error."""
    centre_slews, centre_loads = midpoints(slews), midpoints(loads)
    misses = set()
    worst = (0.0, None)
    for arc_index in range(len(grid.cell.arcs)):
        for out_edge in ("rise", "fall"):
            corner_tables = grid.table(arc_index, out_edge, slews, loads)
            centre_tables = grid.table(arc_index, out_edge, centre_slews, centre_loads)
            for which in (0, 1):
                table, centres = corner_tables[which], centre_tables[which]
                for i in range(len(slews) - 1):
                    for j in range(len(loads) - 1):
                        estimate = (table[i][j] + table[i + 1][j] + table[i][j + 1] + table[i + 1][j + 1]) / 4
                        actual = centres[i][j]
                        allowed = max(SPLIT_PERCENT / 100 * abs(actual), SPLIT_SECONDS)
                        ratio = abs(estimate - actual) / allowed
                        if ratio > worst[0]:
                            worst = (ratio, {"arc": arc_index, "edge": out_edge, "table": TABLES[out_edge][which],
                                             "slew": centre_slews[i], "load": centre_loads[j],
                                             "estimate": estimate, "simulated": actual})
                        if ratio > 1.0:
                            misses.add((i, j))
    return misses, worst


def characterise(kit, corner, cell_name):
    """Sweep one cell at one corner and write its results; a failed sweep leaves its record instead."""
    command = f"graze sweep {kit.name} {corner} {cell_name}"
    target = sweep_path(kit, corner, cell_name)
    with step(target, command, kit=kit.name, corner=corner, cell=cell_name):
        corner_data = kit.corner(corner)
        base = {"kit": kit.name, "corner": corner, "cell": cell_name, "vdd": corner_data.vdd,
                "temp": corner_data.temp, "process": corner_data.process, "extrapolated": kit.extrapolated(corner),
                "run": run_record(command)}
        probe_data = load_probe(kit, cell_name)
        data = {**base, **_sweep(Cell(kit, corner, cell_name), corner, probe_data)}
        write_json(target, data)
    return data


def _sweep(cell, corner, probe_data):
    kit_name, cell_name = cell.kit.name, cell.name
    bench = cell.bench(corner)
    settle = settle_rule(probe_data)
    slews, loads = indexes(probe_data)
    folder = run_folder(cell.kit, corner, cell_name, "sweep")

    # measure pin capacitance, then sweep the first grid
    print(f"graze: {kit_name} {corner} {cell_name}: pin capacitance and a {len(slews)}x{len(loads)} grid "
          f"of {len(cell.arcs)} arcs", flush=True)
    capacitance = pin_capacitance(cell, corner, bench, loads[0], settle, folder / "pincap")
    grid = Grid(cell, bench, settle, folder)
    grid.simulate(slews, loads)

    history = []
    status, reason = "complete", ""
    for round_number in range(SPLIT_ROUNDS + 1):
        grid.simulate(midpoints(slews), midpoints(loads))
        misses, worst = centre_misses(grid, slews, loads)
        history.append({"round": round_number, "slews": len(slews), "loads": len(loads),
                        "misses": len(misses), "worst_ratio": worst[0], "worst": worst[1]})
        print(f"graze: {kit_name} {corner} {cell_name}: round {round_number}, {len(slews)}x{len(loads)} grid, "
              f"{len(misses)} centres miss", flush=True)
        if not misses:
            break
        if round_number == SPLIT_ROUNDS:
            status = "refinement_failed"
            reason = (f"{len(misses)} grid centres still miss {SPLIT_PERCENT}% or {SPLIT_SECONDS * 1e12} ps "
                      f"after {SPLIT_ROUNDS} rounds (worst {worst[0]:.2f} times the split threshold)")
            break
        slews = sorted(set(slews) | {tidy((slews[i] + slews[i + 1]) / 2) for i, _ in misses})
        loads = sorted(set(loads) | {tidy((loads[j] + loads[j + 1]) / 2) for _, j in misses})
        grid.simulate(slews, loads)

    arcs = []
    for arc_index, arc in enumerate(cell.arcs):
        entry = {"related": arc.related, "output": arc.output, "sense": arc.sense,
                 "when": arc.when,
                 "states": arc.states, "tables": {}, "slowest_state": {}}
        for out_edge in ("rise", "fall"):
            delays, transitions, chosen = grid.table(arc_index, out_edge, slews, loads)
            delay_name, slew_name = TABLES[out_edge]
            entry["tables"][delay_name] = delays
            entry["tables"][slew_name] = transitions
            entry["slowest_state"][out_edge] = chosen
        arcs.append(entry)

    return {"status": status, "reason": reason, "thresholds": bench.thresholds.record(),
            "slews": slews, "loads": loads, "capacitance": capacitance, "arcs": arcs,
            "refinement": history, "runs": grid.runs, "points": len(grid.values)}


def load_sweep(kit, corner, cell_name):
    return read_json(sweep_path(kit, corner, cell_name))


def is_on_axis(value, axis, share=0.02):
    return any(abs(math.log(value / point)) < share for point in axis)
