#!/usr/bin/env python3
# Scaling result cases

import json
from pathlib import Path

import numpy

from grazespan.checks.inversion import gate
from grazespan.inversion import COLD, EDGES, HOT, SPAN_K, analyse, mean_tc
from grazespan.kit import Kit

FOLDER = Path(__file__).parent
CASES = {
    "scaling_sky130_inv_1.json": "synthetic sky130 inv_1 scaling result with one inversion",
    "scaling_sky130_nand2_1.json": "synthetic sky130 nand2_1 scaling result whose TC changes sign twice",
    "scaling_sg13g2_inv_4.json": "synthetic sg13g2 inv_4 scaling result whose TC keeps one sign",
    "scaling_delay_no_switch.json": "a no_switch point that also carries a delay",
}
# cases that a scaling run could have written, so they get gate records
GATED = ("scaling_sky130_inv_1.json", "scaling_sky130_nand2_1.json", "scaling_sg13g2_inv_4.json")
PS = 1e-12
# fixed-slew delays carry an extra 1% per 98 K, so their inversion supply differs from the settled one
FIXED_TC = 0.01 / 98.0
KIT_TEMPERATURES = (25.0, 100.0)


def key_of(entry):
    return f"{entry['arc']}/{entry['sense']}/{entry['edge']}"


def derive(data, about):
    """Every field of a case that is not written by hand."""
    data["case"] = (f"A test case written for tests/test_inversion.py: {about}. Its arcs are written by hand, and "
                    f"every other field by tests/cases/scaling_cases.py")
    nominal = data["supplies"][0]
    data.update(nominal_v=nominal, highest_v=nominal, extended=False)
    data["reference"].update(fixed_rule="Synthetic case: the fixed-slew delays are the settled ones with 1% per "
                                        "98 K added.", settle_share=0.01, repeats=4)

    # count repeats, fewer near nominal, and give the reference slew where a point has no input slew
    for entry in data["arcs"]:
        for point in entry["points"]:
            point["repeats"] = 1 + int(round((nominal - point["vdd"]) / 0.05)) % 3
            point.setdefault("input_slew_s", data["reference"]["slews_s"][key_of(entry)])

    # build the fixed-slew grid
    data["fixed"] = []
    for entry in data["arcs"]:
        slew = data["reference"]["slews_s"][key_of(entry)]
        points = []
        for point in entry["points"]:
            fixed = {name: point[name] for name in ("temp", "vdd", "status")}
            fixed["input_slew_s"] = slew
            if "delay_s" in point:
                fixed["delay_s"] = float(f"{point['delay_s'] * (1 + FIXED_TC * (point['temp'] - 27.0)):.4g}")
            if "slew_s" in point:
                fixed["slew_s"] = point["slew_s"]
            points.append(fixed)
        data["fixed"].append({**{name: entry[name] for name in ("arc", "sense", "edge")}, "points": points})

    # compare with the kit where it ships two typical temperatures
    if data["kit"] == "sky130":
        rows = []
        for entry in data["arcs"]:
            slew = data["reference"]["slews_s"][key_of(entry)]
            room = next(point for point in entry["points"] if point["temp"] == 27.0 and point["vdd"] == nominal)
            rows.append({**{name: entry[name] for name in ("arc", "sense", "edge")}, "input_slew_s": slew,
                         "load_f": data["reference"]["load_f"],
                         "project_delay_s": [room["delay_s"], float(f"{room['delay_s'] * 1.06:.4g}")],
                         "kit": [{"file": f"synthetic_{temp:g}C.lib", "kit_slew_index_s": slew,
                                  "delay_s": float(f"{room['delay_s'] * factor:.4g}")}
                                 for temp, factor in zip(KIT_TEMPERATURES, (1.02, 1.07))]})
        data["kit_comparison"] = {"status": "compared", "vdd": nominal, "temperatures": list(KIT_TEMPERATURES),
                                  "corners": ["tt_025C", "tt_100C"],
                                  "files": [f"synthetic_{temp:g}C.lib" for temp in KIT_TEMPERATURES], "rows": rows}
    else:
        data["kit_comparison"] = {"status": "not_shipped", "reason": "the synthetic kit ships one typical table"}
    data["cost"] = {"model_load": {"ngspice_cpu_s": 0.2, "simulations": 0},
                    "settled_grid": {"ngspice_cpu_s": 30.0, "simulations": 600},
                    "fixed_grid": {"ngspice_cpu_s": 12.0, "simulations": 240},
                    "bisection": {"ngspice_cpu_s": 4.0, "simulations": 80},
                    "python_cpu_s": 1.5, "total_cpu_s": 47.7}
    return data


