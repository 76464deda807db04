# graze command

import argparse
import importlib.util
import shutil
import sys

from . import __version__, lock
from .kit import Kit, KitError, kit_names, root
from .lock import LockError
from .ngspice import NgspiceError
from .tools import ToolError

RUNTIME_MODULES = ("numpy", "scipy", "lmfit", "matplotlib")

# commands that run without the lock of build/: gates only reads signoff/, lib/ and signoff's report, and merge,
# which writes nothing when no cell is installed, runs under `make merge`, whose env step already holds the lock
UNLOCKED = {"gates", "merge"}


class Kits(dict):
    """The kits of one command by name, each read once when first asked for."""

    def __missing__(self, name):
        kit = self[name] = Kit(name)
        return kit

    def every(self):
        return [self[name] for name in kit_names()]


def command_probe(args):
    from .sweep import probe
    probe(args.kit, args.cell)


def command_sweep(args):
    from .sweep import characterise
    data = characterise(args.kit, args.corner, args.cell)
    if data["status"] != "complete":
        print(f"graze: {args.cell} at {args.corner} left out: {data['reason']}", flush=True)


def command_liberty(args):
    from .liberty import lib_path, write_cell
    from .sweep import load_sweep, step
    target = lib_path(args.kit, args.corner, args.cell)
    command = f"graze liberty {args.kit.name} {args.corner} {args.cell}"
    with step(target, command, kit=args.kit.name, corner=args.corner, cell=args.cell):
        data = load_sweep(args.kit, args.corner, args.cell)

        # write no Liberty for a sweep left out on its grid, which is a result and not a failure
        if data["status"] != "complete":
            target.unlink(missing_ok=True)
            print(f"graze: no Liberty for {args.cell} at {args.corner}: {data['reason']}", flush=True)
            return
        written = write_cell(args.kit, args.corner, args.cell, data)
    print(f"graze: wrote {written.relative_to(root())}", flush=True)


def command_unseen(args):
    from .checks.unseen import check_cell
    check_cell(args.kit, args.corner, args.cell)


def command_fit(args):
    from .fit import fit_or_record
    fit_or_record(args.kit, args.corner, args.cell)


def command_playback(args):
    from .playback import play_back
    return 0 if play_back(args.kit, args.corner, args.cell)["status"] == "pass" else 1


def command_install(args):
    from .checks.install import install
    return 1 if install(args.kit, args.corner, args.cell, args.known.every()).failed else 0


def jobs_of(texts, known):
    """KIT/CORNER/CELL arguments as (kit, corner, cell) that exist, or every job built in build/ when none is given."""
    from .checks.install import built_jobs
    if not texts:
        return [(known[kit_name], corner, cell) for kit_name, corner, cell in built_jobs()]
    jobs = []
    for text in texts:
        parts = text.split("/")
        if len(parts) != 3:
            raise KitError(f"{text!r} is not KIT/CORNER/CELL")
        kit = known[parts[0]]
        kit.corner(parts[1])
        if parts[2] not in kit.cells:
            raise KitError(f"{parts[2]} is not a cell of kit {kit.name}")
        jobs.append((kit, parts[1], parts[2]))
    return jobs


def print_failures(failed):
    for kit, corner, cell, reason in failed:
        print(f"graze: FAILED {kit.name} {corner} {cell}: {reason}", flush=True)
    if failed:
        print(f"graze: {len(failed)} of the cell and corner runs failed; signoff/pending lists them", flush=True)
    return 1 if failed else 0


def print_corner_problems(kits, rows):
    """Fail each corner whose installed cells, signoff `lib` and pending row disagree."""
    from .checks.install import corner_problems
    problems = corner_problems(kits, rows)
    for line in problems:
        print(f"graze: FAILED {line}", flush=True)
    corners = sum(len(kit.corners) for kit in kits)
    print(f"graze: {corners - len({line.split(':')[0] for line in problems})} of {corners} corners agree in lib/, "
          "the signoff configurations and signoff/pending", flush=True)
    return 1 if problems else 0


