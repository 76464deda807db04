# Process kits

import glob
import hashlib
import json
import os
import re
import shutil
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import diffusion, libparse, tools
from .units import PREFIXES, is_number

THRESHOLD_KEYS = (
    "input_threshold_pct_rise",
    "input_threshold_pct_fall",
    "output_threshold_pct_rise",
    "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
    "slew_derate_from_library",
)

KIT_KEYS = {
    "name", "signoff_config", "liberty_corners", "liberty_process", "models", "sections", "osdi", "spiceinit",
    "netlist", "extracted", "power_pins", "ground_pins", "metal_layers", "path_drivers", "path_receiver",
    "path_net_farads", "qualified_celsius", "section_copies", "metal_tc", "layout", "magic_rc", "magic_tech",
}
OPTIONAL_KIT_KEYS = {"extracted", "section_copies", "metal_tc", "layout", "magic_rc", "magic_tech"}


class KitError(RuntimeError):
    pass


def root():
    return Path(os.environ.get("GRAZE_ROOT", os.getcwd())).resolve()


def expand(text):
    text = text.replace("$PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk"))
    return os.path.expandvars(text)


def kit_names():
    return sorted(path.stem for path in (root() / "kits").glob("*.toml"))


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


@dataclass
class Thresholds:
    input_rise: float
    input_fall: float
    output_rise: float
    output_fall: float
    lower_rise: float
    lower_fall: float
    upper_rise: float
    upper_fall: float
    derate: float
    attributes: dict
    source: str = ""

    def slew_span(self, edge):
        """Share of the swing between the slew thresholds of an output edge."""
        if edge == "rise":
            return (self.upper_rise - self.lower_rise) / 100.0
        return (self.upper_fall - self.lower_fall) / 100.0

    def record(self):
        return {"source": self.source, "attributes": dict(self.attributes)}


def thresholds_from(attributes, source=""):
    """Check and convert the threshold attributes; a missing or garbled one fails."""
    values = {}
    for key in THRESHOLD_KEYS:
        if key not in attributes:
            raise KitError(f"the Liberty header lacks {key}")
        text = attributes[key]
        try:
            value = float(text)
        except (TypeError, ValueError):
            raise KitError(f"the Liberty header's {key} is not a number: {text!r}") from None
        limit = (0.0, 10.0) if key == "slew_derate_from_library" else (0.0, 100.0)
        if not limit[0] < value <= limit[1]:
            raise KitError(f"the Liberty header's {key} is out of range: {value}")
        values[key] = value
    return Thresholds(
        values["input_threshold_pct_rise"], values["input_threshold_pct_fall"],
        values["output_threshold_pct_rise"], values["output_threshold_pct_fall"],
        values["slew_lower_threshold_pct_rise"], values["slew_lower_threshold_pct_fall"],
        values["slew_upper_threshold_pct_rise"], values["slew_upper_threshold_pct_fall"],
        values["slew_derate_from_library"], values, source)


def read_thresholds(header, source=""):
    """Read the threshold attributes from a Liberty header text."""
    library = libparse.parse(header, source or None).find("library")
    if library is None:
        raise KitError("the Liberty header has no library group")
    return thresholds_from(library.attrs, source)


def recorded_thresholds(data):
    """The thresholds that a sweep simulated with, from its results."""
    record = data.get("thresholds")
    if not isinstance(record, dict) or "attributes" not in record:
        raise KitError(f"the sweep results of {data.get('cell')} at {data.get('corner')} hold no thresholds: "
                       "run `make clean` and sweep again")
    try:
        return thresholds_from(record["attributes"], record.get("source", ""))
    except KitError as error:
        raise KitError(f"the thresholds recorded for {data.get('cell')} at {data.get('corner')}: {error}") from None


@dataclass
class Pin:
    name: str
    direction: str
    function: str | None


@dataclass
class CellView:
    name: str
    area: str
    pins: list
    pg_pins: list
    footprint: str | None


