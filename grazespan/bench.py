# CPU benchmark of ngspice runs

import os
import re
import shutil
import statistics
import subprocess
import threading
from pathlib import Path

from .kit import root
from .tools import timeout_of
from .ngspice import (ARC_MEASURES, NgspiceError, Rerun, arc_values, check_log, parse_measures, prepare_run,
                      run_record)
from .sweep import Cell, indexes, load_probe, settle_rule

# CPU budgets of a table point and of each kit's model load, in seconds
POINT_BUDGET = 0.05
LOAD_BUDGETS = {"sky130": 0.5, "sg13g2": 0.2}
REPEATS = 3
# ngspice's own analysis time over the measured CPU a point: it leaves out the alters and
# measures, so it reads a little low; a factor of 2 falls outside
SECOND_OPINION = (0.6, 1.2)
_ANALYSIS = re.compile(r"^Total analysis time \(seconds\) = (\S+)\s*$")

# Read the ngspice process's own CPU from /proc while it runs: `shell` starts sh, so the script climbs
# its parents to ngspice. ngspice expands $ in its own commands, so the $ stays inside this file.
CPU_SCRIPT = """pid=$$
while [ "$pid" -gt 1 ]; do
  [ "$(cat /proc/$pid/comm)" = ngspice ] && break
  pid=$(cut -d' ' -f4 /proc/$pid/stat)
done
cat /proc/$pid/stat > "$1"
"""
CPU_FILES = ("cpu_loaded.txt", "cpu_done.txt")


def cpu_run(folder, deck_text, spiceinit):
    """Run one deck in ngspice; return its CPU seconds (user and system) and its output."""
    deck, log = prepare_run(folder, spiceinit, deck_text)
    (Path(folder) / "cpu.sh").write_text(CPU_SCRIPT)
    limit = timeout_of("ngspice")
    try:
        with open(log, "w") as out:
            process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=out,
                                       stderr=subprocess.STDOUT, text=True)

            # wait for the child itself, so its own resource use is read; a timer ends a hung run
            expired = threading.Event()
            timer = threading.Timer(limit, lambda: (expired.set(), process.kill()))
            timer.start()
            _, status, usage = os.wait4(process.pid, 0)
            timer.cancel()
            process.returncode = os.waitstatus_to_exitcode(status)
    except FileNotFoundError:
        raise NgspiceError("ngspice is not on the path") from None
    if expired.is_set():
        raise NgspiceError(f"ngspice ran past its time-out of {limit:g} s", deck, log)
    text = log.read_text()
    check_log(subprocess.CompletedProcess(process.args, process.returncode, text, ""), deck, log)
    return usage.ru_utime + usage.ru_stime, text


def check_readings(loaded, done, process, folder):
    """The in-process readings must rise and stay within the CPU that the operating system gave the process."""
    tick = 1.0 / os.sysconf("SC_CLK_TCK")
    if not 0 <= loaded < done <= process + tick:
        raise NgspiceError(f"CPU read inside ngspice {loaded:.3f} s and {done:.3f} s, against {process:.3f} s for "
                           "the whole process: the readings are not of this process", folder / "deck.sp",
                           folder / "deck.log")


def stat_seconds(path):
    """User plus system CPU seconds of a process from a copy of its /proc stat line."""
    path = Path(path)
    if not path.exists():
        raise NgspiceError(f"{path} is missing: ngspice did not record its CPU")
    text = path.read_text()
    if ")" not in text:
        raise NgspiceError(f"{path}: unparsed stat line {text[:80]!r}")
    fields = text.rsplit(")", 1)[1].split()
    try:
        ticks = int(fields[11]) + int(fields[12])
    except (IndexError, ValueError):
        raise NgspiceError(f"{path}: unparsed stat line {text[:80]!r}") from None
    return ticks / os.sysconf("SC_CLK_TCK")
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


def figures(loaded_runs, done_runs, analysis_runs, points):
    """Model load and point CPU from repeated runs, each read inside one process: medians."""
    if points < 1 or not loaded_runs or len(done_runs) != len(loaded_runs) or len(analysis_runs) != len(loaded_runs):
        raise ValueError("a benchmark needs at least one run, each with its three readings, and one point")
    spans = [done - loaded for loaded, done in zip(loaded_runs, done_runs)]
    if min(spans) <= 0:
        raise ValueError(f"a run read {min(spans):.3f} s of CPU over its points: the readings are out of order")
    load = statistics.median(loaded_runs)
    per_point = statistics.median(spans) / points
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


def bench(kit, corner, cell_name, repeats=REPEATS):
    """Time the model load and the first table grid of one cell at one corner, both in each process."""
    probe_data = load_probe(kit, cell_name)
    if probe_data["status"] != "complete":
        raise NgspiceError(f"the load probe of {cell_name} failed: {probe_data['reason']}")
    cell = Cell(kit, corner, cell_name)
    bench_frame = cell.bench(corner)
    slews, loads = indexes(probe_data)
    points = cell.points(slews, loads, settle_rule(probe_data), "b")
    folder = root() / "build" / "runs" / "bench" / kit.name

    # read the CPU once the models are in and once every point has run
    loaded, done = CPU_FILES
    blocks = [f"shell sh cpu.sh {loaded}", *(bench_frame.block(point) for point in points),
              f"shell sh cpu.sh {done}", "rusage time"]
    deck = bench_frame.frame(blocks, f"{cell_name} at {corner}: {len(points)} table points")

    # run the deck a fixed number of times
    loaded_runs, done_runs, analysis_runs, process_runs = [], [], [], []
    for repeat in range(repeats):
        print(f"graze: bench {kit.name} {cell_name} at {corner}: run {repeat + 1} of {repeats}", flush=True)
        seconds, text = cpu_run(folder, deck, kit.spiceinit())
        check_points(text, points, bench_frame, folder)
        readings = [stat_seconds(folder / name) for name in (loaded, done)]
        check_readings(*readings, seconds, folder)
        loaded_runs.append(readings[0])
        done_runs.append(readings[1])
        analysis_runs.append(analysis_seconds(text))
        process_runs.append(seconds)
    if not os.environ.get("GRAZE_KEEP_RUNS"):
        shutil.rmtree(folder)
    result = figures(loaded_runs, done_runs, analysis_runs, len(points))
    return {"kit": kit.name, "corner": corner, "cell": cell_name, "points": len(points), "repeats": repeats,
            "loaded_runs": loaded_runs, "done_runs": done_runs, "analysis_runs": analysis_runs,
            "process_runs": process_runs, **result}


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
             "You read it as follows: each run is one ngspice process that loads the deck and runs the cell's "
             "first 8 by 8 table grid at the default time step, each point in its first window. The process "
             "reads its own CPU from the operating system twice, once the models are in and once every point "
             "has run, so the model load and the point figure come from the same process. The point figure is "
             "the CPU between the two readings over the points. ngspice's own `rusage time` (the transient "
             "analyses alone) is the second opinion on the point figure.", "",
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