def command_misses(args):
    from .checks.install import pending_rows, write_pending
    kits = args.known.every()
    status = print_failures(write_pending(jobs_of(args.jobs, args.known), kits))
    return print_corner_problems(kits, pending_rows(kits)) or status


def command_failures(args):
    from .checks.install import judge, pending_rows
    rows = pending_rows(args.known.every())
    failed = []
    for kit, corner, cell in jobs_of(args.jobs, args.known):
        decision = judge(kit, corner, cell, rows)
        if decision.failed:
            failed.append((kit, corner, cell, decision.reason))
    return print_failures(failed)


def command_merge(args):
    from .checks.pending import corner_library
    from .liberty import merge
    kit = args.kit
    corners = args.corners or list(kit.corners)
    for corner in corners:
        kit.corner(corner)
    for corner in corners:
        folder = root() / "lib" / kit.name / corner
        sources = sorted(folder.glob("*.lib"))
        merged = root() / "build" / "lib" / ("candidate" if args.candidate else "")
        target = merged / kit.name / f"{corner}.lib"
        if not sources:
            target.unlink(missing_ok=True)
            print(f"graze: nothing merged for {kit.name} {corner}, not run: {corner_library(kit, corner).not_run()}",
                  flush=True)
            continue

        # overlay the installed cells with this run's rebuilt ones for the candidate library
        if args.candidate:
            rebuilt = root() / "build" / "lib" / kit.name / corner
            sources = [rebuilt / source.name if (rebuilt / source.name).exists() else source for source in sources]
        merge(kit, corner, sources, target)
        overlaid = sum(1 for source in sources if not source.is_relative_to(root() / "lib"))
        print(f"graze: merged {len(sources)} cells into {target.relative_to(root())}"
              + (f", {overlaid} of them rebuilt" if args.candidate else ""), flush=True)


def command_gates(args):
    from .checks.pending import check_file
    rows = check_file(root() / "signoff" / "pending", args.known.every())
    print(f"graze: {len(rows)} pending rows name kits, checks, cells and corners that exist, "
          "and none names an accuracy gate", flush=True)
    return print_corner_problems(args.known.every(), rows)


def command_env(args):
    missing = [name for name in RUNTIME_MODULES if importlib.util.find_spec(name) is None]
    if missing:
        raise KitError(f"{sys.executable} lacks {', '.join(missing)}: set up the project's environment with "
                       "'python3 -m venv .venv && .venv/bin/pip install -e .' and run make with it")
    if shutil.which("ngspice") is None:
        raise KitError("ngspice is not on the path")
    from .ngspice import ngspice_version
    print(f"graze: environment ready, Python {sys.version.split()[0]} at {sys.executable}, {ngspice_version()}",
          flush=True)


def command_stamp(args):
    from .stamp import write_stamp
    write_stamp(args.kit, args.cells)


def command_psp(args):
    from .checks.smoke import load_psp
    print(load_psp(args.known["sg13g2"]), flush=True)


def command_report(args):
    from .report import write_drivers, write_kit_report, write_trend_plot
    for kit in args.kits:
        print(f"graze: wrote {write_kit_report(kit).relative_to(root())}", flush=True)
        print(f"graze: wrote {write_trend_plot(kit).relative_to(root())}", flush=True)
    print(f"graze: wrote {write_drivers(args.kits).relative_to(root())}", flush=True)


def command_kit_medians(args):
    from .kitmedian import write_medians
    path = write_medians(args.kit, args.netlist)
    print(f"graze: wrote {path.relative_to(root())}", flush=True)