def gated(data, shape=None, spec_path=None):
    """The result with a gate record for every bracket, bisected as a scaling run does it.

    Each bisection point holds delays whose TC is shape(vdd, line), where line(vdd) is the TC straight
    between the figure's grid supplies; without a shape the TC is that line.
    """
    records = []
    for item in analyse(data, Kit(data["kit"]))["figures"]:
        supplies = [vdd for vdd, _ in reversed(item["curve"])]
        values = [tc for _, tc in reversed(item["curve"])]
        keys = [tuple(key.split("/")) for key in item["keys"]]
        for bracket in item["brackets"]:
            points = []

            def tc_at(vdd):
                def line(supply):
                    return float(numpy.interp(supply, supplies, values))

                tc = shape(vdd, line) if shape else line(vdd)
                delays = {COLD: {}, HOT: {}}
                for temp in (COLD, HOT):
                    for label, sense in dict.fromkeys(key[:2] for key in keys):
                        found = {edge: 50 * PS + (tc * SPAN_K if temp == HOT else 0.0) for edge in EDGES}
                        points.append({"arc": label, "sense": sense, "vdd": vdd, "temp": temp, "repeats": 1,
                                       "input_slews_s": {edge: 40 * PS for edge in EDGES}, "delays_s": found})
                        for edge in EDGES:
                            delays[temp][label, sense, edge] = found[edge]
                return mean_tc(delays, keys)

            records.append({"figure": item["name"], **gate(bracket, tc_at, spec_path=spec_path), "points": points})
    return {**data, "gates": records}


def text_of(data):
    """JSON with one top-level field and one point a line, as the hand-written cases are laid out."""
    order = ["case", "kit", "cell", "status", "run", "extrapolated_celsius", "reference", "temperatures", "supplies",
             "nominal_v", "highest_v", "extended", "kit_comparison", "cost", "arcs", "fixed", "gates"]
    lines = []
    for name in order:
        if name not in data:
            continue
        if name == "gates":
            lines.append(f" {json.dumps(name)}: [\n" + ",\n".join(f"  {json.dumps(record)}" for record in data[name])
                         + "\n ]")
            continue
        if name not in ("arcs", "fixed"):
            lines.append(f" {json.dumps(name)}: {json.dumps(data[name])}")
            continue
        entries = []
        for entry in data[name]:
            head = {field: entry[field] for field in ("arc", "sense", "edge")}
            points = ",\n".join(f"   {json.dumps(point)}" for point in entry["points"])
            entries.append(f"  {json.dumps(head)[:-1]}, \"points\": [\n{points}]}}")
        lines.append(f" {json.dumps(name)}: [\n" + ",\n".join(entries) + "\n ]")
    return "{" + ",\n".join(lines)[1:] + "}\n"


def main():
    # keep the hand-written settled points under "arcs" and write every other field from them; run this
    # again (.venv/bin/python tests/cases/scaling_cases.py) after you edit a case's arcs
    for name, about in CASES.items():
        path = FOLDER / name
        data = derive(json.loads(path.read_text()), about)
        data.pop("gates", None)
        if name in GATED:
            data = gated(data)
        text = text_of(data)
        if json.loads(text) != data:
            raise SystemExit(f"{name}: the written text does not read back as the case")
        path.write_text(text)
        print(f"scaling_cases: wrote {path.name}", flush=True)


if __name__ == "__main__":
    main()
