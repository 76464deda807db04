# Reports

import datetime

from .fit import fit_path
from .kitmedian import read_medians
from .kit import root
from .playback import playback_table
from .records import ReportError, provenance, read_json, recorded_run
from .checks.unseen import result_path
from .spec import accuracy

HISTOGRAM_EDGES = (0, 2, 5, 10, 20, 50, float("inf"))


def signoff_report(kit):
    path = root() / "build" / "signoff" / kit.name / "report.json"
    if not path.exists():
        raise FileNotFoundError(f"{path} is missing: run `signoff run signoff/{kit.name}.toml` first")
    report = read_json(path)
    for key in ("version", "verdict", "figures"):
        if key not in report:
            raise ReportError(f"{path} lacks {key}")

    # Date the signoff run by its report.json, because signoff records no date and rewrites the file every run.
    stamp = datetime.datetime.fromtimestamp(path.stat().st_mtime, datetime.timezone.utc)
    return report, stamp.date().isoformat()


def installed(kit, corner):
    return sorted(path.stem for path in (root() / "lib" / kit.name / corner).glob("*.lib"))


def kit_median(report, corner):
    for key, value in report["figures"].items():
        if key.startswith(f"kit_median_error_{corner}_") and key.endswith("_pct") and "constraints" not in key:
            return value, key
    return None, None


def write_kit_report(kit):
    report, signoff_date = signoff_report(kit)
    spec = accuracy("unseen_points")
    # find the worst unseen point of each corner
    rows, runs = [], []
    for corner in kit.corners:
        cells = installed(kit, corner)
        if not cells:
            continue
        worst = None
        for cell in cells:
            path = result_path(kit, corner, cell)
            if not path.exists():
                raise FileNotFoundError(f"{path} is missing: the unseen-point check has not run")
            data = read_json(path)
            runs.append(recorded_run(path, data))
            if worst is None or data["worst"]["ratio"] > worst["ratio"]:
                worst = data["worst"]
        # judge the kit median only where the kit ships tables
        median, figure = kit_median(report, corner)
        if corner in kit.shipped_corners():
            if median is None:
                raise KeyError(f"the signoff report of {kit.name} has no kit median figure for {corner}")
            judged = f"{median:.2f}% ({figure.split('_')[-2]})"
        else:
            judged = "no kit tables"
        where = (f"{worst['table']}, {worst['arc'].split('/', 2)[2]}, {worst['slew'] * 1e12:.4g} ps, "
                 f"{worst['load'] * 1e15:.4g} fF")
        flag = "yes" if kit.extrapolated(corner) else "no"
        rows.append(f"| {corner} | {flag} | {', '.join(cells)} | {worst['error_pct']:+.2f}% "
                    f"({worst['error_ps']:+.2f} ps) | {where} | {judged} |")

    # refuse an empty report
    if not runs:
        raise ReportError(f"no cell of {kit.name} is installed under {root() / 'lib' / kit.name}")

    lines = [
        f"# {kit.name} driver tables",
        "",
        f"Each cell was swept in ngspice at every corner below and written as NLDM Liberty. "
        f"The worst unseen-point error comes from `graze unseen` (part of `make lib`), which simulates "
        f"{int(spec['points_per_arc_edge_corner'])} off-grid points per arc, edge and corner and compares them with "
        f"the written table, against the specification's bound of {spec['percent']:g}% or {spec['ps']:g} ps, "
        f"whichever is larger. The kit median error is the `reference` figure of "
        f"`signoff run signoff/{kit.name}.toml`. The unseen-point runs were made {provenance(runs)}. "
        f"The signoff run used signoff {report['version']} and gave the verdict {report['verdict']}, and its "
        f"report.json is dated {signoff_date} (UTC).",
        "",
        f"The kit ships Liberty only at its own corners, so signoff's `reference` check cannot judge the "
        f"mission corners, and their kit median column says so. The device models are qualified from "
        f"{kit.config['qualified_celsius'][0]:g} C to {kit.config['qualified_celsius'][1]:g} C, so a corner outside "
        f"that range is a model extrapolation, and its Liberty header says so.",
        "",
        "| corner | model extrapolation | cells installed | worst unseen-point error | where | kit median error |",
        "|---|---|---|---|---|---|",
        *rows,
    ]
    lines += ["", "Corners and cells not listed are not installed. signoff/pending names each one with its reason: "
              "not built yet, or left out with its measured error.", ""]
    lines += netlist_comparison(kit)
    path = root() / "reports" / f"{kit.name}.md"
    path.parent.mkdir(exist_ok=True)
    path.write_text("\n".join(lines))
    return path


