# Reports

import datetime
import json

from .kit import Kit, root
from .checks.unseen import bounds, result_path

HISTOGRAM_EDGES = (0, 2, 5, 10, 20, 50, float("inf"))
RUN_FIELDS = ("date", "graze_span", "ngspice")


class ReportError(ValueError):
    pass


def read_json(path):
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ReportError(f"{path} is not valid JSON: {error}") from None
    if not isinstance(data, dict):
        raise ReportError(f"{path} does not hold a JSON object")
    return data


def recorded_run(path, data):
    """The record of the run that wrote a result file, with every field the report names."""
    run = data.get("run")
    if not isinstance(run, dict):
        raise ReportError(f"{path} has no run record: rerun the command that writes it")

    # check each field the report names
    for key in RUN_FIELDS:
        value = run.get(key)
        if not isinstance(value, str) or not value.strip():
            raise ReportError(f"{path}: the run record lacks {key}")
    try:
        valid = datetime.date.fromisoformat(run["date"]).isoformat() == run["date"]
    except ValueError:
        valid = False
    if not valid:
        raise ReportError(f"{path}: the run date {run['date']!r} is not a date in the form YYYY-MM-DD")
    return run


def listing(values):
    values = sorted(set(values))
    if len(values) == 1:
        return values[0]
    return ", ".join(values[:-1]) + " and " + values[-1]


def provenance(runs):
    """When the runs were made and with which tools: one date or the first and last, and every version."""
    dates = sorted({run["date"] for run in runs})
    when = f"on {dates[0]}" if len(dates) == 1 else f"between {dates[0]} and {dates[-1]}"
    return (f"{when} (graze-span {listing(run['graze_span'] for run in runs)}, "
            f"{listing(run['ngspice'] for run in runs)})")


def signoff_report(kit_name):
    path = root() / "build" / "signoff" / kit_name / "report.json"
    if not path.exists():
        raise FileNotFoundError(f"{path} is missing: run `signoff run signoff/{kit_name}.toml` first")
    report = read_json(path)
    for key in ("version", "verdict", "figures"):
        if key not in report:
            raise ReportError(f"{path} lacks {key}")

    # Date the signoff run by its report.json, because signoff records no date and rewrites the file every run.
    stamp = datetime.datetime.fromtimestamp(path.stat().st_mtime, datetime.timezone.utc)
    return report, stamp.date().isoformat()


def installed(kit_name, corner):
    return sorted(path.stem for path in (root() / "lib" / kit_name / corner).glob("*.lib"))


def kit_median(report, corner):
    for key, value in report["figures"].items():
        if key.startswith(f"kit_median_error_{corner}_") and key.endswith("_pct") and "constraints" not in key:
            return value, key
    return None, None


def write_kit_report(kit_name):
    kit = Kit(kit_name)
    report, signoff_date = signoff_report(kit_name)
    spec = bounds()
    # find the worst unseen point of each corner
    rows, runs = [], []
    for corner in kit.corners:
        cells = installed(kit_name, corner)
        if not cells:
            continue
        worst = None
        for cell in cells:
            path = result_path(kit_name, corner, cell)
            if not path.exists():
                raise FileNotFoundError(f"{path} is missing: the unseen-point check has not run")
            data = read_json(path)
            runs.append(recorded_run(path, data))
            if worst is None or data["worst"]["ratio"] > worst["ratio"]:
                worst = data["worst"]
        median, figure = kit_median(report, corner)
        if median is None:
            raise KeyError(f"the signoff report of {kit_name} has no kit median figure for {corner}")
        where = (f"{worst['table']}, {worst['arc'].split('/', 2)[2]}, {worst['slew'] * 1e12:.4g} ps, "
                 f"{worst['load'] * 1e15:.4g} fF")
        rows.append(f"| {corner} | {', '.join(cells)} | {worst['error_pct']:+.2f}% ({worst['error_ps']:+.2f} ps) "
                    f"| {where} | {median:.2f}% ({figure.split('_')[-2]}) |")

    # refuse an empty report
    if not runs:
        raise ReportError(f"no cell of {kit_name} is installed under {root() / 'lib' / kit_name}")

    lines = [
        f"# {kit_name} driver tables",
        "",
        f"Each cell was swept in ngspice at every corner below and written as NLDM Liberty. "
        f"The worst unseen-point error comes from `graze unseen` (part of `make lib`), which simulates "
        f"{int(spec['points_per_arc_edge_corner'])} off-grid points per arc, edge and corner and compares them with "
        f"the written table, against the specification's bound of {spec['percent']:g}% or {spec['ps']:g} ps, "
        f"whichever is larger. The kit median error is the `reference` figure of "
        f"`signoff run signoff/{kit_name}.toml`. The unseen-point runs were made {provenance(runs)}. "
        f"The signoff run used signoff {report['version']} and gave the verdict {report['verdict']}, and its "
        f"report.json is dated {signoff_date} (UTC).",
        "",
        "| corner | cells installed | worst unseen-point error | where | kit median error |",
        "|---|---|---|---|---|",
        *rows,
    ]
    lines += ["", "Corners and cells not listed are not installed. signoff/pending names each one with its reason: "
              "not built yet, or left out with its measured error.", ""]
    path = root() / "reports" / f"{kit_name}.md"
    path.parent.mkdir(exist_ok=True)
    path.write_text("\n".join(lines))
    return path


