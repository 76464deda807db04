# Diffusion lengths from the layout

import math
import re
import shutil
import time
from dataclasses import dataclass
from pathlib import Path

from . import tools

# Magic layers of the sky130 cells: transistor gates, and the diffusion that a finger's channel runs into
GATE_LAYERS = {"nmos", "pmos", "scnmos", "scpmos", "scpmoshvt", "pmoshvt", "nmoslvt", "pmoslvt", "nshort"}
DIFFUSION_LAYERS = {"ndiff", "pdiff", "ndiffc", "pdiffc"}


class DiffusionError(ValueError):
    pass


@dataclass(frozen=True)
class Rect:
    x1: int
    y1: int
    x2: int
    y2: int

    def holds(self, x, y):
        return self.x1 <= x < self.x2 and self.y1 <= y < self.y2


@dataclass
class Layout:
    """The rectangles of one cell's .mag, in its own units, and the size of a unit in um."""
    unit_um: float
    rects: dict


@dataclass
class Finger:
    gate: Rect
    layer: str
    sa_um: float
    sb_um: float
    sd_um: float
    width_um: float
    length_um: float


def read_mag(path, lambda_size):
    """Rectangles by layer from a Magic .mag file; a missing or garbled file fails naming the line."""
    path = Path(path)
    if not path.is_file():
        raise DiffusionError(f"{path} is missing")
    rects, layer, scale = {}, None, None
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if words[0] == "magscale":
            if len(words) != 3 or not all(word.isdigit() for word in words[1:]) or int(words[2]) == 0:
                raise DiffusionError(f"{path}, line {number}: unreadable magscale {line.strip()!r}")
            scale = int(words[1]) / int(words[2])
        elif words[0] == "<<" and len(words) == 3 and words[2] == ">>":
            layer = words[1]
        elif words[0] == "rect":
            if layer is None or len(words) != 5:
                raise DiffusionError(f"{path}, line {number}: unreadable rect {line.strip()!r}")
            try:
                x1, y1, x2, y2 = (int(word) for word in words[1:])
            except ValueError:
                raise DiffusionError(f"{path}, line {number}: unreadable rect {line.strip()!r}") from None
            if x2 <= x1 or y2 <= y1:
                raise DiffusionError(f"{path}, line {number}: empty rect {line.strip()!r}")
            rects.setdefault(layer, []).append(Rect(x1, y1, x2, y2))
    if scale is None:
        raise DiffusionError(f"{path} has no magscale line")
    if not any(layer in rects for layer in GATE_LAYERS):
        raise DiffusionError(f"{path} holds no transistor gate")
    return Layout(lambda_size * scale, rects)


def lambda_um(tech_path):
    """The size of Magic's lambda in um, from the first cifoutput style of the tech file."""
    tech_path = Path(tech_path)
    if not tech_path.is_file():
        raise DiffusionError(f"{tech_path} is missing")
    inside = False
    for number, line in enumerate(tech_path.read_text(errors="replace").splitlines(), 1):
        words = line.split()
        if words[:1] == ["cifoutput"]:
            inside = True
        elif inside and words[:1] == ["scalefactor"]:
            units = {"nanometers": 1e-3, "microns": 1.0, "angstroms": 1e-4}
            if len(words) < 3 or words[2] not in units:
                raise DiffusionError(f"{tech_path}, line {number}: unreadable scalefactor {line.strip()!r}")
            return float(words[1]) * units[words[2]]
    raise DiffusionError(f"{tech_path} has no cifoutput scalefactor")


def covered(intervals, start):
    """The far ends of the run of touching intervals that holds the point start."""
    low = high = start
    changed = True
    while changed:
        changed = False
        for first, last in intervals:
            if first <= high and last >= low and (first < low or last > high):
                low, high = min(low, first), max(high, last)
                changed = True
    return low, high


def fingers(layout):
    """sa, sb and sd of every gate rectangle, along its channel, by BSIM4's rule for shared diffusion.

    The channel runs across the gate's shorter side. sa and sb run from the gate's edges to the outer
    edges of the diffusion on each side, through any other gates that share it, on the line through the
    gate's centre. sd is the spacing to the nearest neighbouring gate on that line, or zero where none.
    """
    gates = [(layer, rect) for layer in GATE_LAYERS for rect in layout.rects.get(layer, [])]
    strips = [rect for layer in DIFFUSION_LAYERS for rect in layout.rects.get(layer, [])]
    found = []
    for layer, gate in gates:
        across = (gate.x2 - gate.x1) <= (gate.y2 - gate.y1)
        if across:
            centre = (gate.y1 + gate.y2) / 2
            cover = [(rect.x1, rect.x2) for rect in strips + [other for _, other in gates]
                     if rect.y1 <= centre <= rect.y2]
            others = [(other.x1, other.x2) for _, other in gates if other != gate and other.y1 <= centre <= other.y2]
            start, end, length, width = gate.x1, gate.x2, gate.x2 - gate.x1, gate.y2 - gate.y1
        else:
            centre = (gate.x1 + gate.x2) / 2
            cover = [(rect.y1, rect.y2) for rect in strips + [other for _, other in gates]
                     if rect.x1 <= centre <= rect.x2]
            others = [(other.y1, other.y2) for _, other in gates if other != gate and other.x1 <= centre <= other.x2]
            start, end, length, width = gate.y1, gate.y2, gate.y2 - gate.y1, gate.x2 - gate.x1
        low, high = covered(cover, start)
        if low >= start or high <= end:
            raise DiffusionError(f"the {layer} gate at ({gate.x1}, {gate.y1}) has no diffusion on both sides")

        # spacing to the neighbouring fingers inside the same diffusion
        spacings = [start - last for first, last in others if low <= first and last <= start]
        spacings += [first - end for first, last in others if end <= first and last <= high]
        spacing = min(spacings) if spacings else 0
        unit = layout.unit_um
        found.append(Finger(gate, layer, (start - low) * unit, (high - end) * unit, spacing * unit,
                            width * unit, length * unit))
    return found


