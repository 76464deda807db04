# Unseen table points

import random
import zlib

from .. import arcs as arclib
from ..kit import recorded_thresholds, root
from ..liberty import read_tables
from ..ngspice import Point, run, run_record
from ..records import write_json
from ..spec import accuracy
from ..sweep import Cell, is_on_axis, load_probe, load_sweep, run_folder, settle_rule, slowest, step, tidy
from ..table import interpolate

TABLES = {"rise": ("cell_rise", "rise_transition"), "fall": ("cell_fall", "fall_transition")}


def error_ratio(table_value, simulated, percent, seconds):
    """Error over the allowed error: the percentage or the absolute bound, whichever is larger."""
    allowed = max(percent / 100.0 * abs(simulated), seconds)
    return abs(table_value - simulated) / allowed


def draw(slews, loads, label, count):
    """Off-grid (slew, load) pairs, log-uniform inside the table, from a seed fixed by the label."""
    generator = random.Random(zlib.crc32(label.encode()))
    points = []
    while len(points) < count:
        slew = tidy(slews[0] * (slews[-1] / slews[0]) ** generator.random())
        load = tidy(loads[0] * (loads[-1] / loads[0]) ** generator.random())
        if is_on_axis(slew, slews) or is_on_axis(load, loads):
            continue
        points.append((slew, load))
    return points


def check_cell(kit, corner, cell_name):
    """Run the check on a complete sweep, and record a sweep that is not complete; a failed run leaves its record."""
    command = f"graze unseen {kit.name} {corner} {cell_name}"
    target = result_path(kit, corner, cell_name)
    with step(target, command, kit=kit.name, corner=corner, cell=cell_name):
        sweep = load_sweep(kit, corner, cell_name)
        if sweep["status"] == "complete":
            return check(kit, corner, cell_name, sweep)

        # record a sweep left out on its grid, which is a result and not a failure
        print(f"graze: no unseen-point check for {cell_name} at {corner}: the sweep is not complete", flush=True)
        data = {"kit": kit.name, "corner": corner, "cell": cell_name,
                "extrapolated": kit.extrapolated(corner), "run": run_record(command),
                "status": "not_run", "reason": f"the sweep is not complete: {sweep['reason']}"}
        write_json(target, data)
    return data


def check(kit, corner, cell_name, sweep, lib_file=None):
    """Simulate unseen points of every arc and edge and compare them with the written tables."""
    spec = accuracy("unseen_points")
    percent, seconds = spec["percent"], spec["ps"] * 1e-12
    count = int(spec["points_per_arc_edge_corner"])
    cell = Cell(kit, corner, cell_name)
    lib_file = lib_file or root() / "build" / "lib" / kit.name / corner / f"{cell_name}.lib"
    tables = read_tables(lib_file)
    settle = settle_rule(load_probe(kit, cell_name))

    plan, points = [], []
    for arc in cell.arcs:
        for out_edge in ("rise", "fall"):
            delay_name, slew_name = TABLES[out_edge]
            key = (cell_name, arc.related, arc.output, arc.sense, arc.when)
            if key + (delay_name,) not in tables or key + (slew_name,) not in tables:
                raise KeyError(f"{lib_file} lacks the {out_edge} tables of {arc.related}-{arc.output} ({arc.sense})")
            index_1, index_2, _ = tables[key + (delay_name,)]
            label = f"{kit.name}/{corner}/{cell_name}/{arc.related}-{arc.output}/{arc.sense}/{out_edge}"
            in_edge = arclib.input_edge(arc.sense, out_edge)
            for slew, load in draw(index_1, index_2, label, count):
                idents = []
                for state in arc.states:
                    ident = f"u{len(points)}"
                    points.append(Point(ident, "arc", arc.related, arc.output, in_edge, slew, load, arc.sense,
                                        dict(state), settle(load, slew)))
                    idents.append(ident)
                plan.append((key, out_edge, slew, load, idents, label))

    bench = cell.bench(corner, recorded_thresholds(sweep))
    print(f"graze: unseen {kit.name} {corner} {cell_name}: simulating {len(points)} points", flush=True)
    results = run(bench, points, run_folder(kit, corner, cell_name, "unseen"),
                  f"{cell_name} unseen points at {corner}")

    worst = {"ratio": 0.0}
    rows = []
    for key, out_edge, slew, load, idents, label in plan:
        delay, transition, _ = slowest([(*results[ident], ident) for ident in idents])
        for name, simulated in zip(TABLES[out_edge], (delay, transition)):
            index_1, index_2, values = tables[key + (name,)]
            value = interpolate(index_1, index_2, values, slew, load)
            ratio = error_ratio(value, simulated, percent, seconds)
            row = {"arc": label, "table": name, "slew": slew, "load": load, "table_s": value,
                   "simulated_s": simulated, "error_pct": 100 * (value - simulated) / abs(simulated),
                   "error_ps": (value - simulated) * 1e12, "ratio": ratio}
            rows.append(row)
            if ratio > worst["ratio"]:
                worst = row
    status = "pass" if worst["ratio"] <= 1.0 else "fail"
    data = {"kit": kit.name, "corner": corner, "cell": cell_name, "status": status, "worst": worst,
            "points": len(plan), "bound": {"percent": percent, "ps": spec["ps"]}, "rows": rows,
            "library": str(lib_file.relative_to(root()) if lib_file.is_absolute() else lib_file),
            "extrapolated": kit.extrapolated(corner),
            "run": run_record(f"graze unseen {kit.name} {corner} {cell_name}")}
    write_json(result_path(kit, corner, cell_name), data)
    print(f"graze: unseen {kit.name} {corner} {cell_name}: {status}, worst {describe(worst)}", flush=True)
    return data


def describe(worst):
    if "table" not in worst:
        return "none"
    return (f"{worst['error_pct']:+.2f}% ({worst['error_ps']:+.2f} ps) in {worst['table']} of {worst['arc']} "
            f"at {worst['slew'] * 1e12:.4g} ps, {worst['load'] * 1e15:.4g} fF")


def result_path(kit, corner, cell_name):
    return root() / "build" / "checks" / "unseen" / kit.name / corner / f"{cell_name}.json"
