# Point rendering

import importlib.util
from pathlib import Path
from types import SimpleNamespace

import pytest

from grazespan import scale
from grazespan.kit import Kit, thresholds_from
from grazespan.ngspice import Bench, Point

CASES = Path(__file__).resolve().parent / "cases"


def generator():
    spec = importlib.util.spec_from_file_location("rendered_points", CASES / "rendered_points.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_blocks_match_the_committed_rendering():
    # the committed text is what Bench.block and Scaler.block rendered before the scaling blocks moved into Bench
    expected = (CASES / "rendered_points.sp").read_text()
    found = generator().render()
    print(f"render: {found.count('@@ point')} blocks, {len(found)} characters")
    assert found == expected


def test_scaling_sends_the_bench_block():
    module = generator()
    kit_name, corner, cell, netlist, inputs, outputs = module.BENCHES[1]
    thresholds = thresholds_from(module.ATTRIBUTES, "fixed")
    bench = Bench(Kit(kit_name), corner, cell, inputs, outputs, netlist=CASES / netlist, thresholds=thresholds)
    sent = []

    # answer every point with crossings inside its window and a settled output
    def send(text):
        sent.append(text)
        return ["@@ point s1", "t_in = 1.0e-11", "t_mid = 3.0e-11", "t_first = 2.0e-11", "t_second = 4.0e-11",
                "v_end = 6.5e-01"]

    scaler = object.__new__(scale.Scaler)
    scaler.bench, scaler.thresholds, scaler.transients = bench, thresholds, 0
    scaler.session = SimpleNamespace(send=send, commands="commands.sp", log="deck.log")
    point = Point("s1", "arc", inputs[0], "Y", "fall", 37.5e-12, 12.25e-15, "negative_unate",
                  {inputs[1]: True, inputs[2]: False}, 1.5e-9)
    found = scaler.simulate(point, 0.65, 150.0)
    print(f"render: scaling point sent {len(sent)} block, delay {found[0]:.3e} s, slew {found[1]:.3e} s")
    assert sent == [bench.block(point, vdd=0.65, temp=150.0)]
    assert sent[0].splitlines()[2:5] == ["option temp=150", "alter vsupply_vdd dc = 6.500000e-01",
                                         "alter vsupply_vss dc = 0.000000e+00"]
    assert found == pytest.approx((20e-12, 40e-12, 1), rel=1e-9, abs=0)