def histogram(errors):
    counts = [0] * (len(HISTOGRAM_EDGES) - 1)
    for error in errors:
        size = abs(error)
        for index in range(len(counts)):
            if HISTOGRAM_EDGES[index] <= size < HISTOGRAM_EDGES[index + 1]:
                counts[index] += 1
                break
    return counts


def bin_label(index):
    low, high = HISTOGRAM_EDGES[index], HISTOGRAM_EDGES[index + 1]
    return f"{low:g}% and up" if high == float("inf") else f"{low:g}% to {high:g}%"


def write_drivers(kit_names):
    # read the fit of every installed cell
    rows, runs, errors = [], [], {}
    for kit_name in kit_names:
        kit = Kit(kit_name)
        for corner in kit.corners:
            for cell in installed(kit_name, corner):
                path = root() / "build" / "fit" / kit_name / corner / f"{cell}.json"
                if not path.exists():
                    raise FileNotFoundError(f"{path} is missing: the fit has not run")
                data = read_json(path)
                runs.append(recorded_run(path, data))
                for fit in data["fits"]:
                    errors.setdefault((kit_name, corner), []).extend(fit["errors_pct"])
                    worst = max(fit["errors_pct"], key=abs)
                    rows.append(
                        f"| {kit_name} | {corner} | {cell} | {fit['arc']} | {fit['sense']} | {fit['edge']} "
                        f"| {fit['reference_slew_s'] * 1e12:.1f} | {fit['cin_f'] * 1e15:.3f} | {fit['rsw_ohm']:.0f} "
                        f"| {fit['cout_f'] * 1e15:.2f} | {fit['rsw_width_ohm_um']:.0f} "
                        f"| {fit['two_point_rsw_ohm']:.0f} | {worst:+.1f}% |")

    # refuse an empty report
    if not runs:
        raise ReportError(f"no cell of {', '.join(kit_names)} is installed, so there is no fit to report")

    lines = [
        "# Switching-resistance fit",
        "",
        "The 50% delay of every installed arc, edge and corner was simulated at its reference slew (the cell's own "
        "output slew at fanout 4) over the table's loads, and fitted with lmfit as tau = Rsw (Cout + FO Cin), "
        "Microelectronic Test Structures for CMOS Technology, Section 2.4.2, Eq. 2.4. Cin is the measured pin "
        "capacitance, and FO Cin is the load capacitor. Rsw W uses the width of the output stage's pull-up (rise) or "
        "pull-down (fall) devices in the characterised netlist. The two-point Rsw is a second simulation: the delay "
        "difference between loads of FO 4 and FO 16, over their capacitance difference.",
        "",
        f"The fits were made by `graze fit` (part of `make lib`) {provenance(runs)}. The fit is not a gate. The "
        "played-back driver model and the edge fit are not built yet (signoff/pending).",
        "",
        "| kit | corner | cell | arc | sense | edge | reference slew (ps) | Cin (fF) | Rsw (ohm) | Cout (fF) "
        "| Rsw W (ohm um) | two-point Rsw (ohm) | worst Eq. 2.4 error |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|",
        *rows,
    ]
    lines += [
        "",
        "## Eq. 2.4 error at the reference slew",
        "",
        "The chapter says the simplified RC model estimates delays within about 10% of the true values "
        "(Section 2.4.2). The counts below are the estimate's error against ngspice over all loads of the table at "
        "the reference slew, for every installed arc and edge of the kit and corner.",
        "",
        "| kit | corner | " + " | ".join(bin_label(index) for index in range(len(HISTOGRAM_EDGES) - 1))
        + " | within 10% |",
        "|---|---|" + "---|" * (len(HISTOGRAM_EDGES) - 1) + "---|",
    ]
    for (kit_name, corner), values in errors.items():
        counts = histogram(values)
        within = sum(1 for value in values if abs(value) < 10)
        lines.append(f"| {kit_name} | {corner} | " + " | ".join(str(count) for count in counts)
                     + f" | {within} of {len(values)} |")
    lines.append("")
    path = root() / "reports" / "drivers.md"
    path.parent.mkdir(exist_ok=True)
    path.write_text("\n".join(lines))
    return path