def netlist_comparison(kit):
    """The kit median per cell and kit corner from two netlists, where both summaries are committed."""
    paths = [root() / "reports" / f"{kit.name}_kit_median_{label}.json" for label in ("extraction", "layout")]
    if not all(path.exists() for path in paths):
        return []
    before, after = (read_medians(path) for path in paths)
    lines = [
        "## Kit median with and without the diffusion lengths",
        "",
        f"The extracted netlist gives each transistor its diffusion areas and perimeters but no diffusion lengths, "
        f"so the stress terms of the device models stay at their reference values. The table gives the median "
        f"error against the kit's tables of each cell, with every cell installed, for the extraction alone "
        f"(`{before['made_by']}` on the signoff run of {before['signoff_run']}) and for the extraction with sa, sb "
        f"and sd from each cell's layout (`{after['made_by']}` on the signoff run of {after['signoff_run']}). "
        f"The bound is 10% for extracted netlists.",
        "",
        "| corner | cell | extraction alone | with diffusion lengths |",
        "|---|---|---|---|",
    ]
    for corner in after["corners"]:
        if corner not in before["corners"]:
            raise ReportError(f"{paths[0]} lacks the corner {corner}")
        cells = after["corners"][corner]["cells"]
        for cell in cells:
            old = before["corners"][corner]["cells"].get(cell)
            shown = f"{old['median_pct']:.1f}%" if old else "not measured"
            lines.append(f"| {corner} | {cell} | {shown} | {cells[cell]['median_pct']:.1f}% |")
        lines.append(f"| {corner} | every cell | {before['corners'][corner]['median_pct']:.1f}% | "
                     f"{after['corners'][corner]['median_pct']:.1f}% |")
    return lines + [""]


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