class Kit:
    def __init__(self, name):
        if name not in kit_names():
            known = ", ".join(kit_names()) or "none"
            raise KitError(f"no kit named {name!r} on this machine (kits: {known})")
        self.name = name
        path = root() / "kits" / f"{name}.toml"
        self.config = read_toml(path)
        unknown = sorted(set(self.config) - KIT_KEYS)
        missing = sorted(KIT_KEYS - OPTIONAL_KIT_KEYS - set(self.config))
        if unknown or missing:
            raise KitError(f"{path}: unknown keys {unknown}, missing keys {missing}")
        qualified_range(self.config, path)
        limits_path = root() / "signoff" / f"{name}.limits.toml"
        limits = read_toml(limits_path)
        self.corners = read_corners(limits, limits_path)

        # check that the kit file covers each corner's process
        for corner in self.corners.values():
            for key in ("sections", "liberty_process"):
                table = self.config[key]
                if not isinstance(table, dict) or corner.process not in table:
                    raise KitError(f"{limits_path}: corner {corner.name}: process = {shown(corner.process)} has no "
                                   f"entry in [{key}] of {path}")
        self.cells = read_cells(limits, limits_path)

        for cell in [*self.config["path_drivers"], self.config["path_receiver"]]:
            if cell not in self.cells:
                raise KitError(f"{path}: path cell {cell} is not in the cell list of {limits_path}")
        self._headers = {}
        self._thresholds = {}
        self._shipped = None

    # corners

    def corner(self, name):
        if name not in self.corners:
            raise KitError(f"kit {self.name} has no corner {name!r}")
        return self.corners[name]

    def shipped_corners(self):
        """Map each shipped Liberty corner to its process, voltage and temperature."""
        if self._shipped is None:
            pattern = expand(self.config["liberty_corners"])
            prefix, suffix = pattern.split("*")
            paths = sorted(glob.glob(pattern))
            if not paths:
                raise KitError(f"no shipped Liberty matches {pattern} (PDK_ROOT={expand('$PDK_ROOT')})")
            shipped = {}
            for path in paths:
                label = path[len(prefix):len(path) - len(suffix)]
                if not re.fullmatch(r"[a-z]+_[0-9a-zA-Z]+_[0-9a-zA-Z]+", label):
                    continue
                library = libparse.parse(self.header(path), source=path).find("library")
                if library is None:
                    raise KitError(f"{path} has no library group")
                values = []
                for key in ("nom_voltage", "nom_temperature"):
                    if key not in library.attrs:
                        raise KitError(f"{path}: the Liberty header lacks {key}")
                    try:
                        values.append(float(library.attrs[key]))
                    except ValueError:
                        raise KitError(f"{path}: the Liberty header's {key} is not a number: "
                                       f"{library.attrs[key]!r}") from None
                shipped[label] = (label.split("_")[0], values[0], values[1], path)
            self._shipped = shipped
        return self._shipped

    def nearest_liberty(self, corner_name):
        """The shipped Liberty of the same corner, else the nearest one of the same process."""
        corner = self.corner(corner_name)
        shipped = self.shipped_corners()
        if corner_name in shipped:
            return shipped[corner_name][3]
        process = self.config["liberty_process"][corner.process]
        same = [(abs(vdd - corner.vdd) / corner.vdd + abs(temp - corner.temp) / 100.0, label)
                for label, (proc, vdd, temp, _) in shipped.items() if proc == process]
        if not same:
            pattern = expand(self.config["liberty_corners"])
            found = ", ".join(shipped) or "no corner named PROCESS_A_B"
            raise KitError(f"kit {self.name} ships no Liberty of process {process}: {pattern} gives {found} "
                           f"(PDK_ROOT={expand('$PDK_ROOT')})")
        return shipped[min(same)[1]][3]

    def header(self, path):
        if path not in self._headers:
            self._headers[path] = libparse.header_text(path)
        return self._headers[path]

    def thresholds(self, corner_name):
        path = self.nearest_liberty(corner_name)
        if path not in self._thresholds:
            try:
                self._thresholds[path] = read_thresholds(self.header(path), path)
            except KitError as error:
                raise KitError(f"{path}: {error}") from None
        return self._thresholds[path]

    # cells

    def cell_view(self, cell, corner_name):
        path = self.nearest_liberty(corner_name)
        text, line = libparse.cell_span(path, cell)
        group = libparse.parse(text, source=path, line=line).find("cell")
        if "area" not in group.attrs:
            raise KitError(f"{path}, line {line}: cell {cell} has no area")
        pins = [Pin(pin.args[0], pin.attrs.get("direction", ""), pin.attrs.get("function"))
                for pin in group.all("pin")]
        pg_pins = [(pg.args[0], pg.attrs.get("pg_type", "")) for pg in group.all("pg_pin")]
        return CellView(cell, group.attrs["area"], pins, pg_pins, group.attrs.get("cell_footprint"))

    def netlist_source(self, cell):
        """The file that the characterised netlist of a cell is cut from, extracted first where needed."""
        if cell not in self.cells:
            raise KitError(f"{cell} is not a cell of kit {self.name}")
        if self.config["netlist"] != "extract":
            return Path(expand(self.config["netlist"]))
        source = root() / self.config["extracted"].format(cell=cell)
        if not source.exists():
            command = ["signoff", "extract", self.config["signoff_config"], cell]
            log = root() / "build" / "runs" / "extract" / self.name / f"{cell}.log"
            print(f"graze: extracting {cell} with `{' '.join(command)}`", flush=True)
            started = time.monotonic()
            result = tools.run(command, log, cwd=root())
            if result.returncode != 0 or not source.exists():
                raise KitError(f"{' '.join(command)} failed (log {log}): {result.stdout}{result.stderr}")
            print(f"graze: extracted {cell} into {self.config['extracted'].format(cell=cell)}, done in "
                  f"{time.monotonic() - started:.0f} s", flush=True)
        return source

    def layout(self, cell):
        """The cell's own layout, from which the netlist takes its diffusion lengths, or None."""
        if "layout" not in self.config:
            return None
        path = Path(expand(self.config["layout"].format(cell=cell)))
        if not path.is_file():
            raise KitError(f"{cell}: its layout {path} is missing (PDK_ROOT={expand('$PDK_ROOT')})")
        return path

    def netlist(self, cell):
        """Write build/netlists/KIT/CELL.sp from the characterised source and return its path.

        Where the kit names a layout, every transistor gets sa, sb and sd from it.
        """
        source = self.netlist_source(cell)
        if self.config["netlist"] == "extract":
            text = source.read_text()
        else:
            text = subckt_text(str(source), cell)
        text = text if text.endswith("\n") else text + "\n"
        layout = self.layout(cell)
        hasher = hashlib.sha256(text.encode())
        if layout:
            hasher.update(layout.read_bytes())
        digest = hasher.hexdigest()

        # keep the copy while its source is unchanged, because a fault's build damages the copy on purpose
        target = root() / "build" / "netlists" / self.name / f"{cell}.sp"
        mark = target.with_suffix(".sp.source")
        if target.exists() and mark.exists() and mark.read_text().strip() == digest:
            return target

        # add the diffusion lengths from the layout
        if layout:
            folder = root() / "build" / "runs" / self.name / "layout" / f"{cell}.{os.getpid()}"
            placed = diffusion.extract_layout(cell, layout, expand(self.config["magic_rc"]),
                                              expand(self.config["magic_tech"]), folder)
            text = diffusion.annotate(text, placed, cell, subckt_ports(text, cell))
            if not os.environ.get("GRAZE_KEEP_RUNS"):
                shutil.rmtree(folder)

        # write the copy and its source's hash
        target.parent.mkdir(parents=True, exist_ok=True)
        temporary = target.with_suffix(f".{os.getpid()}.tmp")
        temporary.write_text(text)
        shutil.move(temporary, target)
        mark.write_text(digest + "\n")
        return target

    # simulation set-up

    def models_file(self):
        models = Path(expand(self.config["models"]))
        if not models.is_file():
            raise KitError(f"model file {models} of kit {self.name} is missing (PDK_ROOT={expand('$PDK_ROOT')})")
        return models

    def model_lines(self, corner_name):
        corner = self.corner(corner_name)
        sections = self.config["sections"][corner.process]
        if self.config.get("section_copies"):
            return [f".lib {self.section_copy(section)} {section}" for section in sections]
        return [f".lib {self.models_file()} {section}" for section in sections]

    def section_copy(self, section):
        """build/models/KIT/SECTION.lib.spice: one section of the kit's model library, rewritten when it differs."""
        text = section_text(self.models_file(), section)
        target = root() / "build" / "models" / self.name / f"{section}.lib.spice"
        if target.exists() and target.read_text() == text:
            return target
        target.parent.mkdir(parents=True, exist_ok=True)
        temporary = target.with_suffix(f".{os.getpid()}.tmp")
        temporary.write_text(text)
        os.replace(temporary, target)
        return target

    def section_copies(self):
        """Every one-section copy that the kit's corners use, written where needed."""
        if not self.config.get("section_copies"):
            return []
        sections = sorted({section for corner in self.corners.values()
                           for section in self.config["sections"][corner.process]})
        return [self.section_copy(section) for section in sections]

    def spiceinit(self):
        lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
        lines += list(self.config["spiceinit"])
        for path in self.config["osdi"]:
            resolved = expand(path)
            if not os.path.isfile(resolved):
                raise KitError(f"OSDI model {resolved} is missing")
            lines.append(f"osdi {resolved}")
        return "\n".join(lines) + "\n"

    def kit_corners(self):
        """The corners of the list at which the kit ships Liberty."""
        return [name for name in self.corners if name in self.shipped_corners()]

    def typical_corner(self):
        """The first kit corner of the typical process."""
        for name in self.kit_corners():
            if self.corner(name).process == "tt":
                return name
        raise KitError(f"kit {self.name} ships no Liberty at a corner of process tt")

    def qualified(self):
        """The lowest and highest temperature (C) at which the kit's device models are qualified."""
        return qualified_range(self.config, root() / "kits" / f"{self.name}.toml")

    def extrapolated(self, corner_name):
        """True where the corner's temperature lies outside the range the device models are qualified for."""
        low, high = self.qualified()
        return not low <= self.corner(corner_name).temp <= high

    def extrapolation_note(self, corner_name):
        """The Liberty comment that flags a model extrapolation, or None."""
        if not self.extrapolated(corner_name):
            return None
        low, high = self.qualified()
        return (f"/* model extrapolation: {corner_name} lies at {self.corner(corner_name).temp:g} C, outside the "
                f"{low:g} C to {high:g} C over which the kit's device models are qualified */")

    def supply_value(self, pin, vdd):
        if pin in self.config["power_pins"]:
            return vdd
        if pin in self.config["ground_pins"]:
            return 0.0
        return None


