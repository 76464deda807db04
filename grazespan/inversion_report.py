# Inversion report

import math
from pathlib import Path

from .checks.inversion import STEPS, GateError, bound_mv, recheck
from .inversion import COLD, FIGURE, HOT, ROOM, SPAN_K, analyse, load_results
from .kit import root
from .records import ReportError, listing, provenance, recorded_run

# CPU budget of the scaling studies of both kits, in seconds; a report figure, not a gate
BUDGET_CPU_S = 600.0


def change_per_100k(delays, temperatures):
    """Delay change between two temperatures, in percent of the lower one's delay per 100 K."""
    return 100 * (delays[1] - delays[0]) / delays[0] * 100 / (temperatures[1] - temperatures[0])


def _volts(value):
    return f"{value:.3f} V"


def _tc(value):
    return f"{value * 1e12:+.3g} ps/K"


def _kit_of(result, kits):
    """The kit of a study, which must be one of the kits reported."""
    for kit in kits:
        if kit.name == result.get("kit"):
            return kit
    raise ReportError(f"results of {result.get('kit')} were given, but the report covers "
                      f"{', '.join(kit.name for kit in kits)}")


def _rechecked(results, kits):
    """The gate records of every complete result, recomputed; any problem with a stored gate fails the report."""
    records, problems = {}, []
    for result in results:
        if result.get("status") != "complete":
            continue
        try:
            found, lines = recheck(result, _kit_of(result, kits))
        except GateError as error:
            raise ReportError(str(error)) from None
        records[result["kit"], result["cell"]] = found
        problems += [f"{result['kit']} {result['cell']}: {line}" for line in lines]
    if problems:
        raise ReportError("the stored inversion gates cannot be reported:\n" + "\n".join(problems))
    return records


def _gate_for(records, name, bracket):
    found = [record for record in records if record["figure"] == name
             and record["bracket"]["high_vdd"] == bracket["high_vdd"]
             and record["bracket"]["low_vdd"] == bracket["low_vdd"]]
    if len(found) != 1:
        raise ReportError(f"{name} has {len(found)} gate records for the bracket at {bracket['low_vdd']:g} V")
    return found[0]


def _gate_cells(record):
    """Bisected supply, difference and result of one recomputed gate, for the table."""
    added = ", midpoint added" if record.get("midpoint_added") else ""
    difference = record["difference_mv"]
    verdict = "pass" if record["result"] == "pass" else f"miss, {abs(difference):.1f} mV off"
    return _volts(record["bisected_v"]), f"{round(difference, 1) + 0.0:+.1f}", verdict + added


def _inversion(figure, result):
    """The inversion supply column of a figure: its crossings, or what its one sign means."""
    brackets = figure["brackets"]
    if figure["pattern"] == "no_tc":
        return f"none, no supply switched at both {COLD:g} C and {HOT:g} C"
    if figure["pattern"] == "one_sign":
        top, bottom = _volts(figure["curve"][0][0]), _volts(figure["curve"][-1][0])
        if figure["sign"] == "positive":
            return f"no inversion on the grid, TC is positive from {top} to {bottom}"
        limit = "the kit's highest supply" if math.isclose(figure["curve"][0][0], result["highest_v"],
                                                            abs_tol=1e-6) else "the top of the grid"
        return (f"inverted at every supply of the grid, TC is negative from {top} to {bottom}, so the inversion "
                f"supply lies above {top} ({limit})")
    text = " and ".join(_volts(bracket["inversion_vdd"]) for bracket in brackets)
    if len(brackets) > 1:
        text += f" (TC changes sign {len(brackets)} times)"
    return text


def _fixed_inversion(figure):
    """The fixed-slew column, kept short."""
    if figure["pattern"] == "no_tc":
        return "none"
    if figure["pattern"] == "one_sign":
        return "none on the grid" if figure["sign"] == "positive" else "inverted over the grid"
    return " and ".join(_volts(bracket["inversion_vdd"]) for bracket in figure["brackets"])