def command_bench(args):
    from .bench import bench, judge, report
    results, problems = [], []
    for kit, corner, cell in jobs_of(args.jobs, args.known):
        result = bench(kit, corner, cell)
        print(f"graze: {kit.name} {cell}: model load {result['model_load']:.3f} s, {result['per_point']:.4f} s a point "
              f"over {result['points']} points", flush=True)
        results.append(result)
        problems += judge(kit.name, result).values()
    command = "graze bench " + " ".join(args.jobs)
    print(f"graze: wrote {report(results, command).relative_to(root())}", flush=True)
    for line in problems:
        print(f"graze: {line}", flush=True)
    return 1 if problems else 0


def command_map(args):
    from .checks.mapping import map_libraries
    return map_libraries(args.libraries, args.known.every())


def command_scale(args):
    from .scale import scale
    return 0 if scale(args.kit, args.cell)["status"] == "complete" else 1


def command_scaled(args):
    from .scale import scaling_problems
    jobs = []
    for text in args.jobs:
        parts = text.split("/")
        if len(parts) != 2:
            raise KitError(f"{text!r} is not KIT/CELL")
        kit = args.known[parts[0]]
        if parts[1] not in kit.cells:
            raise KitError(f"{parts[1]} is not a cell of kit {kit.name}")
        jobs.append((kit, parts[1]))
    problems = []
    for kit, cell in jobs:
        problems += scaling_problems(kit, cell, args.known.every())
    for line in problems:
        print(f"graze: {line}", flush=True)
    print(f"graze: {len(jobs)} scaling studies read, {len(problems)} problems", flush=True)
    return 1 if problems else 0


def command_inversion(args):
    from .inversion_report import write_inversion_reports
    for path in write_inversion_reports(args.kits):
        print(f"graze: wrote {path.relative_to(root())}", flush=True)


def command_spef(args):
    from .spef import write_kit
    write_kit(args.kit, args.nets)


def command_net(args):
    from .spef import write_custom
    net, layer, rows = write_custom(args.kit, args.layer, args.width, args.length)
    print(f"graze: {args.kit.name} {net['name']}: {net['layer']} {net['width_um']:g} um wide, {net['length_um']:g} um "
          f"long, {layer['r_ohm_per_um']:.5g} ohm/um and {layer['c_f_per_um'] * 1e15:.5g} fF/um with "
          f"R0 {layer['r0_ohm']:.4g} ohm and C0 {layer['c0_f'] * 1e15:.4g} fF, R referred to "
          f"{layer['reference_celsius']:g} C", flush=True)
    for corner, celsius, r_ohm, c_f, paths in rows:
        print(f"graze: {corner} ({celsius:g} C): R {r_ohm:.5g} ohm, C {c_f * 1e15:.5g} fF: "
              f"{' and '.join(str(path.relative_to(root())) for path in paths)}", flush=True)


def command_wires_check(args):
    from .checks.wires import check
    problems = check(args.kit, args.nets)
    for line in problems:
        print(f"graze: FAILED {line}", flush=True)
    print(f"graze: wire check of {args.kit.name}: {len(problems)} problems", flush=True)
    return 1 if problems else 0


def command_wires_perunit(args):
    # sky130 wires are drawn and extracted in Magic, SG13G2 wires come from the technology LEF
    if args.kit.name == "sg13g2":
        from .techlef import print_table, write_perunit_lef
        target, data = write_perunit_lef(args.kit)
        print_table(data)
        print(f"graze: wrote {target.relative_to(root())}", flush=True)
        return
    from .extract import write_perunit
    write_perunit(args.kit)


def command_reduce(args):
    from .reduction import reduce_kit
    failed = reduce_kit(args.kit, args.corners, args.nets, args.sources)
    if failed:
        print(f"graze: reduce {args.kit.name}: FAILED at {', '.join(failed)}; build/failed/checks/wires holds the "
              "records", flush=True)
    return 1 if failed else 0


