# Form of perunit.json

import copy
import hashlib
import json
from pathlib import Path

import pytest

from grazespan import wires
from grazespan.checks import wires as wire_check
from grazespan.kit import Kit

CASES = Path(__file__).parent / "cases"
SOURCE = "build/wires/sky130/perunit.json"
NAN, INF = float("nan"), float("inf")


def case():
    return json.loads((CASES / "perunit_sky130.json").read_text())


def layer_named(data, name="met2"):
    return next(layer for layer in data["layers"] if layer["layer"] == name)


def net_named(data, name="met2_w1_100um"):
    return next(net for net in data["nets"] if net["name"] == name)


def garbled(record, key, value):
    if value == "missing":
        del record[key]
    else:
        record[key] = value


def refusal(data):
    with pytest.raises(wires.PerUnitError) as error:
        wires.check_perunit(data, SOURCE)
    return str(error.value)


def test_case_passes():
    print("holding the made-up sky130 figures to the form of perunit.json")
    wires.check_perunit(case(), SOURCE)


# every figure of a net and of a layer, with the values that must fail

WRONG = [("missing", "no {key}"), ("1OO", "{key} '1OO' is not a number"), (None, "{key} None is not a number"),
         (True, "{key} True is not a number"), ([1.0], "{key} [1.0] is not a number"),
         (NAN, "{key} nan is not finite"), (INF, "{key} inf is not finite"), (-INF, "{key} -inf is not finite")]
NOT_POSITIVE = [(0, "{key} 0 is not above zero"), (-1.0, "{key} -1.0 is not above zero")]


@pytest.mark.parametrize("key", ["width_um", "length_um", "r_ohm", "c_f"])
@pytest.mark.parametrize("value, says", WRONG + NOT_POSITIVE)
def test_net_figure_refused(key, value, says):
    print(f"checking that net met2_w1_100um with {key} {value!r} is refused, naming the file, net, key and value")
    data = case()
    garbled(net_named(data), key, value)
    message = refusal(data)
    assert message.startswith(f"{SOURCE}: net met2_w1_100um: {says.format(key=key)}"), message


@pytest.mark.parametrize("key", ["r_ohm_per_um", "c_f_per_um", "tc1"])
@pytest.mark.parametrize("value, says", WRONG + NOT_POSITIVE)
def test_layer_figure_refused(key, value, says):
    print(f"checking that layer met2 with {key} {value!r} is refused, naming the file, layer, key and value")
    data = case()
    garbled(layer_named(data), key, value)
    message = refusal(data)
    assert message == f"{SOURCE}: layer met2 at 0.14 um: {says.format(key=key)}", message


@pytest.mark.parametrize("value, says", WRONG + NOT_POSITIVE)
def test_layer_width_refused(value, says):
    print(f"checking that layer met2 with width_um {value!r} is refused")
    data = case()
    garbled(layer_named(data), "width_um", value)
    message = refusal(data)
    assert message == f"{SOURCE}: layer met2: {says.format(key='width_um')}", message


@pytest.mark.parametrize("key", ["tc2", "r0_ohm", "c0_f", "reference_celsius"])
@pytest.mark.parametrize("value, says", WRONG)
def test_signed_layer_figure_refused(key, value, says):
    print(f"checking that layer met2 with {key} {value!r} is refused")
    data = case()
    garbled(layer_named(data), key, value)
    assert refusal(data) == f"{SOURCE}: layer met2 at 0.14 um: {says.format(key=key)}"


# the limits of the figures whose sign is free or bounded, a case either side

@pytest.mark.parametrize("key, value, fails", [
    ("tc2", -7.739e-07, False), ("tc2", 0.0, False),
    ("r0_ohm", 0.0, False), ("r0_ohm", -2.8026661881636618e-14, False),
    ("r0_ohm", -0.99e-9, False), ("r0_ohm", -1.01e-9, True),
    ("c0_f", 0.0, False), ("c0_f", -1e-30, True),
    ("reference_celsius", 0.0, False), ("reference_celsius", -55.0, False),
    ("reference_celsius", 199.9, False), ("reference_celsius", 200.0, True),
    ("reference_celsius", -99.9, False), ("reference_celsius", -100.0, True),
    ("reference_celsius", 303.15, True),
    ("c_f_per_um", 1e-30, False), ("length_um", 1e-3, False),
])
def test_figure_limits(key, value, fails):
    print(f"checking that {key} {value!r} is {'refused' if fails else 'taken'}")
    data = case()
    record = net_named(data) if key == "length_um" else layer_named(data)
    record[key] = value
    if fails:
        message = refusal(data)
        assert f"{key} {value!r}" in message and "met2" in message, message
    else:
        wires.check_perunit(data, SOURCE)


# names, records and how they meet

