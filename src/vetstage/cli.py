"""The vetstage command."""

import argparse
import sys
from pathlib import Path

from vetstage import emit, netlists
from vetstage.layout import check


def _emit(arguments):
    path = emit.emit_resamp(arguments.out, arguments.sizes)
    print(f"wrote {path}")


def _layout(arguments):
    from vetstage.layout import resamp

    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    path = out / "resamp.gds"
    resamp.write(path)
    print(f"wrote {path}")


def _check_layout(arguments):
    try:
        check.check(arguments.gds, arguments.cell)
    except check.LayoutError as error:
        print(f"check-layout: FAIL: {error}", file=sys.stderr)
        return 1
    print(f"check-layout: {arguments.cell}: guard ring closed")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="vetstage")
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("emit", help="write the xschem schematics")
    command.add_argument("--out", default="xschem")
    command.add_argument("--sizes", default=str(netlists.HAND_SIZES))
    command.set_defaults(run=_emit)

    command = commands.add_parser("layout", help="draw the layouts")
    command.add_argument("--out", default="build/gds")
    command.set_defaults(run=_layout)

    command = commands.add_parser("check-layout", help="layout rules beyond the kit's decks")
    command.add_argument("gds")
    command.add_argument("--cell", default="resamp")
    command.set_defaults(run=_check_layout)

    arguments = parser.parse_args(argv)
    return arguments.run(arguments) or 0


if __name__ == "__main__":
    sys.exit(main())