def _shift(figure):
    """Settled less fixed-slew inversion supply in mV, where each has exactly one."""
    settled, fixed = figure["brackets"], figure["fixed"]["brackets"]
    if len(settled) != 1 or len(fixed) != 1:
        return ""
    return f"{(settled[0]['inversion_vdd'] - fixed[0]['inversion_vdd']) * 1000 + 0.0:+.1f}"


def _row(cell, arc, edge, figure, records, temperatures, result, repeats):
    spans, bisected, differences, verdicts = [], [], [], []
    for bracket in figure["brackets"]:
        if bracket["zero"]:
            spans.append(f"TC is exactly 0 at {_volts(bracket['high_vdd'])}")
        else:
            spans.append(f"{_volts(bracket['high_vdd'])} ({_tc(bracket['high_tc_s_per_k'])}) to "
                         f"{_volts(bracket['low_vdd'])} ({_tc(bracket['low_tc_s_per_k'])})")
        cells = _gate_cells(_gate_for(records, figure["name"], bracket))
        bisected.append(cells[0])
        differences.append(cells[1])
        verdicts.append(cells[2])
    if not figure["brackets"]:
        verdicts = ["no bracket to bisect"]
    lowest = [_volts(figure["lowest_switching_v"][temp]) if figure["lowest_switching_v"][temp] is not None
              else "none" for temp in temperatures]
    columns = [cell, arc, edge, _inversion(figure, result), "<br>".join(spans), "<br>".join(bisected),
               "<br>".join(differences), "<br>".join(verdicts), _fixed_inversion(figure["fixed"]), _shift(figure),
               str(repeats), *lowest]
    return "| " + " | ".join(columns) + " |"


def _same(results, name, kit):
    values = {tuple(result[name]) if isinstance(result[name], list) else result[name] for result in results}
    if len(values) != 1:
        raise ReportError(f"the {kit.name} results differ in {name}: rerun `graze scale` on every cell")
    value = values.pop()
    return list(value) if isinstance(value, tuple) else value


def _comparison_lines(kit, done):
    """The kit comparison of one kit: a table where the kit ships two typical temperatures, else why not."""
    compared = [result for result in done if result["kit_comparison"]["status"] == "compared"]
    if not compared:
        reasons = sorted({result["kit_comparison"]["reason"] for result in done})
        return [f"The {kit.name} cells are not compared with the kit's tables, because {listing(reasons)}.", ""]
    pairs = {(tuple(result["kit_comparison"]["temperatures"]), result["kit_comparison"]["vdd"])
             for result in compared}
    if len(pairs) != 1 or len(compared) != len(done):
        raise ReportError(f"the {kit.name} results differ in their kit comparison: rerun `graze scale` on every cell")
    (low, high), vdd = pairs.pop()
    lines = [f"### Delay change from {low:g} C to {high:g} C against the kit", "",
             f"The kit ships typical tables at {low:g} C and {high:g} C at {vdd:.2f} V. Each row sets the delay "
             f"change of ngspice between those temperatures beside the kit's, for every arc and edge at its "
             f"reference slew and the cell's fanout 4 load. The kit's value is its cell_rise or cell_fall "
             f"table interpolated as OpenSTA does, at the slew index that the kit's own slew thresholds and derate "
             f"give for the same ramp. A change is given in percent of the {low:g} C delay per 100 K. This is a "
             f"comparison with the kit, not a gate.", "",
             f"| cell | arc | edge | input slew (ps) | load (fF) | ngspice {low:g} C (ps) | ngspice {high:g} C (ps) "
             f"| ngspice change (%/100 K) | kit {low:g} C (ps) | kit {high:g} C (ps) | kit change (%/100 K) | "
             f"difference (%/100 K) |", "|" + "---|" * 12]
    agree, widest = 0, None
    for result in sorted(compared, key=lambda item: item["cell"]):
        for row in result["kit_comparison"]["rows"]:
            project = row["project_delay_s"]
            shipped = [item["delay_s"] for item in row["kit"]]
            ours, theirs = change_per_100k(project, (low, high)), change_per_100k(shipped, (low, high))
            agree += (ours > 0) == (theirs > 0)
            if widest is None or abs(ours - theirs) > abs(widest[0]):
                widest = (ours - theirs, f"{result['cell']} {row['arc']} ({row['sense']}) {row['edge']}")
            lines.append("| " + " | ".join([
                result["cell"], f"{row['arc']} ({row['sense']})", row["edge"], f"{row['input_slew_s'] * 1e12:.1f}",
                f"{row['load_f'] * 1e15:.2f}", f"{project[0] * 1e12:.2f}", f"{project[1] * 1e12:.2f}",
                f"{ours:+.2f}", f"{shipped[0] * 1e12:.2f}", f"{shipped[1] * 1e12:.2f}", f"{theirs:+.2f}",
                f"{ours - theirs:+.2f}"]) + " |")
    count = sum(len(result["kit_comparison"]["rows"]) for result in compared)
    if widest is not None:
        lines += ["", f"ngspice and the kit agree in the sign of the change on {agree} of {count} rows, and their "
                      f"changes differ by at most {abs(widest[0]):.2f}% per 100 K ({widest[1]})."]
    return lines + [""]