def shown(value):
    """A value as an error message quotes it."""
    return json.dumps(value, default=str)


def read_toml(path):
    """A TOML file's table; a missing file or a syntax error fails naming the file, line and column."""
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise KitError(f"{path} is missing") from None
    except OSError as error:
        raise KitError(f"{path} cannot be read: {error.strerror}") from None
    except UnicodeDecodeError as error:
        raise KitError(f"{path} is not UTF-8 text: {error}") from None
    except tomllib.TOMLDecodeError as error:
        # quote the line that tomllib names, so that the key and value show in the message
        message = f"{path}: not valid TOML: {error}"
        found = re.search(r"at line (\d+)", str(error))
        lines = Path(path).read_text(errors="replace").splitlines()
        if found and 0 < int(found.group(1)) <= len(lines):
            message += f": {lines[int(found.group(1)) - 1].strip()!r}"
        raise KitError(message) from None


def qualified_range(config, path):
    """The lowest and highest temperature (C) at which the kit's device models are qualified."""
    value = config.get("qualified_celsius")
    if not (isinstance(value, list) and len(value) == 2 and all(is_number(item) for item in value)):
        raise KitError(f"{path}: qualified_celsius = {shown(value)} is not a list of two temperatures in C")
    low, high = value
    if low >= high:
        raise KitError(f"{path}: qualified_celsius = {shown(value)} does not rise from the lowest to the highest "
                       "temperature")
    return float(low), float(high)