def command_reduce_check(args):
    from .checks.wires import reduction_problems
    problems = reduction_problems(args.kit, args.corners, args.nets, args.sources)
    for line in problems:
        print(f"graze: FAILED {line}", flush=True)
    print(f"graze: reduction check of {args.kit.name}: {len(problems)} problems", flush=True)
    return 1 if problems else 0


def command_wires_report(args):
    from .report import write_wires
    print(f"graze: wrote {write_wires(args.kits).relative_to(root())}", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="graze", description="graze-span driver characterisation")
    parser.add_argument("--version", action="version", version=f"graze-span {__version__}")
    commands = parser.add_subparsers(dest="command", required=True)

    def add(name, handler, *fields, **extra):
        sub = commands.add_parser(name)
        for field in fields:
            sub.add_argument(field)
        for field, options in extra.items():
            sub.add_argument(field, **options)
        sub.set_defaults(handler=handler)

    add("probe", command_probe, "kit", "cell")
    add("sweep", command_sweep, "kit", "corner", "cell")
    add("liberty", command_liberty, "kit", "corner", "cell")
    add("unseen", command_unseen, "kit", "corner", "cell")
    add("fit", command_fit, "kit", "corner", "cell")
    add("playback", command_playback, "kit", "corner", "cell")
    add("install", command_install, "kit", "corner", "cell")
    add("misses", command_misses, jobs={"nargs": "*"})
    add("failures", command_failures, jobs={"nargs": "*"})
    add("merge", command_merge, "kit", corners={"nargs": "*"}, **{"--candidate": {"action": "store_true"}})
    add("gates", command_gates)
    add("psp", command_psp)
    add("env", command_env)
    add("stamp", command_stamp, "kit", cells={"nargs": "*"})
    add("report", command_report, kits={"nargs": "+"})
    add("kit-medians", command_kit_medians, "kit", "netlist")
    add("bench", command_bench, jobs={"nargs": "+"})
    add("map", command_map, libraries={"nargs": "+"})
    add("scale", command_scale, "kit", "cell")
    add("scaled", command_scaled, jobs={"nargs": "+"})
    add("inversion", command_inversion, kits={"nargs": "+"})
    add("wires-perunit", command_wires_perunit, "kit")
    add("spef", command_spef, "kit", nets={"nargs": "*"})
    add("net", command_net, "kit", "layer", "width", "length")
    add("wires-check", command_wires_check, "kit", nets={"nargs": "*"})
    add("wires-report", command_wires_report, kits={"nargs": "+"})
    reduction = {"--nets": {"nargs": "+", "metavar": "NET"},
                 "--sources": {"nargs": "+", "choices": ("ideal", "strongest", "weakest")}}
    add("reduce", command_reduce, "kit", corners={"nargs": "*"}, **reduction)
    add("reduce-check", command_reduce_check, "kit", corners={"nargs": "*"}, **reduction)

    args = parser.parse_args(argv)
    held = None
    try:
        # read the named kits before anything is written, so an unknown kit is refused first
        args.known = Kits()
        if getattr(args, "kit", None) is not None:
            args.kit = args.known[args.kit]
        if getattr(args, "kits", None) is not None:
            args.kits = [args.known[name] for name in args.kits]
        if args.command not in UNLOCKED:
            held = lock.take()
        return args.handler(args) or 0
    except (KitError, LockError, NgspiceError, ToolError, ValueError, KeyError) as error:
        print(f"graze: error: {error}", file=sys.stderr, flush=True)
        return 1
    except OSError as error:
        print(f"graze: error: {describe_os_error(error)}", file=sys.stderr, flush=True)
        return 1
    finally:
        if held is not None:
            lock.release(held)


def describe_os_error(error):
    """One line for a file that could not be read or written, naming its path."""
    if error.filename is None:
        return str(error)
    paths = " and ".join(str(name) for name in (error.filename, error.filename2) if name is not None)
    return f"{paths}: {error.strerror or error}"


if __name__ == "__main__":
    sys.exit(main())
