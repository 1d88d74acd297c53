"""muster-card: measure, fit, check, cells, liberty, all."""

import argparse
import sys
import time

from . import kits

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


def _cells(args):
    from .cells import characterise
    for model in args.model:
        for path in characterise.characterise_kit(args.kit, model):
            print(f"cells {args.kit} {model}: {path}")


def _liberty(args):
    from .cells import liberty
    for model in args.model:
        print(f"liberty {args.kit} {model}: {liberty.write_kit(args.kit, model)}")


def _all(args):
    for step in (_measure, _fit, _check, _cells, _liberty):
        start = time.monotonic()
        step(args)
        print(f"{step.__name__[1:]} took {time.monotonic() - start:.1f} s")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="muster-card", description="BSIM3v3 cards from kit models, proved on cells")
    commands = parser.add_subparsers(dest="command", required=True)
    for name, handler in (("measure", _measure), ("fit", _fit), ("check", _check), ("cells", _cells),
                          ("liberty", _liberty), ("all", _all)):
        command = commands.add_parser(name)
        command.add_argument("kit")
        command.add_argument("--family", action="append", help="fit only these families")
        command.add_argument("--model", action="append", choices=("card", "kit"),
                             help="cell variants (default: card and kit)")
        command.set_defaults(handler=handler)
    args = parser.parse_args(argv)
    args.model = args.model or ["card", "kit"]
    try:
        kits.get(args.kit)
        args.handler(args)
    except (kits.KitError, RuntimeError, ValueError, LookupError, OSError) as error:
        print(f"muster-card {args.command}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