def read_corners(limits, path):
    """The [[corner]] entries of a limits file, each with its name, process, supply (V) and temperature (C)."""
    entries = limits.get("corner")
    if not isinstance(entries, list) or not entries:
        raise KitError(f"{path} has no [[corner]] entries")
    corners = {}
    for position, entry in enumerate(entries, 1):
        name = entry.get("name") if isinstance(entry, dict) else None
        if not isinstance(name, str) or not name:
            raise KitError(f"{path}: [[corner]] {position} has no name")
        if name in corners:
            raise KitError(f"{path}: corner {name} appears twice")

        # check each field of the corner
        where = f"{path}: corner {name}"
        if not isinstance(entry.get("process"), str) or not entry["process"]:
            raise KitError(f"{where}: process = {shown(entry.get('process'))} is not a process name")
        for key in ("vdd", "temp"):
            if key not in entry:
                raise KitError(f"{where} has no {key}")
            if not is_number(entry[key]):
                raise KitError(f"{where}: {key} = {shown(entry[key])} is not a number")
        if entry["vdd"] <= 0:
            raise KitError(f"{where}: vdd = {shown(entry['vdd'])} is not a supply above 0 V")
        if entry["temp"] < -273.15:
            raise KitError(f"{where}: temp = {shown(entry['temp'])} lies below absolute zero")
        corners[name] = Corner(name, entry["process"], float(entry["vdd"]), float(entry["temp"]))
    return corners


