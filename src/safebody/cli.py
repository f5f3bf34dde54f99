# ==============================================================================
# cli.py    Command line of safebody
# ==============================================================================

import argparse
import sys

from safebody import cells, characterise, fit, spice

CENTRAL = ["safebody__inv_1", "safebody__xor2_1", "safebody__xnor2_1", "safebody__gt1_1", "safebody__tap_1"]


def _drives(text):
    try:
        return [int(part) for part in text.split(",") if part]
    except ValueError:
        raise argparse.ArgumentTypeError(f"drives are whole numbers separated by commas, not {text!r}")


def _corners(text):
    return () if text == "none" else _names(text)


def _names(text):
    names = [part for part in text.split(",") if part]
    if not names:
        raise argparse.ArgumentTypeError("give at least one name")
    return names


def main(argv=None):
    parser = argparse.ArgumentParser(prog="safebody")
    commands = parser.add_subparsers(dest="command", required=True)
    gen = commands.add_parser("gen", help="write every view of cells")
    gen.add_argument("family", help="cell family, such as inv or tap")
    gen.add_argument("--drive", type=_drives, default=[1], help="drives, such as 1 or 1,2,4")
    gen.add_argument("--out", default="build/cells", help="folder for the views")
    gen.add_argument("--corners", type=_corners, default=cells.DEFAULT_CORNERS,
                     help="corners of the Liberty files, such as tt_027C, or none")
    char = commands.add_parser("char", help="characterise built cells and write Liberty")
    char.add_argument("--corners", type=_names, default=cells.DEFAULT_CORNERS, help="corners, such as tt_027C")
    char.add_argument("--cells", type=_names, default=CENTRAL, help="cells by full name")
    char.add_argument("--views", default="build/cells", help="folder of the LEF and Verilog views")
    char.add_argument("--out", default="build/lib", help="folder for the Liberty files")
    fitting = commands.add_parser("fit", help="fit the subthreshold model to ngspice DC sweeps")
    fitting.add_argument("--corners", type=_names, default=list(fit.CORNERS), help="corners, such as tt_125C")
    fitting.add_argument("--out", default="build/model/fit.csv", help="the fitted table")
    args = parser.parse_args(argv)

    if args.command == "fit":
        try:
            corners = [fit.corner_by_name(name) for name in args.corners]
            print(fit.write_table(fit.fit_all(corners), args.out))
        except (fit.FitError, spice.SpiceError) as error:
            print(f"safebody: {error}", file=sys.stderr)
            return 1
        return 0

    if args.command == "char":
        try:
            characterise.corner_names(args.corners)
        except ValueError as error:
            print(f"safebody: {error}", file=sys.stderr)
            return 2
        try:
            results = characterise.characterise(args.cells, args.corners)
            for path in characterise.write_views(args.cells, args.corners, results, args.views, args.out):
                print(path)
        except (characterise.CharacteriseError, spice.SpiceError, ValueError, KeyError) as error:
            print(f"safebody: {error}", file=sys.stderr)
            return 1
        return 0

    if args.command == "gen":
        try:
            corners = characterise.corner_names(args.corners)
            built = [cells.cell(args.family, drive) for drive in args.drive]
        except (ValueError, KeyError) as error:
            print(f"safebody: {error}", file=sys.stderr)
            return 2
        views = [path for cell in built for path in cell.write(args.out, corners=())]
        for path in views:
            print(path)
        if not corners:
            print("gen: no Liberty written, because of --corners none")
            return 0
        try:
            written = cells.write_liberty([cell.name for cell in built], args.out, corners,
                                          library=f"{characterise.LIBRARY}_{args.family}")
        except (cells.LibertyError, characterise.CharacteriseError, spice.SpiceError,
                ValueError, KeyError) as error:
            print(f"safebody: {error}", file=sys.stderr)
            return 1
        for path in written:
            if path not in views:
                print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
