# Supply and temperature scaling

import subprocess
from pathlib import Path

from . import arcs as arclib
from .fit import load_fit
from .inversion import result_path
from .kit import Kit, root, subckt_ports
from .ngspice import (ARC_MEASURES, RAMP_START, TIME_STEPS, END_SHARE, NgspiceError, Point, check_log, input_levels,
                      load_name, parse_measures, point_output_edge, prepare_run, pwl, run_record, source_name,
                      spice_number, template)
from .sweep import Cell, load_probe, settle_rule, slowest, write_json

TEMPERATURES = (-55.0, -40.0, 27.0, 125.0, 150.0)
STEP_VOLTS = 0.05
# lowest supply of the grid, from the specification
LOWEST_VOLTS = {"sky130": 0.60, "sg13g2": 0.45}
FANOUT = 4.0
# a window may grow to eight times its first size, by doubling
GROWTHS = (1, 2, 4, 8)
# the output must end beyond 10% and 90% of the rail to count as switched
SWITCH_SHARE = 0.10
WINDOW_MARGIN = 4.0
SLEW_RULE = ("The input slew at each supply and temperature is the reference slew times the ratio of the arc's own "
             "output slew (mean of rise and fall) at the supply above to that at the highest supply, so each stage "
             "is driven by an edge like its own. Between grid supplies, where the bisection runs, it is interpolated "
             "linearly in the supply between the two neighbouring grid points.")


class Session:
    """One ngspice process fed through a pipe, so the device models load once for a whole cell."""

    def __init__(self, folder, spiceinit, frame):
        # drop the frame's quit, because this process takes its commands from the pipe
        deck_text = frame.replace("\nquit\n", "\n")
        self.deck, self.log = prepare_run(folder, spiceinit, deck_text)
        self.commands = Path(folder) / "commands.sp"
        self.commands.write_text("")
        self.count = 0
        try:
            self.process = subprocess.Popen(["ngspice", "-p"], cwd=folder, stdin=subprocess.PIPE,
                                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)
        except FileNotFoundError:
            raise NgspiceError("ngspice is not on the path") from None
        self.handle = open(self.log, "w")
        self.send(f"source {self.deck.name}")

    def send(self, text):
        """Send commands and return the lines that ngspice printed for them, prompts left out."""
        self.count += 1
        marker = f"@@done {self.count}"
        with open(self.commands, "a") as handle:
            handle.write(text + "\n")
        self.process.stdin.write(f"{text}\necho {marker}\n")
        self.process.stdin.flush()
        lines = []
        for line in self.process.stdout:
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

    def close(self):
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            pass
        self.process.wait()
        self.handle.close()