@dataclass
class Device:
    """One transistor: its model, gate net, the two diffusion terminals as (net, area), width and length in um."""
    name: str
    model: str
    gate: str
    terminals: tuple
    width_um: float
    length_um: float

    def pairings(self, other, ports):
        """The ways in which this device's drain and source can stand for the other's, as net pairs; none if
        the two differ in model, size, gate or areas.

        Areas match to 1e-5 um2, because the extracted netlist rounds them to five decimals.
        """
        if self.model != other.model or not (math.isclose(self.width_um, other.width_um, rel_tol=1e-6)
                                             and math.isclose(self.length_um, other.length_um, rel_tol=1e-6)):
            return []
        found = []
        for ends in (other.terminals, other.terminals[::-1]):
            pairs = [(self.gate, other.gate)]
            for (mine, area), (theirs, their_area) in zip(self.terminals, ends):
                if not math.isclose(area, their_area, rel_tol=0, abs_tol=AREA_TOLERANCE_UM2):
                    break
                pairs.append((mine, theirs))
            else:
                if all((mine in ports) == (theirs in ports) and (mine not in ports or mine == theirs)
                       for mine, theirs in pairs):
                    found.append(pairs)
        return found


AREA_TOLERANCE_UM2 = 1e-5


def net_name(text):
    """A net of Magic's .ext as ext2spice writes it: quotes and the trailing # of a generated name dropped."""
    return text.strip('"').rstrip("#")


def read_ext(path, unit_um):
    """Each device of a Magic .ext with the point inside its gate that Magic gives, in .mag units."""
    path = Path(path)
    if not path.is_file():
        raise DiffusionError(f"{path} is missing")
    found = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if not line.startswith("device "):
            continue
        words = re.findall(r'"[^"]*"|\S+', line)
        try:
            model = words[2]
            x, y = int(words[3]), int(words[4])
            params = {}
            index = 7
            while "=" in words[index]:
                key, value = words[index].split("=", 1)
                params[key] = int(value)
                index += 1
            gate = net_name(words[index + 1])
            terminals = []
            for position in (index + 4, index + 7):
                area = int(words[position + 2].split(",")[0])
                terminals.append((net_name(words[position]), area * unit_um * unit_um))
            device = Device(f"ext{len(found)}", model, gate, tuple(terminals), params["w"] * unit_um,
                            params["l"] * unit_um)
        except (IndexError, KeyError, ValueError):
            raise DiffusionError(f"{path}, line {number}: unreadable device {line.strip()!r}") from None
        found.append((device, (x, y)))
    if not found:
        raise DiffusionError(f"{path} holds no device")
    return found


def spice_devices(text):
    """The transistors of an extracted netlist, with the line each stands on."""
    found = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or not words[0].upper().startswith("X") or len(words) < 6:
            continue
        params = dict(word.split("=", 1) for word in words if "=" in word)
        nets = [word for word in words[1:] if "=" not in word]
        if len(nets) != 5 or not {"w", "l", "ad", "as"} <= set(params):
            raise DiffusionError(f"line {number}: unreadable transistor {line.strip()!r}")
        try:
            width, length = float(params["w"]), float(params["l"])
            drain, source = float(params["ad"]), float(params["as"])
        except ValueError:
            raise DiffusionError(f"line {number}: unreadable transistor {line.strip()!r}") from None
        found.append((number, Device(words[0], nets[4], nets[1], ((nets[0], drain), (nets[2], source)), width,
                                     length)))
    return found


# matching and annotation

EXTRACT_SCRIPT = """load {cell}
extract do local
extract all
quit -noprompt
"""


