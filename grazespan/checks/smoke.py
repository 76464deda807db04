# PSP load check

import shutil

from ..kit import root, subckt_ports
from ..ngspice import run_ngspice


def run_folder():
    return root() / "build" / "runs" / "psp"


def load_psp(kit):
    """Run one SG13G2 operating point; the inverter must invert, so PSP must have loaded."""
    corner = next(name for name, corner in kit.corners.items() if corner.process == "tt")
    vdd = kit.corner(corner).vdd
    netlist = kit.netlist("sg13g2_inv_4")
    ports = subckt_ports(netlist.read_text(), "sg13g2_inv_4")
    levels = {"A": vdd, "VDD": vdd, "VSS": 0.0}
    lines = ["* PSP load check", *kit.model_lines(corner), f'.include "{netlist}"',
             "xdut " + " ".join(port.lower() for port in ports) + " sg13g2_inv_4"]
    lines += [f"v{port.lower()} {port.lower()} 0 {levels[port]}" for port in ports if port in levels]
    lines += [".control", "op", "print v(y)", "quit", ".endc", ".end"]

    # run the deck in a fresh folder that keeps its log; a missing ngspice or a time-out is an NgspiceError
    folder = run_folder()
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(kit.spiceinit())
    deck, log = folder / "psp.sp", folder / "psp.log"
    deck.write_text("\n".join(lines) + "\n")
    result = run_ngspice(deck, log)

    text = result.stdout + result.stderr
    for bad in ("couldn't be loaded", "Unknown model type", "Error"):
        if bad in text:
            raise RuntimeError(f"PSP did not load: {bad!r} in the ngspice log {log}")
    values = [line.split("=")[1] for line in result.stdout.splitlines() if line.strip().startswith("v(y)")]
    if result.returncode != 0 or not values:
        raise RuntimeError(f"the PSP check printed no output voltage (see {log})")
    output = float(values[0])
    if output > 0.05 * vdd:
        raise RuntimeError(f"sg13g2_inv_4 with A high gives {output:.4f} V: PSP is not working (see {log})")
    return f"graze: PSP loaded, sg13g2_inv_4 at {corner} gives Y = {output:.4g} V with A = {vdd} V"
