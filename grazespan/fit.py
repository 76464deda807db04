# Switching-resistance fit, Eq. 2.4

import json

import lmfit
import numpy

from . import arcs as arclib
from .kit import Kit, devices, recorded_thresholds, root
from .ngspice import NgspiceError, Point, run, run_record
from .sweep import Cell, load_sweep, load_probe, run_folder, settle_rule, slowest, write_json
from .table import interpolate

TABLES = {"rise": ("cell_rise", "rise_transition"), "fall": ("cell_fall", "fall_transition")}
FANOUT = 4.0
TWO_POINT_FANOUTS = (4.0, 16.0)


class FitError(ValueError):
    pass


def switching_model(load, rsw, cout):
    return rsw * (cout + load)


def fit_line(loads, delays):
    """Fit delay = Rsw (Cout + C) with lmfit; returns Rsw (ohm) and Cout (F)."""
    loads = numpy.asarray(loads, dtype=float)
    delays = numpy.asarray(delays, dtype=float)
    if loads.size < 3 or loads.size != delays.size:
        raise FitError(f"the fit needs at least three loads with a delay each, got {loads.size}")
    if numpy.unique(loads).size < 3:
        raise FitError("the fit needs three distinct loads")
    slope, intercept = numpy.polyfit(loads, delays, 1)
    if slope <= 0:
        raise FitError("delay does not grow with load")
    model = lmfit.Model(switching_model)
    params = model.make_params(rsw=slope, cout=intercept / slope)
    result = model.fit(delays, params, load=loads)
    if not result.success:
        raise FitError(f"lmfit did not converge: {result.message}")
    return result.params["rsw"].value, result.params["cout"].value


def reference_slew(index_1, index_2, transitions, load):
    """The slew that the cell gives itself at this load: the fixed point of its transition table."""
    slew = index_1[0]
    for _ in range(100):
        following = interpolate(index_1, index_2, transitions, slew, load)
        if abs(following - slew) <= 1e-6 * slew:
            return following
        slew = following
    raise FitError("the reference slew did not converge")


def stage_width(netlist_text, output, edge):
    """Total width (um) of the devices on the output node that pull it up (rise) or down (fall)."""
    kinds = ("pfet", "pmos") if edge == "rise" else ("nfet", "nmos")
    width = 0.0
    for _name, drain, _gate, source, model, device_width in devices(netlist_text):
        if output.lower() in (drain.lower(), source.lower()) and any(kind in model.lower() for kind in kinds):
            width += device_width
    if width == 0.0:
        raise FitError(f"no {'pull-up' if edge == 'rise' else 'pull-down'} device on {output}")
    return width


def fit_or_record(kit_name, corner, cell_name):
    """Fit a cell whose tables passed the unseen-point check, and record why not otherwise."""
    from .checks.unseen import result_path
    base = {"kit": kit_name, "corner": corner, "cell": cell_name,
            "run": run_record(f"graze fit {kit_name} {corner} {cell_name}")}
    unseen = json.loads(result_path(kit_name, corner, cell_name).read_text())
    if unseen["status"] != "pass":
        print(f"graze: no fit for {cell_name} at {corner}: its tables did not pass the unseen-point check",
              flush=True)
        data = {**base, "status": "not_run", "reason": "its tables did not pass the unseen-point check"}
    else:
        try:
            return fit_cell(kit_name, corner, cell_name)
        except NgspiceError as error:
            print(f"graze: fit {kit_name} {corner} {cell_name} failed: {error}", flush=True)
            data = {**base, **error.record()}
        except FitError as error:
            print(f"graze: fit {kit_name} {corner} {cell_name} failed: {error}", flush=True)
            data = {**base, "status": "failed", "reason": f"the fit failed: {error}", "deck": None, "log": None}
    write_json(fit_path(kit_name, corner, cell_name), data)
    return data


