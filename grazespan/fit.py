# Switching-resistance fit, Eq. 2.4

import math
import re

import lmfit
import numpy

from . import arcs as arclib
from .kit import KitError, devices, recorded_thresholds, root
from .ngspice import Point, run, run_record
from .records import read_json, write_json
from .sweep import Cell, load_probe, load_sweep, run_folder, settle_rule, slowest, step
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


def edge_factor(thresholds, edge):
    """Liberty transition over the time constant of a single-pole edge: ln 4 for 20% to 80% with no derate."""
    if edge == "rise":
        low, high = thresholds.lower_rise / 100, thresholds.upper_rise / 100
        span = math.log((1 - low) / (1 - high))
    else:
        low, high = thresholds.lower_fall / 100, thresholds.upper_fall / 100
        span = math.log(high / low)
    return span / thresholds.derate


def reference_slew(index_1, index_2, transitions, load):
    """The slew that the cell gives itself at this load: the fixed point of its transition table."""
    slew = index_1[0]
    for _ in range(100):
        following = interpolate(index_1, index_2, transitions, slew, load)
        if abs(following - slew) <= 1e-6 * slew:
            return following
        slew = following
    raise FitError("the reference slew did not converge")


POLARITIES = {"nfet": "n", "nmos": "n", "pfet": "p", "pmos": "p"}


def mos_devices(netlist_text):
    """The MOS devices of a cell netlist as (name, drain, gate, source, polarity, width in um)."""
    joined = re.sub(r"\n\+", " ", netlist_text)

    # check every line, because kit.devices passes over lines it cannot read
    checked = []
    for line in joined.splitlines():
        words = line.split()
        if not words or words[0].startswith(("*", ".")) or words[0][0].upper() == "C":
            continue
        if words[0][0].upper() not in "XM":
            raise FitError(f"netlist line is no MOS device or capacitor: {line.strip()!r}")
        nodes = [word for word in words[1:] if "=" not in word]
        params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        if len(nodes) != 5:
            raise FitError(f"netlist line has {len(nodes)} words for drain, gate, source, bulk and model: "
                           f"{line.strip()!r}")
        polarity = next((POLARITIES[kind] for kind in POLARITIES if kind in nodes[4].lower()), None)
        if polarity is None:
            raise FitError(f"netlist line has no MOS model: {line.strip()!r}")
        if "w" not in params:
            raise FitError(f"netlist line has no width: {line.strip()!r}")
        for key in ("m", "ng"):
            try:
                if float(params.get(key, "1")) <= 0:
                    raise ValueError
            except ValueError:
                raise FitError(f"netlist line has {key} that is not a positive number: {line.strip()!r}") from None
        checked.append((words[0], polarity))

    # take the widths from kit.devices, which multiplies w by m and leaves ng alone (w is the total)
    try:
        read = devices(netlist_text)
    except (KitError, ValueError) as error:
        raise FitError(f"netlist device unreadable: {error}") from None
    if [entry[0] for entry in read] != [name for name, _polarity in checked]:
        raise FitError("kit.devices read other devices than the netlist lines hold")
    found = []
    for (name, drain, gate, source, _model, width), (_name, polarity) in zip(read, checked):
        if not width > 0:
            raise FitError(f"device {name} has width {width} um")
        found.append((name, drain.lower(), gate.lower(), source.lower(), polarity, width))
    return found


def conducts(polarity, level):
    return level if polarity == "n" else not level


def settle_levels(found, fixed):
    """Settle every net from the fixed levels (rails and input pins), one channel-connected stage at a time."""
    levels = dict(fixed)

    # group the nets joined by channels, with rails and inputs as boundaries
    parent = {}

    def top(net):
        while parent.setdefault(net, net) != net:
            net = parent[net]
        return net

    for _name, drain, _gate, source, _polarity, _width in found:
        ends = [net for net in (drain, source) if net not in fixed]
        for net in ends:
            top(net)
        if len(ends) == 2:
            parent[top(ends[0])] = top(ends[1])
    stages = {}
    for device in found:
        for net in (device[1], device[3]):
            if net not in fixed:
                stages.setdefault(top(net), []).append(device)

    # evaluate a stage once all its gates have a level, until no stage is left that can be
    pending = dict(stages)
    while True:
        ready = [key for key, group in pending.items() if all(device[2] in levels for device in group)]
        if not ready:
            return levels, pending
        for key in ready:
            group = pending.pop(key)
            on = [device for device in group if conducts(device[4], levels[device[2]])]
            for net in {net for device in group for net in (device[1], device[3]) if net not in fixed}:
                reached = {fixed[end] for end in reachable(on, net, fixed) if end in fixed}
                if len(reached) == 2:
                    raise FitError(f"net {net} is driven both high and low")
                if reached:
                    levels[net] = reached.pop()


