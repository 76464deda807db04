# graze command

import argparse
import json
import sys

from . import __version__
from .kit import Kit, KitError, root
from .ngspice import NgspiceError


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
    from .sweep import load_sweep
    data = load_sweep(args.kit, args.corner, args.cell)
    target = lib_path(args.kit, args.corner, args.cell)
    if data["status"] != "complete":
        target.unlink(missing_ok=True)
        print(f"graze: no Liberty for {args.cell} at {args.corner}: {data['reason']}", flush=True)
        return
    print(f"graze: wrote {write_cell(args.kit, args.corner, args.cell, data).relative_to(root())}", flush=True)


def command_unseen(args):
    from .checks.unseen import check, result_path
    from .liberty import lib_path
    from .sweep import load_sweep, write_json
    data = load_sweep(args.kit, args.corner, args.cell)
    if data["status"] != "complete":
        write_json(result_path(args.kit, args.corner, args.cell),
                   {"status": "not_run", "reason": data["reason"], "worst": {"ratio": None}})
        return
    check(args.kit, args.corner, args.cell, lib_path(args.kit, args.corner, args.cell))


def command_fit(args):
    from .checks.unseen import result_path
    from .fit import fit_cell
    unseen = json.loads(result_path(args.kit, args.corner, args.cell).read_text())
    if unseen["status"] != "pass":
        print(f"graze: no fit for {args.cell} at {args.corner}: its tables are not installed", flush=True)
        return
    fit_cell(args.kit, args.corner, args.cell)


def command_install(args):
    from .checks.install import install
    install(args.kit, args.corner, args.cell)


def command_misses(args):
    from .checks.install import write_pending
    write_pending()


def command_merge(args):
    from .liberty import merge
    kit = Kit(args.kit)
    for corner in args.corners or kit.corners:
        sources = sorted((root() / "lib" / args.kit / corner).glob("*.lib"))
        if not sources:
            continue
        target = merge(args.kit, corner, sources, root() / "build" / "lib" / args.kit / f"{corner}.lib")
        print(f"graze: merged {len(sources)} cells into {target.relative_to(root())}", flush=True)


def command_gates(args):
    from .checks.pending import check_file
    rows = check_file(root() / "signoff" / "pending")
    print(f"graze: {len(rows)} pending rows, none names an accuracy gate", flush=True)


def command_psp(args):
    from .checks.smoke import load_psp
    print(load_psp(), flush=True)


def command_report(args):
    from .report import write_kit_report, write_drivers
    for kit in args.kits:
        print(f"graze: wrote {write_kit_report(kit).relative_to(root())}", flush=True)
    print(f"graze: wrote {write_drivers(args.kits).relative_to(root())}", flush=True)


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
    add("install", command_install, "kit", "corner", "cell")
    add("misses", command_misses)
    add("merge", command_merge, "kit", corners={"nargs": "*"})
    add("gates", command_gates)
    add("psp", command_psp)
    add("report", command_report, kits={"nargs": "+"})

    args = parser.parse_args(argv)
    try:
        args.handler(args)
    except (KitError, NgspiceError, ValueError, KeyError, FileNotFoundError) as error:
        print(f"graze: error: {error}", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
