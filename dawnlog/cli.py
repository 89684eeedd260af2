# ============================================================================
# cli.py  The dawnlog command
# ============================================================================

import argparse
import sys
from pathlib import Path

from . import characterise as characterise_module
from . import design as design_module
from . import (fingers, fpn_bench, heldout, kit, mismatch, models, netlist, noise, pixel, readout,
               report, screen, slope, topology)

TABLE = Path(__file__).parent / "data" / "devices.toml"


# ----------------------------------------------------------------------------
# Commands
# ----------------------------------------------------------------------------

def corner_sets(design):
    """The locked corners, which the sizing meets, and the crossing corners, predicted only."""
    corners = kit.read_corners(design.limits)
    crossings = [] if design.crossings is None else kit.read_corners(design.crossings)
    names = [corner.name for corner in corners + crossings]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise kit.KitError(f"{design.limits} and {design.crossings} name the corner "
                           f"{', '.join(repeated)} twice")
    return corners, crossings


def command_characterise(arguments):
    design = design_module.load(arguments.design)
    corners, crossings = corner_sets(design)
    if arguments.mismatch_only:
        return characterise_mismatch(arguments, design, corners)
    locked = [design.limits] + [Path(path) for path in arguments.limits]
    screened = [corner for path in locked for corner in kit.read_corners(path)]
    # No size is chosen at a crossing corner, and the screen's process ranks
    # would compare sf there with ss and ff, so its fits are left unscreened
    limits = locked + ([design.crossings] if crossings else [])
    sources = [path.name for path in limits]
    folder = Path("build") / "characterise"
    if not arguments.fingers:
        detector = pixel.detector_geometry(design)
        characterise_module.characterise(screened + crossings, corners + crossings, detector,
                                         folder, arguments.table, sources,
                                         workers=arguments.jobs, screened=screened)
    devices = fingers.refit(design, corners, crossings, screened, arguments.table, sources,
                            folder / "fingers", workers=arguments.jobs)
    print(f"fitted at their finger count: {fingers.describe(devices) or 'none'}")
    print(f"wrote {arguments.table}")
    if not arguments.fingers:
        characterise_mismatch(arguments, design, corners)


def characterise_mismatch(arguments, design, corners):
    """Mismatch laws, then the separate 40-instance run, reported in the build folder."""
    folder = Path("build") / "characterise" / "mismatch"
    table = mismatch.characterise(corners, arguments.cells, folder, arguments.mismatch_table,
                                  workers=arguments.jobs, sources=[Path(design.limits).name],
                                  reuse=arguments.reuse_runs)
    tt = mismatch.pick_corners(corners, ["tt"])[0]
    comparison = mismatch.compare(tt, folder / "comparison", table)
    block, sizes = mismatch.block_devices(arguments.cells)
    command = " ".join(["dawnlog characterise", arguments.design, "--mismatch-only"])
    text = mismatch.report(table, block, sizes, comparison, command)
    (folder / "report.txt").write_text(text)
    print(text, end="")
    print(f"wrote {arguments.mismatch_table} and {folder}/report.txt")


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


def sized(design, corners, table, crossings=()):
    sizer = pixel.PixelSizer(design, corners, models.load(table))
    return sizer, sizer.run(crossings)


def command_size(arguments):
    design = design_module.load(arguments.design)
    corners, crossings = corner_sets(design)
    sizer, result = sized(design, corners, arguments.table, crossings)
    for warning in result.warnings:
        print(f"warning: {warning}", file=sys.stderr)
    screen_sizes(result, design, corners, Path(arguments.folder) / "screen", arguments.jobs)
    folder = Path(arguments.folder) / design.block
    folder.mkdir(parents=True, exist_ok=True)
    report.write(result, folder)
    print(report.text(result))
    return design, sizer, result, folder


def command_build(arguments):
    design, sizer, result, folder = command_size(arguments)
    cells = Path(arguments.cells)
    cells.mkdir(parents=True, exist_ok=True)
    for cell, text in netlist.cells(result.sizes).items():
        (cells / f"{cell}.spice").write_text(text)
    (folder / "sizes.tcl").write_text(netlist.size_file(result.sizes))
    benches = Path(arguments.benches)
    benches.mkdir(parents=True, exist_ok=True)
    (benches / "readout.sp").write_text(readout.deck(design, result))
    (benches / "slope.sp").write_text(readout.slope_deck(design, result))
    (benches / "noise.sp").write_text(noise.deck(design, result, noise.plans(sizer)))
    (benches / "fpn.sp").write_text(fpn_bench.deck(design, result))
    (folder / "slope.toml").write_text(slope.prediction_text({**result.figures,
                                                              **result.crossings}))
    print(f"wrote {cells}/*.spice, {benches}/readout.sp, slope.sp, noise.sp, fpn.sp, "
          f"{folder}/sizes.tcl and {folder}/slope.toml")


def command_noise(arguments):
    design = design_module.load(arguments.design)
    corners = kit.read_corners(design.limits)
    names = arguments.corner or [corner.name for corner in corners]
    unknown = sorted(set(names) - {corner.name for corner in corners})
    if unknown:
        raise noise.NoiseError(f"the limits file has no corner {', '.join(unknown)}")
    chosen = [corner for corner in corners if corner.name in names]
    sizer, result = sized(design, corners, arguments.table)
    folder = Path(arguments.folder) / "noise"
    figures = noise.run(design, sizer, result, chosen, folder, arguments.jobs)
    command = " ".join(["dawnlog noise", arguments.design]
                       + [f"--corner {name}" for name in arguments.corner or []])
    text = noise.report(sizer, result, figures, command)
    (folder / "report.txt").write_text(text)
    print(text, end="")
    print(f"wrote {folder}/report.txt")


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

    sub = commands.add_parser("noise", help="run the shot noise testbench and report it")
    sub.add_argument("design")
    sub.add_argument("--table", default=TABLE)
    sub.add_argument("--corner", action="append", help="a corner to run, all when none is given")
    sub.add_argument("--folder", default="build")
    sub.add_argument("--jobs", type=int, default=2)
    sub.set_defaults(function=command_noise)

    sub = commands.add_parser("characterise", help="fit the device table to ngspice sweeps")
    sub.add_argument("design")
    sub.add_argument("--table", default=TABLE)
    sub.add_argument("--limits", action="append", default=[],
                     help="another limits file whose process corners the fits cover")
    sub.add_argument("--fingers", action="store_true",
                     help="fit only the block's multi-finger devices, keeping the rest of the table")
    sub.add_argument("--jobs", type=int, default=2)
    sub.add_argument("--mismatch-only", action="store_true",
                     help="fit the mismatch table alone, from the schematics under --cells")
    sub.add_argument("--mismatch-table", default=mismatch.TABLE)
    sub.add_argument("--cells", default="cells")
    sub.add_argument("--reuse-runs", action="store_true",
                     help="read finished mismatch runs of unchanged decks instead of running them")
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
    except (design_module.DesignError, kit.KitError, mismatch.MismatchError, models.ModelError,
            noise.NoiseError, pixel.SizingError, screen.ScreenError) as error:
        print(f"dawnlog: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