def read_cells(limits, path):
    library = limits.get("library")
    cells = library.get("cells") if isinstance(library, dict) else None
    if not isinstance(cells, list) or not cells or not all(isinstance(cell, str) and cell for cell in cells):
        raise KitError(f"{path}: [library] cells = {shown(cells)} is not a list of cell names")
    return list(cells)


def subckt_text(path, cell):
    """Cut one .subckt block out of a SPICE library, joining continuation lines."""
    lines = []
    inside = False
    with open(path, encoding="utf-8", errors="replace") as handle:
        for line in handle:
            if re.match(r"\s*\.subckt\s+%s\s" % re.escape(cell), line, re.I):
                inside = True
            if inside:
                lines.append(line.rstrip("\n"))
                if re.match(r"\s*\.ends", line, re.I):
                    break
    if not lines or not re.match(r"\s*\.ends", lines[-1], re.I):
        raise KitError(f"no complete .subckt {cell} in {path}")
    return "\n".join(lines) + "\n"


def section_text(path, section):
    """One .lib section of a SPICE model library as a library of its own, with absolute include paths.

    ngspice reads the include files of every section of a .lib file before it uses the one asked for,
    so a deck that names one section of the kit's library still parses all of them.
    """
    path = Path(path)
    lines, inside, closed = [], False, False
    with open(path, encoding="utf-8", errors="replace") as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            keyword = words[0].lower() if words else ""
            if keyword == ".lib" and len(words) == 2 and words[1] == section:
                inside = True
            elif inside and keyword == ".endl":
                lines.append(line.rstrip("\n"))
                closed = True
                break
            if not inside:
                continue

            # point each include at the kit's own file
            if keyword in (".include", ".inc") or (keyword == ".lib" and len(words) == 3):
                if len(words) < 2:
                    raise KitError(f"{path}, line {number}: {keyword} names no file")
                reference = words[1].strip("\"'")
                resolved = reference if os.path.isabs(reference) else str(path.parent / reference)
                if not os.path.isfile(resolved):
                    raise KitError(f"{path}, line {number}: {resolved} is missing")
                line = " ".join([words[0], resolved, *words[2:]])
            lines.append(line.rstrip("\n"))
    if not closed:
        raise KitError(f"{path} has no complete section {section!r}")
    header = [f"* One section ({section}) of {path}, written by graze-span with absolute include paths", ""]
    return "\n".join(header + lines) + "\n"


def subckt_ports(text, cell):
    """Return the port order of a .subckt, reading continuation lines."""
    joined = re.sub(r"\n\+", " ", text)
    match = re.search(r"^\s*\.subckt\s+%s\s+([^\n]*)" % re.escape(cell), joined, re.I | re.M)
    if not match:
        raise KitError(f"no .subckt {cell}")
    return [word for word in match.group(1).split() if "=" not in word]


def devices(text):
    """List the MOS devices of a flat netlist as (name, drain, gate, source, model, width in um)."""
    joined = re.sub(r"\n\+", " ", text)
    found = []
    for line in joined.splitlines():
        words = line.split()
        if not words or words[0][0].upper() not in "XM" or len(words) < 6:
            continue
        params = dict(word.split("=", 1) for word in words if "=" in word)
        if "w" not in params:
            continue
        nodes = [word for word in words[1:] if "=" not in word]
        width = _length_um(params["w"])
        fingers = params.get("m", "1")
        found.append((words[0], nodes[0], nodes[1], nodes[2], nodes[4], width * float(fingers)))
    return found


def _length_um(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", text)
    if not match:
        raise KitError(f"unreadable device width {text!r}")
    value = float(match.group(1))
    unit = match.group(2)[:1].lower()
    if not unit:
        # sky130 netlists give widths in um (the models set scale=1e-6)
        return value if value > 1e-3 else value * 1e6
    if unit not in "unpm":
        raise KitError(f"unreadable device width {text!r}")
    return value * (PREFIXES[unit] * 1e6)
