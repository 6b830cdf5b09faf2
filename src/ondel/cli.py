"""Command line of ondel."""

from __future__ import annotations

import argparse
import sys
from pathlib import Path

from ondel.description import DescriptionError


def _primitives(arguments: argparse.Namespace) -> int:
    from ondel.layout import cells

    chosen = [block for block in cells.CATALOGUE if not arguments.cells or block.name in arguments.cells]
    unknown = set(arguments.cells) - {block.name for block in cells.CATALOGUE}
    if unknown:
        print(f"ondel: no primitive cell named {', '.join(sorted(unknown))}", file=sys.stderr)
        return 2
    for block in chosen:
        gds, spice = cells.write(block, arguments.out)
        print(f"wrote {gds} and {spice}")
    return 0


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="ondel", description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)

    primitives = commands.add_parser("primitives", help="draw the primitive cells and write their schematics")
    primitives.add_argument("cells", nargs="*", help="cell names (default: every cell)")
    primitives.add_argument("--out", type=Path, default=Path("build/primitives"))
    primitives.set_defaults(run=_primitives)

    arguments = parser.parse_args(argv)
    try:
        return arguments.run(arguments)
    except DescriptionError as error:
        print(f"ondel: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
