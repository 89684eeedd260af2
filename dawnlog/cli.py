# ============================================================================
# cli.py  The dawnlog command
# ============================================================================

import argparse
import sys
from pathlib import Path

from . import characterise as characterise_module
from . import design as design_module
from . import kit, models, netlist, pixel, report

TABLE = Path(__file__).parent / "data" / "devices.toml"


# ----------------------------------------------------------------------------
# Commands
# ----------------------------------------------------------------------------

def command_characterise(arguments):
    design = design_module.load(arguments.design)
    corners = kit.read_corners(design.limits)
    detector = pixel.detector_geometry(design)
    characterise_module.characterise(corners, detector, Path("build") / "characterise",
                                     arguments.table, design.limits.name,
                                     workers=arguments.jobs)
    print(f"wrote {arguments.table}")


def command_size(arguments):
    design = design_module.load(arguments.design)
    corners = kit.read_corners(design.limits)
    table = models.load(arguments.table)
    result = pixel.size(design, corners, table)
    for warning in result.warnings:
        print(f"warning: {warning}", file=sys.stderr)
    folder = Path(arguments.folder) / design.block
    folder.mkdir(parents=True, exist_ok=True)
    report.write(result, folder)
    print(report.text(result))
    return result, folder


def command_build(arguments):
    result, folder = command_size(arguments)
    cells = Path(arguments.cells)
    cells.mkdir(parents=True, exist_ok=True)
    for cell, text in netlist.cells(result.sizes).items():
        (cells / f"{cell}.spice").write_text(text)
    (folder / "sizes.tcl").write_text(netlist.size_file(result.sizes))
    print(f"wrote {cells}/*.spice and {folder}/sizes.tcl")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="dawnlog",
                                     description="Sizes SKY130 blocks and writes their views.")
    commands = parser.add_subparsers(dest="command", required=True)

    for name, function, text in (
            ("size", command_size, "size a design and print its budgets"),
            ("build", command_build, "size a design and write its netlists and size file")):
        sub = commands.add_parser(name, help=text)
        sub.add_argument("design")
        sub.add_argument("--table", default=TABLE)
        sub.add_argument("--cells", default="build/cells")
        sub.add_argument("--folder", default="build")
        sub.set_defaults(function=function)

    sub = commands.add_parser("characterise", help="fit the device table to ngspice sweeps")
    sub.add_argument("design")
    sub.add_argument("--table", default=TABLE)
    sub.add_argument("--jobs", type=int, default=2)
    sub.set_defaults(function=command_characterise)

    arguments = parser.parse_args(argv)
    try:
        arguments.function(arguments)
    except (design_module.DesignError, kit.KitError, models.ModelError,
            pixel.SizingError) as error:
        print(f"dawnlog: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