def reachable(on, start, boundary=()):
    """Nets reached from start through the devices in on, going no further than a boundary net."""
    seen, queue = {start}, [start]
    while queue:
        net = queue.pop()
        for _name, drain, _gate, source, _polarity, _width in on:
            for here, there in ((drain, source), (source, drain)):
                if here == net and there not in seen:
                    seen.add(there)
                    if there not in boundary:
                        queue.append(there)
    return seen


def stage_width(netlist_text, output, edge, related, sense, state, power, ground):
    """Width (um) that pulls the output up (rise) or down (fall) once the related pin has switched."""
    found = mos_devices(netlist_text)
    rise = edge == "rise"
    final = arclib.input_edge(sense, edge) == "rise"
    rails = {net.lower(): True for net in power} | {net.lower(): False for net in ground}
    inputs = {pin.lower(): level for pin, level in state.items()}
    condition = " ".join(f"{pin}={int(level)}" for pin, level in {**state, related: final}.items())
    pull, rail_names = ("pull-up", power) if rise else ("pull-down", ground)
    net = output.lower()
    if not any(net in (device[1], device[3]) for device in found):
        raise FitError(f"no device has a channel on output {output}")

    # settle the cell before and after the related pin switches
    try:
        before, _stuck = settle_levels(found, {**rails, **inputs, related.lower(): not final})
        after, stuck = settle_levels(found, {**rails, **inputs, related.lower(): final})
    except FitError as error:
        raise FitError(f"{error} with {related} switching in {condition}") from None
    if net not in after:
        unknown = sorted({device[2] for group in stuck.values() if any(net in (device[1], device[3])
                          for device in group) for device in group if device[2] not in after})
        if unknown:
            raise FitError(f"the stage driving {output} has gates without a level with {condition}: "
                           f"{', '.join(unknown)}")
        raise FitError(f"{output} has no conducting {pull} path to {'/'.join(rail_names)} with {condition}")
    if after[net] != rise:
        raise FitError(f"{output} settles {'high' if after[net] else 'low'} with {condition}, "
                       f"so the state does not sensitise a {edge}")
    if before.get(net) != (not rise):
        raise FitError(f"{output} is not {'low' if rise else 'high'} before {related} switches with {condition}, "
                       "so the state does not sensitise the arc")

    # keep the on devices of the pulling kind that reach the output without crossing another fixed net
    polarity = "p" if rise else "n"
    on = [device for device in found if device[4] == polarity and device[2] in after
          and conducts(polarity, after[device[2]])]
    fixed = {**rails, **inputs, related.lower(): final}
    reached = reachable(on, net, boundary=fixed)
    targets = {name for name, level in rails.items() if level == rise}
    if not reached & targets:
        raise FitError(f"{output} has no conducting {pull} path to {'/'.join(rail_names)} with {condition}")
    return network_width(on, net, targets, reached - set(fixed) - {net})


def network_width(on, output, targets, internal):
    """Width between the output and the rail, treating each device as a conductance equal to its width."""
    # solve the network rather than matching series and parallel shapes, which gives
    # parallel widths added, series widths as 1/(1/W1 + 1/W2 + ...) and a bridge its true value
    index = {net: position for position, net in enumerate(sorted(internal))}
    matrix = numpy.zeros((len(index), len(index)))
    drive = numpy.zeros(len(index))
    edges = []
    for _name, drain, _gate, source, _polarity, width in on:
        ends = []
        for net in (drain, source):
            ends.append("output" if net == output else "rail" if net in targets else index.get(net))
        if None in ends or ends[0] == ends[1]:
            continue
        edges.append((*ends, width))
        for here, there in (ends, ends[::-1]):
            if isinstance(here, int):
                matrix[here, here] += width
                if isinstance(there, int):
                    matrix[here, there] -= width
                elif there == "output":
                    drive[here] += width
    potentials = numpy.linalg.solve(matrix, drive) if index else drive

    def potential(end):
        return 1.0 if end == "output" else 0.0 if end == "rail" else potentials[end]

    return float(sum(width * abs(potential(first) - potential(second))
                     for first, second, width in edges if "output" in (first, second)))


def arc_width(netlist_text, arc, edge, power, ground):
    """Stage width of an arc and output edge in its weakest side state."""
    if not arc.states:
        raise FitError(f"arc {arc.related}-{arc.output} has no side state")

    # take the smallest width, because the fit keeps the slowest state's delay at every load
    return min(stage_width(netlist_text, arc.output, edge, arc.related, arc.sense, state, power, ground)
               for state in arc.states)


