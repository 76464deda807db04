# Measurement parser tests

import pytest

from grazespan.kit import Thresholds
from grazespan.ngspice import NgspiceError, Point, RAMP_START, Rerun, arc_values, parse_measures

THRESHOLDS = Thresholds(50, 50, 50, 50, 20, 20, 80, 80, 1.0, {})
NAMES = {"t_in", "t_mid", "t_first", "t_second", "v_end"}


def output(t_second="6.0e-11", v_end="0.0"):
    return "\n".join([
        "@@ point a0",
        "t_in                =  2.833500e-11",
        "t_mid               =  4.465486e-11",
        "t_first             =  3.971514e-11",
        f"t_second            =  {t_second}",
        f"v_end               =  {v_end}",
    ])


def point():
    return Point("a0", "arc", "A", "Y", "rise", 10e-12, 10e-15, "negative_unate", {}, 100e-12)


def test_good_output():
    measures = parse_measures(output(), NAMES)["a0"]
    delay, slew = arc_values(measures, point(), THRESHOLDS, 1.2)
    assert delay == pytest.approx(4.465486e-11 - 2.8335e-11, rel=1e-6, abs=0)
    assert slew == pytest.approx(6.0e-11 - 3.971514e-11, rel=1e-6, abs=0)


def test_garbled_line_fails():
    with pytest.raises(NgspiceError, match="unparsed"):
        parse_measures(output().replace("4.465486e-11", "4.46x5486e-11"), NAMES)


def test_missing_measure_fails():
    text = "\n".join(line for line in output().splitlines() if not line.startswith("t_first"))
    with pytest.raises(NgspiceError, match="lacks the measures t_first"):
        parse_measures(text, NAMES)


def test_crossing_past_window_reruns():
    stop = point().window(THRESHOLDS)
    measures = parse_measures(output(t_second=f"{stop * 1.0001:.6e}"), NAMES)["a0"]
    with pytest.raises(Rerun):
        arc_values(measures, point(), THRESHOLDS, 1.2)


def test_crossing_inside_window_passes():
    stop = point().window(THRESHOLDS)
    measures = parse_measures(output(t_second=f"{stop * 0.9999:.6e}"), NAMES)["a0"]
    arc_values(measures, point(), THRESHOLDS, 1.2)
    assert stop > RAMP_START


def test_unsettled_output_reruns():
    measures = parse_measures(output(v_end="0.1"), NAMES)["a0"]
    with pytest.raises(Rerun):
        arc_values(measures, point(), THRESHOLDS, 1.2)


def test_failed_measure_reruns():
    text = output().replace("t_mid               =  4.465486e-11",
                            " meas tran t_mid when v(y)=0.6 fall=1 failed!")
    measures = parse_measures(text, NAMES)["a0"]
    with pytest.raises(Rerun):
        arc_values(measures, point(), THRESHOLDS, 1.2)


@pytest.mark.parametrize("line, value", [
    ("delay               =  2.531000e-14 targ=  1.051012e-11 trig=  1.050000e-11", 2.531e-14),
    ("charge              =  3.200000e-15 from=  0.000000e+00 to=  1.000000e-09", 3.2e-15),
])
def test_interval_measures_read_their_value(line, value):
    name = line.split()[0]
    assert parse_measures(f"@@ point a0\n{line}\n", {name})["a0"][name] == pytest.approx(value, rel=1e-12, abs=0)


@pytest.mark.parametrize("line", ["delay = 2.531000e-14 targ= 1.051012e-11",
                                  "delay = 2.531000e-14 trig= 1.050000e-11 targ= 1.051012e-11",
                                  "delay = 2.53x000e-14 targ= 1.051012e-11 trig= 1.050000e-11"])
def test_garbled_interval_measure_fails(line):
    with pytest.raises(NgspiceError, match="unparsed"):
        parse_measures(f"@@ point a0\n{line}\n", {"delay"})