def fit_cell(kit_name, corner, cell_name):
    """Fit every arc and edge at its reference slew over the sweep's loads."""
    kit = Kit(kit_name)
    sweep = load_sweep(kit_name, corner, cell_name)
    if sweep["status"] != "complete":
        raise FitError(f"{cell_name} at {corner} has no complete sweep")
    cell = Cell(kit, corner, cell_name)
    settle = settle_rule(load_probe(kit_name, cell_name))
    netlist_text = kit.netlist(cell_name).read_text()
    slews, loads = sweep["slews"], sweep["loads"]

    plan, points = [], []
    for arc_index, arc in enumerate(cell.arcs):
        entry = sweep["arcs"][arc_index]
        cap = sweep["capacitance"][arc.related]
        cin = (cap["rise"] + cap["fall"]) / 2
        for out_edge in ("rise", "fall"):
            delay_name, slew_name = TABLES[out_edge]
            slew_ref = reference_slew(slews, loads, entry["tables"][slew_name], FANOUT * cin)
            in_edge = arclib.input_edge(arc.sense, out_edge)
            fit_loads = list(loads) + [fanout * cin for fanout in TWO_POINT_FANOUTS]
            idents = []
            for load in fit_loads:
                group = []
                for state in arc.states:
                    ident = f"f{len(points)}"
                    points.append(Point(ident, "arc", arc.related, arc.output, in_edge, slew_ref, load,
                                        arc.sense, dict(state), settle(load, slew_ref)))
                    group.append(ident)
                idents.append(group)
            plan.append((arc, out_edge, cin, slew_ref, fit_loads, idents))

    print(f"graze: fit {kit_name} {corner} {cell_name}: simulating {len(points)} points", flush=True)
    bench = cell.bench(corner, recorded_thresholds(sweep))
    results = run(bench, points, run_folder(kit_name, corner, cell_name, "fit"),
                  f"{cell_name} switching-resistance fit at {corner}")

    fits = []
    for arc, out_edge, cin, slew_ref, fit_loads, idents in plan:
        delays = [slowest([(*results[ident], ident) for ident in group])[0] for group in idents]
        count = len(loads)
        rsw, cout = fit_line(fit_loads[:count], delays[:count])
        estimate = [switching_model(load, rsw, cout) for load in fit_loads[:count]]
        errors = [100 * (value - delay) / delay for value, delay in zip(estimate, delays[:count])]
        (c1, c2), (d1, d2) = fit_loads[count:], delays[count:]
        width = stage_width(netlist_text, arc.output, out_edge)
        fits.append({
            "arc": f"{arc.related}-{arc.output}", "sense": arc.sense, "edge": out_edge,
            "stage": "pull-up" if out_edge == "rise" else "pull-down",
            "cin_f": cin, "reference_slew_s": slew_ref, "rsw_ohm": rsw, "cout_f": cout,
            "width_um": width, "rsw_width_ohm_um": rsw * width,
            "two_point_rsw_ohm": (d2 - d1) / (c2 - c1), "two_point_loads_f": [c1, c2],
            "loads_f": fit_loads[:count], "delays_s": delays[:count], "errors_pct": errors})
    data = {"kit": kit_name, "corner": corner, "cell": cell_name, "status": "complete", "fits": fits,
            "run": run_record(f"graze fit {kit_name} {corner} {cell_name}")}
    write_json(fit_path(kit_name, corner, cell_name), data)
    print(f"graze: fit {kit_name} {corner} {cell_name}: " + ", ".join(
        f"{fit['arc']} {fit['edge']} Rsw {fit['rsw_ohm']:.0f} ohm Cout {fit['cout_f'] * 1e15:.2f} fF" for fit in fits),
        flush=True)
    return data


def fit_path(kit_name, corner, cell_name):
    return root() / "build" / "fit" / kit_name / corner / f"{cell_name}.json"


def load_fit(kit_name, corner, cell_name):
    return json.loads(fit_path(kit_name, corner, cell_name).read_text())
