# Kit stamps

import hashlib
import os
import re
from pathlib import Path

from .kit import expand, root

_REFERENCE = re.compile(r"^\s*\.(include|inc|lib)\s+(\S+)(?:\s+(\S+))?", re.I)


def digest(path):
    hasher = hashlib.sha256()
    with open(path, "rb") as handle:
        for chunk in iter(lambda: handle.read(1 << 20), b""):
            hasher.update(chunk)
    return hasher.hexdigest()


def model_files(path, seen=None):
    """A SPICE model file and every file that its .include and .lib lines reach."""
    seen = {} if seen is None else seen
    path = Path(path)
    if path in seen:
        return seen
    if not path.is_file():
        seen[path] = False
        return seen
    seen[path] = True
    with open(path, encoding="utf-8", errors="replace") as handle:
        for line in handle:
            match = _REFERENCE.match(line)
            if not match:
                continue

            # a .lib line with one word opens a section, with two it reads a file
            keyword, first, second = match.groups()
            if keyword.lower() == "lib" and second is None:
                continue
            reference = first.strip("\"'")
            model_files(path.parent / reference if not os.path.isabs(reference) else Path(reference), seen)
    return seen


def stamp_lines(kit, cells):
    """One line a kit file read: its hash and path, or 'missing' and its path."""
    files = {}

    # shipped Liberty, device models and OSDI
    for _process, _vdd, _temp, path in kit.shipped_corners().values():
        files[Path(path)] = True
    files.update(model_files(expand(kit.config["models"])))
    files.update({path: True for path in kit.section_copies()})
    for path in kit.config["osdi"]:
        files[Path(expand(path))] = os.path.isfile(expand(path))

    # netlist sources and the copies that are simulated
    for cell in cells:
        files[kit.netlist_source(cell)] = True
        files[kit.netlist(cell)] = True
        if kit.layout(cell):
            files[kit.layout(cell)] = True
            for key in ("magic_rc", "magic_tech"):
                files[Path(expand(kit.config[key]))] = os.path.isfile(expand(kit.config[key]))

    lines = [f"PDK_ROOT {os.path.realpath(expand('$PDK_ROOT'))}"]
    for path in sorted(files, key=str):
        shown = os.path.relpath(path, root()) if Path(path).is_relative_to(root()) else str(path)
        lines.append(f"{digest(path) if files[path] else 'missing'}  {shown}")
    return lines


def stamp_path(kit):
    return root() / "build" / "stamps" / f"{kit.name}.stamp"


def write_stamp(kit, cells):
    """Write build/stamps/KIT.stamp, touching it only when a kit file or PDK_ROOT has changed."""
    for cell in cells:
        if cell not in kit.cells:
            raise ValueError(f"{cell} is not a cell of kit {kit.name}")
    text = "\n".join(stamp_lines(kit, cells)) + "\n"
    path = stamp_path(kit)
    if path.exists() and path.read_text() == text:
        print(f"graze: {kit.name} kit files unchanged ({len(text.splitlines()) - 1} files)", flush=True)
        return False
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_suffix(".tmp")
    temporary.write_text(text)
    os.replace(temporary, path)
    print(f"graze: {kit.name} kit files changed, wrote {path.relative_to(root())}", flush=True)
    return True
