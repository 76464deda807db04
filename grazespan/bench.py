# CPU benchmark of ngspice runs
#
# A benchmark, not a test: it reports CPU seconds per model load and per table point
# against the design's budgets, and is never part of `make test`.

import os
import re
import shutil
import statistics
import subprocess
from pathlib import Path

from .kit import Kit, root
from .ngspice import (ARC_MEASURES, NgspiceError, Rerun, arc_values, check_log, parse_measures, prepare_run,
                      run_record)
from .sweep import Cell, indexes, load_probe, settle_rule

# budgets of the design (architecture, section Budgets), in CPU seconds
POINT_BUDGET = 0.05
LOAD_BUDGETS = {"sky130": 4.0, "sg13g2": 0.2}
REPEATS = 3
# ngspice's own analysis time over the measured CPU a point: it leaves out the alters and
# measures, and the model load's spread between runs moves the difference; a factor of 2 falls outside
SECOND_OPINION = (0.6, 1.2)
_ANALYSIS = re.compile(r"^Total analysis time \(seconds\) = (\S+)\s*$")


def cpu_run(folder, deck_text, spiceinit):
    """Run one deck in ngspice; return its CPU seconds (user and system) and its output."""
    deck, log = prepare_run(folder, spiceinit, deck_text)
    try:
        with open(log, "w") as out:
            process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=out,
                                       stderr=subprocess.STDOUT, text=True)
            _, status, usage = os.wait4(process.pid, 0)
            process.returncode = os.waitstatus_to_exitcode(status)
    except FileNotFoundError:
        raise NgspiceError("ngspice is not on the path") from None
    text = log.read_text()
    check_log(subprocess.CompletedProcess(process.args, process.returncode, text, ""), deck, log)
    return usage.ru_utime + usage.ru_stime, text


def analysis_seconds(text):
    """The last 'Total analysis time' that `rusage time` printed; missing or garbled fails."""
    found = None
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("Total analysis time"):
            match = _ANALYSIS.match(line.strip())
            if not match:
                raise NgspiceError(f"unparsed analysis time on line {number}: {line!r}")
            try:
                found = float(match.group(1))
            except ValueError:
                raise NgspiceError(f"unparsed analysis time on line {number}: {line!r}") from None
    if found is None:
        raise NgspiceError("ngspice printed no total analysis time")
    return found


def figures(load_runs, point_runs, analysis_runs, points):
    """Model load and point CPU from repeated runs: medians, and the point's share by difference."""
    if points < 1 or not load_runs or not point_runs or not analysis_runs:
        raise ValueError("a benchmark needs at least one run of each kind and one point")
    load = statistics.median(load_runs)
    total = statistics.median(point_runs)
    per_point = (total - load) / points
    if per_point <= 0:
        raise ValueError(f"the point runs took {total:.3f} s, no more than the model load alone ({load:.3f} s)")
    analysis = statistics.median(analysis_runs) / points
    return {"model_load": load, "per_point": per_point, "analysis_per_point": analysis,
            "analysis_share": analysis / per_point}


def judge(kit_name, result):
    """Which figure is over its budget, or whose second opinion disagrees: a short label and a line each."""
    problems = {}
    load, budget = result["model_load"], LOAD_BUDGETS[kit_name]
    if load > budget:
        problems["model load over"] = f"{kit_name}: model load {load:.3f} s is over its budget of {budget} s"
    if result["per_point"] > POINT_BUDGET:
        problems["point over"] = (f"{kit_name}: a table point takes {result['per_point']:.4f} s, "
                                  f"over its budget of {POINT_BUDGET} s")
    low, high = SECOND_OPINION
    if not low <= result["analysis_share"] <= high:
        problems["second opinion disagrees"] = (f"{kit_name}: ngspice's own analysis time is "
                                                f"{result['analysis_share']:.2f} of the measured CPU a point, "
                                                f"outside {low} to {high}")
    return problems