def fit_or_record(kit, corner, cell_name):
    """Fit a cell whose tables passed the unseen-point check, and record why not otherwise.

    A cell left out by the check gets a record that says so, which is a result; a fit that fails leaves
    no record at its target but its failure record.
    """
    from .checks.unseen import result_path
    command = f"graze fit {kit.name} {corner} {cell_name}"
    target = fit_path(kit, corner, cell_name)
    with step(target, command, kit=kit.name, corner=corner, cell=cell_name):
        unseen = read_json(result_path(kit, corner, cell_name))
        if unseen.get("status") == "pass":
            return fit_cell(kit, corner, cell_name)
        print(f"graze: no fit for {cell_name} at {corner}: its tables did not pass the unseen-point check",
              flush=True)
        data = {"kit": kit.name, "corner": corner, "cell": cell_name,
                "extrapolated": kit.extrapolated(corner), "run": run_record(command),
                "status": "not_run", "reason": "its tables did not pass the unseen-point check"}
        write_json(target, data)
    return data


def fit_cell(kit, corner, cell_name):
    """Fit every arc and edge at its reference slew over the sweep's loads."""
    sweep = load_sweep(kit, corner, cell_name)
    if sweep["status"] != "complete":
        raise FitError(f"{cell_name} at {corner} has no complete sweep")
    cell = Cell(kit, corner, cell_name)
    settle = settle_rule(load_probe(kit, cell_name))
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
            width = arc_width(netlist_text, arc, out_edge, kit.config["power_pins"], kit.config["ground_pins"])
            plan.append((arc, out_edge, cin, slew_ref, fit_loads, idents, width))

    print(f"graze: fit {kit.name} {corner} {cell_name}: simulating {len(points)} points", flush=True)
    bench = cell.bench(corner, recorded_thresholds(sweep))
    results = run(bench, points, run_folder(kit, corner, cell_name, "fit"),
                  f"{cell_name} switching-resistance fit at {corner}")

    fits = []
    for arc, out_edge, cin, slew_ref, fit_loads, idents, width in plan:
        picked = [slowest([(*results[ident], ident) for ident in group]) for group in idents]
        delays = [pick[0] for pick in picked]
        count = len(loads)
        rsw, cout = fit_line(fit_loads[:count], delays[:count])

        # fit the output edge as a single pole, factor times Redge (Cpar + C)
        factor = edge_factor(bench.thresholds, out_edge)
        transitions = [pick[1] for pick in picked]
        redge, cpar = fit_line(fit_loads[:count], [value / factor for value in transitions[:count]])
        estimate = [switching_model(load, rsw, cout) for load in fit_loads[:count]]
        errors = [100 * (value - delay) / delay for value, delay in zip(estimate, delays[:count])]
        (c1, c2), (d1, d2) = fit_loads[count:], delays[count:]
        fits.append({
            "arc": f"{arc.related}-{arc.output}", "sense": arc.sense, "edge": out_edge,
            "stage": "pull-up" if out_edge == "rise" else "pull-down",
            "cin_f": cin, "reference_slew_s": slew_ref, "rsw_ohm": rsw, "cout_f": cout,
            "width_um": width, "rsw_width_ohm_um": rsw * width,
            "two_point_rsw_ohm": (d2 - d1) / (c2 - c1), "two_point_loads_f": [c1, c2],
            "two_point_delays_s": [d1, d2],
            "redge_ohm": redge, "cpar_f": cpar, "edge_factor": factor, "transitions_s": transitions[:count],
            "two_point_redge_ohm": (transitions[count + 1] - transitions[count]) / (c2 - c1) / factor,
            "loads_f": fit_loads[:count], "delays_s": delays[:count], "errors_pct": errors})
    data = {"kit": kit.name, "corner": corner, "cell": cell_name, "status": "complete", "fits": fits,
            "extrapolated": kit.extrapolated(corner),
            "run": run_record(f"graze fit {kit.name} {corner} {cell_name}")}
    write_json(fit_path(kit, corner, cell_name), data)
    print(f"graze: fit {kit.name} {corner} {cell_name}: " + ", ".join(
        f"{fit['arc']} {fit['edge']} Rsw {fit['rsw_ohm']:.0f} ohm Cout {fit['cout_f'] * 1e15:.2f} fF" for fit in fits),
        flush=True)
    return data


def fit_path(kit, corner, cell_name):
    return root() / "build" / "fit" / kit.name / corner / f"{cell_name}.json"


def load_fit(kit, corner, cell_name):
    return read_json(fit_path(kit, corner, cell_name))
