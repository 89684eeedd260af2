# ============================================================================
# cli.py  The dawnlog command
# ============================================================================

import argparse
import sys
from pathlib import Path

from . import characterise as characterise_module
from . import design as design_module
from . import heldout, kit, models, netlist, pixel, readout, report, screen, slope, topology

TABLE = Path(__file__).parent / "data" / "devices.toml"


# ----------------------------------------------------------------------------
# Commands
# ----------------------------------------------------------------------------

def command_characterise(arguments):
    design = design_module.load(arguments.design)
    corners = kit.read_corners(design.limits)
    limits = [design.limits] + [Path(path) for path in arguments.limits]
    device_corners = [corner for path in limits for corner in kit.read_corners(path)]
    detector = pixel.detector_geometry(design)
    characterise_module.characterise(device_corners, corners, detector,
                                     Path("build") / "characterise", arguments.table,
                                     [path.name for path in limits], workers=arguments.jobs)
    print(f"wrote {arguments.table}")


def screen_sizes(result, design, corners, folder, workers):
    """Stops on a sized device that the model bin screen refuses."""
    devices = [(name, topology.DEVICES[name].kind, size["w"] * size["nf"], size["l"], size["nf"])
               for name, size in result.sizes.items()]
    findings = screen.screen(devices, corners, folder, workers)
    errors, warnings = screen.classify(findings, set(design.fixed))
    for warning in warnings:
        print(f"warning: {warning}", file=sys.stderr)
    if errors:
        raise screen.ScreenError("the model bin screen refuses the sizes below. A size fixed "
                                 "in the design file is built as given, with a warning.\n  "
                                 + "\n  ".join(errors))


def command_size(arguments):
    design = design_module.load(arguments.design)
    corners = kit.read_corners(design.limits)
    table = models.load(arguments.table)
    result = pixel.size(design, corners, table)
    for warning in result.warnings:
        print(f"warning: {warning}", file=sys.stderr)
    screen_sizes(result, design, corners, Path(arguments.folder) / "screen", arguments.jobs)
    folder = Path(arguments.folder) / design.block
    folder.mkdir(parents=True, exist_ok=True)
    report.write(result, folder)
    print(report.text(result))
    return design, result, folder


def command_build(arguments):
    design, result, folder = command_size(arguments)
    cells = Path(arguments.cells)
    cells.mkdir(parents=True, exist_ok=True)
    for cell, text in netlist.cells(result.sizes).items():
        (cells / f"{cell}.spice").write_text(text)
    (folder / "sizes.tcl").write_text(netlist.size_file(result.sizes))
    benches = Path(arguments.benches)
    benches.mkdir(parents=True, exist_ok=True)
    (benches / "readout.sp").write_text(readout.deck(design, result))
    (benches / "slope.sp").write_text(readout.slope_deck(design, result))
    (folder / "slope.toml").write_text(slope.prediction_text(result.figures))
    print(f"wrote {cells}/*.spice, {benches}/readout.sp, {benches}/slope.sp, "
          f"{folder}/sizes.tcl and {folder}/slope.toml")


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
        sub.add_argument("--benches", default="build/benches")
        sub.add_argument("--folder", default="build")
        sub.add_argument("--jobs", type=int, default=2)
        sub.set_defaults(function=function)

    sub = commands.add_parser("characterise", help="fit the device table to ngspice sweeps")
    sub.add_argument("design")
    sub.add_argument("--table", default=TABLE)
    sub.add_argument("--limits", action="append", default=[],
                     help="another limits file whose process corners the fits cover")
    sub.add_argument("--jobs", type=int, default=2)
    sub.set_defaults(function=command_characterise)

    # The held-out test keeps its own options, so its words pass through whole
    commands.add_parser("heldout", add_help=False,
                        help="test the device table at unfitted points against ngspice")
    argv = sys.argv[1:] if argv is None else list(argv)
    if argv[:1] == ["heldout"]:
        return heldout.main(argv[1:])

    arguments = parser.parse_args(argv)
    try:
        arguments.function(arguments)
    except (design_module.DesignError, kit.KitError, models.ModelError,
            pixel.SizingError, screen.ScreenError) as error:
        print(f"dawnlog: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