def bench(kit_name, corner, cell_name, repeats=REPEATS):
    """Time the model load and the first table grid of one cell at one corner."""
    kit = Kit(kit_name)
    probe_data = load_probe(kit_name, cell_name)
    if probe_data["status"] != "complete":
        raise NgspiceError(f"the load probe of {cell_name} failed: {probe_data['reason']}")
    cell = Cell(kit, corner, cell_name)
    bench_frame = cell.bench(corner)
    slews, loads = indexes(probe_data)
    points = cell.points(slews, loads, settle_rule(probe_data), "b")
    folder = root() / "build" / "runs" / "bench" / kit_name
    spiceinit = kit.spiceinit()

    # write the two decks: models only, and every point of the first grid
    blocks = [bench_frame.block(point) for point in points]
    empty = bench_frame.frame([], f"{cell_name} at {corner}: model load only")
    full = bench_frame.frame(blocks + ["rusage time"], f"{cell_name} at {corner}: {len(points)} table points")

    # run each deck in turn, a fixed number of times
    load_runs, point_runs, analysis_runs = [], [], []
    for repeat in range(repeats):
        print(f"graze: bench {kit_name} {cell_name} at {corner}: run {repeat + 1} of {repeats}", flush=True)
        seconds, _ = cpu_run(folder / "load", empty, spiceinit)
        load_runs.append(seconds)
        seconds, text = cpu_run(folder / "points", full, spiceinit)
        point_runs.append(seconds)
        analysis_runs.append(analysis_seconds(text))
        check_points(text, points, bench_frame, folder / "points")
    if not os.environ.get("GRAZE_KEEP_RUNS"):
        shutil.rmtree(folder)
    result = figures(load_runs, point_runs, analysis_runs, len(points))
    return {"kit": kit_name, "corner": corner, "cell": cell_name, "points": len(points), "repeats": repeats,
            "load_runs": load_runs, "point_runs": point_runs, "analysis_runs": analysis_runs, **result}


def check_points(text, points, bench_frame, folder):
    """Fail unless every point measured inside its first window, as a table point must."""
    measures = parse_measures(text, set(ARC_MEASURES))
    for point in points:
        if point.ident not in measures:
            raise NgspiceError(f"point {point.ident} printed nothing", folder / "deck.sp", folder / "deck.log")
        try:
            arc_values(measures[point.ident], point, bench_frame.thresholds, bench_frame.corner.vdd)
        except Rerun as reason:
            raise NgspiceError(f"{reason}: a benchmark point must settle in its first window",
                               folder / "deck.sp", folder / "deck.log") from None


def machine():
    """The processor model and core count, as /proc/cpuinfo gives them."""
    model = "unknown processor"
    for line in Path("/proc/cpuinfo").read_text().splitlines():
        if line.startswith("model name"):
            model = line.split(":", 1)[1].strip()
            break
    return f"{model}, {os.cpu_count()} cores"


def report(results, command):
    """reports/bench.md: the figures beside their budgets, and the run that made them."""
    record = run_record(command)
    lines = ["# CPU benchmark", "",
             f"Made by `{command}` on {record['date']} with graze-span {record['graze_span']} and "
             f"{record['ngspice']}, on {machine()}. Each figure is the median of {results[0]['repeats']} runs; "
             "CPU seconds are user plus system time of the ngspice process, read from the operating system.", "",
             "You read it as follows: the model load is a process that reads the deck and quits; the point figure "
             "is the CPU of a process that runs the cell's first 8 by 8 table grid, less the model load, over "
             "its points. Each point runs at the default time step in its first window. ngspice's own "
             "`rusage time` (the transient analyses alone) is the second opinion on the point figure.", "",
             "| kit | cell | corner | points | model load (s) | budget (s) | per point (s) | budget (s) "
             "| ngspice analysis per point (s) | share | result |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    for result in results:
        verdict = ", ".join(judge(result["kit"], result)) or "within"
        lines.append(f"| {result['kit']} | {result['cell']} | {result['corner']} | {result['points']} "
                     f"| {result['model_load']:.3f} | {LOAD_BUDGETS[result['kit']]} | {result['per_point']:.4f} "
                     f"| {POINT_BUDGET} | {result['analysis_per_point']:.4f} | {result['analysis_share']:.2f} "
                     f"| {verdict} |")
    lines += ["", "The design's other budgets (whole libraries, unseen points, scaling, wires) are not "
              "benchmarked here.", ""]
    path = root() / "reports" / "bench.md"
    path.write_text("\n".join(lines))
    return path