def extract_layout(cell, layout_path, rc, tech, folder):
    """Every device of the cell's own layout, extracted by Magic, with the finger that holds its gate."""
    layout_path, rc, tech = Path(layout_path), Path(rc), Path(tech)
    for path in (rc, tech):
        if not path.is_file():
            raise DiffusionError(f"{cell}: {path} is missing")
    layout = read_mag(layout_path, lambda_um(tech))

    # extract a copy of the layout in its own folder
    folder = Path(folder)
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    shutil.copy(layout_path, folder / f"{cell}.mag")
    (folder / "extract.tcl").write_text(EXTRACT_SCRIPT.format(cell=cell))
    print(f"graze: extracting the layout of {cell} in Magic for its diffusion lengths", flush=True)
    started = time.monotonic()
    log = folder / "magic.log"
    try:
        result = tools.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), "extract.tcl"], log, cwd=folder)
    except tools.ToolError as error:
        raise DiffusionError(f"{cell}: {error}") from None
    if result.returncode != 0:
        raise DiffusionError(f"{cell}: magic exited with {result.returncode} (log {log})")
    devices = read_ext(folder / f"{cell}.ext", layout.unit_um)
    print(f"graze: extracted {len(devices)} devices of {cell}, done in {time.monotonic() - started:.0f} s",
          flush=True)

    # find the finger under each device's gate point
    by_gate = {finger.gate: finger for finger in fingers(layout)}
    placed = []
    for device, (x, y) in devices:
        holding = [finger for gate, finger in by_gate.items() if gate.holds(x, y)]
        if len(holding) != 1:
            raise DiffusionError(f"{cell}: the {device.model} at ({x}, {y}) of the layout lies in {len(holding)} "
                                 "gates")
        finger = holding[0]
        if not (math.isclose(finger.width_um, device.width_um, rel_tol=1e-6)
                and math.isclose(finger.length_um, device.length_um, rel_tol=1e-6)):
            raise DiffusionError(f"{cell}: the gate at ({x}, {y}) is {finger.width_um:g} by {finger.length_um:g} um, "
                                 f"its device {device.width_um:g} by {device.length_um:g} um")
        placed.append((device, finger))
    unused = [finger for finger in by_gate.values() if all(finger is not other for _, other in placed)]
    if unused:
        gate = unused[0].gate
        raise DiffusionError(f"{cell}: the {unused[0].layer} gate at ({gate.x1}, {gate.y1}) of the layout has no "
                             "extracted device")
    return placed


def annotate(text, placed, cell, ports):
    """The extracted netlist with sa, sb and sd on every transistor, each matched to its layout gate.

    A device matches a gate of the same model, width, length, gate net and drain and source areas, with
    the cell's ports named alike and every internal net of the netlist standing for one internal net of
    the layout throughout, since the two extractions name internal nets differently. Devices wired in
    parallel can take their fingers in either order and give the same circuit.
    """
    devices = spice_devices(text)
    lines = text.splitlines()
    for number, device in devices:
        if re.search(r"\bs[abd]\s*=", lines[number - 1], re.I):
            raise DiffusionError(f"{cell}: device {device.name} already has a diffusion length")
    layout = sorted(placed, key=lambda item: (item[1].gate.x1, item[1].gate.y1))
    if len(layout) != len(devices):
        raise DiffusionError(f"{cell}: the layout has {len(layout)} transistors and the extracted netlist "
                             f"{len(devices)}")

    # match devices to layout gates, keeping one consistent map of internal nets
    choice = [None] * len(devices)

    def search(index, forward, backward, used):
        if index == len(devices):
            return True
        device = devices[index][1]
        for position, (candidate, _) in enumerate(layout):
            if position in used:
                continue
            for pairs in device.pairings(candidate, ports):
                ahead, behind = dict(forward), dict(backward)
                if all(ahead.setdefault(mine, theirs) == theirs and behind.setdefault(theirs, mine) == mine
                       for mine, theirs in pairs):
                    if search(index + 1, ahead, behind, used | {position}):
                        choice[index] = position
                        return True
        return False

    if not search(0, {}, {}, frozenset()):
        # name the first device that no gate of the layout can take, or the first gate that no device takes
        for number, device in devices:
            if not any(device.pairings(candidate, ports) for candidate, _ in layout):
                raise DiffusionError(f"{cell}: device {device.name} ({device.model}, gate {device.gate}, "
                                     f"{device.width_um:g} by {device.length_um:g} um) has no gate in the layout")
        for candidate, finger in layout:
            if not any(device.pairings(candidate, ports) for _, device in devices):
                raise DiffusionError(f"{cell}: the {finger.layer} gate at ({finger.gate.x1}, {finger.gate.y1}) of "
                                     "the layout has no device in the extracted netlist")
        raise DiffusionError(f"{cell}: the devices of the extracted netlist and of the layout are wired differently")

    # write each device's diffusion lengths
    for (number, device), position in zip(devices, choice):
        finger = layout[position][1]
        lines[number - 1] += f" sa={finger.sa_um:.6g} sb={finger.sb_um:.6g} sd={finger.sd_um:.6g}"
    return "\n".join(lines) + "\n"