@pytest.mark.parametrize("change, says", [
    (lambda data: net_named(data).update(name="../met2"), "net record 4: name '../met2' is not a net name"),
    (lambda data: net_named(data).pop("name"), "net record 4: name None is not a net name"),
    (lambda data: net_named(data).update(layer="met3"), "net met2_w1_100um: layer 'met3' at width_um 0.14 matches 0"),
    (lambda data: net_named(data).update(width_um=0.28), "net met2_w1_100um: layer 'met2' at width_um 0.28 matches 0"),
    (lambda data: net_named(data).update(layer=["met2"]), "net met2_w1_100um: layer ['met2'] at width_um 0.14"),
    (lambda data: data["nets"].append(copy.deepcopy(net_named(data))), "net met2_w1_100um: a second record"),
    (lambda data: data["layers"].append(copy.deepcopy(layer_named(data))), "layer met2 at 0.14 um: a second record"),
    (lambda data: layer_named(data).update(layer="met 2"), "layer record 1: layer 'met 2' is not a layer name"),
    (lambda data: data["nets"].clear(), "nets is missing or empty"),
    (lambda data: data.pop("layers"), "layers is missing or empty"),
    (lambda data: data["nets"].insert(0, "met2_w1_100um"), "net record 0: name None is not a net name"),
])
def test_broken_record_refused(change, says):
    print(f"checking that perunit.json is refused where {says}")
    data = case()
    change(data)
    message = refusal(data)
    assert message.startswith(f"{SOURCE}: {says}"), message


def test_no_record_refused():
    print("checking that a perunit.json holding a list is refused")
    with pytest.raises(wires.PerUnitError, match=f"^{SOURCE} holds no per-unit record$"):
        wires.check_perunit([], SOURCE)


# the file itself

@pytest.fixture
def root(project, monkeypatch):
    monkeypatch.setenv("GRAZE_ROOT", str(project))
    return project


def test_loaded_figures_name_their_file(root):
    print("loading perunit.json and reading the path and SHA-256 that it is given")
    path = root / "build" / "wires" / "sky130" / "perunit.json"
    path.parent.mkdir(parents=True)
    path.write_text((CASES / "perunit_sky130.json").read_text())
    data = wires.load_perunit(Kit("sky130"))
    assert data["file"] == {"path": str(path), "sha256": hashlib.sha256(path.read_bytes()).hexdigest()}


@pytest.mark.parametrize("text, says", [
    ('{"kit": "sky130",\n "layers": [\n', "is not valid JSON: Expecting value: line 3"),
    ('{"kit": "sky130"}\n', "layers is missing or empty"),
    ("", "is not valid JSON: Expecting value: line 1"),
])
def test_garbled_file_refused(root, text, says):
    print(f"checking that a perunit.json of {text!r} is refused naming the file")
    path = root / "build" / "wires" / "sky130" / "perunit.json"
    path.parent.mkdir(parents=True)
    path.write_text(text)
    with pytest.raises(wires.PerUnitError) as error:
        wires.load_perunit(Kit("sky130"))
    assert str(error.value).startswith(f"{path}") and says in str(error.value), str(error.value)


def test_not_utf8_refused(root):
    print("checking that a perunit.json in another encoding is refused naming the file")
    path = root / "build" / "wires" / "sky130" / "perunit.json"
    path.parent.mkdir(parents=True)
    path.write_bytes(b'{"kit": "sky\xe9"}')
    with pytest.raises(wires.PerUnitError, match="perunit.json"):
        wires.load_perunit(Kit("sky130"))


def test_writer_refuses_and_keeps_the_old_file(root):
    print("writing figures with a NaN end term over a good perunit.json")
    good = case()
    target = wires.write_perunit(Kit("sky130"), good)
    before = target.read_bytes()
    bad = case()
    layer_named(bad)["c0_f"] = NAN
    with pytest.raises(wires.PerUnitError, match=r"layer met2 at 0.14 um: c0_f nan is not finite"):
        wires.write_perunit(Kit("sky130"), bad)
    assert target.read_bytes() == before
    assert not list(target.parent.glob("*.partial"))
    assert json.loads(before) == good


# hand figures the wire check reads

@pytest.mark.parametrize("key, value, says", [
    ("r_ohm_per_um", "0.893x", "hand r_ohm_per_um '0.893x' is not a number"),
    ("r_ohm_per_um", NAN, "hand r_ohm_per_um nan is not finite"),
    ("c_f_per_um", 0.0, "hand c_f_per_um 0.0 is not above zero"),
    ("c_f_per_um", "missing", "no hand c_f_per_um"),
    ("c0_f", -4e-17, "hand c0_f -4e-17 is not above zero"),
])
def test_garbled_hand_figure_is_a_problem(key, value, says):
    print(f"checking that a hand {key} of {value!r} is a wire-check problem naming the layer")
    data = case()
    data["file"] = {"path": SOURCE, "sha256": "0" * 64}
    garbled(layer_named(data)["hand"], key, value)
    problems = wire_check.hand_problems(Kit("sky130"), data)
    assert problems == [f"{SOURCE}: layer met2 at 0.14 um: {says}"], problems
