"""muster-card: measure, fit, check, cells, liberty, all."""

import argparse
import sys
import time

from . import kits, pins

STEPS = ("measure", "fit", "check", "cells", "liberty")


def _measure(args):
    from . import measure
    for family, paths in measure.measure(args.kit).items():
        print(f"measure {args.kit} {family}: {', '.join(str(path) for path in paths)}")


def _fit(args):
    from . import extract
    for family, path in extract.fit_kit(args.kit, families=args.family).items():
        print(f"fit {args.kit} {family}: {path}")


def _check(args):
    from .checks import release
    summary = release.check_kit(args.kit)
    for family, record in summary.items():
        state = "released" if record["released"] else "not released"
        print(f"check {args.kit} {family}: {state}; worst held-out error {record['above_worst_pct']:.2f}% above "
              f"threshold, {record['below_worst_decades']:.3f} decades below")


def cells_of(kit, model):
    """The kit's cells for a variant; the card variant keeps only cells whose families are all released."""
    from .cells import characterise, wrapper
    cells = list(characterise.cell_table(kit)["cell"])
    if model in ("kit", "study"):
        return cells
    released = set(wrapper.released_cards(kit))
    chosen = []
    for cell in cells:
        missing = sorted(set(characterise.cell_families(kit, [cell])) - released)
        if missing:
            print(f"cells {kit} card: {cell} left out, because {' and '.join(missing)} "
                  f"{'is' if len(missing) == 1 else 'are'} not released")
        else:
            chosen.append(cell)
    return chosen


def _cells(args):
    from .cells import characterise
    corner = _corner(args.kit)
    for model in args.model:
        for path, seconds in characterise.characterise(args.kit, model, corner, cells_of(args.kit, model)).values():
            print(f"cells {args.kit} {model}: {characterise.summary(path, seconds)}")


def _grid(args):
    from .cells import gridmap
    found = gridmap.map_cells(args.kit, args.cell, args.start)
    path, changed = gridmap.report(args.kit, found, args.start)
    print(f"grid {args.kit}: {path}")
    if changed:
        print(f"grid {args.kit}: the grids of {', '.join(changed)} differ from the cell table; {path} gives them")


def _liberty(args):
    from .cells import leftout, liberty
    corner = _corner(args.kit)
    for model in args.model:
        if model == "study":
            print(f"liberty {args.kit} study: not written, because the study of unreleased cards writes no Liberty")
            continue
        cells = cells_of(args.kit, model)
        if model == "card":
            cells, left = leftout.card_cells(args.kit, corner, cells)
            for cell, key in left.items():
                print(f"liberty {args.kit} card: {cell} left out by its row {key} in signoff/pending")
        if not cells:
            # a library with no cell is not written, and a stale one is removed, so that
            # nothing downstream reads a library from other cards
            stale = liberty.BUILD / "lib" / args.kit / model / f"{corner}.lib"
            stale.unlink(missing_ok=True)
            print(f"liberty {args.kit} {model}: not written, because no cell with all its families released "
                  f"is left")
            continue
        path = liberty.write_liberty(args.kit, model, corner, cells=cells)
        print(f"liberty {args.kit} {model}: {path}")


def _floor(args):
    from . import floor
    json_path, report_path = floor.floor_kit(args.kit, families=args.family, stability=args.stability)
    print(f"floor {args.kit}: {json_path}, {report_path}")


def _corner(kit):
    from . import devices
    return devices.load(kit).corner


def has_cells(kit):
    from .cells import characterise
    return (characterise.TABLES / f"{kit}.toml").is_file()


def _all(args):
    steps = [_measure, _fit, _check]
    if has_cells(args.kit):
        steps += [_cells, _liberty]
    else:
        print(f"cells and liberty {args.kit}: not run, because the kit has no cell table yet "
              f"(signoff/pending lists muster:unbuilt:{args.kit}-liberty)")
    for step in steps:
        start = time.monotonic()
        step(args)
        print(f"{step.__name__[1:]} {args.kit} took {time.monotonic() - start:.1f} s")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="muster-card", description="BSIM3v3 cards from kit models, proved on cells")
    commands = parser.add_subparsers(dest="command", required=True)
    for name, handler in (("measure", _measure), ("fit", _fit), ("check", _check), ("cells", _cells),
                          ("liberty", _liberty), ("all", _all)):
        command = commands.add_parser(name)
        command.add_argument("kit")
        command.add_argument("--family", action="append", help="fit only these families")
        command.add_argument("--model", action="append", choices=("kit", "card", "study"),
                             help="cell variants (default: kit, card and study; the study takes the kit's grid)")
        command.set_defaults(handler=handler)
    command = commands.add_parser("grid", help="full midpoint map of each cell's grid with the kit's models, "
                                               "run outside CI whenever a grid changes")
    command.add_argument("kit")
    command.add_argument("--cell", action="append", help="map only these cells")
    command.add_argument("--start", choices=("log",), help="start from seven log-spaced points per axis")
    command.set_defaults(handler=_grid, model=None)
    command = commands.add_parser("floor", help="size floor of each family's card form, run outside CI")
    command.add_argument("kit")
    command.add_argument("--family", action="append", help="study only these families")
    command.add_argument("--no-stability", dest="stability", action="store_false",
                         help="leave out the whole fits of the stability figure")
    command.set_defaults(handler=_floor, model=None)
    args = parser.parse_args(argv)
    args.model = args.model or ["kit", "card", "study"]
    try:
        pins.check()
        kits.get(args.kit)
        args.handler(args)
    except (kits.KitError, RuntimeError, ValueError, LookupError, OSError) as error:
        print(f"muster-card {args.command}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