def write_drivers(kits):
    # read the fit of every installed cell
    rows, runs, errors = [], [], {}
    for kit in kits:
        for corner in kit.corners:
            for cell in installed(kit, corner):
                path = fit_path(kit, corner, cell)
                if not path.exists():
                    raise FileNotFoundError(f"{path} is missing: the fit has not run")
                data = read_json(path)
                runs.append(recorded_run(path, data))
                for fit in data["fits"]:
                    errors.setdefault((kit, corner), []).extend(fit["errors_pct"])
                    worst = max(fit["errors_pct"], key=abs)
                    if corner not in kit.kit_corners():
                        continue
                    rows.append(
                        f"| {kit.name} | {corner} | {cell} | {fit['arc']} | {fit['sense']} | {fit['edge']} "
                        f"| {fit['reference_slew_s'] * 1e12:.1f} | {fit['cin_f'] * 1e15:.3f} | {fit['rsw_ohm']:.0f} "
                        f"| {fit['cout_f'] * 1e15:.2f} | {fit['rsw_width_ohm_um']:.0f} "
                        f"| {fit['two_point_rsw_ohm']:.0f} | {worst:+.1f}% | {fit['redge_ohm']:.0f} "
                        f"| {fit['cpar_f'] * 1e15:.2f} | {fit['two_point_redge_ohm']:.0f} |")

    # refuse an empty report
    if not runs:
        raise ReportError(f"no cell of {', '.join(kit.name for kit in kits)} is installed, so there is no fit to "
                          "report")

    lines = [
        "# Switching-resistance fit",
        "",
        "The 50% delay of every installed arc, edge and corner was simulated at its reference slew (the cell's own "
        "output slew at fanout 4) over the table's loads, and fitted with lmfit as tau = Rsw (Cout + FO Cin), "
        "Microelectronic Test Structures for CMOS Technology, Section 2.4.2, Eq. 2.4. Cin is the measured pin "
        "capacitance, and FO Cin is the load capacitor. Rsw W uses the width of the output stage's pull-up (rise) or "
        "pull-down (fall) devices that conduct in the arc's side state, in the characterised netlist: parallel "
        "devices add, a series stack counts as 1/(sum of 1/W), and where an arc has several side states the "
        "weakest is taken. The two-point Rsw is a second simulation: the delay "
        "difference between loads of FO 4 and FO 16, over their capacitance difference.",
        "",
        f"The fits were made by `graze fit` (part of `make lib`) {provenance(runs)}. The fit is not a gate. The "
        "table gives the kit corners. The histogram below covers every corner, mission corners too. The edge fit "
        "gives Redge and Cpar from the output transition at the same reference slew and loads, fitted as "
        "k Redge (Cpar + C), where k is the time-constant share between the library's slew thresholds over its "
        "derate (ln 4 for 20% to 80%). The two-point Redge is its second simulation at FO 4 and FO 16.",
        "",
        "| kit | corner | cell | arc | sense | edge | reference slew (ps) | Cin (fF) | Rsw (ohm) | Cout (fF) "
        "| Rsw W (ohm um) | two-point Rsw (ohm) | worst Eq. 2.4 error | Redge (ohm) | Cpar (fF) "
        "| two-point Redge (ohm) |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|",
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
        "| kit | corner | model extrapolation | "
        + " | ".join(bin_label(index) for index in range(len(HISTOGRAM_EDGES) - 1)) + " | within 10% |",
        "|---|---|---|" + "---|" * (len(HISTOGRAM_EDGES) - 1) + "---|",
    ]
    for (kit, corner), values in errors.items():
        counts = histogram(values)
        within = sum(1 for value in values if abs(value) < 10)
        flag = "yes" if kit.extrapolated(corner) else "no"
        lines.append(f"| {kit.name} | {corner} | {flag} | " + " | ".join(str(count) for count in counts)
                     + f" | {within} of {len(values)} |")
    lines += ["", *playback_table(kits), ""]
    path = root() / "reports" / "drivers.md"
    path.parent.mkdir(exist_ok=True)
    path.write_text("\n".join(lines))
    return path


def trend_points(kit):
    """FO 4 delays at the reference slew of each installed cell's first arc, at the typical-process corners."""
    points = {}
    for corner_name, corner in kit.corners.items():
        if corner.process != "tt":
            continue
        for cell in installed(kit, corner_name):
            path = fit_path(kit, corner_name, cell)
            if not path.exists():
                raise FileNotFoundError(f"{path} is missing: the fit has not run")
            data = read_json(path)
            fits = data.get("fits") or []
            first = f"{fits[0]['arc']}/{fits[0]['sense']}" if fits else None
            for fit in fits:
                if f"{fit['arc']}/{fit['sense']}" != first:
                    continue
                if "two_point_delays_s" not in fit:
                    raise ReportError(f"{path}: the fit lacks two_point_delays_s: rerun `graze fit`")
                key = (cell, fit["arc"], fit["edge"])
                points.setdefault(key, []).append(
                    (corner.vdd, corner.temp, fit["two_point_delays_s"][0], kit.extrapolated(corner_name)))
    if not points:
        raise ReportError(f"no fit of {kit.name} at a typical-process corner to plot")
    return points


