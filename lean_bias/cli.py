"""Command line of lean_bias.

    lean-bias schematic CELL [--check] [--root DIR]

Errors print one line `lean-bias: error: ...` and exit with status 2.
"""

from __future__ import annotations

import argparse
import sys
from pathlib import Path

from . import sizing, xschem

PROG = "lean-bias"


class CommandError(Exception):
    """An error to print as one line; exit status 2."""


def _schematic(args: argparse.Namespace) -> int:
    root = Path(args.root)
    cell = args.cell
    rec_rel = f"sizing/{cell}.yaml"
    sch_rel = f"xschem/{cell}.sch"
    record = sizing.load(root / rec_rel)
    if record.cell != cell:
        raise CommandError(f"{root / rec_rel}: cell: {record.cell!r} is not {cell!r}")
    sch_path = root / sch_rel
    if args.check:
        diff = xschem.check(sch_path, record, label=sch_rel)
        if diff:
            sys.stdout.write(diff)
            print(
                f"schematic {cell}: {sch_rel} differs from {rec_rel}; "
                f"run `{PROG} schematic {cell}` to rewrite it",
                file=sys.stderr,
            )
            return 1
        print(f"schematic {cell}: matches {rec_rel}")
        return 0
    if xschem.write(sch_path, record):
        print(f"schematic {cell}: wrote {sch_rel} from {rec_rel}")
    else:
        print(f"schematic {cell}: {sch_rel} already matches {rec_rel}")
    return 0


def _parser() -> argparse.ArgumentParser:
    parser = argparse.ArgumentParser(
        prog=PROG, description="Sizing tool for RF bias on the IHP SG13G2 kit."
    )
    sub = parser.add_subparsers(dest="command", metavar="COMMAND", required=True)
    p = sub.add_parser(
        "schematic",
        help="set device sizes in xschem/CELL.sch from sizing/CELL.yaml",
        description="Set the sized attributes in xschem/CELL.sch from sizing/CELL.yaml.",
    )
    p.add_argument("cell", metavar="CELL", help="cell name, e.g. gilbert_core")
    p.add_argument(
        "--check",
        action="store_true",
        help="do not write; exit 1 and print a diff when the .sch differs",
    )
    p.add_argument("--root", default=".", metavar="DIR", help="project root (default: .)")
    p.set_defaults(func=_schematic)
    return parser


def main(argv=None) -> int:
    """Run the command line; return the exit status."""
    args = _parser().parse_args(argv)
    try:
        return args.func(args)
    except (sizing.SizingError, xschem.SchematicError, CommandError) as exc:
        print(f"{PROG}: error: {' '.join(str(exc).split())}", file=sys.stderr)
        return 2
    except OSError as exc:
        print(f"{PROG}: error: {exc.filename or ''}: {exc.strerror or exc}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