class Scaler:
    """The cell's reference arcs on the supply and temperature grid."""

    def __init__(self, kit_name, cell_name):
        self.kit = Kit(kit_name)
        self.cell_name = cell_name
        self.typical = next(name for name in self.kit.kit_corners() if self.kit.corner(name).process == "tt")
        self.nominal = self.kit.corner(self.typical).vdd
        self.cell = Cell(self.kit, self.typical, cell_name)
        self.bench = self.cell.bench(self.typical)
        self.thresholds = self.bench.thresholds
        self.settle = settle_rule(load_probe(kit_name, cell_name))

        # reference slew of every arc and edge, and a fanout 4 load of the cell's largest input
        fit = load_fit(kit_name, self.typical, cell_name)
        if fit.get("status") != "complete":
            raise NgspiceError(f"{cell_name} has no complete fit at {self.typical}, so it has no reference slew")
        self.slews = {(entry["arc"], entry["sense"], entry["edge"]): entry["reference_slew_s"]
                      for entry in fit["fits"]}
        self.load = FANOUT * max(entry["cin_f"] for entry in fit["fits"])
        lowest = LOWEST_VOLTS[kit_name]
        count = int(round((self.nominal - lowest) / STEP_VOLTS))
        self.supplies = [round(self.nominal - step * STEP_VOLTS, 4) for step in range(count + 1)]
        ports = subckt_ports(self.bench.netlist.read_text(), cell_name)
        self.supply_ports = [port for port in ports if port not in self.cell.inputs + self.cell.outputs]
        self.session = None

    def targets(self):
        """(arc label, arc, output edge) of every arc and edge."""
        found = []
        for arc in self.cell.arcs:
            for edge in ("rise", "fall"):
                found.append((f"{arc.related}-{arc.output}", arc, edge))
        return found

    def start(self, folder):
        frame = self.bench.frame([], f"{self.cell_name} supply and temperature scaling")
        self.session = Session(folder, self.kit.spiceinit(), frame)

    def block(self, point, vdd, temp):
        """The commands of one point at one supply and temperature."""
        thresholds = self.thresholds
        stop = point.window(thresholds)
        out_edge = point_output_edge(point)
        in_pct = thresholds.input_rise if point.input_edge == "rise" else thresholds.input_fall
        mid_pct = thresholds.output_rise if out_edge == "rise" else thresholds.output_fall
        first, second = ((thresholds.lower_rise, thresholds.upper_rise) if out_edge == "rise"
                         else (thresholds.upper_fall, thresholds.lower_fall))
        alters = [f"option temp={temp:g}"]
        for port in self.supply_ports:
            level = self.kit.supply_value(port, vdd)
            alters.append(f"alter vsupply_{port.lower()} dc = {spice_number(level)}")
        for pin in self.cell.inputs:
            alters.append(f"alter @{source_name(pin)}[pwl] = {pwl(input_levels(point, pin, vdd, thresholds))}")
        alters.append(f"alter {load_name(point.output)} = {spice_number(point.load)}")
        return template("arc_point.sp").substitute(
            point=point.ident, alters="\n".join(alters), tstep=spice_number(stop / TIME_STEPS),
            tstop=spice_number(stop), t_end=spice_number(stop * END_SHARE), input=point.pin.lower(),
            output=point.output.lower(), v_in=spice_number(vdd * in_pct / 100), input_edge=point.input_edge,
            v_mid=spice_number(vdd * mid_pct / 100), output_edge=out_edge,
            v_first=spice_number(vdd * first / 100), v_second=spice_number(vdd * second / 100))

    def simulate(self, point, vdd, temp):
        """Delay and slew of one point, growing its window up to eight times; None where it does not switch."""
        target = vdd if point_output_edge(point) == "rise" else 0.0
        base = point.settle
        for growth in GROWTHS:
            point.settle = base * growth
            lines = self.session.send(self.block(point, vdd, temp))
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

    def run_grid(self):
        """Every arc, edge and side state at every supply and temperature, from the highest supply down."""
        results = {(label, arc.sense, edge): [] for label, arc, edge in self.targets()}
        ident = 0
        for temp in TEMPERATURES:
            above, nominal = {}, {}
            for vdd in self.supplies:
                print(f"graze: scale {self.kit.name} {self.cell_name}: {temp:g} C, {vdd:.2f} V", flush=True)
                step = {}
                for label, arc, edge in self.targets():
                    key = (label, arc.sense, edge)
                    input_slew = self.input_slew(key, above, nominal)
                    in_edge = arclib.input_edge(arc.sense, edge)
                    candidates = []
                    for state in arc.states:
                        ident += 1
                        point = Point(f"s{ident}", "arc", arc.related, arc.output, in_edge, input_slew, self.load,
                                      arc.sense, dict(state), self.window(key, above, input_slew))
                        found = self.simulate(point, vdd, temp)
                        if found is None:
                            break
                        candidates.append(found)
                    if len(candidates) < len(arc.states):
                        results[key].append({"temp": temp, "vdd": vdd, "status": "no_switch",
                                             "input_slew_s": input_slew})
                        step[key] = None
                        continue
                    delay, slew, growth = slowest(candidates)
                    results[key].append({"temp": temp, "vdd": vdd, "status": "switch", "delay_s": delay,
                                         "slew_s": slew, "input_slew_s": input_slew, "growth": growth})
                    step[key] = (delay, slew)

                # stop the descent at this temperature once a point does not switch
                if any(value is None for value in step.values()):
                    break
                above = step
                if vdd == self.supplies[0]:
                    nominal = step
        return results

    def input_slew(self, key, above, nominal):
        """The reference slew scaled by the arc's own output slew at the supply above over that at nominal."""
        label, sense, _ = key
        rise, fall = (label, sense, "rise"), (label, sense, "fall")
        if rise not in above or fall not in above:
            return self.slews[key]
        return self.slews[key] * (above[rise][1] + above[fall][1]) / (nominal[rise][1] + nominal[fall][1])

    def window(self, key, above, input_slew):
        """Settling time after the ramp: the probe's rule at the top, then margin on the supply above."""
        if key not in above:
            return self.settle(self.load, input_slew)
        delay, slew = above[key]
        return max(self.settle(self.load, input_slew), WINDOW_MARGIN * (abs(delay) + slew) + 0.5 * input_slew)

    def tc_at(self, vdd, key_of_arcs, grid):
        """TC (s/K) at an off-grid supply: the mean delay of the given arc and edge keys at 125 C less -40 C."""
        delays = {}
        for temp in (-40.0, 125.0):
            total = 0.0
            for key in key_of_arcs:
                label, sense, edge = key
                arc = next(arc for name, arc, _ in self.targets() if name == label and arc.sense == sense)
                upper, lower = self.neighbours(grid[key], temp, vdd)
                input_slew = self.slew_between(upper, lower, vdd)
                settle = max(self.settle(self.load, input_slew),
                             WINDOW_MARGIN * (abs(upper["delay_s"]) + upper["slew_s"]) + 0.5 * input_slew)
                candidates = []
                for state in arc.states:
                    point = Point("b", "arc", arc.related, arc.output, arclib.input_edge(sense, edge), input_slew,
                                  self.load, sense, dict(state), settle)
                    found = self.simulate(point, vdd, temp)
                    if found is None:
                        raise NgspiceError(f"{label} {edge} does not switch at {vdd:.4f} V and {temp:g} C in the "
                                           "bisection", self.session.commands, self.session.log)
                    candidates.append(found)
                total += slowest(candidates)[0]
            delays[temp] = total / len(key_of_arcs)
        return (delays[125.0] - delays[-40.0]) / 165.0

    @staticmethod
    def neighbours(points, temp, vdd):
        """The switching grid points at this temperature just above and just below the supply."""
        switching = [point for point in points if point["temp"] == temp and point["status"] == "switch"]
        above = [point for point in switching if point["vdd"] >= vdd]
        below = [point for point in switching if point["vdd"] <= vdd]
        if not above or not below:
            raise NgspiceError(f"no switching grid points at {temp:g} C on both sides of {vdd:.4f} V")
        return min(above, key=lambda point: point["vdd"]), max(below, key=lambda point: point["vdd"])

    @staticmethod
    def slew_between(upper, lower, vdd):
        """The input slew that the grid's rule gives between two grid supplies, linear in the supply."""
        if upper["vdd"] == lower["vdd"]:
            return upper["input_slew_s"]
        share = (upper["vdd"] - vdd) / (upper["vdd"] - lower["vdd"])
        return upper["input_slew_s"] + share * (lower["input_slew_s"] - upper["input_slew_s"])