def write_trend_plot(kit):
    """reports/KIT_trend.png: delay at fanout 4 against temperature, one line a supply, per cell and edge."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    points = trend_points(kit)
    cells = sorted({cell for cell, _, _ in points})
    figure, axes = pyplot.subplots(len(cells), 2, figsize=(9, 2.4 * len(cells)), squeeze=False)
    for row, cell in enumerate(cells):
        for column, edge in enumerate(("rise", "fall")):
            axis = axes[row][column]
            for (name, arc, which), values in sorted(points.items()):
                if name != cell or which != edge:
                    continue

                # draw one line a supply, hollow where the models extrapolate
                for vdd in sorted({value[0] for value in values}, reverse=True):
                    line = sorted((temp, delay, flag) for supply, temp, delay, flag in values if supply == vdd)
                    drawn = axis.plot([temp for temp, _, _ in line], [delay * 1e12 for _, delay, _ in line],
                                      label=f"{vdd:g} V")[0]
                    for temp, delay, flag in line:
                        axis.plot(temp, delay * 1e12, "o", color=drawn.get_color(),
                                  markerfacecolor="white" if flag else drawn.get_color())
                axis.set_title(f"{cell} {arc} cell_{edge}", fontsize=8)
            axis.set_xlabel("temperature (C)", fontsize=8)
            axis.set_ylabel("delay at FO 4 (ps)", fontsize=8)
            axis.tick_params(labelsize=7)
            axis.legend(fontsize=7)
    figure.suptitle(f"{kit.name}: delay at fanout 4 and the reference slew (hollow: model extrapolation)",
                    fontsize=9)
    figure.tight_layout()
    path = root() / "reports" / f"{kit.name}_trend.png"
    figure.savefig(path, dpi=80)
    pyplot.close(figure)
    return path


def shown_source(path):
    """A file read, relative to the project or under $PDK_ROOT."""
    from .kit import expand
    text = str(path)
    pdk = expand("$PDK_ROOT")
    if text.startswith(str(root()) + "/"):
        return text[len(str(root())) + 1:]
    return "$PDK_ROOT" + text[len(pdk):] if text.startswith(pdk + "/") else text


def write_wires(kits):
    """reports/wires.md: per-unit R and C of every layer and width, with the files they come from."""
    from .wires import load_perunit, perunit_path, resistance_at

    lines = ["# Test wires", "",
             "Each test net is one straight wire between two ports. sky130 wires are drawn by magic/wires.tcl and "
             "extracted in Magic with `extract do resistance`, and their totals are fitted over the lengths 10 to "
             "1000 um as r L + R0 and c L + C0, so the end fringe stays out of the per-unit figure. The 35, 350 and "
             "750 um nets are extracted but never fitted. SG13G2 wires come from the kit's technology LEF "
             "(RPERSQ over the width, CPERSQDIST times the width plus twice EDGECAPACITANCE, and C0 = 2 x "
             "EDGECAPACITANCE x W for the two ends). C0 goes into both SPEF forms as C0/2 at each end. R at a "
             "corner is R(T) = R(Tref) (1 + tc1 (T - Tref) + tc2 (T - Tref)^2), with each kit's coefficients "
             "referred to the temperature at which they are stated. The SPEF of every net at every corner is in "
             "build/spef/KIT/CORNER/, in 50 sections and in the pi form, and `graze wires-check` compares each "
             "figure with its hand figure from the tech file and the SPEF totals with the extraction at "
             "every corner of the kit. You can write both forms of a straight net of your own at every corner "
             "from these per-unit figures with `graze net KIT LAYER WIDTH LENGTH`.", ""]
    for kit in kits:
        data = load_perunit(kit)
        run = recorded_run(perunit_path(kit), data)
        temps = sorted(corner.temp for corner in kit.corners.values())
        cold, hot = temps[0], temps[-1]
        lines += [f"## {kit.name}", "",
                  f"Made by `{run['command']}` {provenance([run])}. Files read: "
                  + ", ".join(shown_source(path) for path in data["sources"]) + ".", ""]
        first = data["layers"][0]
        if kit.name == "sg13g2":
            document = data["tc_document"]
            pages = sorted({layer["tc_page"] for layer in data["layers"]})
            lines += [f"R at a corner uses the first-order temperature coefficient of each metal's sheet resistance "
                      f"from {document['title']} {document['revision']} ({shown_source(document['document'])}), "
                      f"Section {document['section']}, page{'s' if len(pages) > 1 else ''} "
                      f"{' and '.join(str(page) for page in pages)}, referred to the {first['reference_celsius']:g} C "
                      f"at which the document's figures are measured ({first['reference_source']}). The document "
                      f"gives no second-order coefficient for the metals, so tc2 is 0. kits/sg13g2.toml records "
                      f"each figure with its page, and tests/test_wire_temperature.py holds them to the installed "
                      f"document. The sheet resistance of the kit's ITF file is shown beside the LEF's, and the "
                      f"LEF's is used.", ""]
        else:
            models = [path for path in data["sources"] if path.endswith("models_resistors.spice")]
            trefs = sorted({layer["reference_celsius"] for layer in data["layers"]})
            lines += [f"R at a corner uses tc1 and tc2 of the metal's resistor model (sky130_fd_pr__res_generic_mN in "
                      f"{', '.join(shown_source(path) for path in models)}), referred to that model's own tref "
                      f"({' and '.join(f'{tref:g}' for tref in trefs)} C), because that is the temperature at which "
                      f"the model's sheet resistance holds. Magic's sheet resistances state no temperature, so the "
                      f"extracted R is taken to hold at tref.", ""]
        head = ("| layer | width (um) | Tref (C) | tc1 (ppm/K) | R (ohm/um) at Tref | "
                f"R at {cold:g} C | R at {hot:g} C | C (fF/um) | hand C | C0 (fF) | fit residual (%) |")
        if kit.name == "sg13g2":
            head += " hand C0 | LEF / ITF sheet (ohm/sq) |"
        lines += [head, "|---" * (head.count("|") - 1) + "|"]
        for layer in data["layers"]:
            per_um = layer["r_ohm_per_um"]
            residual = layer["fit_residual_pct"]
            row = (f"| {layer['layer']} | {layer['width_um']:g} | {layer['reference_celsius']:g} "
                   f"| {layer['tc1'] * 1e6:.5g} | {per_um:.4f} "
                   f"| {resistance_at(layer, per_um, cold):.4f} "
                   f"| {resistance_at(layer, per_um, hot):.4f} | {layer['c_f_per_um'] * 1e15:.4f} "
                   f"| {layer['hand']['arithmetic']} | {layer['c0_f'] * 1e15:.4f} "
                   f"| {'none' if residual is None else f'{residual:.2g}'} |")
            if kit.name == "sg13g2":
                row += f" {layer['hand']['c0_arithmetic']} | {layer['rpersq_ohm']:g} / {layer.get('itf_rpsq_ohm')} |"
            lines.append(row)
        lines.append("")
    lines += reduction_lines(kits)
    path = root() / "reports" / "wires.md"
    path.write_text("\n".join(lines))
    return path


def percent_and_ps(percent, seconds):
    return f"{percent:+.2f}% ({seconds * 1e12:+.3f} ps)"


def reduction_lines(kits):
    """The reduction section of reports/wires.md, worst point first, and one plot a kit beside it."""
    from .checks.wires import least_margin, net_bound, reduction_rows, worst
    from .reduction import SOURCES, reduction_corners, result_path as reduction_path

    percent, ps = net_bound()
    rows, summary, converged, runs = [], [], [], []
    for kit in kits:
        found, lines, faults = reduction_rows(kit)
        if faults:
            raise ReportError(f"the reduction of {kit.name} cannot be reported: {faults[0]}")
        for corner in reduction_corners(kit):
            record = read_json(reduction_path(kit, corner))
            runs.append(recorded_run(reduction_path(kit, corner), record))
        rows += found
        converged += [f"{kit.name} {line}" for line in lines]

        # the worst figures of each kit
        gated = worst([row for row in found if row["gated"]])
        ideal = max((row for row in found if row["source"] == "ideal"), key=lambda row: abs(row["pi_slew_error_pct"]))
        tight = least_margin(found)
        past = sorted((row for row in found if row["source"] == "ideal" and not row["within"]),
                      key=lambda row: (row["length_um"], -row["share"]))
        beyond = f"{len(past)}, the shortest {past[0]['net']} at {past[0]['corner']}" if past else "none"
        summary.append(
            f"| {kit.name} | {len(found)} | {sum(row['gated'] for row in found)} "
            f"| {sum(1 for row in found if row['gated'] and not row['within'])} "
            f"| {gated['net']}, {gated['source']}, {gated['corner']}: delay "
            f"{percent_and_ps(gated['pi_delay_error_pct'], gated['pi_delay_error_s'])}, slew "
            f"{percent_and_ps(gated['pi_slew_error_pct'], gated['pi_slew_error_s'])} "
            f"| {ideal['net']}, {ideal['corner']}: {percent_and_ps(ideal['pi_slew_error_pct'], ideal['pi_slew_error_s'])} "
            f"| {beyond} | {sum(1 for row in found if not row['elmore_holds'])} "
            f"| {tight['net']}, {tight['source']}, {tight['corner']}: {tight['elmore_margin_pct']:+.5f}% |")
        write_reduction_plot(kit, found)

    # the worst corner of every net and source, worst share of its bound first
    picked = {}
    for row in rows:
        key = (row["kit"], row["net"], row["source"])
        if key not in picked or row["share"] > picked[key]["share"]:
            picked[key] = row
    table = []
    for row in sorted(picked.values(), key=lambda row: -row["share"]):
        result = ("pass" if row["within"] else "miss") if row["gated"] else "not gated"
        if not row["elmore_holds"]:
            result += ", Elmore below the ladder"
        table.append(
            f"| {row['kit']} | {row['corner']} | {row['net']} | {'fitted' if row['fitted'] else 'unseen'} "
            f"| {row['source']} | {row['rdrv_ohm']:.0f} | {row['ladder_delay_s'] * 1e12:.3f} "
            f"| {percent_and_ps(row['pi_delay_error_pct'], row['pi_delay_error_s'])} "
            f"| {row['ladder_slew_s'] * 1e12:.3f} | {percent_and_ps(row['pi_slew_error_pct'], row['pi_slew_error_s'])} "
            f"| {row['ln2_elmore_error_pct']:+.2f}% | {row['elmore_margin_pct']:+.3f}% | {row['share']:.2f} "
            f"| {result} |")
    corners = "; ".join(f"{kit.name} {', '.join(reduction_corners(kit))}" for kit in kits)
    return [
        "## Reduced nets against their own ladders", "",
        "Every net is reduced two ways: to the pi form of Microelectronic Test Structures for CMOS Technology, "
        "Fig. 2.31b (C/4 at the driver, R/2, C/2, R/2, C/4 at the receiver, with C0/2 at each end), as the "
        "corner's pi SPEF holds it, and to the Elmore sum Rdrv (Cw + Cload) + Rw (Cw/2 + Cload), with ln 2 times "
        "it as the 50% delay estimate. Both are compared with the net's own 50-section ladder in ngspice. The "
        "ladder is built from the net's nominal record (the sky130 extraction, the SG13G2 LEF figures) and the "
        "kit's temperature coefficients at the corner, never from the per-unit figures that the pi form is "
        "written from, so a wrong per-unit table shows as a difference between the two.", "",
        "A 1 V step rising in 1 ps drives each form through a source resistance into the receiver's input "
        "capacitance (inv_1 or inv_4, the largest Cin of its fit at the corner). There are three sources: "
        f"{', '.join(SOURCES[:-1])} and {SOURCES[-1]}. The ideal source has 0 ohm. The strongest is the kit's buffer "
        "(clkbuf_4, buf_8) with the least Rsw over its arcs and edges, and the weakest is the other path driver "
        "(a21oi_2, nand3_1) with the greatest pull-up Rsw over its arcs, both from the fits at the corner. The "
        "delay runs from the step's 50% crossing to the receiver's, and the slew is the receiver's 20% to 80% "
        "time, at the thresholds of the kit's Liberty header. The corners are the typical kit corner and both "
        f"supplies at the hottest and the coldest temperature ({corners}). Wire R does not depend on the supply, "
        "but the driver's Rsw and the receiver's Cin do.", "",
        f"The gate holds the pi form's delay and slew to the ladder's within {percent:g}% or {ps:g} ps, whichever "
        "is larger, on the 35, 350 and 750 um nets, which no fit used, driven by the two fitted drivers. The "
        "ideal source is a stress case that no driver meets, and it and the fitted nets are reported with the "
        "same columns but not gated. The Elmore sum must never lie below the ladder's 50% delay, on any net "
        "with any source, because it bounds the delay of an RC tree from above. Where the net is much faster "
        "than the 1 ps step, the ladder follows the step delayed by exactly its Elmore sum, so the two agree to "
        "the seventh figure that ngspice prints, and a delay past the sum by at most one unit in that figure "
        "counts as equal. `graze reduce-check` fails on a gated miss, on an Elmore sum below the ladder and on "
        "any missing or stale record. `make test` runs the same gate on one 750 um net a layer at each kit's "
        "hottest corner, with the ideal source and the strongest driver.", "",
        f"The reductions were run by `graze reduce` {provenance(runs)}.", "",
        "| kit | points | gated | gated misses | worst gated point (largest share of its bound) | ideal source, "
        "worst slew error | ideal-source points past the bound | Elmore below the ladder | least Elmore margin |",
        "|---|---|---|---|---|---|---|---|---|",
        *summary, "",
        "One point of each kit is run again with 400 sections and with a fourfold finer time step, and each "
        "must agree with the run within a tenth of the gate's bound:", "",
        *[f"- {line}" for line in converged], "",
        *[f"![{kit.name}: pi form and ln 2 Elmore error against length]({kit.name}_wires.png)" for kit in kits], "",
        "The table gives each net and source at its worst corner, the worst share of its bound first; the "
        "summary above and `graze reduce-check` cover every point, and build/checks/wires/KIT/CORNER.json holds "
        "them all. Errors are the reduced form's figure less the ladder's. The Elmore margin is the Elmore "
        "sum's excess over the ladder's 50% delay.", "",
        "| kit | corner | net | net kind | source | Rdrv (ohm) | ladder delay (ps) | pi delay error "
        "| ladder slew (ps) | pi slew error | ln 2 Elmore error | Elmore margin | share of bound | result |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|",
        *table, ""]


def write_reduction_plot(kit, rows):
    """reports/KIT_wires.png: the pi form's and the ln 2 Elmore sum's errors against length, one row a source."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    sources = list(dict.fromkeys(row["source"] for row in rows))
    figure, axes = pyplot.subplots(len(sources), 2, figsize=(9, 2.6 * len(sources)), squeeze=False)
    for index, source in enumerate(sources):
        chosen = [row for row in rows if row["source"] == source]
        lengths = [row["length_um"] for row in chosen]

        # draw the pi form's errors with the gate, then the Elmore estimate's
        left, right = axes[index]
        left.scatter(lengths, [row["pi_delay_error_pct"] for row in chosen], s=10, marker="o", label="pi delay")
        left.scatter(lengths, [row["pi_slew_error_pct"] for row in chosen], s=10, marker="s", label="pi slew")
        left.set_title(f"{kit.name} {source} source: pi form against the ladder", fontsize=8)
        right.scatter(lengths, [row["ln2_elmore_error_pct"] for row in chosen], s=10, marker="^", color="tab:green",
                      label="ln 2 Elmore delay")
        right.set_title(f"{kit.name} {source} source: ln 2 Elmore against the ladder", fontsize=8)
        for axis in (left, right):
            axis.set_xscale("log")
            axis.axhline(0, color="grey", linewidth=0.5)
            axis.set_xlabel("length (um)", fontsize=8)
            axis.set_ylabel("error (%)", fontsize=8)
            axis.tick_params(labelsize=7)
            axis.legend(fontsize=7)
    figure.suptitle(f"{kit.name}: every net, layer, width and reduction corner", fontsize=9)
    figure.tight_layout()
    path = root() / "reports" / f"{kit.name}_wires.png"
    figure.savefig(path, dpi=80)
    pyplot.close(figure)
    return path