def _cost_lines(analysed):
    done = [result for result in analysed if result["status"] == "complete"]
    if not done:
        return []
    stages = ("model_load", "settled_grid", "fixed_grid", "kit_points", "bisection")
    lines = ["## CPU time", "",
             "Each study runs in one ngspice process. The table gives the ngspice CPU time of each stage (user "
             "plus system, read from the operating system), the CPU time of the Python process that drives it "
             "(from its start, imports included) and the number of transient runs. The fixed-slew grid is the "
             "cost of the second inversion column.", "",
             "| cell | transient runs | model load (s) | settled grid (s) | fixed-slew grid (s) | kit points (s) | "
             "bisection (s) | Python (s) | total (s) |", "|" + "---|" * 9]
    total = 0.0
    for result in sorted(done, key=lambda item: (item["kit"], item["cell"])):
        cost = result["cost"]
        runs = sum(cost[name]["simulations"] for name in stages if name in cost)
        cells = [f"{cost[name]['ngspice_cpu_s']:.1f}" if name in cost else "none" for name in stages]
        lines.append("| " + " | ".join([result["cell"], str(runs), *cells, f"{cost.get('python_cpu_s', 0.0):.1f}",
                                        f"{cost['total_cpu_s']:.1f}"]) + " |")
        total += cost["total_cpu_s"]
    kits = listing({result["kit"] for result in done})
    verdict = "within" if total <= BUDGET_CPU_S else "over"
    lines += ["", f"The studies of {kits} took {total / 60:.1f} CPU minutes in all, {verdict} the design's budget of "
                  f"{BUDGET_CPU_S / 60:g} CPU minutes for the scaling grids of both kits.", ""]
    return lines


def _step_mv(result):
    """The grid step below the nominal supply."""
    supplies = result["supplies"]
    return (result["nominal_v"] - supplies[supplies.index(result["nominal_v"]) + 1]) * 1000