def scale(kit_name, cell_name):
    """Run the grid of one cell and its inversion gates, and write the result, or why it failed."""
    from .checks.inversion import gate
    from .inversion import analyse

    command = f"graze scale {kit_name} {cell_name}"
    data = {"kit": kit_name, "cell": cell_name, "run": run_record(command)}
    scaler = Scaler(kit_name, cell_name)
    folder = root() / "build" / "runs" / kit_name / "scaling" / cell_name
    try:
        scaler.start(folder)
        grid = scaler.run_grid()
        data.update({
            "status": "complete",
            "extrapolated_celsius": [temp for temp in TEMPERATURES if scaler.kit.config["qualified_celsius"][0] > temp
                                     or temp > scaler.kit.config["qualified_celsius"][1]],
            "reference": {"slew_rule": SLEW_RULE, "load_f": scaler.load,
                          "slews_s": {"/".join(key): value for key, value in scaler.slews.items()}},
            "temperatures": list(TEMPERATURES), "supplies": scaler.supplies,
            "arcs": [{"arc": label, "sense": sense, "edge": edge, "points": points}
                     for (label, sense, edge), points in grid.items()]})

        # bisect every bracket of every arc, edge and the cell figure
        data["gates"] = []
        for figure in analyse(data)["figures"]:
            keys = [tuple(key.split("/")) for key in figure["keys"]]
            for bracket in figure["brackets"]:
                print(f"graze: scale {kit_name} {cell_name}: bisecting {figure['name']} between "
                      f"{bracket['low_vdd']:.2f} V and {bracket['high_vdd']:.2f} V", flush=True)
                record = gate(bracket, lambda vdd: scaler.tc_at(vdd, keys, grid))
                data["gates"].append({"figure": figure["name"], **record})
    except NgspiceError as error:
        print(f"graze: scale {kit_name} {cell_name} failed: {error}", flush=True)
        data.update(error.record())
    finally:
        if scaler.session:
            scaler.session.close()
    write_json(result_path(kit_name, cell_name), data)
    print(f"graze: wrote {result_path(kit_name, cell_name).relative_to(root())}", flush=True)
    return data


def scaling_problems(kit_name, cell_name):
    """Why a cell's scaling result fails: a failed run, a gate miss that signoff/pending does not list,
    or a listed row under which nothing misses any longer."""
    from .checks.pending import read
    from .inversion import load_result
    data = load_result(kit_name, cell_name)
    key = f"{kit_name}:scaling:{cell_name}"
    listed = key in {row.key for row in read(root() / "signoff" / "pending")}
    if data["status"] != "complete":
        return [f"{key}: the scaling run failed: {data.get('reason')} (deck {data.get('deck')}, log {data.get('log')})"]
    missed = [record for record in data.get("gates", []) if record["result"] != "pass"]
    if missed and listed:
        for record in missed:
            print(f"graze: listed in signoff/pending ({key}): {record['figure']} {record['result']}", flush=True)
        return []
    if listed:
        return [f"{key}: every inversion gate passes, so its signoff/pending row must go"]
    return [f"{key}: the inversion gate of {record['figure']} gave {record['result']} "
            f"({record.get('difference_mv')} mV, {record.get('reason') or 'no reason given'})" for record in missed]


def write_inversion_reports(kit_names):
    """reports/inversion.md and a PNG a kit from every scaling result."""
    from .inversion import load_results, write_plot, write_report
    results = [result for kit_name in kit_names for result in load_results(kit_name)]
    paths = [write_report(kit_names, results)]
    paths += [write_plot(kit_name, results) for kit_name in kit_names]
    return paths
