# ==============================================================================
# cli.py    Command line of safebody
# ==============================================================================

import argparse
import sys

from safebody import cells


def _drives(text):
    try:
        return [int(part) for part in text.split(",") if part]
    except ValueError:
        raise argparse.ArgumentTypeError(f"drives are whole numbers separated by commas, not {text!r}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="safebody")
    commands = parser.add_subparsers(dest="command", required=True)
    gen = commands.add_parser("gen", help="write every view of cells")
    gen.add_argument("family", help="cell family, such as inv or tap")
    gen.add_argument("--drive", type=_drives, default=[1], help="drives, such as 1 or 1,2,4")
    gen.add_argument("--out", default="build/cells", help="folder for the views")
    args = parser.parse_args(argv)

    if args.command == "gen":
        try:
            built = [cells.cell(args.family, drive) for drive in args.drive]
        except (ValueError, KeyError) as error:
            print(f"safebody: {error}", file=sys.stderr)
            return 2
        for cell in built:
            for path in cell.write(args.out):
                print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