def write_report(kits, results, path=None):
    """reports/inversion.md: the inversion supply and gate of every arc, edge and cell figure, a table per kit.

    results are studies as load_study gives them. Each gate is recomputed from its record in the result,
    and a missing, impossible or contradicted record fails the report.
    """
    path = Path(path) if path else root() / "reports" / "inversion.md"
    analysed = [result if result.get("status") == "not_run" else
                analyse(result, _kit_of(result, kits), f"{result.get('kit')} {result.get('cell')}")
                for result in results]
    gates = _rechecked(results, kits)
    complete = [result for result in analysed if result["status"] == "complete"]
    rules = {}
    for result in complete:
        rules.setdefault((result["slew_rule"], result["fixed_rule"]), []).append(result["cell"])
    extrapolated = sorted({temp for result in complete for temp in result["extrapolated_celsius"]})

    # state the rules
    steps = listing({f"{_step_mv(result):.0f}" for result in complete
                     if result["supplies"][-1] < result["nominal_v"]}) or "equal"
    lines = [
        "# Temperature inversion",
        "",
        f"This guide gives the supply below which each cell gets faster as it gets hotter, and the gate that "
        f"checks that supply. The results come from `graze scale KIT CELL`, which simulates every arc and edge "
        f"of a cell into a fanout 4 load of its largest input, on a grid of supplies from the nominal supply down "
        f"in {steps} mV steps, at each temperature of the run. At every temperature the descent stops at the first "
        f"supply where the output does not reach 10% and 90% of the rail, and that supply is recorded as no switch.",
        "",
        f"The temperature coefficient at a supply V is TC(V) = (d({HOT:g} C, V) - d({COLD:g} C, V)) / {SPAN_K:g} K, "
        f"where d is the propagation delay. It is formed only where the arc switched at both temperatures, and the "
        f"tables give it in ps/K. The inversion supply is where TC changes sign. It is found by linear "
        f"interpolation between the two neighbouring grid supplies that bracket the change. A TC of exactly zero "
        f"at a grid supply is an inversion at that supply, and neither interval beside it counts as a second "
        f"bracket. Where TC changes sign more than once, every bracket is given on its own line.",
        "",
        "Where any arc of a cell has a negative TC at the nominal supply, its grid continues above nominal up to "
        "the kit's highest supply (the highest supply of its kit corners), so that the inversion is bracketed or "
        "shown to lie above that supply. A row whose TC is negative over the whole grid is inverted at every "
        "supply of the grid, and its inversion supply lies above the top of the grid. A row whose TC is positive "
        "over the whole grid has no inversion on the grid.",
        "",
        f"Each cell also has one figure, the mean of the rise and fall delay of its slowest arc, which is the arc "
        f"with the largest mean of rise and fall delay at the nominal supply and {ROOM:g} C. Use the figure when "
        f"you need one inversion supply per cell. In its row the lowest supplies are those at which every arc and "
        f"edge of the cell switched.",
        "",
        f"Every bracket is bisected in ngspice for at most {STEPS} steps, with the input slews settled at each "
        f"supply that the bisection tries. The interpolated supply passes when it lies within {bound_mv():g} mV of "
        f"the bisected one (spec/accuracy.toml). Where it misses, the bracket's midpoint is added to the grid and "
        f"the supply is interpolated again between the new neighbours. A cell figure that still misses is listed "
        f"in signoff/pending as KIT:scaling:CELL with its measured error, so check that list before you rely on "
        f"the cell's inversion supply. The bisected supply, the difference and the verdict in the tables are "
        f"recomputed from the bisection points that each result records, against the bound that "
        f"spec/accuracy.toml gives when the report is written.",
        "",
    ]
    if len(rules) == 1:
        slew_rule, fixed_rule = next(iter(rules))
        lines += [f"The input slews follow the rule recorded in the results. {slew_rule} The most repeats column "
                  f"gives the largest number of repeats that any point of the row needed.", "",
                  f"The column with the reference slew fixed comes from a second grid, run in the same process, "
                  f"that shows how much the slew rule moves the inversion supply. {fixed_rule} The shift column "
                  f"is the settled inversion supply less the fixed-slew one. That grid is not gated.", ""]
    elif rules:
        lines += ["The results record more than one input slew rule:", ""]
        lines += [f"- {slew_rule} {fixed_rule} (used for {listing(cells, keep_order=True)})"
                  for (slew_rule, fixed_rule), cells in rules.items()]
        lines += [""]
    if extrapolated:
        named = listing([f"{temp:g} C" for temp in extrapolated], keep_order=True)
        lines += [f"The device models are not qualified at {named}, so every figure at those temperatures is a "
                  f"model extrapolation, and their columns are marked as such.", ""]

    # write a table per kit
    for kit in kits:
        mine = [result for result in analysed if result["kit"] == kit.name]
        if not mine:
            raise ReportError(f"no scaling result of {kit.name} was given")
        lines += [f"## {kit.name}", ""]
        done = [result for result in mine if result["status"] == "complete"]
        if done:
            nominal = _same(done, "nominal_v", kit)
            lowest = min(result["supplies"][-1] for result in done)
            temperatures = _same(done, "temperatures", kit)
            flagged = _same(done, "extrapolated_celsius", kit)
            lines += [f"The grid runs from {_volts(nominal)} down to {_volts(lowest)}, and a lowest supply of "
                      f"{_volts(lowest)} means the output switched over the whole grid."]
            extended = sorted(result["cell"] for result in done if result["extended"])
            if extended:
                highest = _same([result for result in done if result["extended"]], "highest_v", kit)
                lines[-1] += (f" It continues above nominal up to {_volts(highest)} for {listing(extended)}, "
                              f"because an arc of {'that cell' if len(extended) == 1 else 'each'} has a negative "
                              f"TC at {_volts(nominal)}.")
            lines += [""]
        else:
            temperatures = sorted({temp for result in complete for temp in result["temperatures"]}) \
                or [COLD, ROOM, HOT]
            flagged = extrapolated
        runs = [recorded_run(f"{kit.name} {result['cell']}", result) for result in mine
                if result["status"] == "complete" or result.get("run") is not None]
        failed = [result for result in mine if result["status"] == "failed"]
        idle = [result for result in mine if result["status"] == "not_run"]
        if runs:
            lines += [f"The {kit.name} results were made {provenance(runs)}.", ""]
        elif failed:
            lines += [f"The failed {kit.name} runs hold no run record.", ""]
        if failed:
            named = listing([result["cell"] for result in failed], keep_order=True)
            lines += [f"The scaling run failed for {named}, so "
                      f"{'it has' if len(failed) == 1 else 'they have'} no inversion figure. The table gives the "
                      f"reason and the log.", ""]
        if idle:
            named = listing([result["cell"] for result in idle], keep_order=True)
            lines += [f"The scaling study of {named} has not been run, so "
                      f"{'it has' if len(idle) == 1 else 'they have'} no inversion figure.", ""]
        heads = [f"{temp:g} C (extrapolated)" if temp in flagged else f"{temp:g} C" for temp in temperatures]
        lines += ["| cell | arc | edge | inversion supply | bracket | bisected supply | difference (mV) | gate | "
                  "inversion supply, reference slew fixed | shift (mV) | most repeats | " + " | ".join(heads) + " |",
                  "|" + "---|" * (11 + len(heads))]
        for result in sorted(mine, key=lambda item: item["cell"]):
            if result["status"] == "failed":
                where = f" (log {result['log']})" if result["log"] else ""
                reason = result["reason"].replace("|", "/").replace("\n", " ")
                lines.append("| " + " | ".join([result["cell"], f"scaling run failed: {reason}{where}"]
                                               + [""] * (9 + len(heads))) + " |")
                continue
            if result["status"] == "not_run":
                command = f"graze scale {kit.name} {result['cell']}"
                lines.append("| " + " | ".join([result["cell"], f"not run: run `{command}`"]
                                               + [""] * (9 + len(heads))) + " |")
                continue
            records = gates[result["kit"], result["cell"]]
            for figure in result["figures"]:
                if figure["name"] == FIGURE:
                    slowest = result["slowest"]
                    arc, edge = f"{slowest['arc']} ({slowest['sense']}, slowest)", "mean of rise and fall"
                    repeats = max(result["most_repeats"][key] for key in figure["keys"])
                else:
                    label, sense, edge = figure["name"].split("/")
                    arc = f"{label} ({sense})"
                    repeats = result["most_repeats"][figure["name"]]
                lines.append(_row(result["cell"], arc, edge, figure, records, temperatures, result, repeats))
        lines += [""]
        if done:
            lines += _comparison_lines(kit, done)
    lines += _cost_lines(analysed)

    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines).rstrip("\n") + "\n")
    return path


def write_plot(kit, results, path=None):
    """A PNG of each cell's slowest arc: delay against supply per temperature, and TC with its inversions."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    path = Path(path) if path else root() / "reports" / f"{kit.name}_inversion.png"
    mine = [result for result in results if result.get("kit") == kit.name]
    analysed = [analyse(result, kit, f"{result.get('kit')} {result.get('cell')}") for result in mine
                if result.get("status") != "not_run"]
    gates = _rechecked(mine, [kit])
    cells = sorted((result for result in analysed if result["status"] == "complete"), key=lambda item: item["cell"])
    if not cells:
        raise ReportError(f"no complete scaling result of {kit.name} to plot")

    figure, axes = pyplot.subplots(len(cells), 2, figsize=(9, 2.6 * len(cells)), squeeze=False)
    for row, result in enumerate(cells):
        curve = next(item for item in result["figures"] if item["name"] == FIGURE)
        slowest = result["slowest"]
        title = f"{result['cell']} {slowest['arc']}, mean of rise and fall"

        # plot delay, dashed where extrapolated
        axis = axes[row][0]
        for temp in result["temperatures"]:
            points = curve["delays_s"][temp]
            style = "--" if temp in result["extrapolated_celsius"] else "-"
            axis.plot([vdd for vdd, _ in points], [delay * 1e12 for _, delay in points], style, marker=".",
                      label=f"{temp:g} C")
        axis.set_yscale("log")
        axis.set_xlabel("supply (V)", fontsize=8)
        axis.set_ylabel("delay at FO 4 (ps)", fontsize=8)
        axis.set_title(title, fontsize=8)
        axis.legend(fontsize=7)

        # plot TC and mark its inversions
        axis = axes[row][1]
        axis.axhline(0.0, color="grey", linewidth=0.8)
        axis.plot([vdd for vdd, _ in curve["curve"]], [tc * 1e12 for _, tc in curve["curve"]], "-", marker=".",
                  label="settled slew")
        fixed = curve["fixed"]["curve"]
        axis.plot([vdd for vdd, _ in fixed], [tc * 1e12 for _, tc in fixed], ":", color="grey",
                  label="reference slew fixed")
        axis.legend(fontsize=7)
        records = gates[result["kit"], result["cell"]]
        for bracket in curve["brackets"]:
            axis.plot(bracket["inversion_vdd"], 0.0, "x", color="red", markersize=9)
            record = _gate_for(records, FIGURE, bracket)
            if record["bisected_v"] is not None:
                axis.plot(record["bisected_v"], 0.0, "o", color="black", markerfacecolor="none", markersize=9)
            axis.annotate(f"{bracket['inversion_vdd']:.3f} V", (bracket["inversion_vdd"], 0.0), fontsize=7,
                          textcoords="offset points", xytext=(4, 6))
        # Use a symmetric log scale, because TC at the lowest supplies can be a thousand times that near the inversion.
        sizes = [abs(tc) * 1e12 for _, tc in curve["curve"] + fixed if tc != 0]
        if sizes:
            axis.set_yscale("symlog", linthresh=max(min(sizes), max(sizes) * 1e-6))
        axis.set_xlabel("supply (V)", fontsize=8)
        axis.set_ylabel(f"TC {HOT:g} C to {COLD:g} C (ps/K, symlog)", fontsize=8)
        if not curve["brackets"]:
            axis.text(0.5, 0.85, "TC keeps one sign", transform=axis.transAxes, ha="center", fontsize=8)
        axis.set_title("TC: x interpolated, o bisected", fontsize=8)
        for each in axes[row]:
            each.tick_params(labelsize=7)
    figure.suptitle(f"{kit.name}: delay and TC against supply (dashed: model extrapolation)", fontsize=9)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=80)
    pyplot.close(figure)
    return path


def write_inversion_reports(kits):
    """reports/inversion.md and a PNG a kit from every scaling result."""
    results = [result for kit in kits for result in load_results(kit)]
    paths = [write_report(kits, results)]
    paths += [write_plot(kit, results) for kit in kits]
    return paths
